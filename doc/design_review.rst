Design review
=============

The plan was reviewed before any circuit was written, by reading and hand calculation from the specification and
the plan alone. A second reading of the plan added the cases D1 and D2. The measured first cut and the plan for the
corners were read again (cases S1 to S5), and the change of the detector that the offset called for was reviewed
before it was built, by hand and with single-device runs (cases T1 to T3). Cases K1 to K3 were found while the
corners were closed, and L1 while the trim register was verified. The signed-off channel was read again for its
margins (cases U1 to U6), and the plans made for them were reviewed before they were built, by hand calculation and
short runs (cases V1 to V12 on four plans, W1 to W4 on a second plan for the amplifier's inputs). A reading of the datasheet against the design found X1. Each finding is kept with its failing case,
its severity, the fix that the design carries and the bench that shows the fix. Severity is S (the specification
is missed) or M (a margin or a measurement is wrong). Block figures in the last column are from ``runs/blocks.txt`` (``make blocks``,
commit 3d6f075), crossing figures from ``runs/crossings.txt`` (``make crossings``, 2026-12-21), and the first cut's
ripple and baseband figures from the sign-off run of commit 5ce69fd kept in ``runs/signoff_first_cut.md``. The 7 mV of D1 is
from a start-up testbench of the amplifier alone with XM3 and XM4 taken out, and the 4.8 mS of R5 from an operating
point of the balun with an ideal 10 uA reference, both run once at typical.

.. list-table::
   :header-rows: 1
   :widths: 6 34 4 32 24

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - R1
     - RF level at the combiner node overstated 2.8 times. At -30 dBm a matched node sees 10 mV peak, so the
       output falls under 10 mV at slow_hot.
     - S
     - Level plan rebuilt from 10 mV. The RF gain of about 3 comes from the combiner loads, never from R_F or M5,
       and the S1 and S2 poles stay above 5 GHz.
     - core_levels prints the RF at the node and at the detector gates. The beat bench holds baseband_output.
       The RF gain reached 2.3 to 2.4, not 3 (see the failure notes), and baseband_output is still met.
   * - R2
     - The planned LO of 220 mV per side switched the combiner off for about 30% of the cycle, so it became a
       multiplying mixer.
     - S
     - LO at the combiner gates cut to 75 to 95 mV, combiner at 4 mA with PMOS sources beside the loads.
     - core_levels prints the smallest current of each side over the LO cycle as a share of its bias (0.70 at
       typical and 0.9 GHz).
   * - R3
     - Steering current between two fixed pairs weights them by gm, so the end steps of the phase trim reached
       0.55 to 1.2 degrees at slow_hot.
     - S
     - Binary-weighted slices with a direct and a lagged pair each, both at the unit current density, so the
       weights are linear in the code.
     - The phase bench measures every code at 2.4 GHz by transient at -10 dBm and prints the AC sweep beside it.
   * - R4
     - CI time undercounted. The trim bench alone needs 80 to 110 CPU minutes, and a fault aimed at a trim row
       would rerun 160 samples.
     - S
     - CPU time of every bench measured and recorded. Faults are aimed only at short benches.
     - The CPU table in the verification chapter: 182 to 265 CPU minutes and 24 to 37 minutes on 8 cores, 92 to
       135 minutes projected on 2, so the trim testbench must be shortened further.
   * - R5
     - The balun's common-gate device carried less bias than its signal current at slow_cold.
     - S
     - A shunt rppd takes part of the 50 ohm match, so the common-gate device runs near 4.5 mS.
     - The balun bench prints the smallest common-gate current as a share of its mean, and the output balance
       (0.55 and 0.28 dB at typical). An operating point of the balun with a 10 uA reference gives 4.8 mS for the
       common-gate device. With the lower shunt and the balun's loads that follow the NMOS gm, the common-gate device
       keeps at least 0.52 of its mean current at slow_cold (``runs/blocks.txt``, ``make blocks``, commit 3d6f075).
   * - R6
     - The detectors' LO-frequency current gave 3 to 6 mV of differential ripple at the output.
     - M
     - About 6 pF at each virtual ground, with the loop compensated with it in place.
     - The beat bench prints the ripple at f_LO over the whole beat period, under 1 mV at every corner
       (``runs/baseband.txt``, ``make baseband``, commit ab0830b). The loop bench includes the capacitors.
   * - R7
     - ATRIM LSB window misstated.
     - M
     - LSB window 0.55 to 2.0 mV, nominal 1.2 mV.
     - The trim bench prints the LSB of every sample.
   * - R8
     - One trim word cannot serve both bands.
     - M
     - The trim register holds PTRIM and ATRIM for each band and a band bit.
     - The logic testbench writes words with distinct codes in both bands' fields, selects each band in turn and
       checks the pins after every change (logic_bench in the sign-off run of commit c0e215b). The planted fault
       band_bit_swapped is caught there.
   * - R9
     - The baseband bandwidth left its window at fast_cold with 3 kohm.
     - M
     - R_F about 4 kohm with C_F about 1.5 pF.
     - The loop bench prints the closed-loop bandwidth (30 MHz at typical). The beat bench cannot, because no
       small signal passes the rectifiers.
   * - R10
     - A model fitted to small-signal gains puts 1.5 to 2.7 dB more LO at the detectors.
     - M
     - The model takes its parameters from block runs at -10 dBm LO.
     - The model testbench at every corner (model_agreement in the sign-off run of commit c0e215b).
   * - D1
     - The difference amplifier can latch at power-up with its inputs near 0.1 V and its outputs at a rail, while
       the start-up row checks only the bias.
     - S
     - Two NMOS devices share the input tail with their gates at VDD/2 and pull the first stage down while the
       inputs are low. Without them the outputs stayed at 7 mV.
     - The startup bench ramps the whole channel fast and slowly and fails unless the supply current and both
       outputs reach their operating values.
   * - D2
     - Slow transistors are never simulated with fast passives, which is the worst headroom case.
     - S
     - The crossings were run and found the difference amplifier settled with its outputs at 0.17 V at ss, 85 C and
       fast passives. The CMFB sense and reference now sit at 0.65 VDD (see the failure notes), and the output
       common mode there is 2.2% from VDD/2. The baseband output there is 10.07 mV at 2.4 GHz with the core
       extracted, since the balun's loads follow the NMOS gm (failure notes).
     - ``make crossings``, recorded in ``runs/crossings.txt``.
   * - S1
     - The first cut took 231 CPU minutes, so the benches still to come would take CI near 40 minutes.
     - S
     - The trim testbench shortened, crossings that pass kept in ``runs/`` rather than rerun, faults aimed at short
       benches, the drawn core in fewer fingers, channel transients at 14 points a LO period and the phase
       testbench over one LO period a code.
     - The CPU table of the verification chapter, from the sign-off run of commit c0e215b (27.4 minutes). The run
       takes 206 CPU minutes, more than the 170 to 200 planned, because of the trim testbench, which is listed.
   * - S2
     - A fault planted in the drawn core's schematic moves no simulation, and model_agreement cannot catch a circuit
       fault that the model's parameters follow.
     - S
     - The circuit faults are planted in the difference amplifier, which stays schematic, and the layout fault in
       the layout script. The model testbench holds an own row on the model's baseband output at 2.4 GHz
       (model_output, at least 10 mV), which a circuit fault that the model's parameters follow still moves.
     - The [[fault]] entries miller_caps_crossed (caught by the loop testbench), source_strap_missing (caught by
       LVS) and feedback_resistor_half (R_F at half its length, caught by model_output) in the sign-off run of
       commit c0e215b. In one-off runs of the faulted copy at slow_hot, model_output read 7.40 mV, and 6.29 mV
       with the earlier balun, where the model's error stayed at +0.05 dB.
   * - S3
     - The offset before trim was 0.69 to 0.77 of the beat at every corner, and 37.7 mV at fast_cold, because
       both come from M5. Area alone was expected to return too little.
     - S
     - Offset split by block (``make offset-split``), then M5 at four times the gate area and a lower W/L, and the
       combiner's load sources at twice their length, which the split found to be the second source of offset.
       The spread of the beat over the corners was not levelled (T1).
     - ``runs/offset_attempts.md`` (two recorded attempts), ``runs/offset-split.txt`` and offset_untrimmed in the
       sign-off run of commit c0e215b.
   * - S4
     - Raising the LO at 2.4 GHz would put more than 95 mV on the combiner gates at 0.9 GHz and code 0.
     - M
     - The combiner's smallest side current is judged at the band and code with the largest LO.
     - core_levels at the four corners (``make blocks``, ``runs/blocks.txt``): 0.61 at the least. The LO that lobuf
       delivers reaches 94.9 mV at slow_hot, 0.9 GHz and code 0, and is still under its 75 mV at 2.4 GHz at every
       corner but typ at code 0 (54.7 mV at slow_cold, code 127, phase testbench in the sign-off run of commit
       c0e215b), which is listed.
   * - S5
     - Isolation and the phase step depend on matching but were never simulated with mismatch.
     - M
     - Own rows isolation_mismatch (20 samples at typ, both bands) and phase_carry_step (the PTRIM major carries
       at 2.4 GHz, 5 samples).
     - Both rows in the sign-off run of commit c0e215b.
   * - T1
     - A detector degenerated by 1.8 kohm gives 1.4 to 2 times less beat than planned, about 8 mV at slow_hot and
       2.4 GHz, because M5 is in weak inversion at its quiescent point and the body effect adds to R_S.
     - S
     - The degenerated detector was dropped before the layout (see the failure notes).
     - A core bench over the corners and 20 samples, kept in the failure notes.
   * - T2
     - At 0.15 um the kit's 2 nm length error per device is worth about 2 mV of threshold, so a short M5 matches
       worse than its area says.
     - S
     - M5 at 0.7 um.
     - offset_untrimmed in the sign-off run of commit c0e215b.
   * - T3
     - S1 and S2 pass 100 fF with a larger M5, which moves their pole toward 5 GHz.
     - M
     - M5's gate load held near 25 fF, and the wiring taken from the extraction.
     - core_beat on the extracted core in ``signoff/core.toml``, and baseband_output at 2.4 GHz.
   * - K1
     - The whole channel's operating point needed the transient fallback at the slow corners, because the
       amplifier held a second DC state at supplies up to 0.86 V.
     - S
     - Start-up gates on a copy of the bias diode plus 0.1 V.
     - Every whole-channel testbench of the sign-off run of commit c0e215b, with no fallback note.
   * - K2
     - The crossings had not been run for lobuf, atrim, the bias and the amplifier start-up, nor fast and hot at
       1.08 V.
     - M
     - Each block's shortest testbench run once at five crossings.
     - ``make crossings``, recorded in ``runs/crossings.txt``.
   * - K3
     - The trim testbench reads each LO-on offset at 40 to 50 ns, while the amplifier's input common mode, moved by
       the detectors' rectified current, still settles and rings. One sample's trimmed offset at slow_cold and
       0.9 GHz reads about 0.25 mV lower than it settles.
     - M
     - The reads wait until they are settled within 0.1 mV (U5). The faster common-mode path at the amplifier
       inputs is still open (pending list, lo_on_tail).
     - ``runs/trim-settling.txt``, and the settling check in every sign-off run.
   * - L1
     - A csn pulse with no sck edge toggled the register's frame flag back, so the next frame counted its bits on
       from the last one. A 32-bit frame after it was dropped, and a 1-bit, an empty and a 31-bit frame loaded a
       word.
     - S
     - The rising csn edge sets the frame flag to the opposite of the one that the shift side has seen, so every
       frame restarts the count.
     - Both sequences in the logic testbench (logic_bench in the sign-off run of commit c0e215b).
   * - U1
     - With the LO on, each detector draws 16 to 32 uA more from its amplifier input at 0.9 GHz, so the inputs fall
       and the tail XM5 keeps 1.2 mV of VDS - VDSAT at slow_cold and 12.5 mV at slow_hot against 100 mV.
     - S
     - Not fixed. The loop testbench now loads the inputs with copies of M5 and M6 at their LO-on point, and the
       beat testbench prints the tail headroom. Three sizings of the lift and a resistive lift were tried (V4 to
       V6, W1 to W3). At slow_hot no input level serves both the tail and the PMOS sources on the same node.
     - Own row amp_headroom (pending), ``runs/diffamp_lift_attempts.md``.
   * - U2
     - The combiner's load current is the small difference of two unrelated mirrors.
     - M
     - A common-mode loop on S1 and S2 was built and measured (87 to 91 degrees, start-up 1.13 us), but it cost 7%
       of beat through its sense load and did not narrow the mismatch spread, so it was not kept.
     - Own row baseband_mismatch on the committed combiner, ``runs/combiner_attempts.md``.
   * - U3
     - The LO at the combiner gates is 36 to 120 mV over the corners, bands, end codes and an LO of -13 to -7 dBm,
       against 75 to 95 mV, because the LO path is linear and rolls off at 2.4 GHz.
     - S
     - Not fixed. Limiting stages after lobuf were studied (V9 to V12 rule out a levelling loop).
     - ``benches/lo_at_gates.sp`` and ``runs/lo_drive_attempts.md``, pending rows lo_at_gates, side_current and
       baseband_lo_range.
   * - U4
     - The ATRIM unit current rises with temperature while the detector gain falls, so the trimmed offset drifts.
     - M
     - Not fixed. Three references were measured (V7, V8): two that fall with K met their slope and made the drift
       row worse, and one with a flat LSB gave 20.12 uV/C but follows the supply. The worst sample drifts at code 64,
       with no trim applied, so the cure is in the detectors' quiescent bias.
     - Stretch row offset_drift (pending), ``runs/atrim_reference_attempts.md``.
   * - U5
     - The trimmed offset was read 40 to 50 ns after the LO was switched on, before it settled.
     - S
     - Every LO-on reading of the trim, isolation, compression, supply and model testbenches is checked for
       settling and fails its run while it still moves. The trim testbench reads at 180 ns and 120 ns after the
       code change. The slow part is the amplifiers' input common mode (about 40 ns, R_F with 7.5 pF a side), not
       the combiner's gate bias, which five variants left unchanged.
     - The settling checks in every sign-off run, ``runs/trim-settling.txt``, ``runs/combiner_attempts.md``.
   * - U6
     - The formulas in the decks had no known-answer test.
     - M
     - Each formula is a script in ``benches/measure/`` run by its deck and by a known-answer deck.
     - ``make test`` (``tools/test_deck_measures.py``).
   * - V1
     - A common-mode loop holding the combiner's drains 0.25 V below VDD leaves the load PMOS 0.14 V at the LO
       peak at slow_hot and 2.4 GHz, and the beat falls to about 8 mV.
     - S
     - The loop holds today's drop, 7/15 of VDD.
     - ``runs/combiner_attempts.md`` (not kept, U2).
   * - V2
     - With the gate-bias replica fed from PB, the loop has a second stable state with the combiner off.
     - S
     - The replica is fed from its own fixed diode, and a start-up testbench was run.
     - ``runs/combiner_attempts.md`` (not kept, U2).
   * - V3
     - The loop's crossover is near 100 MHz, not 1 to 3 MHz, with the common-mode node resistance of 620 ohm.
     - M
     - Margin measured at the four corners, 87 to 91 degrees.
     - ``runs/combiner_attempts.md`` (not kept, U2).
   * - V4
     - The PMOS lift sources cannot give the 64 uA that a servo would ask at slow_cold.
     - S
     - No servo was built. The lift was widened four times in the attempts.
     - ``runs/diffamp_lift_attempts.md``.
   * - V5
     - Inputs held at VDD/2 + 0.15 V leave the tail 77 mV at slow_hot.
     - S
     - No servo was built (U1).
     - ``runs/diffamp_lift_attempts.md``.
   * - V6
     - A lift servo crosses over near 14 MHz with a second pole at 5.3 MHz (21 degrees), and a stable one must
       cross at 1 MHz or less, which would stretch every LO-on reading to microseconds.
     - S
     - No servo was built.
     - ``runs/diffamp_lift_attempts.md``.
   * - V7
     - A gm times dV reference from the constant-gm bias still rises +0.28%/C.
     - S
     - A replica of M5 at a fixed step fell at -0.46 to -0.53%/C (attempt 2), but the drift row grew to 26.8 uV/C.
     - ``runs/atrim_reference_attempts.md`` (not built, U4).
   * - V8
     - That reference leaves an LSB of 0.50 mV at slow_cold, under the 0.55 mV window, and would load VBN.
     - M
     - A local replica in ATRIM with an LSB of 0.59 to 1.90 mV over the corners (attempt 2).
     - ``runs/atrim_reference_attempts.md`` (not built, U4).
   * - V9
     - A levelling loop with a rectifier scaled from the bias current holds 64.9 to 100.7 mV over the corners.
     - S
     - No levelling loop was built.
     - ``runs/lo_drive_attempts.md``.
   * - V10
     - lobuf would need 7.6 to 9.8 mA at slow_cold, 2.4 GHz, -13 dBm to reach 75 mV, over the headroom and the
       supply current.
     - S
     - No levelling loop was built. The missing gain is sought in a limiting stage.
     - ``runs/lo_drive_attempts.md``.
   * - V11
     - A levelling loop winds up in every LO-off operating point, and every LO-on reading would wait about 1 us.
     - S
     - Only drives without a slow state are studied.
     - ``runs/lo_drive_attempts.md``.
   * - V12
     - A rectifier at M5's size adds 27 fF to each combiner gate.
     - M
     - No levelling loop was built.
     - ``runs/lo_drive_attempts.md``.
   * - W1
     - A resistive lift leaves the tail 96.3 mV at ss with fast passives, 85 C, 1.08 V, 0.9 GHz.
     - S
     - Not built (U1).
     - ``runs/diffamp_lift_attempts.md``.
   * - W2
     - A resistive lift puts the ATRIM MSB source and M6 in triode with the LO off at slow_hot, and the LO-off
       sweep then mispredicts the LO-on trim by 1.30 mV.
     - S
     - Not built (U1).
     - ``runs/diffamp_lift_attempts.md``.
   * - W3
     - The pair's offset reaches the output through a noise gain of 1.7, 2.14 mV at 1 sigma against 2.0 mV.
     - M
     - Not built (U1).
     - ``runs/diffamp_lift_attempts.md``.
   * - W4
     - The resistive lift's record was taken on other resistor sizes and without the crossings at 0.9 GHz.
     - M
     - Not built (U1).
     - ``runs/diffamp_lift_attempts.md``.
   * - X1
     - The error budget was from the split of commit 0e3450d (4.47 against 3.78 mV at typ), and offset_drift's
       22.1 uV/C did not say that it is at 2.4 GHz alone.
     - M
     - Split rerun, band named.
     - ``runs/offset-split.txt`` (commit 55427b0).
