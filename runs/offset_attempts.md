# Offset before trim, attempts on the corners, 2026-12-21

Each attempt ran `signoff sim signoff/sixport_i.toml trim --corner fast_cold,typ --samples 20 --at flo=0.9e9`, the
trim testbench of the sign-off configuration at the corner and band where the first cut was worst, with the sign-off
seeds. The row offset_untrimmed is judged as the mean plus and minus 3 sigma of the 20 samples. The first cut's
figure is from the sign-off run of commit 5ce69fd (runs/signoff_first_cut.md).

| Attempt | Change | Core | fast_cold 0.9 GHz (mV) | typ 0.9 GHz (mV) | Status |
|---|---|---|---|---|---|
| first cut | M5 6u/0.3u, combiner load sources 68u/0.13u | schematic | -37.7 | -27.5 | missed |
| 1 | M5 12u/0.6u (four times the gate area, same K), C1 0.6 pF | schematic | -28.1 to 21.8 | -19.2 to 14.4 | missed |
| 2 | as 1, with M5 10.4u/0.7u (K 0.75 times) and load sources 68u/0.26u | extracted (commit d9b7b66) | -15.4 to 19.7 | inside the fast_cold span | met |

The sign-off run of commit 7d9b9d2 (runs/signoff_corners.md), on the design of attempt 2 with the trim testbench's final holds, gives
-15.5 to 19.9 mV at fast_cold and 0.9 GHz as the worst of every corner and band, and -11.7 to 14.4 mV at typ and 0.9 GHz.

The signoff tables of the two runs, copied unchanged:

Attempt 1

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output offset before trim, LO on, RF off (extracted, mismatch) | at least -25, at most 25 | -28.056 | mV | fast_cold flo=900000000.0, 3sigma of 20 samples | -28.056 | 21.759 | missed on the schematic |
| Output offset after trim, LO on, RF off (extracted, mismatch) | at least -2, at most 2 | 1.2102 | mV | fast_cold flo=900000000.0, 3sigma of 20 samples | -1.1844 | 1.2102 | met on the schematic |
| Amplitude trim reach on each side of the untrimmed output (extracted, mismatch) | at least 30 | 67.011 | mV | fast_cold flo=900000000.0 sample 8 | 67.011 | 83.326 | met on the schematic |
| Largest amplitude trim step at the output (extracted, mismatch) | at most 3 | 1.5023 | mV | fast_cold flo=900000000.0 sample 17 | 1.1409 | 1.5023 | met on the schematic |

Attempt 2 (the core extracted, the other blocks schematic, which signoff reports as "on the schematic")

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output offset before trim, LO on, RF off (extracted, mismatch) | at least -25, at most 25 | 19.661 | mV | fast_cold flo=900000000.0, 3sigma of 20 samples | -15.371 | 19.661 | met on the schematic |
| Output offset after trim, LO on, RF off (extracted, mismatch) | at least -2, at most 2 | -1.1477 | mV | typ flo=900000000.0, 3sigma of 20 samples | -1.1477 | 1.0684 | met on the schematic |
| Amplitude trim reach on each side of the untrimmed output (extracted, mismatch) | at least 30 | 69.496 | mV | fast_cold flo=900000000.0 sample 20 | 69.496 | 83.489 | met on the schematic |
| Largest amplitude trim step at the output (extracted, mismatch) | at most 3 | 1.3798 | mV | typ flo=900000000.0 sample 1 | 1.1978 | 1.3798 | met on the schematic |
