# ATRIM reference attempts on the offset drift, from commit a9a2516 with signoff/sixport_i.toml, 2026-12-21

The kept reference (attempt 3) sets the DAC current from a fraction of the supply across resistors of the r_f type.
A ladder of two rppd from VDD to a diode (XMD) places vg1 a fixed fraction of VDD - vg0 above vg0. The follower XMF
runs at the finger current of XMD, so its gate-source voltage cancels vg0 and the step appears across XRS1 to XRS5,
five units of the amplifier's r_f (w=2u l=30.5u). The follower's drain current enters the 64-unit diode XMP0 as
before. The LSB at the output is then 2 x (step / 5 r_f) / 64 x r_f, a ratio of resistors times a fixed fraction of
the supply, so it is flat in temperature and over the resistor corners. The reference has one DC solution (a
resistor ladder into a diode, and a follower), so it needs no start-up circuit. The bias output IB_ATRIM is no
longer used, and XMN0 stays as its load.

Attempts 1 and 2 built what design review U4 and findings V7 and V8 asked for, a reference that falls with the K of
M5 at about -0.5 %/C. Both met that slope alone, and attempt 2 also held the LSB window, but neither helped the drift
row. The untrimmed offset of a sample does not drift in proportion to itself, so no single slope of the trim current
can cancel it (see the drift analysis below). Attempt 3 is the best of the three on every bench.

## Netlist of attempt 3

| Device | Size | Reason |
|---|---|---|
| XRL0 | rppd w=0.5u l=365.6u, 192 kohm | 4 uA down the ladder at typ |
| XRL1 | rppd w=0.5u l=100.6u, 53 kohm | 0.21 V step at typ, set for an LSB of 1.2 mV |
| XMD | sg13_lv_nmos w=20.8u l=1u ng=8 | 0.5 uA a finger, the finger current of XMF |
| XMF | sg13_lv_nmos w=52u l=1u ng=20 | 0.49 uA a finger at 9.8 uA, so its gate-source voltage matches XMD's |
| XRS1 to XRS5 | rppd w=2u l=30.5u each | r_f units, 20 kohm in all, so the LSB is a ratio of r_f |
| XMP0 | unchanged, w=19.2u l=8u ng=64 | 64 units, 9.8 uA at typ gives 0.15 uA a unit |
| XMN0 | unchanged | load for the unused bias output |
| XMN1 | removed | the bias current no longer sets the reference |

The ladder and the follower draw about 14 uA at typ, where XMN1 drew 10 uA. The whole block draws 33.3 uA at typ and
42.3 uA at fast_cold from its own supply pin, with the 19 uA of the DAC units (bench atrim_reference, idd_ua), and
XMN0 takes the 10 uA of the bias output as before.

## Attempts

| Attempt | Reference | Status |
|---|---|---|
| 1 | Second difference of four M5 replicas (10.4u/0.7u), gates 0, 1 and 2 steps of 62 mV above a ladder diode of four M5 at 1 uA each. The outer pair sinks from pref and XMP1/XMP2 return twice the middle current. | dropped, LSB 2.25 mV at fast_cold |
| 2 | As 1 with every replica 10.4u/2.8u (square law at a few uA) and a 93 mV step | meets the slope and the LSB window, dropped on the drift row |
| 3 | Follower with r_f units, as above | kept |

Attempt 2 had the sizes below, with XMP0 and the DAC unchanged and XMN1 removed. Attempt 1 differed in XRL0
(l=412u), XRL1 and XRL2 (l=29.5u) and in the length of every replica (0.7u).

| Device | Size | Reason |
|---|---|---|
| XRL0 | rppd w=0.5u l=379.3u, 200 kohm | 4 uA down the ladder |
| XRL1, XRL2 | rppd w=0.5u l=44u, 23 kohm each | 93 mV steps |
| XMD | sg13_lv_nmos w=41.6u l=2.8u ng=16 | four replicas at 1 uA each, so vg0 sits near threshold |
| XM0, XM2 | sg13_lv_nmos w=10.4u l=2.8u ng=4 each | gates at vg0 and vg2, drains at pref |
| XM1A, XM1B | as XM0, own instances | gates at vg1, drains into XMP1 |
| XMP1, XMP2 | sg13_lv_pmos w=9.6u l=2u ng=4 each | return twice the middle current to pref, near the density of XMP0 |

The DC testbench is `benches/atrim_reference.sp` (bench atrim_reference, no row). It holds OUTA and OUTB at VDD/2,
takes the unit current from the full-scale swing between codes 127 and 0 (254 units), and the LSB at the output from
an r_f replica. It prints the current at the corner's own temperature and at -20, 27 and 85 C. Attempt 1 ran an
earlier form of it that scaled the LSB by a fixed 4 kohm.

    signoff sim signoff/sixport_i.toml atrim_reference --corner typ --samples 0 -j 1

| Attempt | Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| 1 | reference at the corner (uA) | 9.91 | 4.49 | 6.64 | 20.5 |
| 1 | slope -20 to 85 C (%/C) | -0.43 | -0.38 (ss) | -0.38 (ss) | -0.46 (ff) |
| 2 | reference at the corner (uA) | 8.97 | 4.35 | 7.07 | 17.3 |
| 2 | -20, 27, 85 C (uA) | 11.50, 8.97, 6.78 | 7.07, 5.61, 4.35 (ss) | as slow_hot | 17.30, 13.33, 9.92 (ff) |
| 2 | slope -20 to 85 C (%/C) | -0.50 | -0.46 (ss) | -0.46 (ss) | -0.53 (ff) |
| 2 | LSB at the output (mV) | 1.115 | 0.600 | 0.959 | 1.924 |
| 3 | reference at the corner (uA) | 9.71 | 7.61 | 6.96 | 12.38 |
| 3 | -20, 27, 85 C (uA) | 9.42, 9.71, 10.09 | 6.96, 7.25, 7.61 (ss) | as slow_hot | 12.38, 12.69, 13.09 (ff) |
| 3 | slope of the LSB, -20 to 85 C (%/C) | +0.08 | +0.10 (ss) | +0.10 (ss) | +0.07 (ff) |
| 3 | LSB at the output (mV) | 1.207 | 1.050 | 0.945 | 1.377 |

slow_hot and slow_cold share the ss sweep, because they differ only in temperature. The slope of attempt 3's LSB
comes from the step, which follows VDD - vg0 (+0.09 %/C).

The trim testbench at the four corners, 0.9 GHz, no mismatch:

    signoff sim signoff/sixport_i.toml trim --corner typ,slow_hot,slow_cold,fast_cold --at flo=0.9e9 --samples 0 -j 2

| Attempt | Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| 1 | lsb_mv | 1.217 | 0.610 | 0.891 | 2.252 |
| 1 | range_mv | 76.7 | 38.4 | 56.2 | 142.0 |
| 1 | step_mv | 1.26 | 0.65 | 0.95 | 2.27 |
| 2 | lsb_mv | 1.101 | 0.591 | 0.949 | 1.902 |
| 2 | range_mv | 69.4 | 37.3 | 59.8 | 119.9 |
| 2 | step_mv | 1.14 | 0.63 | 1.01 | 1.91 |
| 3 | lsb_mv | 1.192 | 1.031 | 0.935 | 1.362 |
| 3 | range_mv | 75.2 | 65.1 | 59.0 | 85.8 |
| 3 | step_mv | 1.24 | 1.09 | 1.00 | 1.37 |

Attempt 3 was also run with the 20 sign-off samples where the trim rows were tightest before:

    signoff sim signoff/sixport_i.toml trim --corner fast_cold --at flo=0.9e9 --samples 20 -j 2
    signoff sim signoff/sixport_i.toml trim --corner slow_hot --at flo=0.9e9 --samples 20 -j 2
    signoff sim signoff/sixport_i.toml trim --corner typ --at flo=2.4e9 --samples 20 -j 2

| Row | Limit | fast_cold 0.9 GHz | slow_hot 0.9 GHz | typ 2.4 GHz |
|---|---|---|---|---|
| offset_untrimmed (3 sigma, mV) | -25 to 25 | -10.94 to 11.07 | -7.79 to 6.05 | -7.36 to 7.18 |
| offset_trimmed (3 sigma, mV) | -2 to 2 | -1.14 to 1.14 | -0.75 to 0.79 | -0.96 to 1.18 |
| trim_range (least, mV) | at least 30 | 85.2 | 64.7 | 74.7 |
| trim_step (largest, mV) | at most 3 | 1.76 | 1.20 | 1.49 |
| lsb_mv over the samples | 0.55 to 2.0 | 1.353 to 1.371 | 1.025 to 1.037 | 1.184 to 1.200 |

The LSB moves by less than 1.5% between samples, because the follower and its diode differ only by their threshold
mismatch against a 0.21 V step.

A reference that follows K also follows the supply (the step is a fraction of it) and the mobility corner, so
attempts 1 and 2 span 3.2 to 3.7 to 1 in LSB between fast_cold and slow_hot against the 3.6 to 1 of the 0.55 to
2.0 mV window. Attempt 2 holds the window only with its LSB at 1.10 mV at typ, and with 5 to 7% of margin at either
end before mismatch. Attempt 3 spans 1.46 to 1.

The drift testbench at typ, 5 samples:

    signoff sim signoff/sixport_i.toml drift --corner typ --samples 5 -j 2

| Design | Drift over 5 samples (uV/C) | Worst sample | Its code |
|---|---|---|---|
| HEAD (constant-gm reference, +0.33 %/C) | 4.97 to 22.88 | 1 | 66 |
| attempt 2 | 3.06 to 26.83 | 3 | 66 |
| attempt 3 | 2.80 to 20.12 | 3 | 64 |

The start-up testbench of the channel (supply ramp through 1 ohm) gives 0.984 to 1.121 us over the four corners with
attempt 3, as before.

    signoff sim signoff/sixport_i.toml startup --corner typ,slow_hot,slow_cold,fast_cold --samples 0 -j 2

## Drift analysis

The mismatch draws of a sample change with the device list of atrim (sample 2 reads +1.04 mV untrimmed on HEAD and
-3.55 mV with attempt 2), so the three drift runs above come from three different sets of draws. For each set the
untrimmed offset was measured at -20, 27 and 85 C with the code held at 64, using a probe copy of tools/drift.py that
skips the sweep and fixes the code (`signoff sim build/probe.toml drift64 --corner typ --samples 5 -j 2`, a scratch
configuration with the bench command `python3 /tmp/atrim/probe/drift64.py 2.4e9`, not a project file).

| Set | Untrimmed change from -20 to 85 C, uV/C, samples 1 to 5 | Untrimmed offset at 27 C (mV) |
|---|---|---|
| HEAD | +13.9, -1.1, -17.5, +0.5, -4.9 | -2.17, 1.04, 1.47, 1.54, -0.62 |
| attempt 2 | +10.0, +2.7, -15.0, +6.9, -4.0 | -2.13, -3.55, -1.79, 0.64, 1.59 |
| attempt 3 | +14.8, -6.8, -18.7, +0.3, -5.7 | 0.46, -1.92, 0.32, 1.84, -1.75 |

The change is not proportional to the offset. Sample 3 of attempt 3 reads 0.32 mV at 27 C and moves by 2.0 mV over
the range, and sample 2 of attempt 2 reads -3.55 mV and moves by only 0.29 mV. The offset at 2.4 GHz is the sum of
parts with their own temperature laws (the LO self-mixing follows the detector gain, the detector's DC mismatch and
the amplifier's offset do not), and two parts that nearly cancel at 27 C can still drift apart. The trim cancels the
sum at 27 C, and a trim current with slope s then adds s x (T - 27) x the trimmed amount.

The drift of each of the 15 samples follows from these runs for any slope s of the trim contribution at the output.
The model gives the measured drift within 1 uV/C where it can be checked (HEAD samples 1 and 3 at +0.33 %/C, and
attempt 3 samples 2, 4 and 5 at +0.09 %/C).

| Slope of the trim at the output (%/C) | Worst of 15 samples (uV/C) | Worst of each set of 5 (HEAD, attempt 2, attempt 3) |
|---|---|---|
| -0.6 | 30.1 | 12.4, 30.1, 21.1 |
| -0.5 | 27.8 | 13.4, 27.8, 20.1 |
| -0.3 | 23.2 | 15.5, 23.2, 20.1 |
| -0.1 | 20.1 | 17.5, 18.6, 20.1 |
| 0.0 | 20.1 | 18.6, 16.3, 20.1 |
| +0.1 | 20.1 | 19.6, 14.0, 20.1 |
| +0.33 | 23.8 | 23.8, 17.4, 20.1 |

A flat trim contribution is the best single slope on these samples, and -0.5 %/C is the worst of those tried. The
floor of 20.1 uV/C is sample 3 of attempt 3, which trims to code 64 and so drifts by itself. The stretch row
offset_drift therefore cannot be met through the ATRIM reference. It needs the untrimmed drift reduced, for example
the detector's quiescent current made to follow M5 so that its DC mismatch drifts with the LO part, which is a core
change and needs a design review first.

## Open points

- The row offset_drift stays missed (20.12 uV/C against 20, 5 samples), and it is set by an untrimmed sample.
- The trim rows with 20 samples were run on attempt 3 at three of the eight corner and band cases only (fast_cold and
  slow_hot at 0.9 GHz, typ at 2.4 GHz).
- tests/cases/model_typ_2p4.params holds atrim_step_v 1.226 mV from the old reference and needs `make model-params`.

## Result

No attempt is built into the product. Attempts 1 and 2 met the slope that was asked for and made the drift row worse,
and attempt 3, the best on the drift row (20.12 uV/C against 20), gives an LSB that is a fixed fraction of the supply,
so a trim code set at one supply would scale with any later change of it. The worst sample of every attempt drifts at
code 64, with no trim applied, so the row's floor is the core's own drift rather than the ATRIM reference. The
stretch row offset_drift stays on the pending list with these three attempts; its cure belongs in the detectors'
quiescent bias.
