# Sign-off run of commit 9305778 on 2026-12-21 with signoff/sixport_i.toml, signoff/core.toml and signoff/crossings.toml, `bash .ci/run` in a fresh clone with an empty HOME on 8 cores, 36.8 minutes and 282 CPU minutes. The tables below were written by signoff run (spec/table.md of each configuration).

## sixport_i

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Baseband output amplitude, RF -30 dBm, LO -10 dBm, 10 MHz offset (extracted) | at least 10 | 14.078 | mV | slow_hot flo=2400000000.0 | 14.078 | 45.631 | met on the schematic |
| LO-to-RF isolation, LO -10 dBm (extracted) | at least 30 | 58.951 | dB | typ flo=2400000000.0 | 58.951 | 70.799 | met on the schematic |
| Input 1 dB compression point, LO -10 dBm (transistors) | at least -22 | -17 | dBm | typ flo=900000000.0 | -17 | -17 | met on the schematic |
| Supply current in operation (transistors) | at most 15 | 10.734 | mA | typ flo=2400000000.0 | 10.718 | 10.734 | met on the schematic |
| Output offset before trim, LO on, RF off (extracted, mismatch) | at least -25, at most 25 | 12.857 | mV | fast_cold flo=900000000.0, 3sigma of 20 samples | -11.132 | 12.857 | met on the schematic |
| Output offset after trim, LO on, RF off (extracted, mismatch) | at least -2, at most 2 | -1.2307 | mV | slow_hot flo=2400000000.0, 3sigma of 20 samples | -1.2307 | 1.2299 | met on the schematic |
| Amplitude trim reach on each side of the untrimmed output (extracted, mismatch) | at least 30 | 46.91 | mV | slow_cold flo=900000000.0 sample 20 | 46.91 | 84.162 | met on the schematic |
| Largest amplitude trim step at the output (extracted, mismatch) | at most 3 | 1.6349 | mV | fast_cold flo=900000000.0 sample 2 | 0.8075 | 1.6349 | met on the schematic |
| Phase trim range at 0.9 GHz (transistors) | at least 6 | 10.613 | deg | fast_cold | 10.613 | 14.144 | met on the schematic |
| Largest phase trim step at 2.4 GHz, same codes (transistors) | at most 0.5 | 0.28919 | deg | slow_hot | 0.22312 | 0.28919 | met on the schematic |
| BPSK 40 Mb/s at RF -30 dBm demodulated by the transistors, eye opening at typical | at least 5 | 45.873 | mV | typ flo=2400000000.0 | 45.873 | 74.135 | met on the schematic |
| BPSK 40 Mb/s at RF -30 dBm demodulated by the transistors, eye opening | at least 5 | 26.535 | mV | slow_hot flo=2400000000.0 | 26.535 | 88.268 | met on the schematic |
| Difference amplifier differential loop phase margin, 2 pF on each output | at least 50 | 70.178 | deg | slow_cold | 70.178 | 90.1 | met on the schematic |
| Difference amplifier common-mode loop phase margin, 2 pF on each output | at least 45 | 48.939 | deg | fast_cold | 48.939 | 62.558 | met on the schematic |
| Bias reference settled within 2 percent after the supply ramp | at most 5 | 1.1209 | us | slow_cold | 0.98345 | 1.1209 | met on the schematic |
| Model against transistors on baseband output at 2.4 GHz | at most 1 | 0.15893 | dB | slow_cold | 0.057543 | 0.15893 | met on the schematic |
| Failures of the trim register's self-checking bench | at most 0 | 0 |  | typ | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | typ | 0 | 0 | met |
| Worst setup slack of the routed trim register, slow and fast corners | at least 0 | 22.715 | ns | typ | 22.715 | 22.715 | met |
| Worst hold slack of the routed trim register, slow and fast corners | at least 0 | 0.0938 | ns | typ | 0.0938 | 0.0938 | met |
| Routing and DRC violations of the routed trim register | at most 0 | 0 |  | typ | 0 | 0 | met |
| Offset drift after trim, code fixed at 27 C, -20 to 85 C | at most 20 | 22.134 | uV/C | typ sample 3 | 5.0814 | 22.134 | missed on the schematic (stretch) |
| Bit errors in 10,000 bits of BPSK at 40 Mb/s, RF -30 dBm, in the model with noise and trimmed offset | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic (stretch) |
| Difference amplifier output common mode against VDD/2 | at least -10, at most 10 | -4.1619 | % | slow_cold | -4.1619 | -3.01 | met on the schematic |
| Drain-source voltage of the amplifier's tail XM5 less its saturation voltage, LO on, least over the beat window | at least 100 | -3.4608 | mV | slow_cold flo=900000000.0 | -3.4608 | 193.39 | missed on the schematic |
| Baseband output at 2.4 GHz, RF -30 dBm, LO -10 dBm, every mismatch sample | at least 10 | 11.864 | mV | slow_hot flo=2400000000.0 sample 8 | 11.864 | 16.125 | met on the schematic |
| LO-to-RF isolation over mismatch, LO -10 dBm, every sample | at least 30 | 49.22 | dB | typ flo=900000000.0 sample 12 | 49.22 | 69.553 | met on the schematic |
| Largest phase step at the PTRIM major carries (31 to 32, 63 to 64, 95 to 96), 2.4 GHz, over mismatch | at most 0.5 | 0.37239 | deg | typ sample 4 | 0.19009 | 0.37239 | met on the schematic |
| Output offset with ATRIM 80 and PTRIM 40 loaded by the register in d_cosim over the serial port, less that of static pins at the same code, LO off (the limit is under half the smallest ATRIM step of 1.2 mV) | at least -0.5, at most 0.5 | 0.00147 | mV | slow_cold | -0.00027 | 0.00147 | met on the schematic |
| Trim pins driven by the register in d_cosim at a level other than that of static pins at the same code | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Baseband output of the model at 2.4 GHz, RF -30 dBm, LO -10 dBm, 10 MHz offset | at least 10 | 14.052 | mV | slow_hot | 14.052 | 29.571 | met on the schematic |
| Model against transistors on baseband output at 2.4 GHz, lower side | at least -1 | 0.057543 | dB | slow_hot | 0.057543 | 0.15893 | met on the schematic |

## core

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential beat current of the detector pair at 2.4 GHz, RF -30 dBm, LO at the combiner gates, extracted core | at least 1.5 | 1.7963 | uA | slow_hot | 1.7963 | 4.3935 | met |

## crossings

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Baseband output amplitude, RF -30 dBm, LO -10 dBm, 10 MHz offset, ss with fast passives, 85 C, 1.08 V | at least 10 | 10.064 | mV | ss_fastpass_hot flo=2400000000.0 | 10.064 | 10.064 | met on the schematic |
| Difference amplifier output common mode against VDD/2, hot crossings at 1.08 V | at least -10, at most 10 | -3.3647 | % | ss_fastpass_hot | -3.3647 | -1.4711 | met on the schematic |
| Channel settled within 2 percent after the supply ramp, hot crossings at 1.08 V | at most 5 | 0.99904 | us | ss_fastpass_hot | 0.99235 | 0.99904 | met on the schematic |
