# Difference amplifier input network, attempts on the f_LO ripple and the LO-on settling, 2026-12-21

Each attempt changes `circuits/diffamp.spice` only, on commit 59d4dc0 with the core extracted. The figures are from
these testbench runs, each at the four corners unless a corner is named:

    signoff sim signoff/sixport_i.toml loop --corner typ,slow_hot,slow_cold,fast_cold -j 3
    signoff sim signoff/sixport_i.toml beat --corner typ,slow_hot,slow_cold,fast_cold --at flo=0.9e9,2.4e9 -j 3
    signoff sim signoff/sixport_i.toml startup --corner typ,slow_hot,slow_cold,fast_cold -j 3
    signoff sim signoff/sixport_i.toml demod --corner slow_hot --at flo=2.4e9 -j 1
    signoff sim signoff/sixport_i.toml model --corner typ -j 1
    signoff sim signoff/sixport_i.toml supply --corner typ -j 1
    signoff sim signoff/sixport_i.toml trim --corner slow_cold --samples 2 --at flo=0.9e9 -j 2
    patch -p1 --dry-run < tests/faults/feedback_resistor_half.patch
    patch -p1 --dry-run < tests/faults/miller_caps_crossed.patch

The LO-on settling was measured by a one-off script outside the project. It takes the trim testbench's netlists as
signoff writes them (core extracted), puts in the attempt's amplifier, holds PTRIM and ATRIM at 64 through 1 kohm,
and switches the LO on at -10 dBm at t = 0 from the LO-off operating point, with RF off and 14 points a LO period, up
to 200 ns. OUTP - OUTN is averaged over the whole LO periods in the 10 ns before 50, 100 and 200 ns, as
`tools/trim.py` averages it before 50 ns. The nominal circuit uses the corner libraries, and sample 1 uses the
kit's mismatch libraries with seed 1, as signoff's sample 1 does. Sample 1 reads -3.0792 mV at 50 ns against the trim
testbench's -3.08001 mV (committed design) and -2.6168 mV against -2.6168 mV (attempt 2). The error below is the
reading at 50 ns minus the reading at 200 ns, against 0.05 mV.

## Attempts

| Attempt | Change |
|---|---|
| committed | One RC section: 4 pF from each pin to VSS, 4 pF across the pins, 200 ohm, 2 pF from each virtual ground to VSS, C_F 1.5 pF |
| 1 | Two RC sections with every capacitor across the inputs: 4 pF across the pins, 126 ohm, 3 pF across, 90 ohm, 1.5 pF across the virtual grounds, C_F 1.5 pF. The input common mode keeps only C_F and the wiring. |
| 2 | Two RC sections with the committed common-mode capacitance (6 pF a side): 4 pF from each pin to VSS and 2 pF across, 154 ohm, 4 pF across, 108 ohm, 2 pF from each virtual ground to VSS and 1 pF across, C_F 1.35 pF |

In differential terms the committed filter has 12 pF a side at the pins and 2 pF at the virtual grounds. Attempt 1
has 8, 6 and 3 pF, and attempt 2 has 8, 8 and 4 pF.

## f_LO ripple and bandwidth

| Corner | Band | committed ripple_mv | 1 ripple_mv | 2 ripple_mv | committed amp_mv | 1 amp_mv | 2 amp_mv |
|---|---|---|---|---|---|---|---|
| typ | 0.9 GHz | 0.787 | 0.628 | 0.579 | 35.73 | 36.17 | 37.15 |
| typ | 2.4 GHz | 0.176 | 0.179 | 0.187 | 22.32 | 22.60 | 23.15 |
| slow_hot | 0.9 GHz | 0.401 | 0.326 | 0.307 | 22.19 | 22.70 | 23.37 |
| slow_hot | 2.4 GHz | 0.094 | 0.100 | 0.104 | 11.97 | 12.23 | 12.54 |
| slow_cold | 0.9 GHz | 0.671 | 0.571 | 0.539 | 41.16 | 42.58 | 43.83 |
| slow_cold | 2.4 GHz | 0.162 | 0.171 | 0.179 | 20.38 | 20.84 | 21.49 |
| fast_cold | 0.9 GHz | 1.306 | 1.026 | 0.893 | 47.88 | 48.03 | 49.09 |
| fast_cold | 2.4 GHz | 0.269 | 0.256 | 0.267 | 33.02 | 33.15 | 33.84 |

ripple_mv and amp_mv are the beat testbench's figures (baseband_output is amp_mv, at least 10 mV).

| Corner | committed bw_mhz | 1 bw_mhz | 2 bw_mhz | committed pm_dm_deg | 1 pm_dm_deg | 2 pm_dm_deg | committed pm_cm_deg | 1 pm_cm_deg | 2 pm_cm_deg | committed loop ripple_mv | 1 loop ripple_mv | 2 loop ripple_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 26.29 | 27.66 | 27.51 | 89.4 | 77.2 | 73.8 | 54.7 | 54.4 | 55.0 | 0.192 | 0.082 | 0.039 |
| slow_hot | 20.80 | 21.69 | 21.43 | 87.3 | 76.0 | 72.7 | 62.2 | 60.9 | 62.5 | 0.139 | 0.054 | 0.025 |
| slow_cold | 22.32 | 23.35 | 22.97 | 81.1 | 70.2 | 67.1 | 52.8 | 53.6 | 53.3 | 0.131 | 0.050 | 0.023 |
| fast_cold | 32.99 | 34.86 | 34.82 | 91.0 | 78.5 | 75.3 | 49.1 | 48.5 | 49.5 | 0.276 | 0.129 | 0.066 |

These are the loop testbench's figures. Its ripple is for 40 uA of antiphase LO current at 0.9 GHz. The output
common mode is -0.77, -0.02, -1.53 and -0.92% of VDD/2 in every case, because the filter is passive.

The beat testbench takes the ripple over the last 20 LO periods (22 ns), which hold no whole number of beat periods,
so the slope of the 10 MHz beat enters the figure. At fast_cold and 0.9 GHz the slope there is 2.3 mV/ns, which adds
as much as 2a/ω_LO = 0.82 mV. The same runs, written out and taken over 30 to 130 ns (one beat period and 90 LO periods),
give the f_LO ripple alone:

| fast_cold, 0.9 GHz | committed | 1 | 2 |
|---|---|---|---|
| beat testbench ripple_mv | 1.306 | 1.026 | 0.893 |
| f_LO component over 30 to 130 ns (mV) | 0.569 | 0.261 | 0.136 |
| f_LO component with the LO alone, nominal, 20 LO periods before 60 ns (mV) | 0.569 | 0.259 | 0.134 |

At typ and 0.9 GHz the committed design gives 0.245 mV over 30 to 130 ns against 0.787 mV. The testbench is
unchanged in these runs. Its window for the ripple holds whole periods of both the LO and the beat in both bands if
it is 30 to 130 ns.

## LO-on settling

| Error at 50 ns (mV) | typ 0.9 nominal | typ 0.9 sample 1 | typ 2.4 nominal | typ 2.4 sample 1 | slow_cold 0.9 nominal | slow_cold 0.9 sample 1 | slow_cold 2.4 nominal | slow_cold 2.4 sample 1 |
|---|---|---|---|---|---|---|---|---|
| committed | -0.042 | -0.201 | -0.020 | -0.115 | -0.043 | -0.243 | -0.050 | -0.127 |
| 1 | 0.026 | -0.003 | 0.010 | -0.013 | 0.044 | 0.631 | -0.034 | -0.001 |
| 2 | -0.007 | -0.114 | -0.015 | -0.093 | 0.001 | 0.206 | -0.063 | -0.046 |

At slow_cold, 0.9 GHz, sample 1 the three designs read -3.079, -2.694 and -2.836 mV (committed), -2.209, -2.795
and -2.840 mV (attempt 1), and -2.617, -2.526 and -2.823 mV (attempt 2) at 50, 100 and 200 ns.

The same script was run with the amplifier replaced by an ideal one (30 uA into each input, 1 mS into 0.32 pF, ideal
outputs at VDD/2) and each input network, to separate the amplifier's share from that of the blocks ahead of it:

| Ideal amplifier, error at 50 ns (mV) | slow_cold 0.9 sample 1 | slow_cold 0.9 sample 2 | slow_cold 2.4 sample 1 | typ 0.9 sample 1 | typ 2.4 sample 1 |
|---|---|---|---|---|---|
| committed filter | 0.064 | 0.043 | | | |
| committed filter, every capacitor across the inputs | -0.135 | -0.067 | | | |
| as above, input common mode held by an ideal 10 mS servo | -0.132 | -0.063 | | | |
| attempt 2 filter | 0.103 | | 0.028 | 0.118 | 0.049 |

With the input common mode held, the detector drains do not move, and sample 1 still reads 0.13 mV off at 50 ns at
slow_cold and 0.9 GHz. In that run the combiner gates GP - GN move from -142 to +46 uV between 20 and 100 ns and the
combiner bias VG drifts by 0.2 mV over 200 ns. The LO amplitudes at S1 and S2 differ by 442 uV at 40 ns and by
666 uV at 100 ns (of 181 mV), and OUTP - OUTN follows the rectified difference.

Two input-stage changes were run with the same script at slow_cold and 0.9 GHz. With the LO on, the inputs sit only
25 mV above the gates of the start-up devices XM3 and XM4, which then carry part of the tail, and in sample 2 the
amplifier's input-referred offset moves from -0.23 to -1.09 mV while the input common mode settles. A start level 73
mV lower (XRU2 at 4 um) kept that offset within 20 uV from 50 to 200 ns, but the error at 50 ns was 0.153 and -0.149
mV in samples 1 and 2 with every filter capacitor across the inputs, and -0.497 mV in sample 1 with the committed
filter. The committed filter with every capacitor across the inputs read 0.012, 0.473 and -0.390 mV (nominal,
samples 1 and 2).

## Attempt 2 against the locked rows

| Row | Limit | Figure | Where |
|---|---|---|---|
| stability_differential | at least 50 deg | 67.1 | slow_cold |
| stability_common_mode | at least 45 deg | 49.5 | fast_cold |
| output_common_mode | -10 to 10 % | -1.53 | slow_cold |
| baseband_output | at least 10 mV | 12.54 | slow_hot 2.4 GHz |
| function | at least 5 mV | 22.74 | slow_hot 2.4 GHz |
| startup | at most 5 us | 1.12 | slow_cold |
| model_agreement | at most 1 dB | 0.158 | typ (model_output 23.57 mV) |
| supply_current | at most 15 mA | 10.43 | typ 2.4 GHz |

The baseband bandwidth is 21.4 to 34.8 MHz over the corners, and the beat testbench's ripple_mv is at most 0.893 mV
(fast_cold, 0.9 GHz). The trim testbench at slow_cold and 0.9 GHz with two samples gives raw offsets of -2.617 and
-3.007 mV, trimmed offsets of 0.136 and -0.070 mV, a trim range of 57.1 mV and a largest step of 1.07 mV.
tests/faults/feedback_resistor_half.patch was written again with the same change and description, because its
context holds the C_F lines. Both fault patches apply, and with the Miller capacitors crossed the loop testbench
reads -38.3 and -41.2 degrees of differential margin at typ and slow_cold.

| Item | committed | 1 | 2 |
|---|---|---|---|
| budget_ripple, ripple_mv under 1 mV at every corner, bandwidth 20 to 40 MHz | missed (1.306) | missed (1.026) | met (0.893) |
| trim_lo_settling, error within 0.05 mV | missed (-0.243) | missed (0.631) | missed (0.206) |

## Attempt 2 against the trim testbench at every corner

Attempt 2 was then run with the balun of `runs/lo_path_attempts.md` (attempt 3) through the trim testbench at the
four corners, both bands, two samples each, and through `make crossings`:

    signoff sim signoff/sixport_i.toml trim --corner typ,slow_hot,slow_cold,fast_cold --samples 2 -j 5

Every run at slow_hot and fast_cold stopped at the staircase's settling check (step 1 moved 0.0525 mV at slow_hot and
0.0616 mV at fast_cold in its last 5 ns, against 0.05 mV), and so did the trim runs at four of the five crossings
(0.050 to 0.059 mV). The runs at typ and slow_cold passed. The second filter section and the lower C_F slow the
settling of the trim current's steps, which enter ahead of the filter. Attempt 2 was therefore not kept, and the
committed filter stays. The beat testbench now takes the ripple over the whole beat period, and with that window the
committed filter's ripple is under 1 mV at every corner (`runs/baseband.txt`).

| Item | Result |
|---|---|
| budget_ripple | met with the committed filter, once the ripple is taken over the whole beat period |
| trim_lo_settling | missed by every attempt; the main part comes from the combiner's gate bias |
