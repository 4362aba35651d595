Verification
============

Every row of the specification is judged by the sign-off command ``signoff run signoff/sixport_i.toml``, which runs
the testbenches below at each corner, band and mismatch sample that a row asks for. The configuration lists the
leaf blocks bias, balun, lobuf, core, atrim and diffamp, and every testbench includes ``circuits/sixport_i.spice``
or the blocks that it needs. The core is drawn (``layout/core.py``, built by ``make layout``), so every testbench
simulates its capacitance-only extraction, and the other blocks as schematics with estimated wire loads.
``signoff/core.toml`` checks the core's layout (the kit's KLayout DRC, Magic and netgen LVS, extraction) and holds
one row on the core alone, the beat current of the detector pair at 2.4 GHz (core_beat, at least 1.5 uA, the current
that gives the 10 mV output row through the amplifier's 4 kohm and its filter). Signals enter through 50 ohm
sources, trim pins are driven through 1 kohm, and each output pin carries 2 pF. Transients of the whole channel take
14 points a LO period (``benches/lo_timestep.spice``). Against 20 points, this moved the figures at typ by 1.4% or 0.4 dB at the most (failure
notes).

Testbenches
-----------

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Testbench
     - Method
     - Rows
   * - beat
     - 160 ns transient of the whole channel with a 10 MHz beat. The beat is the Fourier component over the last
       whole beat period (60 to 160 ns), and the ripple at f_LO over the same window, which holds whole LO periods
       in both bands.
       The output level's drift across the window, fitted together with the beat, must stay within 5% of the beat,
       which bounds its error on the beat to 1.6%, or the figure reads unsettled. The least VDS - VDSAT of the
       amplifier's tail XM5 over the same window is printed as its headroom. The LO level at the pin is a parameter
       (-10 dBm unless a row sets it).
     - baseband_output, and the own rows amp_headroom (both bands, four corners) and baseband_mismatch (10
       samples at slow_hot, 2.4 GHz)
   * - trim
     - ``tools/trim.py``, one ngspice process a sample. Every ATRIM code is stepped with the LO off as one staircase
       in binary order, each code held 40 ns plus 8 ns for every extra bit that switches. The LO-on offset is
       measured at code 64, the code that cancels it is chosen, and the LO-on offset is measured again at that code
       (skipped when it is 64). Both LO-on offsets come from one transient with the LO switched on at time zero,
       paused at each read (the code is changed at the pause). An LO-on offset is the mean of OUTP - OUTN over the
       whole LO periods in the 10 ns before its read, 180 ns after the LO is switched on for the untrimmed offset
       and 120 ns after the code change for the trimmed one. The same window 10 and 20 ns earlier gives two steps.
       Steps that shrink in one direction are taken as an exponential tail, steps that change sign bound the
       reading by their sum, and steps that grow fail it. The run fails unless the reading is within 0.1 mV of where
       it settles. A step of the staircase that moves by more than 50 uV in its last 5 ns fails the run as well. Operating points
       skip gmin stepping, and a run that falls back to a transient operating point is repeated once with it.
       ``make trim-settling`` compares the figures of 20 samples at slow_cold and 0.9 GHz with those of the same
       samples read at 200 ns (``runs/trim-settling.txt``).
     - offset_untrimmed, offset_trimmed, trim_range, trim_step
   * - drift
     - ``tools/drift.py``, one ngspice process a sample at 2.4 GHz. The code is chosen at 27 C as in the trim
       testbench and held, and the LO-on offset is measured at -20 C and 85 C in the same loaded circuit. The figure
       is the larger of the two slopes from 27 C.
     - offset_drift (stretch)
   * - phase
     - Bias, balun, lobuf and core with a -10 dBm LO from 50 ohm. Every PTRIM code at 2.4 GHz and the end codes at
       0.9 GHz, each by a short transient from its own operating point. The phase is the fundamental over the second
       LO period at 20 points a period at 2.4 GHz, and over the fifth and sixth at 40 points at 0.9 GHz. An AC sweep
       of the end codes at 0.9 GHz is printed beside.
     - phase_range, phase_step
   * - phase_carries
     - The fixture of the phase testbench (``benches/lo_path.spice``) at 2.4 GHz, codes 31, 32, 63, 64, 95 and 96
       only. The figure is the largest step at the three major carries, over 5 mismatch samples.
     - phase_carry_step (own row)
   * - isolation
     - Transient with the LO on and the RF pin into 50 ohm, 50 ns plus 20 LO periods long (rounded up to a whole
       ns). The LO at the RF pin is taken over the last 20 LO periods, and its last 10 periods must agree with the
       10 before within 3% or 15 uV, or the figure reads unsettled.
     - isolation, and over 20 mismatch samples at typ, isolation_mismatch (own row)
   * - compression
     - 130 ns transients with a 20 MHz beat at -30, -22 and -17 dBm. The gain is taken over the beat period from 70
       to 120 ns, and the same period 10 ns later must agree within 0.1 dB (a tenth of the fall that defines P1dB),
       or the figure reads unsettled. P1dB is
       interpolated in dB. When the gain has not fallen by 1 dB at -17 dBm, -17 dBm is printed as a lower bound.
       ``make compression-curve`` steps the RF from -30 dBm in 2 dB steps until the gain has fallen by 1 dB, at typ
       and slow_hot in both bands, with the same check.
     - compression
   * - supply
     - Mean VDD current over 10 ns with the LO and the RF on. Its two halves must agree within 0.1 mA.
     - supply_current
   * - demod
     - An alignment run measures the output with the RF off and with a carrier at f_LO at 0 and 90 degrees, and
       sets the carrier phase for the largest output. Six BPSK bits (1 0 0 1 1 0) at 40 Mb/s follow in a second
       run. The eye is the lowest sampled one less the highest sampled zero, sampled at the end of each bit.
     - function_typical, function
   * - loop
     - The difference amplifier with its bias block. Both loops are broken at the amplifier outputs by Tian's
       method, with 2 pF on each output and the virtual-ground capacitors in place. Each input carries copies of the
       detector's M5 and M6 at their LO-on operating point, with 30 fF of wire. The M5 copies draw the M6 current
       plus the detectors' extra DC current with the LO on at 0.9 GHz, taken from the fall of the amplifier inputs
       in the channel over R_F: 25 uA at 27 C, 16 uA at 85 C, 24 uA at -20 C and 1.08 V, 32 uA at -20 C and 1.32 V. The closed-loop transimpedance
       and bandwidth and the ripple for 40 uA of antiphase LO current are printed beside. A phase that leads at the
       crossing is wrapped below zero, so a loop that has turned into positive feedback reads as a negative margin.
     - stability_differential, stability_common_mode
   * - startup
     - The whole channel with VDD ramped from 0 V through 1 ohm, in 1 us and in 100 us. The figure is the time from
       the start of the fast ramp until both outputs and the supply current stay within 2% of their final values. It is printed as failed
       unless both ramps end with the outputs within 0.05 VDD of VDD/2 and the channel drawing more than 3 mA.
     - startup
   * - model
     - ``tools/model.py``, one process a corner. Block runs of the same netlists give the model's parameters, the
       model runs in Verilator, and the transistor beat at 2.4 GHz is run as in the beat testbench (see Model).
     - model_agreement, and the own row model_agreement_low
   * - model_output
     - ``tools/model.py --model-only``, the same block runs and the model's own beat at 2.4 GHz, without the
       transistor beat, so that the fault it must catch reruns no transistor simulation.
     - model_output (own row)
   * - bpsk
     - ``tools/bpsk.py``, the model's own parameter runs, then 10,000 bits of BPSK through the model with its noise
       and its trimmed offset (see Model).
     - bpsk_model (stretch)
   * - logic
     - ``tools/logic.py``, once for the corner typ. The self-checking testbench of the trim register around the
       model in Verilator, and the reset test in Icarus (see Trim register).
     - logic_bench, logic_reset
   * - register_trim
     - The trim register in d_cosim under Icarus drives the trim pins of the whole channel through 1 kohm, the LO
       off. A second channel with static pins at the same code runs in the same transient (see Trim register).
     - register_offset_error and register_pins (own rows)
   * - flow
     - ``tools/flow.py``, once for the corner typ. The trim register through the kit's OpenROAD flow (see Trim
       register).
     - flow_setup_slack, flow_hold_slack, flow_violations
   * - balun
     - Bias, balun and lobuf at -10 dBm. Return loss, output amplitudes and balance, and the smallest current of
       the common-gate device as a share of its mean.
     - none (design review R5)
   * - core_levels
     - Bias and core, driven by 90 mV (0.9 GHz) or 80 mV (2.4 GHz) per side through 200 ohm and -30 dBm RF, with
       the detector outputs held at the virtual-ground level. RF and LO levels at each node, beat currents, the
       smallest current of each combiner side over the LO cycle and the quiescent detector currents.
     - none (design review R1 and R2)

The testbenches balun and core_levels have no row and are run at the four corners by ``make blocks``, which records
its output in ``runs/blocks.txt``. core_levels probes devices by their schematic names, so it runs with the core as a
schematic. The offset split (``tools/offset_split.py``) has no row either. ``make offset-split`` runs it over 20
samples at typ and fast_cold and records it in ``runs/offset-split.txt``. It is described with the error budget in
the datasheet.

Measures in the decks
---------------------

The formulas that the decks apply to their waveforms are ngspice scripts in ``benches/measure/``, which each deck
runs with ``source`` after setting their inputs. The scripts source no other script, because ngspice lowers the case
of a path held in a variable. Every script is also run by a known-answer deck in
``tools/known/`` on ideal signals, and ``tools/test_deck_measures.py`` (``make test``) checks the answers.

.. list-table::
   :header-rows: 1
   :widths: 18 44 38

   * - Script
     - Measure
     - Known answer
   * - ``tone.ngs``
     - peak amplitude of one frequency by integration over whole periods (beat, ripple, LO leak, compression gain)
     - a 3 mV beat and a 1 mV ripple on an offset, within 0.5%
   * - ``tone_drift.ngs``
     - drift of the level across a window of whole beat periods, fitted together with the beat's sine part
     - a ramp of 0.4 mV under a beat, rising and falling, and none
   * - ``tone_mean.ngs``
     - amplitude and phase of one frequency over a linearized run of whole periods (phase testbenches)
     - 2 mV at +30 degrees, and a tone at -166 degrees
   * - ``phase_step.ngs``
     - size of a phase step the short way round (phase range and step)
     - 179 to -179 degrees in both orders, a half turn, rising and falling steps
   * - ``beat_gain.ngs``
     - gain of a beat against the RF level in dB, and the same gain over the beat period 10 ns later (compression)
     - a steady 3 mV beat against 20 mV, and a growing one that fails the check
   * - ``isolation.ngs``
     - LO at the pin over the LO leak, in dB
     - 1 mV of leak gives 40 dB
   * - ``p1db.ngs``, ``p1db_sweep.ngs``
     - 1 dB compression interpolated in dB from three levels, and from a sweep
     - falls between and below the levels, gain that first rises, a sweep that ends first
   * - ``tian_voltage.ngs``, ``tian_margin.ngs``
     - loop gain by Tian's method, crossover, gain at 1 kHz and phase margin
     - ideal loops with two poles (56 degrees) and three poles (a negative margin)
   * - ``eye.ngs``
     - eye opening and bits on the wrong side of the threshold
     - an open eye, and one with two bits wrong
   * - ``headroom.ngs``
     - least VDS - VDSAT over a window
     - a 50 mV dip, and the window after it
   * - ``side_current.ngs``
     - least of two side currents over a window, each as a share of its own mean
     - shares of 0.6 and 0.3, in both orders
   * - ``settled.ngs``
     - whether a reading agrees with the same reading taken earlier
     - both orders, inside and outside the limit
   * - ``code_levels.ngs``, ``phase_of.ngs``
     - pin levels of a binary code, and the phase of an AC result in degrees
     - code 77 and code 64 weighed back, and phases in the second and fourth quadrants


Model
-----

``model/sixport_i.sv`` is a real-number complex-envelope model of the channel (module ``sixport_i_model``), run in
Verilator and compiled by Icarus as well. Each rising clock edge advances it by ``time_step_s``. The RF and LO are
complex envelopes about the LO frequency, given as matched-pin amplitudes (0.01 V is -30 dBm, 0.1 V is -10 dBm). The
LO passes the balun's two complex gains and lobuf's differential gain, which is linear in PTRIM between code 0 and
code 127 with a bow fitted at code 64. The combiner gives S1 and S2 their LO and RF parts. Its RF gain has a direct
part and a part mirrored about the LO phase, because RF in phase with the LO is compressed by the LO and RF in
quadrature is not. Both are scaled by 1 - c2 P - c4 P^2, where P is the square of the RF amplitude at the pin, and
the LO part by 1 - d P. Each detector draws k2 A^2 + k3 A^3 + k4 A^4 above its quiescent current, where A is the
envelope at its gate, up to the largest envelope of the law's fit. Above it the current goes on as a square law with
the same current and slope there, because the quartic term would bend it down. The difference amplifier is a transimpedance with a
second-order section and a real pole, and ATRIM and the noise enter as currents at the virtual grounds. Offsets are
the detectors' quiescent mismatch, the LO self-mixing that the unequal LO at the two gates gives, a mismatch of the
two detectors' laws and the amplifier's offset. The noise is a seeded Gaussian sequence (``+model_seed=N``, off with
``+model_noise=0``) whose density comes from ``.noise`` with the LO off, so it is an estimate.

The parameters are read at time zero from the file named by ``+model_params=PATH``, one name and value a line. A
missing file, a missing, repeated or unknown name and an unreadable value stop the run with ``$fatal``.
``tests/cases/model_typ_2p4.params`` holds the typical corner at 2.4 GHz for testbenches that take no corner, and is
written by ``make model-params``.

``tools/model.py`` takes the parameters at each corner from the same netlists that the other testbenches simulate.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Run
     - Parameters
     - CPU at typ (s)
   * - whole channel, LO off: operating point, AC, ``.noise``, operating points at ATRIM 0 and 127
     - transimpedance and low pass (fitted from 1 to 100 MHz), output offset, ATRIM step, noise density
     - 3 to 4
   * - channel without the difference amplifier, virtual grounds held at their operating point, 156 ns transient
       at LO -10 dBm: the LO alone for 10 ns, coherent RF at -30 and -17 dBm at 0, 90, 180 and 270 degrees and at
       -10 dBm at 0, 120 and 240 degrees for 12 ns each, PTRIM 0 and 127 for 7 ns each
     - balun, lobuf, combiner and detector-gate gains under the LO, the detector law fitted to the currents at the
       measured gate envelopes of the -30 and -17 dBm segments (the slope weighted from opposite phases), quiescent
       and LO-on detector currents, the RF compression from the -17 and -10 dBm segments
     - 28 to 35 (typ)
   * - Verilator build of the model and ``model/model_top.sv``, once for every sign-off run by ``make model``
     - none
     - 12 (wall), outside the testbench
   * - transistor beat as in ``benches/beat.sp``, 130 ns at 14 points a LO period
     - none
     - 39

The compression is fitted last. For each RF level the first harmonic of the two detectors' current difference over
the RF phase is taken relative to the same at -30 dBm, and the RF gain that gives the model the transistors' ratio
is found by bisection. c2 and c4 pass exactly through the gains at -17 and -10 dBm. The term therefore takes in the
detectors' departure from their law as well as the combiner's compression, while the law, the small-signal gains and
the offsets stay as fitted from the -30 and -17 dBm segments. The -10 dBm level, where the RF equals the LO, is read
at three phases, which fold no third harmonic of the currents into the first. Above -10 dBm the term is an
extrapolation. A level at -7 dBm was tried first, and its detector currents moved by 1 to 2% between 2 ns windows at
typ and slow_cold, whether the first phase was held 12, 24 or 36 ns.

Each phasor is read over the whole LO periods in the last 2 ns of its segment, on the simulator's own points. Every
reading that the fit uses must agree with the same reading over the 2 ns before within 1% (or within 0.2 mV and 0.1
uA), or the model testbench fails. The detector currents follow a step of the RF phase through their gate bias in
some 7 ns, so the RF segments last 12 ns. lobuf settles within 6 ns of a PTRIM step at slow_hot, so the PTRIM
segments last 7 ns. The model's beat (noise off, as in the transient) and the transistor beat are read over the same
100 ns of whole beat periods. The testbench prints ``amp_mv``, ``transistor_mv`` and ``error_db``, the model against the transistors in
dB with its sign. The locked row model_agreement holds it at 1 dB or less, and the own row model_agreement_low at -1
dB or more, so the bench lists ``error_db`` as printed. The own row model_output, in a testbench of its own
(``--model-only``), holds the model's output at 10 mV or more, because a circuit fault moves the model's parameters
and the transistors together. ``tools/bpsk.py`` makes its own parameter runs, sets the ATRIM code that cancels the
model's own offset, aligns the carrier by two noiseless runs at 0 and 90 degrees, and decides 10,000 PRBS15 bits at
40 Mb/s and -30 dBm at the centre of each bit as it reaches the output (after the amplifier's group delay, 7 to
12 ns), with the noise of seed 1. It prints ``errors`` and ``eye_mv``. ``make model-curves`` records the model's gain
from -40 to -5 dBm with P1dB, and its output over the RF offset from 1 to 40 MHz, at typ and slow_hot in both bands, in
``runs/model-curves.txt``.

Trim register
-------------

``logic/trim_register.sv`` is checked by three testbenches. The self-checking testbench
(``logic/trim_register_tb.sv``) runs in Verilator with the register's ptrim and atrim driving the channel model,
whose parameters it reads from ``tests/cases/model_typ_2p4.params``. It writes and reads back seven word patterns
with junk in the reserved bits, selects each band in turn and checks the pins after every change (design review R8),
asserts reset in the middle of a word and between frames, sends frames of 31, 33 and 96 bits and empty frames,
which must leave the word as it was, checks that sdo is 0 while csn is high, and checks the model's output offset
with the LO on at reset and at 12 ATRIM codes against the offset and the ATRIM step of the parameter file. An offset
must land within a quarter of the step, because a wrong code misses by a whole step. Every check that misses counts
one failure, and the testbench prints one result line. The reset test (``logic/trim_register_reset.sv``) runs in
Icarus, pulses rstn with every input at a known level, and counts the unknown bits of ptrim, atrim and sdo with csn
high and low and at all 32 positions of the word. ``tools/logic.py`` builds and runs both, and fails on a build
error, a non-zero exit or a missing, repeated or garbled result line.

``benches/register_trim.sp`` runs the register compiled by ``make logic`` (``build/logic/trim_register.vvp``) in
d_cosim under Icarus at every corner. adc bridges take the serial port from the deck's sources, and dac bridges with
100 ps edges and levels of 0 V and VDD drive the 14 trim pins of the whole channel through 1 kohm. The deck loads a
word that selects the 2.4 GHz band with ATRIM 80 and PTRIM 40 (the 0.9 GHz band holds ATRIM 20 and PTRIM 90), and
compares the channel's output offset, with the LO off, with that of a second channel whose pins are driven by static
sources at the same code. register_offset_error holds the difference within 0.5 mV, under half of the smallest ATRIM
step, and register_pins counts the pins that stand more than half the supply from the static ones. With the LO off,
PTRIM does not move the offset, so PTRIM is covered by register_pins alone.

``flow/run.sh`` runs the kit's OpenROAD flow for ihp-sg13g2 from synthesis to the routed block, with the
constraints in ``flow/trim_register.sdc``: sck at 25 MHz, csn as the load clock of two sck periods, a 5% derate,
sdi and sdo timed against a host that samples on the rising sck edge, rstn timed for recovery and removal, and ptrim
and atrim as static outputs with 20 fF each. The flow times its slow and fast Liberty corners (1.08 V, 125 C and
1.32 V, -40 C) and repairs hold with a margin of 0.1 ns. ``tools/flow.py`` prints the worst setup and hold slack
over both corners from ``flow/corner_slack.tcl``, which runs at the end of the flow on the routed block with both
corners loaded, and the violations as the detailed router's DRC count plus the antenna check's nets. The flow's own
``make lvs`` fails as installed and is not run, so the routed block has no LVS in this project. The extraction is
the flow's one nominal RC corner.

Four planted faults check that the sign-off catches a designer's slip. Each is a patch in ``tests/faults`` that
signoff applies to a copy of the project. ``miller_caps_crossed`` takes the difference amplifier's Miller capacitors
to the opposite outputs, and the loop testbench must fail stability_differential. ``source_strap_missing`` leaves
the first source strip of every transistor unit in the core layout unstrapped, and LVS must fail.
``feedback_resistor_half`` draws both feedback resistors of the difference amplifier at half their length. The model
takes its parameters from the same netlist and follows the fault, so model_agreement cannot catch it, and the model
testbench must fail model_output. ``band_bit_swapped`` lets the band bit select the other band's pair of codes, and
the logic testbench must fail logic_bench.

A second configuration, ``signoff/crossings.toml``, holds the crossings of slow transistors with fast passives and
of fast transistors with slow passives at 1.08 V and both temperature ends, and of fast transistors with fast
passives at 1.08 V and 85 C. ``make crossings`` runs each block's shortest testbench there once (balun, lobuf's
phase testbench, core_levels, the trim testbench with one nominal sample, the loop and the start-up of the whole
channel, and the beat) and records them in ``runs/crossings.txt``. A crossing that passed stays in that record and
is not rerun. Each case that failed is kept as a row of the configuration at its crossing alone, so CI runs it: the
baseband output at ss with fast passives and 85 C, and the output common mode and start-up at the two hot crossings
at 1.08 V.

CPU time
--------

The times below are from the run of commit c03fe4e on 2026-12-22 (``bash .ci/run`` in a fresh clone with an empty
HOME, 8 cores, ``-j 8``), whose figures are those of the sign-off run of commit 9305778 in every row. The whole run
took 23.9 minutes and 180.7 CPU minutes (the shell's user time). The three configurations run at once, so the short
ones use the cores that the long one leaves idle at its start. Each run is one single-threaded process (ngspice, or
the model or register testbench in Verilator), and its time is the wall time of its run folder with eight or more
runs sharing the machine, so it is an upper bound of its own CPU time. The trim testbench prints its own process
time as cpu_s: 46.0 s a run on average, 31.9 s at 0.9 GHz and 60.2 s at 2.4 GHz, and 80.4 s at most. The flow's
router runs two threads. The layout's DRC, LVS and extraction, the builds of the model and the register, the unit
tests and the known-answer decks, and the planted faults (53 s in ``signoff/sixport_i.toml``) take about 3 minutes
more.

The same netlists gave the same figures in 36.8 minutes and 282 CPU minutes in the sign-off run of commit 9305778,
where the trim testbench's own process time was 75.6 s a run against 46.0 s here, and in 29.6 minutes and 224 CPU
minutes in the run of commit b409d50. The same work took 1.6 times the process time there, so the time follows the
machine that runs it. Three of the four runs since the reads wait for the LO-on tail (with 38.1 minutes and 283 CPU
minutes for commit 45b2cce) were over the 30 minutes or the 190 CPU minutes aimed at, so the case stays on the
pending list. The trim testbench is 123 of the 184 minutes of folder time. Its reads wait
180 ns after the LO is switched on and 120 ns after the code change, because the LO-on offset has a tail of 40 to
60 ns (failure notes).

.. list-table::
   :header-rows: 1
   :widths: 30 10 20 20

   * - Testbench
     - Runs
     - Mean per run (s)
     - Total (min)
   * - trim
     - 160
     - 46.2
     - 123.3
   * - beat
     - 18
     - 36.2
     - 10.9
   * - isolation and isolation_mismatch
     - 48
     - 12.7
     - 10.1
   * - drift
     - 5
     - 112.7
     - 9.4
   * - compression
     - 8
     - 60.3
     - 8.0
   * - demod
     - 8
     - 36.9
     - 4.9
   * - model
     - 4
     - 45.3
     - 3.0
   * - core: core_beat
     - 3
     - 50.0
     - 2.5
   * - phase
     - 4
     - 31.8
     - 2.1
   * - bpsk
     - 4
     - 30.8
     - 2.1
   * - model_output
     - 4
     - 28.0
     - 1.9
   * - flow
     - 1
     - 98.0
     - 1.6
   * - register_trim
     - 4
     - 14.2
     - 0.9
   * - startup
     - 4
     - 5.7
     - 0.4
   * - supply
     - 2
     - 8.4
     - 0.3
   * - logic
     - 1
     - 13.5
     - 0.2
   * - phase_carries
     - 5
     - 2.1
     - 0.2
   * - loop
     - 4
     - 1.2
     - 0.1
   * - crossings: beat, loop, startup
     - 5
     - -
     - 1.6
   * - all
     - 292
     - -
     - 183.5
