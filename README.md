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

The core is 154 by 216 um. The combiner pair, the detector pair and their loads sit in one column on the symmetry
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

The trim codes are static. The testbenches drive them through 1 kohm.

## Results

Every figure below is from the sign-off run of commit 5ce69fd on 2026-12-20 (`bash .ci/run` in a fresh clone),
whose tables are kept in `runs/signoff_first_cut.md`. All of them are from the schematic: the core is not drawn yet,
so the rows that the specification asks for after extraction are judged on the schematic, and the model is not
built. Typical is the worse of the two bands at the typical corner. Worst is over the corners typ, slow_hot,
slow_cold and fast_cold, and for the offset rows over 20 mismatch samples at each. The compression testbench stops
at -17 dBm, where the gain had fallen by at most 0.35 dB, so its figure is a lower bound. output_common_mode is a
row of the project's own.

| Row | Limit | Typical | Worst | Status | From |
|---|---|---|---|---|---|
| baseband_output | at least 10 mV | 29.2 | 16.5 at slow_hot 2.4 GHz | met | schematic |
| isolation | at least 30 dB | 63.4 | 57.6 at fast_cold 2.4 GHz | met | schematic |
| compression | at least -22 dBm | -17.0 (lower bound) | -17.0 (lower bound) at typ 0.9 GHz | met | schematic |
| supply_current | at most 15 mA | 10.5 | 10.5 at typ 2.4 GHz | met | schematic |
| offset_untrimmed | -25 to 25 mV | -27.5 | -37.7 at fast_cold 0.9 GHz, 3 sigma | missed, pending | schematic |
| offset_trimmed | -2 to 2 mV | 1.35 | -1.38 at slow_hot 0.9 GHz, 3 sigma | met | schematic |
| trim_range | at least 30 mV | 68.5 | 46.0 at slow_cold 0.9 GHz sample 8 | met | schematic |
| trim_step | at most 3 mV | 1.45 | 1.50 at fast_cold 0.9 GHz sample 17 | met | schematic |
| phase_range | at least 6 deg | 12.4 | 10.6 at fast_cold | met | schematic |
| phase_step | at most 0.5 deg | 0.255 | 0.294 at slow_hot | met | schematic |
| function_typical | at least 5 mV | 60.2 | 60.2 at typ 2.4 GHz | met | schematic |
| function | at least 5 mV | 60.2 | 33.8 at slow_hot 2.4 GHz | met | schematic |
| stability_differential | at least 50 deg | 81.9 | 74.8 at slow_cold | met | schematic |
| stability_common_mode | at least 45 deg | 53.9 | 48.4 at fast_cold | met | schematic |
| startup | at most 5 us | 0.992 | 1.09 at slow_cold | met | schematic |
| model_agreement | at most 1 dB |  |  | not built, pending |  |
| logic_bench | at most 0 |  |  | not built, pending |  |
| logic_reset | at most 0 |  |  | not built, pending |  |
| flow_setup_slack | at least 0 ns |  |  | not built, pending |  |
| flow_hold_slack | at least 0 ns |  |  | not built, pending |  |
| flow_violations | at most 0 |  |  | not built, pending |  |
| offset_drift | at most 20 uV/C |  |  | stretch row, not built |  |
| bpsk_model | at most 0 |  |  | stretch row, not built |  |
| output_common_mode | -10 to 10 % | 3.25 | 7.38 at slow_hot | met | schematic |

The configuration `signoff/crossings.toml` holds the same baseband output and common-mode rows at slow transistors
with fast passives and the reverse, at 1.08 V. There the baseband output is 10.0 mV at its worst (ss, 85 C, fast
passives, 2.4 GHz), which meets the row, and the output common mode is 15.5% above VDD/2 at the same crossing, which
misses the project's window of 10% and is on the pending list.

The sign-off ends `SIGNOFF OPEN` for both configurations: every item that fails is on `signoff/pending`, which also
lists the parts of the specification that are not built yet (the core layout and its configuration, the model, the
trim register and its flow, the planted faults and the stretch benches).

## Use

The project needs the sign-off command `signoff`, which is installed on the design machines. It judges every row of
the specification over the corners and mismatch samples, and its last line is the verdict: only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every item that failed is on the pending list, `signoff/pending`. ngspice 45
with libngspice, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3 with pytest are needed as well.

On a fresh machine, install what the tests use and run them, including the whole sign-off of both configurations
(about 25 minutes on 8 cores):

    bash .ci/run

Simulate the channel at the typical corner in both bands and print its main figures:

    make typical

`make blocks` runs the block testbenches, and `make corners` and `make mc` run the longer sweeps whose results are
kept in `runs/`. The reference manual is in `doc/`.
