Datasheet
=========

sixport_i is the I channel of a dual-band (0.9 and 2.4 GHz) direct-conversion demodulator built on additive
mixing. The LO is made balanced by a common-source and common-gate balun, phase-trimmed by a buffer whose bias is
steered between a direct and a lagged pair, and added to the RF by one differential pair, the combiner. The RF
enters the common node of the pair's degeneration resistors, so it reaches both drains in phase while the LO reaches
them in antiphase. The drains therefore carry S1 = LO + RF and S2 = -LO + RF. Two matched class-AB detectors rectify
S1 and S2, and a difference amplifier turns the difference of their currents into a voltage. The product term of
the two envelopes is proportional to A_RF A_LO cos(phi), which is the I output of a direct-conversion receiver
without a multiplying mixer. The principle is described in S.-M. Moon and H. L. Lee, "Dual-Band Direct Conversion
Receiver With Additive Mixing Architecture", IEEE Access, vol. 10, 2022, section II.B.

Every figure on this page is from transistor-level simulation of the schematic in ngspice, with the IHP SG13G2
models, at the corners below. Nothing is drawn yet, so no figure is from an extracted layout, and none is from the
model. The run that made each figure is named with its table.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Passives
     - VDD
     - Temperature
   * - typ
     - tt
     - typical
     - 1.2 V
     - 27 C
   * - slow_hot
     - ss
     - wcs
     - 1.08 V
     - 85 C
   * - slow_cold
     - ss
     - wcs
     - 1.08 V
     - -20 C
   * - fast_cold
     - ff
     - bcs
     - 1.32 V
     - -20 C

The LO is -10 dBm from a 50 ohm source, the RF is -30 dBm from a 50 ohm source, each output pin is loaded with
2 pF, and both trim codes are 64 unless a row says otherwise. Offset rows take 20 mismatch samples at every corner.

Electrical characteristics
--------------------------

The rows below are from the sign-off run of commit 5ce69fd on 2026-12-20, kept in ``runs/signoff_first_cut.md``.
Typical is the worse band at the typical corner, and worst is over every corner, band and mismatch sample. The
compression figure is a lower bound, because the testbench stops at -17 dBm, where the gain had fallen by at most
0.35 dB. The output common mode is a row of the project's own.

.. list-table::
   :header-rows: 1
   :widths: 20 16 14 30 20

   * - Row
     - Limit
     - Typical
     - Worst
     - Status
   * - baseband_output
     - at least 10 mV
     - 29.2
     - 16.5 at slow_hot 2.4 GHz
     - met
   * - isolation
     - at least 30 dB
     - 63.4
     - 57.6 at fast_cold 2.4 GHz
     - met
   * - compression
     - at least -22 dBm
     - -17.0 (lower bound)
     - -17.0 (lower bound) at typ 0.9 GHz
     - met
   * - supply_current
     - at most 15 mA
     - 10.5
     - 10.5 at typ 2.4 GHz
     - met
   * - offset_untrimmed
     - -25 to 25 mV
     - -27.5
     - -37.7 at fast_cold 0.9 GHz, 3 sigma
     - missed, pending
   * - offset_trimmed
     - -2 to 2 mV
     - 1.35
     - -1.38 at slow_hot 0.9 GHz, 3 sigma
     - met
   * - trim_range
     - at least 30 mV
     - 68.5
     - 46.0 at slow_cold 0.9 GHz sample 8
     - met
   * - trim_step
     - at most 3 mV
     - 1.45
     - 1.50 at fast_cold 0.9 GHz sample 17
     - met
   * - phase_range
     - at least 6 deg
     - 12.4
     - 10.6 at fast_cold
     - met
   * - phase_step
     - at most 0.5 deg
     - 0.255
     - 0.294 at slow_hot
     - met
   * - function_typical
     - at least 5 mV
     - 60.2
     - 60.2 at typ 2.4 GHz
     - met
   * - function
     - at least 5 mV
     - 60.2
     - 33.8 at slow_hot 2.4 GHz
     - met
   * - stability_differential
     - at least 50 deg
     - 81.9
     - 74.8 at slow_cold
     - met
   * - stability_common_mode
     - at least 45 deg
     - 53.9
     - 48.4 at fast_cold
     - met
   * - startup
     - at most 5 us
     - 0.992
     - 1.09 at slow_cold
     - met
   * - model_agreement
     - at most 1 dB
     - -
     - -
     - not built, pending
   * - logic_bench
     - at most 0
     - -
     - -
     - not built, pending
   * - logic_reset
     - at most 0
     - -
     - -
     - not built, pending
   * - flow_setup_slack
     - at least 0 ns
     - -
     - -
     - not built, pending
   * - flow_hold_slack
     - at least 0 ns
     - -
     - -
     - not built, pending
   * - flow_violations
     - at most 0
     - -
     - -
     - not built, pending
   * - offset_drift
     - at most 20 uV/C
     - -
     - -
     - stretch row, not built
   * - bpsk_model
     - at most 0
     - -
     - -
     - stretch row, not built
   * - output_common_mode
     - -10 to 10 %
     - 3.25
     - 7.38 at slow_hot
     - met

The ripple at f_LO on OUTP - OUTN, printed by the beat testbench in the same run, is 1.14 mV at typical and
1.79 mV at fast_cold at 0.9 GHz, and under 0.4 mV at 2.4 GHz.

Block figures at typical
------------------------

The block testbenches were run by ``make blocks`` on 2026-12-20 and recorded in ``runs/blocks.txt``. The balun
and core figures are at 0.9 GHz. The core testbench drives the combiner from ideal 200 ohm sources, so its LO at the
gates is not the LO that lobuf delivers.

.. list-table::
   :header-rows: 1
   :widths: 12 46 22 20

   * - Block
     - Figure
     - Typical
     - Plan
   * - balun
     - Return loss at 0.9 GHz
     - 14.4 dB
     - at least 10 dB
   * - balun
     - LO at the outputs, in phase and inverted, 0.9 GHz
     - 85.4 and 82.7 mV
     - about 90 mV
   * - balun
     - Smallest common-gate current over the LO cycle, share of its mean
     - 0.55
     - above 0.5
   * - lobuf
     - LO at the combiner gates, 0.9 GHz, PTRIM 0 and 127
     - 87.5 and 85.4 mV
     - 75 to 95 mV
   * - lobuf
     - LO at the combiner gates, 2.4 GHz, PTRIM 0 and 127
     - 76.2 and 66.1 mV
     - 75 to 95 mV, missed
   * - lobuf
     - Phase range at 0.9 GHz, transient and AC
     - 12.36 and 12.36 deg
     - at least 6 deg
   * - lobuf
     - Largest phase step at 2.4 GHz
     - 0.255 deg, code 126 to 127
     - at most 0.5 deg
   * - core
     - RF at the combiner node, -30 dBm
     - 8.3 mV
     - 10 mV
   * - core
     - LO at the combiner gates, 90 mV source through 200 ohm
     - 81.2 mV
     - 75 to 95 mV
   * - core
     - LO and RF at the detector gates
     - 191.5 and 19.5 mV
     - 270 and 30 mV
   * - core
     - Smallest current of a combiner side, share of its bias
     - 0.70
     - at least 0.2
   * - core
     - Beat current of each detector
     - 5.26 uA
     - 3.5 uA
   * - core
     - Quiescent net current of each detector, LO off
     - 1.27 uA into the block
     - near 0
   * - diffamp
     - Transimpedance and bandwidth
     - 3940 ohm and 30.4 MHz
     - about 4 kohm, 20 to 40 MHz
   * - diffamp
     - Ripple for 40 uA of antiphase LO current at 0.9 GHz
     - 0.37 mV
     - under 1 mV
   * - diffamp
     - Output common mode against VDD/2
     - +3.2%
     - within 10%
   * - diffamp
     - Supply current
     - 2.08 mA
     - 2.0 mA

Trims
-----

ATRIM steers 128 binary-weighted PMOS units of about 0.15 uA between the two virtual grounds, with one more unit
always on OUTA, so code 64 is balanced and a higher code raises OUTP - OUTN by about 1.2 mV a code (the trim testbench prints the
mean step of every sample as lsb_mv). PTRIM steers the
tail of each of the seven lobuf slices between a direct pair and a pair driven through a shared RC lag. The phase
falls steadily with the code, by 12.4 degrees over the whole code range at 0.9 GHz and 29.2 degrees at 2.4 GHz at
typical (``runs/blocks.txt``).
The phase trim is set before the offset trim, because it moves the LO amplitude slightly. The offset code is
searched for each band, corner and mismatch sample.

Error budget
------------

The offset is OUTP - OUTN with the LO on and the RF off, at code 64 before trim. ``make offset-split`` splits it for
the 20 mismatch samples of the sign-off seeds at typ and fast_cold, 0.9 GHz, and records the run in
``runs/offset-split.txt`` (2026-12-21). For each sample, copies of the netlist keep the mismatch of one group of
blocks and switch it off elsewhere (the kit's per-device ``mm_ok``), and each part is that copy's offset less the
offset with no mismatch at all. LO self-mixing is the part of balun, lobuf and combiner, whose LO-off part is zero,
so it is the LO leaking to the RF node and the LO imbalance between S1 and S2. The detector part holds both
detectors and their bias replica. The split runs on the schematic, because its groups are the schematic's
subcircuits, while the offset rows themselves are judged with the core extracted. The parts add in variance to
within about 15% of the total, because the groups interact under the LO.

.. list-table:: One sigma over 20 samples, mV
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Part
     - typ, before trim
     - typ, LO off
     - fast_cold, before trim
     - fast_cold, LO off
   * - Detector mismatch (M5, M6, replica)
     - 3.37
     - 2.02
     - 4.50
     - 2.60
   * - LO self-mixing (balun, lobuf, combiner)
     - 2.07
     - 0.00
     - 2.85
     - 0.00
   * - Difference amplifier
     - 1.23
     - 1.23
     - 1.24
     - 1.20
   * - atrim at mid code
     - 0.06
     - 0.06
     - 0.06
     - 0.06
   * - bias
     - 0.07
     - 0.01
     - 0.06
     - 0.00
   * - Total, measured
     - 4.47
     - 1.98
     - 6.37
     - 2.44

After trim the total is measured again at the code that the trim testbench chooses. Its sigma is 0.37 mV at typ and
0.38 mV at fast_cold, close to the quantisation of an LSB near 1.2 mV (0.35 mV). The parts after trim are not
measured one by one. The split divides the trimmed total among them in the ratio of their parts before trim, which
is a bookkeeping of the residue, not a measurement. The detector and the LO path set the offset before trim at every
corner, and both scale with the detectors' K and the LO at their gates, so the offset is largest at fast_cold and
0.9 GHz.
