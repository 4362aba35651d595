# model compression attempts, from commit e23728e with signoff/sixport_i.toml, 2026-12-21

The model's RF compression was 1 - c P, fitted from the combiner's drain phasors at -30 and -17 dBm, and the model's
P1dB was an extrapolation of that term and of the detector law beyond the envelopes it was fitted to. Each attempt
below changed `tools/model.py` (and `model/sixport_i.sv` where the law changed) in the worktree of commit e23728e.
The transistors' curve is a scratch copy of `benches/compression_curve.sp` that does not stop at the 1 dB point and
runs to -6 dBm (`build/scratch/compression_far.sp`, same levels, beat and settling check):

    signoff sim build/scratch/far.toml compression_far --corner typ,slow_hot --at flo=0.9e9,2.4e9 -j 2

## Starting point

`signoff sim signoff/sixport_i.toml model --corner typ,slow_hot -j 2` at e23728e gave error_db = +0.133 at typ. At
slow_hot the testbench failed its settling check (lon in the PTRIM 127 segment moved 4.1% over its last 2 ns), so
model_agreement was not measured there. A probe of the front-end run with 20 ns PTRIM segments showed lop and lon
still moving 5% in the fifth ns after the code step at slow_hot and within the 0.2 mV floor from the sixth. The PTRIM
segments are now 7 ns, which was kept in every attempt below.

## Attempt 1: third level at -7 dBm, compression term alone (dropped)

Coherent RF at -7 dBm at 0, 120 and 240 degrees, and the RF gain at -17 and -7 dBm chosen so that the model gives
the transistors' first harmonic of the detector difference current over the RF phase. At typ, 2.4 GHz the
transistors gave 59.3 uA at -7 dBm, but the model's harmonic peaked at 56.1 uA (RF gain 1.1) and then fell, so no
gain matched. The quartic term of the detector law, fitted to gate envelopes of 0.09 to 0.19 V, bends the law down
above them: 57.2 uA at 0.303 V against 62.7 uA from the transistors, and 63.0 against 71.2 uA at 0.323 V.

## Attempt 2: square-law continuation of the detector law above its fitted envelopes (kept)

Above the largest envelope of the law's fit, the law goes on as a square law with the same current and slope there
(new parameter detector_law_limit_v). That gives 61.8 and 70.0 uA at 0.303 and 0.323 V (62.7 and 71.2 from the
transistors), and inside the fitted envelopes the law is unchanged. The gains at -17 and -7 dBm were then -0.111 and
-0.648 dB. The model's own quasi-static first harmonic over 72 phases fell 0.508 dB at -16 dBm and 1.151 dB at -12
dBm, against 0.423 and 1.057 dB from the transistors with a 10 MHz beat (scratch decks beat10_a and beat10_b, the
compression-curve deck with a 10 MHz beat and 150 ns runs, at typ, 2.4 GHz).

## Attempt 3: gains matched relative to -30 dBm (kept)

The model's small-signal harmonic is 0.025 dB above the transistors' at typ, and matching absolute currents put that
error into the compression. Each level's harmonic is now taken relative to its own at -30 dBm. The model then fell
0.182, 0.472, 1.075, 1.609 dB at -20, -16, -12 and -10 dBm, against 0.160, 0.423, 1.057 and 1.633 dB from the
transistors at a 10 MHz beat, and about 3.0 dB at -7 dBm against 3.02 dB.

## Attempt 4: settling of the -7 dBm segments (dropped)

`signoff sim signoff/sixport_i.toml model model_output --corner typ,slow_hot,slow_cold,fast_cold -j 2` met at typ,
slow_hot and fast_cold, but at slow_cold the detector A current of the 120 degree segment moved 1.73% over its last
2 ns. Holding the first -7 dBm phase 12 ns longer left 1.02% at slow_cold in that segment, and 24 ns longer left
1.62% at slow_cold and 2.4% at typ. Reading 0.5 ns before each step made no difference (1.68%). The currents at -7
dBm wander rather than settle, and the level was dropped.

## Attempt 5: third level at -10 dBm (kept)

The third level is -10 dBm, where the RF equals the LO, at 0, 120 and 240 degrees for 12 ns each. Every reading
settled within 1% at the four corners (largest 0.71%, at -17 dBm at typ). The front-end transient grew from 116 to
156 ns. Figures are in the hand-back and in runs/model-curves.txt.

`signoff sim signoff/sixport_i.toml model --corner slow_cold,typ` and `--corner slow_hot,fast_cold` (-j 2) gave
error_db = +0.131 (typ), +0.058 (slow_hot), +0.159 (slow_cold) and +0.095 (fast_cold). model_output was 22.92,
14.05, 22.32 and 29.57 mV. `make model-curves MODEL_CORES=2` at 2.4 GHz gave P1dB = -12.48 dBm at typ and -11.85 dBm
at slow_hot, against -12.05 and -11.78 dBm from the transistors (20 MHz beat). The model's fall matched the
transistors' to within 0.08 dB from -30 to -7 dBm at typ (-2.97 against -2.97 dB at -7 dBm), and to within 0.15 dB
at slow_hot (-3.08 against -2.93 dB). The model's beat is quasi-static, and the transistors fall 0.02 to 0.05 dB more
at a 10 MHz beat than at 20 MHz.

At 0.9 GHz the same testbench failed its settling check at -10 dBm (detector B current 2.1% at typ, detector A 2.0% at
slow_hot). The read window there holds one LO period. The 0.9 GHz band is open, and runs/model-curves.txt was left as
it was.
