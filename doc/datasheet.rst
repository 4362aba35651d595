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

The IP also contains a serial trim register, which holds the phase and offset trim codes of both bands and drives
the channel's trim pins, and a real-number SystemVerilog model of the channel for chip simulation.

Every figure on this page is from simulation in ngspice with the IHP SG13G2 models at the corners below, unless it
is marked as from the model. The core (the combiner and both detectors) is drawn, and the channel's figures are
simulated with its capacitance-only extraction and the other blocks as schematics with estimated wire loads. Block
figures are from the schematic. Figures from the model say so, and the model takes its parameters from the same
netlists at each corner. The run that made each figure is named with its table.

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

Pins
----

.. list-table:: Channel (``circuits/sixport_i.spice``)
   :header-rows: 1
   :widths: 22 14 64

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, one domain for the analog blocks and the trim inputs
   * - LO
     - input
     - LO, single-ended from a 50 ohm source, AC-coupled on chip, -10 dBm
   * - RF
     - input
     - RF, single-ended from a 50 ohm source, AC-coupled on chip
   * - OUTP, OUTN
     - output
     - baseband I output, differential, common mode near VDD/2, 2 pF from each pin to VSS
   * - PTRIM0 to PTRIM6
     - input
     - phase trim code, binary, CMOS levels, 64 is mid-range
   * - ATRIM0 to ATRIM6
     - input
     - offset trim code, offset binary, CMOS levels, 64 is no correction, a higher code raises OUTP - OUTN

.. list-table:: Trim register (``logic/trim_register.sv``)
   :header-rows: 1
   :widths: 22 14 64

   * - Pin
     - Direction
     - Description
   * - rstn
     - input
     - asynchronous reset, active low, sets every code to 64 and the band bit to 0
   * - sck
     - input
     - serial clock, 25 MHz at most, sdi is taken on its rising edge
   * - csn
     - input
     - frame select, active low, a frame is loaded on its rising edge
   * - sdi
     - input
     - serial data in, most significant bit first
   * - sdo
     - output
     - serial data out, the word held before the frame, moves after each rising sck edge, 0 while csn is high
   * - ptrim[6:0], atrim[6:0]
     - output
     - the codes of the selected band, wired to PTRIM0 to PTRIM6 and ATRIM0 to ATRIM6 of the channel

Electrical characteristics
--------------------------

The rows below are from the sign-off run of commit 9305778 on 2026-12-21, kept in ``runs/signoff_corners.md``.
Every testbench that contains the core simulates its capacitance-only extraction ("extracted core"), and the loop
testbench holds only the bias block and the difference amplifier, with copies of the detectors at their LO-on point
on its inputs ("schematic"). Rows marked "model" are from the SystemVerilog model with its parameters from block
runs of the same netlists at each corner, and the logic and flow rows are from the trim register's RTL and its
routed block. Typical is the worse band at the typical corner, and worst is over every corner, band and mismatch
sample. The offset and trim rows take 20 mismatch samples at every corner, and the offset figures are the mean plus
or minus 3 sigma. Every LO-on reading is checked for settling by its testbench. The compression figure is a lower
bound, because the testbench stops at -17 dBm, and the 1 dB point itself is given below the table.
output_common_mode, amp_headroom, baseband_mismatch, isolation_mismatch, phase_carry_step, register_offset_error,
register_pins, model_output and model_agreement_low are rows of the project's own, and core_beat is the row of
``signoff/core.toml`` on the core alone. amp_headroom is missed and stays on the pending list with its attempts.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 26 14 14

   * - Row
     - Limit
     - Typical
     - Worst
     - Status
     - From
   * - baseband_output
     - at least 10 mV
     - 22.6
     - 14.1 at slow_hot 2.4 GHz
     - met
     - extracted core
   * - isolation
     - at least 30 dB
     - 59.0
     - 59.0 at typ 2.4 GHz
     - met
     - extracted core
   * - compression
     - at least -22 dBm
     - -17.0 (lower bound)
     - -17.0 (lower bound)
     - met
     - extracted core
   * - supply_current
     - at most 15 mA
     - 10.7
     - 10.7 at typ 2.4 GHz
     - met
     - extracted core
   * - offset_untrimmed
     - -25 to 25 mV
     - -9.6 to 10.6 (0.9 GHz)
     - -11.1 to 12.9 at fast_cold 0.9 GHz
     - met
     - extracted core
   * - offset_trimmed
     - -2 to 2 mV
     - -1.18 to 1.20 (2.4 GHz)
     - -1.23 at slow_hot, 1.23 at fast_cold, 2.4 GHz
     - met
     - extracted core
   * - trim_range
     - at least 30 mV
     - 69.7
     - 46.9 at slow_cold 0.9 GHz sample 20
     - met
     - extracted core
   * - trim_step
     - at most 3 mV
     - 1.55
     - 1.64 at fast_cold 0.9 GHz sample 2
     - met
     - extracted core
   * - phase_range
     - at least 6 deg
     - 12.32
     - 10.61 at fast_cold
     - met
     - extracted core
   * - phase_step
     - at most 0.5 deg
     - 0.255
     - 0.289 at slow_hot
     - met
     - extracted core
   * - function_typical
     - at least 5 mV
     - 45.9
     - 45.9 at typ 2.4 GHz
     - met
     - extracted core
   * - function
     - at least 5 mV
     - 45.9
     - 26.5 at slow_hot 2.4 GHz
     - met
     - extracted core
   * - stability_differential
     - at least 50 deg
     - 87.0
     - 70.2 at slow_cold
     - met
     - schematic
   * - stability_common_mode
     - at least 45 deg
     - 54.6
     - 48.9 at fast_cold
     - met
     - schematic
   * - startup
     - at most 5 us
     - 0.988
     - 1.12 at slow_cold
     - met
     - extracted core
   * - model_agreement
     - at most 1 dB
     - +0.13
     - +0.16 at slow_cold (+0.06 to +0.16)
     - met
     - model against extracted core
   * - logic_bench
     - at most 0
     - 0 of 167 checks
     - 0
     - met
     - RTL and model
   * - logic_reset
     - at most 0
     - 0 of 61 bits
     - 0
     - met
     - RTL
   * - flow_setup_slack
     - at least 0 ns
     - 22.7
     - 22.7 over slow and fast
     - met
     - routed register
   * - flow_hold_slack
     - at least 0 ns
     - 0.094
     - 0.094 at fast
     - met
     - routed register
   * - flow_violations
     - at most 0
     - 0
     - 0
     - met
     - routed register
   * - offset_drift (stretch)
     - at most 20 uV/C
     - 22.1 at 2.4 GHz (5 samples)
     - 22.1 at typ sample 3, 2.4 GHz; also missed, by more, at 0.9 GHz, which the testbench does not run
     - missed, pending
     - extracted core
   * - bpsk_model (stretch)
     - at most 0
     - 0
     - 0 at every corner
     - met
     - model
   * - output_common_mode
     - -10 to 10 %
     - -3.06
     - -4.16 at slow_cold
     - met
     - schematic
   * - amp_headroom
     - at least 100 mV
     - 70.1 (0.9 GHz)
     - -3.5 at slow_cold 0.9 GHz
     - missed, pending
     - extracted core
   * - baseband_mismatch
     - at least 10 mV
     - none (slow_hot only)
     - 11.86 at slow_hot 2.4 GHz sample 8
     - met
     - extracted core
   * - isolation_mismatch
     - at least 30 dB
     - 49.2
     - 49.2 at typ 0.9 GHz sample 12
     - met
     - extracted core
   * - phase_carry_step
     - at most 0.5 deg
     - 0.372
     - 0.372 at typ sample 4
     - met
     - extracted core
   * - register_offset_error
     - -0.5 to 0.5 mV
     - 0.0001
     - 0.0015 at slow_cold
     - met
     - extracted core and RTL
   * - register_pins
     - at most 0
     - 0
     - 0
     - met
     - extracted core and RTL
   * - model_output
     - at least 10 mV
     - 22.9
     - 14.1 at slow_hot
     - met
     - model
   * - model_agreement_low
     - at least -1 dB
     - +0.13
     - +0.06 at slow_hot
     - met
     - model against extracted core
   * - core_beat
     - at least 1.5 uA
     - 2.96
     - 1.80 at slow_hot
     - met
     - extracted core

.. image:: baseband.png
   :width: 80%

The picture is drawn from ``make baseband`` (``runs/baseband.txt``, commit ab0830b), which runs the beat testbench at
the four corners in both bands and gives the same figures as the sign-off run of commit 9305778. The record also holds
10 mismatch samples of every corner and band. At slow_cold and 0.9 GHz the output level drifts under the beat by
2.24 mV on the nominal sample, 4.9% of the beat against the testbench's 5%, and by up to 6.0 mV in 4 of the 10
samples, which then read unsettled, because the amplifier's tail sits at its knee there (amp_headroom, pending list).

The untrimmed offset is read 180 ns after the LO is switched on and the trimmed offset 120 ns after the code change,
each within 0.1 mV of where it settles, because the LO-on offset has a tail of 40 to 60 ns (pending list). The same
20 samples at slow_cold and 0.9 GHz read at 200 ns agree with the testbench within 0.032 mV, with the same codes
(``runs/trim-settling.txt``).

The ripple at f_LO on OUTP - OUTN, taken by the beat testbench over the whole beat period, is 0.26 mV at typical and
0.47 mV at fast_cold at 0.9 GHz, under the plan's 1 mV, and under 0.04 mV at 2.4 GHz (``runs/baseband.txt``, commit
ab0830b).

Input compression
-----------------

``make compression-curve`` steps the RF from -30 dBm in 2 dB steps until the gain has fallen by 1 dB, with the
LO at -10 dBm and a 20 MHz beat, and interpolates the 1 dB point in dB. Each gain is read over the beat period from
70 to 120 ns and must agree with the period 10 ns later within 0.1 dB (every gain of the record agreed within 0.04 dB). The figures are from the record of commit
b6f4f8e (``runs/compression-curve.txt``), on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - 0.9 GHz (dBm)
     - 2.4 GHz (dBm)
   * - typ
     - -12.8
     - -12.2
   * - slow_hot
     - -13.4
     - -12.0

Block figures at the corners
----------------------------

The block testbenches were run by ``make blocks`` at commit 3d6f075 and recorded in ``runs/blocks.txt``, on the
schematic. The balun figures are at 0.9 GHz. The core testbench drives the combiner from ideal 200 ohm sources (90 mV
at 0.9 GHz, 80 mV at 2.4 GHz), so its LO at the gates is not the LO that lobuf delivers, and holds the detector
outputs at the virtual-ground level. Each cell gives typ, slow_hot, slow_cold and fast_cold in that order.

.. list-table::
   :header-rows: 1
   :widths: 10 40 30 20

   * - Block
     - Figure
     - typ, slow_hot, slow_cold, fast_cold
     - Plan
   * - balun
     - Return loss
     - 13.3, 16.1, 15.7, 11.3 dB
     - at least 10 dB
   * - balun
     - LO at the in-phase output
     - 91.6, 98.2, 92.9, 74.7 mV
     - about 90 mV
   * - balun
     - Smallest common-gate current over the LO cycle, share of its mean
     - 0.64, 0.62, 0.52, 0.66
     - at least 0.5
   * - core
     - RF at the combiner node, -30 dBm, 0.9 GHz
     - 8.6, 8.6, 8.2, 8.1 mV
     - 10 mV
   * - core
     - LO and RF at the detector gates, 0.9 GHz
     - 187 and 20.1, 188 and 20.2, 213 and 21.2, 193 and 19.3 mV
     - 270 and 30 mV
   * - core
     - LO and RF at the detector gates, 2.4 GHz
     - 144 and 18.1, 143 and 18.0, 158 and 18.5, 149 and 17.6 mV
     - 240 and 27 mV
   * - core
     - Smallest current of a combiner side over the LO cycle, share of its bias, worse band
     - 0.72, 0.69, 0.61, 0.73
     - at least 0.2
   * - core
     - Beat current of each detector, 0.9 GHz
     - 5.01, 3.16, 6.18, 7.14 uA
     - 3.5 uA
   * - core
     - Beat current of each detector, 2.4 GHz
     - 3.54, 2.19, 3.96, 5.19 uA
     - 3.0 uA
   * - core
     - DC current drawn from each virtual ground by the LO, 0.9 GHz
     - 27.0, 15.9, 32.9, 43.5 uA
     -

The phase testbench gives the LO that lobuf delivers at the combiner gates, and the loop testbench gives the
difference amplifier's figures. Both run at every corner in the sign-off run (see the electrical characteristics).
In the sign-off run, lobuf delivers 89.9 to 92.2 mV at 0.9 GHz and 66.1 to 76.1 mV at 2.4 GHz over the PTRIM codes
at typical, 77.7 to 94.9 mV at 0.9 GHz over the other corners (the most at slow_hot, code 0) and 54.7 to 73.6 mV at
2.4 GHz (the least at slow_cold, code 127), against the plan's 75 to 95 mV, which is missed at 2.4 GHz and listed. The difference amplifier's transimpedance is 3530 to 4360 ohm and
its bandwidth 20.8 to 33.0 MHz over the corners.

Trims
-----

ATRIM steers 128 binary-weighted PMOS units of about 0.15 uA between the two virtual grounds, with one more unit
always on OUTA, so code 64 is balanced and a higher code raises OUTP - OUTN by about 1.2 mV a code (the trim testbench prints the
mean step of every sample as lsb_mv). PTRIM steers the
tail of each of the seven lobuf slices between a direct pair and a pair driven through a shared RC lag. The phase
falls steadily with the code over the whole code range (phase_range and phase_step in the electrical
characteristics).
The phase trim is set before the offset trim, because it moves the LO amplitude slightly. The offset code is
searched for each band, corner and mismatch sample.

.. image:: phase_codes.png
   :width: 80%

.. image:: trim_staircase.png
   :width: 80%

The phase of every PTRIM code is from the phase testbench at typ (``make phase-codes``, ``runs/phase_codes.txt``,
commit ffd1a5f), and the staircase from the trim testbench at typ and 2.4 GHz, nominal (``make staircase``,
``runs/trim_staircase.txt``, commit 1aa7e1b).

Trim register
-------------

The trim register holds one PTRIM and one ATRIM code for each band and a band bit, which selects the pair that
drives the channel, because the LO-driven offset and the phase error both change between bands. It is written over a
four-wire serial port in frames of 32 bits. While csn is low, sdi is shifted in on each rising sck edge, most
significant bit first, and the rising edge of csn loads the frame. A frame of any other length than 32 bits is
dropped and the codes stay as they were, so a frame cut short by a host reset leaves no partial code. sdo returns the
word held before the frame, so a frame of 32 bits reads the old word while it writes the new one. The register
contains 69 flip-flops, as Yosys synthesises it in the flow testbench, and is routed by the kit's OpenROAD
flow (``flow/``).

.. list-table:: Register word
   :header-rows: 1
   :widths: 14 26 14 46

   * - Bits
     - Field
     - Reset
     - Description
   * - 31
     - band
     - 0
     - 0 selects the 0.9 GHz pair, 1 the 2.4 GHz pair
   * - 30:28
     - reserved
     - 0
     - ignored on write, read as 0
   * - 27:21
     - ptrim_2p4
     - 64
     - PTRIM of the 2.4 GHz band
   * - 20:14
     - atrim_2p4
     - 64
     - ATRIM of the 2.4 GHz band
   * - 13:7
     - ptrim_0p9
     - 64
     - PTRIM of the 0.9 GHz band
   * - 6:0
     - atrim_0p9
     - 64
     - ATRIM of the 0.9 GHz band

Model
-----

``model/sixport_i.sv`` is a real-number complex-envelope model of the channel for chip simulation, in
SystemVerilog, run in Verilator (and compiled by Icarus as well). It follows the blocks: the balun's two complex
gains, lobuf's gain linear in PTRIM, the combiner's LO and RF gains to S1 and S2 under the LO with their compression,
each detector's rectified current as a polynomial (k2 A^2 + k3 A^3 + k4 A^4) in the envelope A at its gate, the
difference amplifier's transimpedance with a second-order section and a real pole, the ATRIM step, the offsets of
the parts and the output noise. Every parameter is taken at each corner from large-signal block runs of the same
netlists that the transistor testbenches simulate, with the LO at -10 dBm, because small-signal gains would put
1.5 to 2.7 dB more LO on the detectors (design review R10). The noise density is taken from ``.noise`` of the
channel with the LO off, so it is an estimate, because the detectors are driven by the LO in operation.

.. list-table:: Ports of ``sixport_i_model``
   :header-rows: 1
   :widths: 16 16 68

   * - Port
     - Type
     - Description
   * - clk
     - logic
     - each rising edge advances the model by ``time_step_s`` (0.25 ns)
   * - rf_re, rf_im
     - real
     - RF complex envelope about the LO frequency, V peak at a matched pin (0.01 V is -30 dBm)
   * - lo_amp
     - real
     - LO amplitude at a matched pin, V peak (0.1 V is -10 dBm), 0 with the LO off
   * - ptrim, atrim
     - logic [6:0]
     - trim codes, as at the channel's pins
   * - out_diff
     - real
     - OUTP - OUTN in V

The parameters are read from the file named by ``+model_params=PATH``. ``tests/cases/model_typ_2p4.params`` holds
those of the typical corner at 2.4 GHz. ``+model_seed=N`` seeds the noise and ``+model_noise=0`` turns it off.

The model's agreement with the transistors and its stretch BPSK run are rows of the electrical characteristics.
The model's compression is fitted through -17 and -10 dBm. At 2.4 GHz its gain falls as the transistors' does
within 0.15 dB from -30 to -7 dBm at typ and slow_hot, and it puts the 1 dB point at -12.48 and -11.85 dBm against
the transistors' -12.05 and -11.78 dBm (one-off runs on commit e23728e, ``runs/model_compression_attempts.md``). At
0.9 GHz the model's fit does not settle at -10 dBm and gives no compression figure (pending list).
``make model-curves`` runs the model over records too long for the transistor testbenches, at typ and slow_hot in
both bands. Its record, ``runs/model-curves.txt`` (2026-12-21), is of the model before its compression reached
-10 dBm. The
baseband output falls with the RF offset through the amplifier's pole, from 23.6 mV at 1 MHz to 20.1 mV at 20 MHz
and 9.6 mV at 40 MHz at typ and 2.4 GHz (14.7, 10.8 and 3.9 mV at slow_hot).

.. image:: model_compression.png
   :width: 80%

.. image:: bpsk_eye.png
   :width: 80%

The eye is drawn by ``make plots`` from 400 bits of the model with the typical parameter file, its noise (seed 1)
and the ATRIM code that cancels its own offset.

Error budget
------------

The offset is OUTP - OUTN with the LO on and the RF off, at code 64 before trim. ``make offset-split`` splits it for
the 20 mismatch samples of the sign-off seeds at typ and fast_cold, 0.9 GHz, and records the run in
``runs/offset-split.txt`` (commit 55427b0). For each sample, copies of the netlist keep the mismatch of one group of
blocks and switch it off elsewhere (the kit's per-device ``mm_ok``), and each part is that copy's offset less the
offset with no mismatch at all. LO self-mixing is the part of balun, lobuf and combiner, whose LO-off part is zero,
so it is the LO leaking to the RF node and the LO imbalance between S1 and S2. The detector part holds both
detectors and their bias replica. The split runs on the schematic, because its groups are the schematic's
subcircuits, while the offset rows themselves are judged with the core extracted. The parts' sigmas add in
variance to 14 to 18% more than the measured totals, with the LO off as well as on, because over these 20 samples
the detector part is correlated with the LO and amplifier parts by -0.2 to -0.3 (each sample's figures in the same
run).

.. list-table:: One sigma over 20 samples, mV, 0.9 GHz
   :header-rows: 1
   :widths: 30 12 12 12 12 11 11

   * - Part
     - typ, before trim
     - typ, after trim
     - fast_cold, before trim
     - fast_cold, after trim
     - typ, LO off
     - fast_cold, LO off
   * - Detector mismatch (M5, M6, replica)
     - 2.98
     - 0.71
     - 3.56
     - 1.13
     - 1.91
     - 2.45
   * - LO self-mixing (balun, lobuf, combiner)
     - 2.72
     - 0.59
     - 2.43
     - 0.48
     - 0.00
     - 0.00
   * - Difference amplifier
     - 1.88
     - 0.32
     - 1.84
     - 0.47
     - 1.99
     - 1.92
   * - atrim at mid code
     - 0.07
     - 0.03
     - 0.08
     - 0.02
     - 0.07
     - 0.07
   * - bias
     - 0.09
     - 0.03
     - 0.05
     - 0.01
     - 0.01
     - 0.00
   * - Total, measured
     - 3.78
     - 0.37
     - 4.11
     - 0.35
     - 2.33
     - 2.67

The totals after trim are measured again at the code that the trim testbench chooses for each sample. They are close
to the quantisation of an LSB near 1.2 mV (0.35 mV), because one code cancels the sum of every part. The parts after
trim are not measured one by one. Each is the part before trim scaled by the sample's trimmed total over its total
before trim, so the column is a bookkeeping of the residue and not a measurement. These shares are correlated and do
not add in variance to the total. The detector and the LO path set the offset before trim. The detector part grows
from typ to fast_cold, and the offset before trim is largest at fast_cold and 0.9 GHz (offset_untrimmed). The
planned budget (4.0, 3.0 and 2.0 mV for the detectors, the LO self-mixing and the amplifier at typical, 5.5 mV in
all) is met by every part.

Layout
------

.. image:: core_layout.png
   :width: 100%

The core is 154 by 223 um (34,272 um2). It is drawn by ``layout/core.py`` from the kit's PCells, with every size
taken from the netlists, and checked by the kit's KLayout DRC and by Magic and netgen LVS in ``signoff/core.toml``.
The combiner pair, its degeneration and load resistors, its load sources and both detectors' M5 and M6 sit in one
column on the symmetry axis, each pair ABBA with a one-finger dummy at both ends. The combiner pair and its load
sources are drawn in 8 fingers a device, because the extraction keeps every finger as a transistor and each one
costs simulation time. The coupling capacitors are mirrored beside the devices they feed, each mirrored pair of nets
runs in a channel of its own, and a ptap ring on VSS surrounds the core. The capacitance-only extraction holds
503 fF of wiring in all, with 23.8 and 23.9 fF on S1 and S2, 16.4 and 16.9 fF on the combiner gates, 14.0 and
13.9 fF on the detector gates and 5.3 and 5.0 fF on OUTA and OUTB (the extracted netlist of the sign-off run of
commit 887a2e3, summed net by net). Most of what is on S1 and S2 is the drain metal inside the combiner pair and its
load sources. The mirrored nets differ by 0.5 fF at the most.

