# Sign-off run of commit 887a2e3 on 2026-12-21, `bash .ci/run` in a fresh clone with an empty HOME on 8 cores, 20.3 minutes and 159 CPU minutes. The tables below were written by signoff run (spec/table.md of each configuration) and are copied here unchanged.

## sixport_i

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Baseband output amplitude, RF -30 dBm, LO -10 dBm, 10 MHz offset (extracted) | at least 10 | 11.973 | mV | slow_hot flo=2400000000.0 | 11.973 | 47.881 | met on the schematic |
| LO-to-RF isolation, LO -10 dBm (extracted) | at least 30 | 56.298 | dB | fast_cold flo=2400000000.0 | 56.298 | 77.74 | met on the schematic |
| Input 1 dB compression point, LO -10 dBm (transistors) | at least -22 | -17 | dBm | typ flo=900000000.0 | -17 | -17 | met on the schematic |
| Supply current in operation (transistors) | at most 15 | 10.428 | mA | typ flo=2400000000.0 | 10.414 | 10.428 | met on the schematic |
| Output offset before trim, LO on, RF off (extracted, mismatch) | at least -25, at most 25 | -16.086 | mV | fast_cold flo=900000000.0, 3sigma of 20 samples | -16.086 | 14.387 | met on the schematic |
| Output offset after trim, LO on, RF off (extracted, mismatch) | at least -2, at most 2 | 1.1242 | mV | fast_cold flo=900000000.0, 3sigma of 20 samples | -1.0597 | 1.1242 | met on the schematic |
| Amplitude trim reach on each side of the untrimmed output (extracted, mismatch) | at least 30 | 47.672 | mV | slow_cold flo=900000000.0 sample 20 | 47.672 | 85.822 | met on the schematic |
| Largest amplitude trim step at the output (extracted, mismatch) | at most 3 | 1.4334 | mV | fast_cold flo=900000000.0 sample 2 | 0.82354 | 1.4334 | met on the schematic |
| Phase trim range at 0.9 GHz (transistors) | at least 6 | 10.589 | deg | fast_cold | 10.589 | 14.243 | met on the schematic |
| Largest phase trim step at 2.4 GHz, same codes (transistors) | at most 0.5 | 0.29582 | deg | slow_hot | 0.22284 | 0.29582 | met on the schematic |
| BPSK 40 Mb/s at RF -30 dBm demodulated by the transistors, eye opening at typical | at least 5 | 45.332 | mV | typ flo=2400000000.0 | 45.332 | 72.202 | met on the schematic |
| BPSK 40 Mb/s at RF -30 dBm demodulated by the transistors, eye opening | at least 5 | 22.701 | mV | slow_hot flo=2400000000.0 | 22.701 | 96.117 | met on the schematic |
| Difference amplifier differential loop phase margin, 2 pF on each output | at least 50 | 81.106 | deg | slow_cold | 81.106 | 90.975 | met on the schematic |
| Difference amplifier common-mode loop phase margin, 2 pF on each output | at least 45 | 49.081 | deg | fast_cold | 49.081 | 62.216 | met on the schematic |
| Bias reference settled within 2 percent after the supply ramp | at most 5 | 1.1225 | us | slow_cold | 0.98343 | 1.1225 | met on the schematic |
| Model against transistors on baseband output at 2.4 GHz | at most 1 |  | dB |  |  |  | not measured |
| Failures of the trim register's self-checking bench | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed trim register, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed trim register, slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations of the routed trim register | at most 0 |  |  |  |  |  | not measured |
| Offset drift after trim, code fixed at 27 C, -20 to 85 C | at most 20 | 31.841 | uV/C | typ sample 5 | 3.3296 | 31.841 | missed on the schematic (stretch) |
| Bit errors in 10,000 bits of BPSK at 40 Mb/s, RF -30 dBm, in the model with noise and trimmed offset | at most 0 |  |  |  |  |  | not measured (stretch) |
| Difference amplifier output common mode against VDD/2 | at least -10, at most 10 | -1.5256 | % | slow_cold | -1.5256 | -0.024344 | met on the schematic |
| LO-to-RF isolation over mismatch, LO -10 dBm, every sample | at least 30 | 48.471 | dB | typ flo=900000000.0 sample 11 | 48.471 | 73.619 | met on the schematic |
| Largest phase step at the PTRIM major carries (31 to 32, 63 to 64, 95 to 96), 2.4 GHz, over mismatch | at most 0.5 | 0.37839 | deg | typ sample 3 | 0.21875 | 0.37839 | met on the schematic |

## core

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential beat current of the detector pair at 2.4 GHz, RF -30 dBm, LO at the combiner gates, extracted core | at least 1.5 | 1.7963 | uA | slow_hot | 1.7963 | 4.3935 | met |

## crossings

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Baseband output amplitude, RF -30 dBm, LO -10 dBm, 10 MHz offset, ss with fast passives, 85 C, 1.08 V | at least 10 | 8.0142 | mV | ss_fastpass_hot flo=2400000000.0 | 8.0142 | 8.0142 | missed on the schematic |
| Difference amplifier output common mode against VDD/2, hot crossings at 1.08 V | at least -10, at most 10 | 2.1626 | % | ss_fastpass_hot | 0.69377 | 2.1626 | met on the schematic |
| Channel settled within 2 percent after the supply ramp, hot crossings at 1.08 V | at most 5 | 0.99839 | us | ss_fastpass_hot | 0.99301 | 0.99839 | met on the schematic |
