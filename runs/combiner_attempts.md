# combiner load control and gate bias attempts, from commit a9a2516 with signoff/sixport_i.toml and signoff/core.toml, 2026-12-21

Every attempt starts from commit a9a2516. The figures are from these commands in the worktree root, with the core
extracted unless `--schematic` is named:

    signoff sim signoff/sixport_i.toml combiner_loop --corner typ,slow_hot,slow_cold,fast_cold -j 2
    signoff sim signoff/sixport_i.toml beat --corner typ,slow_hot,slow_cold,fast_cold --at flo=0.9e9,2.4e9 --samples 0 -j 2
    signoff sim signoff/sixport_i.toml beat --corner slow_hot --at flo=2.4e9 --samples 10 -j 2
    signoff sim signoff/sixport_i.toml combiner_startup --corner typ,slow_hot,slow_cold,fast_cold -j 2
    SETTLE_END=200e-9 signoff sim build/probe.toml settle --corner slow_cold --at flo=0.9e9 --samples 4 -j 2 [--schematic]
    signoff run signoff/core.toml -j 2

`build/probe.toml` is a scratch copy of the configuration with the settling probe of the review added.

## Common-mode loop

| Attempt | Change | Kept |
|---|---|---|
| 1 | Loop on S1 and S2 through 23 kohm sense resistors, drop set to 5/12 of VDD by the ladder, PMOS-input error amplifier with both NMOS mirrors turned to PB, XMB3 on its own diode PBF | no |
| 2 | As 1 with the drop set to 7/15 of VDD (XRF1 56 um), which is today's drop at slow_hot and typ | yes |

| Corner | 1 drop_v | 2 drop_v | 2 pb_v | 2 pm_deg | 2 fu_mhz | 2 loopgain_db | 2 settle_us |
|---|---|---|---|---|---|---|---|
| typ | 0.506 | 0.560 | 0.499 | 88.8 | 5.55 | 27.5 | 0.99 |
| slow_hot | 0.459 | 0.508 | 0.369 | 90.6 | 3.40 | 25.2 | 1.10 |
| slow_cold | 0.458 | 0.507 | 0.397 | 90.1 | 3.60 | 26.4 | 1.13 |
| fast_cold | 0.552 | 0.613 | 0.651 | 87.4 | 8.21 | 29.1 | 0.98 |

drop_v, pb_v, pm_deg, fu_mhz and loopgain_db are from the loop testbench (schematic combiner), settle_us from the
start-up testbench (extracted core).

| Corner | Band | a9a2516 amp_mv | 1 amp_mv | 2 amp_mv |
|---|---|---|---|---|
| typ | 0.9 GHz | 36.7 | 36.34 | 35.78 |
| typ | 2.4 GHz | 22.6 | 21.92 | 21.34 |
| slow_hot | 0.9 GHz | | 24.50 | 24.64 |
| slow_hot | 2.4 GHz | 14.0 | 13.06 | 12.93 |
| slow_cold | 0.9 GHz | 45.3 | 44.11 | 43.80 |
| slow_cold | 2.4 GHz | 21.9 | 20.24 | 20.21 |
| fast_cold | 0.9 GHz | | 43.53 | 41.75 |
| fast_cold | 2.4 GHz | | 28.08 | 27.05 |

The a9a2516 figures are those quoted in the README and the architecture document. Attempt 2 over 10 mismatch
samples at slow_hot and 2.4 GHz gives 10.07 to 13.79 mV (sigma 1.35 mV), against 11.8 to 16.0 mV over 20 samples
before. The output falls by about 7% at slow_hot and 2.4 GHz whatever the drop, so the loss is the new load on S1
and S2 (the sense resistors and their stubs from the bias row down to the drain channel) rather than the operating
point. The spread between corners is 43.8 to 12.9 mV, or 3.4 to 1, and the mismatch spread is no smaller than before.

## LO-on settling

Runs with `--schematic` at slow_cold, 0.9 GHz, 4 samples, LO-on offset at 60 ns less that at 200 ns (mV):

| Variant | Sample 1 | Sample 2 | Sample 3 | Sample 4 |
|---|---|---|---|---|
| attempt 1 | +0.274 | +0.109 | +0.052 | -0.133 |
| A, gate replica at 200 uA with XRSR 2.3 kohm (VG four times stiffer) | +0.266 | +0.106 | +0.056 | -0.132 |
| B, error amplifier at four times the current (crossover about 4 times higher) | +0.339 | +0.134 | +0.004 | -0.137 |
| C, XCBN 0.34 pF instead of 1.35 pF | +0.273 | +0.112 | +0.052 | -0.136 |
| D, XRP and XRN 5 kohm instead of 10 kohm | +0.169 | -0.017 | +0.022 | -0.152 |

The extracted a9a2516 core read -0.052, +0.190, -0.234 and -0.062 mV. None of VG and its replica, PB and its loop,
or VBN and XCBN sets the tail. Its time constant is 35 to 45 ns in every variant, and halving the gate resistors
only trims its first 60 ns while it costs LO at the gates, so none of the variants was kept.

The kept attempt 2 with the extracted core reads +0.125, +0.032, -0.048 and +0.018 mV at 60 ns and is within 0.1 mV
of its 200 ns value from 90, 60, 90 and 60 ns, so the 60 ns aim is missed in two of four samples. Its LO-on offsets
at 200 ns (-8.42, +5.11, +2.48 and +2.96 mV) differ from those of a9a2516 (-5.36, +1.09, +2.49 and -1.12 mV), which
points at an imbalance in the new S1 and S2 wiring and needs the offset rows rerun.

## Other figures of attempt 2

core_levels (`--schematic`, both bands) gives 64.8 to 81.8 mV of LO at the gates, a least side current of 0.61 of
its bias (slow_cold, 0.9 GHz) and 17.3 to 21.0 mV of RF at the detector gates. Isolation at typ is 66.6 dB at
0.9 GHz and 58.8 dB at 2.4 GHz. `signoff run signoff/core.toml` ends SIGNOFF PASS with core_beat 2.80, 1.67 and
4.07 uA at typ, slow_hot and fast_cold (2.96 and 1.80 uA at typ and slow_hot before), and the core grows from 154 by
216 um to 230 by 240 um.

## Where the tail is

A probe of the same LO-on run (slow_cold, 0.9 GHz, mismatch sample 1, extracted core of a9a2516, reads of 10 ns
windows) printed the LO at the lobuf output, the gate bias of lobuf and the amplifier's input common mode. The LO at
OUTP moved from 89.95 to 89.85 mV between 20 and 200 ns, the lobuf gate bias by 6 mV, and the input common mode fell
from 607 mV at 20 ns to 571, 551, 538, 531 and 522 mV at 40, 60, 80, 100 and 200 ns. The detectors' LO-on draw
reaches the inputs at once, but the input common mode follows it through R_F and some 7.5 pF a side (the LO filter
and C_F), in about 40 ns. The detectors' drains sit on those nodes, so their output conductance and its mismatch
turn the slow common-mode step into the slow differential tail.

## Result

No attempt is kept in the product. The loop holds the drains, but it costs about 7% of beat at every corner through
the load of its sense network on S1 and S2, it does not narrow the mismatch spread of the beat, and it moves the
LO-on offsets through S1 and S2 wiring that is not mirrored. The row baseband_mismatch is judged on the committed
combiner. The LO-on tail belongs to the amplifier inputs, not to the combiner's gate bias.
