Verification
============

Every row of the specification is judged by the sign-off command ``signoff run signoff/sixport_i.toml``, which runs
the testbenches below at each corner, band and mismatch sample that a row asks for. The configuration lists the
leaf blocks bias, balun, lobuf, core, atrim and diffamp, and every testbench includes ``circuits/sixport_i.spice``
or the blocks that it needs. Signals enter through 50 ohm sources, trim pins are driven through 1 kohm, and each
output pin carries 2 pF.

Testbenches
-----------

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Testbench
     - Method
     - Rows
   * - beat
     - 130 ns transient of the whole channel with a 10 MHz beat. The beat is the Fourier component over the last
       whole beat period, and the ripple at f_LO is taken over the last 20 LO periods.
     - baseband_output
   * - trim
     - ``tools/trim.py``, one ngspice process a sample. Every ATRIM code is stepped with the LO off as one staircase
       of 50 ns steps, the LO-on offset is measured at code 64, the code that cancels it is chosen, and the LO-on
       offset is measured again at that code. An LO-on offset is the mean of OUTP - OUTN over the whole LO periods
       in the 10 ns after 40 ns of settling. A step that moves by more than 50 uV in its last 5 ns fails the run.
     - offset_untrimmed, offset_trimmed, trim_range, trim_step
   * - phase
     - Bias, balun, lobuf and core with a -10 dBm LO from 50 ohm. Every PTRIM code at 2.4 GHz and the end codes at
       0.9 GHz, each by a short transient whose phase is the fundamental over the last two whole LO periods. An AC
       sweep of the end codes at 0.9 GHz is printed beside.
     - phase_range, phase_step
   * - isolation
     - 25 ns transient with the LO on and the RF pin into 50 ohm. The LO at the RF pin is taken over the last 20 LO
       periods.
     - isolation
   * - compression
     - 70 ns transients with a 20 MHz beat at -30, -22 and -17 dBm. P1dB is interpolated in dB. When the gain has
       not fallen by 1 dB at -17 dBm, -17 dBm is printed as a lower bound.
     - compression
   * - supply
     - Mean VDD current over 10 ns with the LO and the RF on.
     - supply_current
   * - demod
     - An alignment run measures the output with the RF off and with a carrier at f_LO at 0 and 90 degrees, and
       sets the carrier phase for the largest output. Six BPSK bits (1 0 0 1 1 0) at 40 Mb/s follow in a second
       run. The eye is the lowest sampled one less the highest sampled zero, sampled at the end of each bit.
     - function_typical, function
   * - loop
     - The difference amplifier with its bias block. Both loops are broken at the amplifier outputs by Tian's
       method, with 2 pF on each output and the virtual-ground capacitors in place. The closed-loop transimpedance
       and bandwidth and the ripple for 40 uA of antiphase LO current are printed beside.
     - stability_differential, stability_common_mode
   * - startup
     - The whole channel with VDD ramped from 0 V through 1 ohm, in 1 us and in 100 us. The figure is the time from
       the start of the fast ramp until both outputs and the supply current stay within 2% of their final values. It is printed as failed
       unless both ramps end with the outputs within 0.05 VDD of VDD/2 and the channel drawing more than 3 mA.
     - startup
   * - balun
     - Bias, balun and lobuf at -10 dBm. Return loss, output amplitudes and balance, and the smallest current of
       the common-gate device as a share of its mean.
     - none (design review R5)
   * - core_levels
     - Bias and core, driven by 90 mV (0.9 GHz) or 80 mV (2.4 GHz) per side through 200 ohm and -30 dBm RF, with
       the detector outputs held at the virtual-ground level. RF and LO levels at each node, beat currents, the
       smallest current of each combiner side over the LO cycle and the quiescent detector currents.
     - none (design review R1 and R2)

The testbenches balun and core_levels have no row and are run by ``make blocks``, which records its output in
``runs/blocks.txt``.

A second configuration, ``signoff/crossings.toml``, holds the crossings of slow transistors with fast passives and
of fast transistors with slow passives, at 1.08 V and both temperature ends, with the typical corner beside them.
It holds the baseband output and the difference amplifier's output common mode there (within 10% of VDD/2, a
window of the project's own). The main configuration holds the same common-mode row at the locked corners.
``make crossings`` runs its block testbenches at the four crossings and records them in ``runs/crossings.txt``.

CPU time
--------

The times below are from the sign-off run of commit 5ce69fd on 2026-12-20 (``bash .ci/run`` in a fresh clone,
8 cores, ``-j 8``). Each run is one single-threaded ngspice process, and its time is the wall time of its run
folder with eight runs sharing the machine, so it is an upper bound of the run's own CPU time. The whole CI run
took 24.3 minutes and 182 CPU minutes, against the planned 170 to 200. A later run of the same benches on the same
machine (commit 3a9e8e4) took 27.6 minutes and 209 CPU minutes, and a run of commit 04e59d9 took 36.6 minutes and 265 CPU minutes, so the CPU time moves by
almost half with the state of the machine. On 2 cores the work projects to 92 to 135 minutes of simulation, over the
100 minutes allowed and, at the top, over the 120 minutes that CI may take. The trim testbench, at three quarters
of the total, is where it must be shortened next. The offset trim was shortened
for this: its codes are stepped as one staircase instead of 128 operating points, and its LO-on runs settle for
40 ns instead of 70 ns, which moved the untrimmed offset of the two samples that were compared by 0.02 mV.

.. list-table::
   :header-rows: 1
   :widths: 24 12 22 22

   * - Testbench
     - Runs
     - Mean per run (s)
     - Total (min)
   * - beat
     - 8
     - 28
     - 3.7
   * - trim
     - 160
     - 53
     - 140.4
   * - phase
     - 4
     - 162
     - 10.8
   * - isolation
     - 8
     - 8
     - 1.1
   * - compression
     - 8
     - 61
     - 8.2
   * - supply
     - 2
     - 5
     - 0.2
   * - demod
     - 8
     - 94
     - 12.6
   * - loop
     - 4
     - 10
     - 0.7
   * - startup
     - 4
     - 12
     - 0.8
   * - crossings: beat
     - 10
     - 26
     - 4.3
   * - crossings: loop
     - 5
     - 7
     - 0.6
   * - all
     - 221
     -
     - 183.2
