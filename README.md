# sixport_i

sixport_i is the I channel of a dual-band (0.9 and 2.4 GHz) direct-conversion demodulator for IHP SG13G2. It uses
additive mixing, as an active six-port does: the RF is added to each phase of a balanced LO by one differential pair,
two matched power detectors rectify the two sums, and a difference amplifier forms P1 - P2, which is proportional to
A_RF A_LO cos(phi). No multiplying mixer is used. The channel runs from one supply of 1.08 to 1.32 V over -20 to
85 C, with sg13_lv MOS, rppd resistors and MIM capacitors only.

```
 LO 50 ohm --> balun --> lobuf --------> combiner --S1 = LO + RF--> detector A --+
              (CS+CG)   (PTRIM[6:0])     ^   |                                  +--> diffamp --> OUTP, OUTN
                                         |   +---S2 = -LO + RF--> detector B --+     (2 pF each)
 RF 50 ohm ------------------------------+           atrim (ATRIM[6:0]) -------+
 bias --> every block
```

Every block is a hand-written SPICE subcircuit in `circuits/`, and `circuits/sixport_i.spice` wires them together
with the estimated wire load of each net between blocks. The combiner and the two detectors form `core`, which is
drawn common-centroid by `layout/core.py`, a klayout.db script that places the kit's PCells with the netlists' sizes
and writes `build/layout/core.gds`. The core passes the kit's KLayout DRC and a Magic and netgen LVS, and every
testbench simulates its capacitance-only extraction. The other blocks are still schematics.

![core layout](doc/core_layout.png)

The picture is made from the layout by `make plots` (`layout/plot.py`).

The core is 154 by 223 um, as `layout/core.py` prints it. The combiner pair, the detector pair and their loads sit in one column on the symmetry
axis, each pair ABBA with dummies at both ends, with the coupling capacitors mirrored beside them and a ptap guard
ring around all.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one domain for analog and trim inputs |
| LO | input | LO, single-ended from a 50 ohm source, AC-coupled on chip, -10 dBm |
| RF | input | RF, single-ended from a 50 ohm source, AC-coupled on chip |
| OUTP, OUTN | output | baseband I output, differential, common mode near VDD/2, 2 pF from each pin to VSS |
| PTRIM0 to PTRIM6 | input | phase trim code, binary, CMOS levels, 64 is mid-range |
| ATRIM0 to ATRIM6 | input | offset trim code, offset binary, CMOS levels, 64 is no correction, a higher code raises OUTP - OUTN |

The trim codes are static. The testbenches drive them through 1 kohm, and in the finished IP the trim register
(`logic/trim_register.sv`) drives them. It holds one PTRIM and one ATRIM for each band and a band bit that selects
the pair, and is written over a serial port in frames of 32 bits (register map in `doc/datasheet.rst`).

| Pin | Direction | Description |
|---|---|---|
| rstn | input | asynchronous reset, active low, sets every code to 64 and the band bit to 0 |
| sck | input | serial clock, 25 MHz at most, sdi is taken on its rising edge |
| csn | input | frame select, active low, a frame of 32 bits is loaded on its rising edge |
| sdi | input | serial data in, most significant bit first |
| sdo | output | the word held before the frame, most significant bit first, 0 while csn is high |
| ptrim[6:0], atrim[6:0] | output | the codes of the selected band, to PTRIM0 to PTRIM6 and ATRIM0 to ATRIM6 |

`model/sixport_i.sv` is a real-number complex-envelope model of the channel in SystemVerilog for chip simulation,
run in Verilator. It takes its parameters at each corner from block runs of the same netlists, so its figures say
that they are from the model.

## Results

Every figure below is from the sign-off run of commit 9305778 on 2026-12-21 (`bash .ci/run` in a fresh clone, 8
cores), whose tables are kept in `runs/signoff_corners.md`. Every testbench that contains the core simulates its
capacitance-only extraction with the other blocks as schematics ("extracted core" below). The loop testbench holds
the bias block and the difference amplifier alone, with copies of the detectors at their LO-on point on its inputs,
so its rows are from the schematic. The model's rows compare or read the SystemVerilog model, whose parameters come
from block runs of the same netlists at each corner ("model"), the logic rows are from the register's RTL, and the
flow rows from the routed register. Typical is the worse band at the typical corner. Worst is over the corners typ,
slow_hot, slow_cold and fast_cold, and for the mismatch rows over their samples (20 for the offset and trim rows,
whose figure is the mean plus or minus 3 sigma). Every LO-on reading is checked for settling by its testbench, which
fails the run while it still moves. The compression testbench stops at -17 dBm, so its figure is a lower bound, and
`make compression-curve` gives the 1 dB point itself: -12.2 dBm at typ and -12.0 dBm at slow_hot at 2.4 GHz, -12.8 and
-13.4 dBm at 0.9 GHz (`runs/compression-curve.txt`). output_common_mode, amp_headroom, baseband_mismatch,
isolation_mismatch, phase_carry_step, register_offset_error, register_pins, model_output and model_agreement_low are
rows of the project's own, and core_beat is the row of `signoff/core.toml`.

| Row | Limit | Typical | Worst | Status | From |
|---|---|---|---|---|---|
| baseband_output | at least 10 mV | 22.6 | 14.1 at slow_hot 2.4 GHz | met | extracted core |
| isolation | at least 30 dB | 59.0 | 59.0 at typ 2.4 GHz | met | extracted core |
| compression | at least -22 dBm | -17.0 (lower bound) | -17.0 (lower bound) | met | extracted core |
| supply_current | at most 15 mA | 10.7 | 10.7 at typ 2.4 GHz | met | extracted core |
| offset_untrimmed | -25 to 25 mV | -9.6 to 10.6 (0.9 GHz) | -11.1 to 12.9 at fast_cold 0.9 GHz | met | extracted core |
| offset_trimmed | -2 to 2 mV | -1.18 to 1.20 (2.4 GHz) | -1.23 at slow_hot, 1.23 at fast_cold, 2.4 GHz | met | extracted core |
| trim_range | at least 30 mV | 69.7 | 46.9 at slow_cold 0.9 GHz sample 20 | met | extracted core |
| trim_step | at most 3 mV | 1.55 | 1.64 at fast_cold 0.9 GHz sample 2 | met | extracted core |
| phase_range | at least 6 deg | 12.32 | 10.61 at fast_cold | met | extracted core |
| phase_step | at most 0.5 deg | 0.255 | 0.289 at slow_hot | met | extracted core |
| function_typical | at least 5 mV | 45.9 | 45.9 at typ 2.4 GHz | met | extracted core |
| function | at least 5 mV | 45.9 | 26.5 at slow_hot 2.4 GHz | met | extracted core |
| stability_differential | at least 50 deg | 87.0 | 70.2 at slow_cold | met | schematic |
| stability_common_mode | at least 45 deg | 54.6 | 48.9 at fast_cold | met | schematic |
| startup | at most 5 us | 0.988 | 1.12 at slow_cold | met | extracted core |
| model_agreement | at most 1 dB | +0.13 | +0.16 at slow_cold (+0.06 to +0.16) | met | model against extracted core |
| logic_bench | at most 0 | 0 of 167 checks | 0 | met | RTL and model |
| logic_reset | at most 0 | 0 of 61 bits | 0 | met | RTL |
| flow_setup_slack | at least 0 ns | 22.7 | 22.7 over slow and fast | met | routed register |
| flow_hold_slack | at least 0 ns | 0.094 | 0.094 at fast | met | routed register |
| flow_violations | at most 0 | 0 | 0 | met | routed register |
| offset_drift (stretch) | at most 20 uV/C | 22.1 at 2.4 GHz (5 samples) | 22.1 at typ sample 3, 2.4 GHz; also missed, by more, at 0.9 GHz, which the testbench does not run | missed, pending | extracted core |
| bpsk_model (stretch) | at most 0 | 0 | 0 at every corner | met | model |
| output_common_mode | -10 to 10 % | -3.06 | -4.16 at slow_cold | met | schematic |
| amp_headroom | at least 100 mV | 70.1 (0.9 GHz) | -3.5 at slow_cold 0.9 GHz | missed, pending | extracted core |
| baseband_mismatch | at least 10 mV | none (slow_hot only) | 11.86 at slow_hot 2.4 GHz sample 8 | met | extracted core |
| isolation_mismatch | at least 30 dB | 49.2 | 49.2 at typ 0.9 GHz sample 12 | met | extracted core |
| phase_carry_step | at most 0.5 deg | 0.372 | 0.372 at typ sample 4 | met | extracted core |
| register_offset_error | -0.5 to 0.5 mV | 0.0001 | 0.0015 at slow_cold | met | extracted core and RTL |
| register_pins | at most 0 | 0 | 0 | met | extracted core and RTL |
| model_output | at least 10 mV | 22.9 | 14.1 at slow_hot | met | model |
| model_agreement_low | at least -1 dB | +0.13 | +0.06 at slow_hot | met | model against extracted core |
| core_beat | at least 1.5 uA | 2.96 | 1.80 at slow_hot | met | extracted core |

The amplifier's tail has too little headroom once the detectors' LO-on draw lowers its inputs (amp_headroom), and no
lift of the inputs serves both the tail and the PMOS sources on the same node at slow_hot, so that row stays on the
pending list with its attempts. The LO-on offset settles with a tail of 40 to 60 ns, from the amplifier's input
common mode and from lobuf's gate bias, so the trim testbench reads 180 ns after the LO is switched on and 120 ns
after the code change. The same 20 samples at slow_cold and 0.9 GHz read at 200 ns agree with it within 0.032 mV
(`runs/trim-settling.txt`). The LO at the combiner gates still follows the pin level and the band (36 to 119 mV
over -13 to -7 dBm, `benches/lo_at_gates.sp`), and a limiting drive that holds it at every crossing has not been
found (`runs/lo_drive_attempts.md`).

`signoff/crossings.toml` keeps the cases that failed once at the crossings of transistors, passives, supply and
temperature (`make crossings`, `runs/crossings.txt`). The baseband output at ss, 85 C and 1.08 V with fast passives
is 10.06 mV at 2.4 GHz, the least margin of any crossing. `signoff/core.toml` and `signoff/crossings.toml` end SIGNOFF
PASS, and `signoff/sixport_i.toml` ends SIGNOFF OPEN on amp_headroom alone. The pending list, `signoff/pending`,
holds that row, the LO drive and its rows, the combiner's load control, the LO-on tail, the testbenches without a
settling check yet, the model's compression at 0.9 GHz, the stretch row offset_drift and the CPU time, each with its
reason. The whole run took 36.8 minutes and 282 CPU minutes on 8 cores, and gave the same figures in 29.6 minutes
and 224 CPU minutes in the run of commit b409d50 and in 23.9 minutes and 180.7 CPU minutes in that of commit c03fe4e.
Three of the four runs since the trim testbench's reads wait for the LO-on tail were over the 190 CPU minutes aimed
at, and the time follows the machine (verification chapter, CPU time).

## Use

The project needs the sign-off command `signoff`, which is installed on the design machines. It judges every row of
the specification over the corners and mismatch samples, and its last line is the verdict: only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every item that failed is on the pending list, `signoff/pending`. ngspice 45
with libngspice, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with its Python module (`$PYTHON_EXE`), Magic and
netgen, Verilator, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and Python 3
with NumPy and pytest are needed as well.

The test command is `make check`. It builds the layout, the model and the register, prints the pending list, runs
the unit tests and the known-answer decks of the testbenches' measures (`make test`), and runs the whole sign-off of
every configuration. On a fresh machine, `.ci/run` installs what the tests use and then runs `make check`:

    bash .ci/run

Build the core layout, and draw it and the datasheet's curves in `doc/` (this installs matplotlib):

    make layout
    make plots

Simulate the channel at the typical corner in both bands and print its main figures:

    make typical

Build the trim register for the mixed-signal testbench, and take it through the OpenROAD flow:

    make logic
    make flow

The longer runs are make targets whose results are kept in `runs/`: `make blocks` (block testbenches at the four
corners), `make corners`, `make crossings` (every block's shortest testbench at the crossings of transistors,
passives, supply and temperature), `make mc` (200 mismatch samples of the trim testbench at typical),
`make offset-split` (the offset split into its parts, for the error budget), `make model-curves` (the model's
compression and its output over the RF offset), `make bpsk` (10,000 bits through the model at every corner),
`make compression-curve` (the transistors' gain against RF level up to the 1 dB point, typ and slow_hot, both
bands), `make trim-settling` (the trim testbench against the same samples read at 200 ns), and `make baseband`,
`make phase-codes` and `make staircase` (the datasheet's curves, drawn by `make plots`). Each record's first line
names the commit and the configuration that made it.
`make model-params` writes the model's typical parameter file, `tests/cases/model_typ_2p4.params`. The reference
manual is in `doc/`.
