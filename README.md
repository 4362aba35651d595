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
with the estimated wire load of each net between blocks. The combiner and the two detectors form `core`, which will
be drawn common-centroid. Nothing is drawn yet.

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

RESULTS_TABLE

## Use

The project needs the sign-off command `signoff`, which is installed on the design machines. It judges every row of
the specification over the corners and mismatch samples, and its last line is the verdict: only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every item that failed is on the pending list, `signoff/pending`. ngspice 45
with libngspice, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3 with pytest are needed as well.

Simulate the channel at the typical corner in both bands and print its main figures:

    make typical

Run the tests, which include the whole sign-off (about half an hour on 8 cores):

    make check

`make blocks` runs the block testbenches, and `make corners` and `make mc` run the longer sweeps whose results are
kept in `runs/`. The reference manual is in `doc/`.
