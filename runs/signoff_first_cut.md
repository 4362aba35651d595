# Sign-off run of commit 5ce69fd on 2026-12-20, `bash .ci/run` in a fresh clone on 8 cores. The tables below were written by signoff run (spec/table.md of each configuration) and are copied here unchanged.

## sixport_i

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Baseband output amplitude, RF -30 dBm, LO -10 dBm, 10 MHz offset (extracted) | at least 10 | 16.507 | mV | slow_hot flo=2400000000.0 | 16.507 | 49.036 | met on the schematic |
| LO-to-RF isolation, LO -10 dBm (extracted) | at least 30 | 57.615 | dB | fast_cold flo=2400000000.0 | 57.615 | 86.362 | met on the schematic |
| Input 1 dB compression point, LO -10 dBm (transistors) | at least -22 | -17 | dBm | typ flo=900000000.0 | -17 | -17 | met on the schematic |
| Supply current in operation (transistors) | at most 15 | 10.455 | mA | typ flo=2400000000.0 | 10.448 | 10.455 | met on the schematic |
| Output offset before trim, LO on, RF off (extracted, mismatch) | at least -25, at most 25 | -37.697 | mV | fast_cold flo=900000000.0, 3sigma of 20 samples | -37.697 | 29.666 | missed on the schematic |
| Output offset after trim, LO on, RF off (extracted, mismatch) | at least -2, at most 2 | -1.3752 | mV | slow_hot flo=900000000.0, 3sigma of 20 samples | -1.3752 | 1.3548 | met on the schematic |
| Amplitude trim reach on each side of the untrimmed output (extracted, mismatch) | at least 30 | 45.995 | mV | slow_cold flo=900000000.0 sample 8 | 45.995 | 83.32 | met on the schematic |
| Largest amplitude trim step at the output (extracted, mismatch) | at most 3 | 1.5016 | mV | fast_cold flo=900000000.0 sample 17 | 0.79879 | 1.5016 | met on the schematic |
| Phase trim range at 0.9 GHz (transistors) | at least 6 | 10.595 | deg | fast_cold | 10.595 | 14.252 | met on the schematic |
| Largest phase trim step at 2.4 GHz, same codes (transistors) | at most 0.5 | 0.29406 | deg | slow_hot | 0.22087 | 0.29406 | met on the schematic |
| BPSK 40 Mb/s at RF -30 dBm demodulated by the transistors, eye opening at typical | at least 5 | 60.246 | mV | typ flo=2400000000.0 | 60.246 | 80.957 | met on the schematic |
| BPSK 40 Mb/s at RF -30 dBm demodulated by the transistors, eye opening | at least 5 | 33.786 | mV | slow_hot flo=2400000000.0 | 33.786 | 98.048 | met on the schematic |
| Difference amplifier differential loop phase margin, 2 pF on each output | at least 50 | 74.841 | deg | slow_cold | 74.841 | 82.432 | met on the schematic |
| Difference amplifier common-mode loop phase margin, 2 pF on each output | at least 45 | 48.386 | deg | fast_cold | 48.386 | 61.965 | met on the schematic |
| Bias reference settled within 2 percent after the supply ramp | at most 5 | 1.0922 | us | slow_cold | 0.98259 | 1.0922 | met on the schematic |
| Model against transistors on baseband output at 2.4 GHz | at most 1 |  | dB |  |  |  | not measured |
| Failures of the trim register's self-checking bench | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed trim register, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed trim register, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations of the routed trim register | at most 0 |  |  |  |  |  | not measured |
| Offset drift after trim, code fixed at 27 C, -20 to 85 C | at most 20 |  | uV/C |  |  |  | not measured (stretch) |
| Bit errors in 10,000 bits of BPSK at 40 Mb/s, RF -30 dBm, in the model with noise and trimmed offset | at most 0 |  |  |  |  |  | not measured (stretch) |
| Difference amplifier output common mode against VDD/2 | at least -10, at most 10 | 7.3802 | % | slow_hot | 1.783 | 7.3802 | met on the schematic |

## crossings

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Baseband output amplitude, RF -30 dBm, LO -10 dBm, 10 MHz offset, at the crossings | at least 10 | 10.028 | mV | ss_fastpass_hot flo=2400000000.0 | 10.028 | 54.475 | met on the schematic |
| Difference amplifier output common mode against VDD/2, at the crossings | at least -10, at most 10 | 15.456 | % | ss_fastpass_hot | 2.1001 | 15.456 | missed on the schematic |
