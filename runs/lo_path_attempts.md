# LO path, attempts on the corners and the crossing, 2026-12-21

Three items of the LO path were open: the baseband output at the crossing ss_fastpass_hot (ss, fast passives, 85 C,
1.08 V) at 2.4 GHz, the LO window at the combiner gates (budget_lo_at_gates) and the common-gate share of the balun
(budget_balun_cg_share). Every figure below is from the sign-off configurations with the core extracted and the other
blocks as schematics. The committed design is commit 59d4dc0.

## What sets the spread

An operating point and an AC run of the phase testbench's netlist (code 0) gave the figures below for the committed
design. The replica current is the current in XMR2, with the nine units of the bias current that XMP2 should give in
parentheses. The gains are small-signal, from the LO pin to LOBP for the balun and from LOBP - LOBN to OUTP - OUTN for
lobuf.

| Corner | Bias (uA) | XMR2 (uA) | VDD - rcg (V) | XMCG (mA) | XMCG gm (mS) | Balun 0.9 GHz | lobuf 0.9 GHz | lobuf 2.4 GHz |
|---|---|---|---|---|---|---|---|---|
| typ | 10.06 | 65.6 (90.5) | 0.24 | 1.06 | 4.78 | 0.83 | 1.09 | 1.01 |
| slow_hot | 9.79 | 44.6 (88.1) | 0.16 | 0.72 | 3.46 | 0.68 | 1.03 | 0.95 |
| slow_cold | 6.61 | 39.7 (59.5) | 0.17 | 0.64 | 3.79 | 0.72 | 0.98 | 0.90 |
| fast_cold | 10.66 | 83.9 (95.9) | 0.36 | 1.37 | 6.02 | 0.91 | 1.14 | 1.06 |
| ss_fastpass_hot | 12.79 | 47.6 (115.1) | 0.16 | 0.77 | 3.57 | 0.57 | 0.96 | 0.90 |

The balun's current was set by the drain headroom of its PMOS mirror, not by the bias. The replicas are meant to run
at 90 uA in one 0.5 um finger, so they sit at 0.91 to 0.92 V, and at 1.08 V XMP1 and XMP2 (9 um by 1 um) had 0.16 V
and were in triode, and the 1 um by 1 um diode XMP0 pulled its own gate down to 0.19 V at ss_fastpass_hot, which left
XMB1 in triode as well. At ss_fastpass_hot the bias is the highest of all (12.8 uA, because the rppd is low), but the
replica got 41% of it, and the balun gain followed the rppd load. The CG and CS devices run at about 130 uA per um of
width, where gm rises much less than the current, so the gain at fast_cold (1.32 V, cold) was 1.6 times that at
ss_fastpass_hot, with the same passives.

lobuf's tails follow the bias within 5%, and its pair gm follows about the square root of the current, so its gain
moves less (0.96 to 1.14) but still with the rppd load. The band roll-off at typ, code 0, is 4.4% at the pin, 4.0% in
the balun from the pin to LOBP, 7.3% in lobuf, and +1.9% from LOBP to lobuf's gates.

The common-gate share depends on the overdrive of XMCG against the pin swing (about 105 mV). The overdrive was 0.34 V
at slow_cold (share 0.41), 0.37 V at slow_hot (0.48), 0.42 V at typ (0.55) and 0.46 V at fast_cold (0.59). At 1.08 V
the replica drain, which is also the gate of XMCG, cannot rise much above 0.95 V, so the overdrive at slow_cold is
held near 0.36 V, and the share can only be raised by a lower swing at the pin.

## Commands

The attempts were judged with these runs from the project's root. Attempt 1 ran only a part of them (below).

```
signoff sim signoff/sixport_i.toml balun --corner typ,slow_hot,slow_cold,fast_cold -j 3
signoff sim signoff/sixport_i.toml balun --corner typ,slow_hot,slow_cold,fast_cold --at flo=2.4e9 -j 3
signoff sim signoff/crossings.toml balun --corner ss_fastpass_hot --at flo=2.4e9 -j 1
signoff sim signoff/sixport_i.toml phase --corner typ,slow_hot,slow_cold,fast_cold -j 3
signoff sim signoff/crossings.toml phase --corner ss_fastpass_hot -j 1
signoff sim signoff/crossings.toml beat --corner ss_fastpass_hot --at flo=2.4e9 -j 1
```

Attempts 2 and 3 also ran:

```
signoff sim signoff/sixport_i.toml beat --corner typ,slow_hot,slow_cold,fast_cold --at flo=0.9e9,2.4e9 -j 3
signoff sim signoff/sixport_i.toml isolation --corner fast_cold --at flo=2.4e9 --samples 0 -j 1
signoff sim signoff/sixport_i.toml supply --corner typ -j 1
signoff sim signoff/sixport_i.toml phase_carries --corner typ --samples 5 -j 3
```

The balun testbench runs at 0.9 GHz unless --at is given. Attempt 2's isolation run was started with samples and
stopped after the nominal run and five samples, so its figure is the nominal run's.

## Attempt 1, the balun's PMOS mirror

XMP0 became 4 um by 0.5 um and XMP1 and XMP2 eight such units (32 um by 0.5 um), so the mirror needs about 0.1 V and
gives 80 uA. The replica currents rose to 76 to 90 uA at typ and fast_cold and to 46 to 62 uA at the ss corners, where
the replicas still reach the supply. Only the balun testbench at five corners, the phase testbench at fast_cold and
ss_fastpass_hot and the crossing beat were run.

## Attempt 2, a load that follows the NMOS gm

Attempt 1, and each balun load became an rppd of 5 um by 7.4 um beside a PMOS of 4 fingers of 9.5 um by 0.13 um with
its gate at VSS. The PMOS carries most of the load current and sits near the edge of saturation, so its output
resistance rises with its threshold and falls with the supply and the mobility, as the NMOS gm does (with the sizes of
attempt 3, about 360 ohm at typ, 600 ohm at slow_hot and ss_fastpass_hot and 210 ohm at fast_cold). The rppd and PMOS
shares were set in four runs of the balun testbench (below), and the total so that the largest LO at the combiner
gates at 0.9 GHz and code 0 stays under 95 mV.

| Run | rppd | PMOS | typ | slow_hot | slow_cold | fast_cold | ss_fastpass_hot, 2.4 GHz |
|---|---|---|---|---|---|---|---|
| attempt 1 | 5u by 3u | none | 89.4 | 78.7 | 81.9 | 92.3 | 58.8 |
| 2a | 5u by 4.5u | 4 by 6u | 85.5 | 82.8 | 82.8 | 76.9 | 63.3 |
| 2b | 5u by 7u | 4 by 8u | 97.3 | 100.4 | 97.6 | 81.4 | 76.0 |
| 2c | 5u by 7u | 4 by 10u | 84.7 | 89.2 | 86.0 | 69.6 | 69.5 |
| attempt 2 | 5u by 7.4u | 4 by 9.5u | 89.9 | 94.9 | 91.3 | 73.7 | 73.1 |

The figures are LOBP in mV, at 0.9 GHz unless marked. Run 2c gave 10.02 mV at the crossing with 89.3 mV at slow_hot,
0.9 GHz, code 0.

## Attempt 3, a lower swing at the pin

Attempt 2, with XCIN in two plates (19 pF) and XRSH 15 um wide instead of 10 um (the replica resistor XRR2 at 1/16 of
it, 0.9375 um), so XRSH falls to about 40 ohm and the pin peaks at 76 to 92 mV instead of 98 to 110 mV. The larger
XCIN halves its reactance at 0.9 GHz, but the pin level at 0.9 GHz over that at 2.4 GHz went only from 1.067 to 1.059
at typ. The loads were raised to 5 um by 8.5 um and 4 fingers of 8.3 um to restore the LO. An intermediate run with
XRSH 13 um gave a share of 0.487 at slow_cold, and one with loads of 5 um by 7.9 um and 4 fingers of 8.9 um gave 88.2
mV at slow_hot (0.9 GHz, code 0) and 9.57 mV at the crossing.

## Figures against the targets

The LO at the combiner gates is the phase testbench's amplitude at OUTP. Lowest and highest are over typ, slow_hot,
slow_cold and fast_cold.

| Figure | Target | Committed | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|---|
| Baseband output, ss_fastpass_hot, 2.4 GHz (mV) | at least 10 | 8.01 | 8.58 | 10.42 | 10.07 |
| LO at the gates, ss_fastpass_hot, 2.4 GHz, code 0 and 127 (mV) | | 47.7, 42.7 | 51.5, 46.1 | 66.2, 59.4 | 63.5, 56.9 |
| LO at the gates, 2.4 GHz, code 127, lowest (mV) | at least 75 | 49.6 at slow_cold | not run | 56.5 at slow_cold | 54.7 at slow_cold |
| LO at the gates, 0.9 GHz, code 0, highest (mV) | at most 95 | 94.3 at fast_cold | 95.8 at fast_cold (only corner run) | 94.4 at slow_hot | 94.9 at slow_hot |
| Code 0, 2.4 over 0.9 GHz | about 0.95 | 0.83 to 0.88 | not run | 0.80 to 0.89 | 0.78 to 0.87 |
| cg_min_ratio at 0.9 GHz, lowest | at least 0.5 | 0.406 at slow_cold | 0.440 at slow_cold | 0.441 at slow_cold | 0.517 at slow_cold |
| cg_min_ratio at 2.4 GHz, slow_cold | at least 0.5 | 0.402 | not run | 0.436 | 0.516 |
| Return loss, lowest (dB) | at least 10 | 12.5 at fast_cold | 12.4 at fast_cold | 12.4 at fast_cold | 11.3 at fast_cold |
| Status | | | missed | item 1 met | items 1 and 3 met |

The locked rows held for attempts 2 and 3. The committed figures of the beat, isolation, supply and carry rows are
from the sign-off run of commit 887a2e3 (runs/baseband.txt and runs/signoff_corners.md).

| Row | Limit | Committed | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| phase_range, 0.9 GHz (deg) | at least 6 | 10.59 at fast_cold | 10.62 at fast_cold | 10.61 at fast_cold |
| phase_step, 2.4 GHz (deg) | at most 0.5 | 0.296 at slow_hot | 0.292 at slow_hot | 0.289 at slow_hot |
| phase_carry_step, typ, 5 samples (deg) | at most 0.5 | 0.378 | 0.375 | 0.372 |
| baseband_output (mV) | at least 10 | 11.97 at slow_hot 2.4 GHz | 14.32 at slow_hot 2.4 GHz | 13.96 at slow_hot 2.4 GHz |
| isolation, fast_cold, 2.4 GHz (dB) | at least 30 | 56.3 | 62.8 | 60.3 |
| supply_current, typ (mA) | at most 15 | 10.4 | 10.74 | 10.73 |

The baseband output of attempt 3 at every corner, with the f_LO ripple at 0.9 GHz.

| Corner | 0.9 GHz (mV) | 2.4 GHz (mV) | Ripple at 0.9 GHz (mV) |
|---|---|---|---|
| typ | 36.70 (35.73 committed) | 22.58 (22.32) | 0.87 (0.79) |
| slow_hot | 25.49 (22.19) | 13.96 (11.97) | 0.53 (0.40) |
| slow_cold | 45.31 (41.16) | 21.92 (20.38) | 0.80 (0.67) |
| fast_cold | 43.84 (47.88) | 29.25 (33.02) | 1.21 (1.31) |

## LO at the detector gates

The untrimmed offset scales with the LO at the detector gates, so the trim testbench was not run. The LO there was
read from the phase testbench's netlist at code 64, as half the peak-to-peak swing of both detector gates, averaged,
over the last 1.25 ns of a 2.5 ns run at 2.4 GHz and the last 2.2 ns of a 6.7 ns run at 0.9 GHz.

| Corner | 0.9 GHz, committed (mV) | 0.9 GHz, attempt 3 (mV) | 2.4 GHz, committed (mV) | 2.4 GHz, attempt 3 (mV) |
|---|---|---|---|---|
| typ | 174 | 181 | 128 | 131 |
| slow_hot | 149 | 184 | 99 | 121 |
| slow_cold | 166 | 185 | 108 | 119 |
| fast_cold | 194 | 170 | 150 | 128 |
| ss_fastpass_hot | 112 | 153 | 82 | 108 |

The largest LO at the detector gates falls from 194 mV (fast_cold, 0.9 GHz, where the worst untrimmed offset of -16.1
to 14.4 mV was read) to 185 mV (slow_cold, 0.9 GHz). At slow_hot it rises by 23%. If the offset there scaled with the
LO alone it would stay under 1.23 times the committed worst, 19.8 mV.

## Runs that were dropped

Tails of twice the width in every lobuf slice (6 um by 1 um a unit in two fingers, with XMB0 and XMB1 doubled) raised
the tail current of slice 6 by 3 to 5% at every corner alike, so they were not kept. A lobuf load of an rppd of 4 um
by 4.4 um beside a PMOS of 5 fingers of 8 um with its gate at VSS gave 29 mV at the gates at typ, because lobuf's 1 mA
a side left the PMOS at 43 mV, where it is 54 ohm. A balun shunt XRSH of 14 um on attempt 1 gave a share of 0.507 at
slow_cold with a return loss of 9.9 dB at fast_cold.

## Result

Attempt 3 is kept. It meets the baseband output at the crossing (10.07 mV) and the common-gate share (0.516 or more at
slow_cold in both bands) with every locked row held. The LO window at the combiner gates is still missed, because
within one corner code 127 at 2.4 GHz is 0.65 to 0.78 of code 0 at 0.9 GHz against the 0.79 that the window leaves.
The PMOS loads raise the balun's output resistance at the slow corners, so the loss from 0.9 to 2.4 GHz at code 0 grew
by 3 to 5 points at slow_hot and slow_cold.
