# difference amplifier input lift attempts, from commit a9a2516 with signoff/sixport_i.toml, 2026-12-21

The lift sources XML1 and XML2 drive a fixed current into each virtual ground, which sets the amplifier inputs
above the output level by that current times R_F. With the LO on, each detector draws more current from its input,
so the inputs fall and the tail XM5 loses headroom. The attempts below size the lift sources on commit a9a2516, with
the core extracted and the amplifier as a schematic. Headroom is VDS - VDSAT of a device as the PSP model reports
them (vds, vdss), and the tail headroom with the LO on is the least over 30 to 130 ns of the beat testbench.

## Commands

The committed design was run with these commands from the worktree's root:

    signoff sim signoff/sixport_i.toml loop --corner typ,slow_hot,slow_cold,fast_cold -j 2
    signoff sim signoff/sixport_i.toml beat --corner typ,slow_hot,slow_cold,fast_cold --at flo=0.9e9,2.4e9 --samples 0 -j 2
    signoff sim signoff/sixport_i.toml startup --corner typ,slow_hot,slow_cold,fast_cold -j 2
    signoff sim signoff/sixport_i.toml trim --corner slow_cold,fast_cold --at flo=0.9e9 --samples 0 -j 2

The operating points and the offset of the lift came from scratch testbenches outside the project (a copy of
`signoff/sixport_i.toml` in `build/`, with the same include line). One is the beat testbench with the LO-off
operating point and the vds, vdss and ids of the amplifier's devices printed. One is an operating point of the bias
block and the amplifier alone, with 10 uA into each input, that prints the lift currents and the output offset
over 20 mismatch samples:

    signoff sim build/probe.toml beatop --corner typ,slow_hot,slow_cold,fast_cold --at flo=0.9e9,2.4e9 --samples 0 -j 2
    signoff sim build/probe.toml offop --corner typ,slow_hot,slow_cold,fast_cold --samples 0 -j 2
    signoff sim build/probe.toml liftmm --corner typ,slow_cold,fast_cold --samples 20 -j 2
    signoff sim build/probe.toml ampmm --corner typ,slow_cold,fast_cold --samples 20 -j 2

The last attempt was run the same way from a scratch copy of `circuits/` in `build/`.

## Attempts

| Attempt | Lift sources | Lift diode | Lift with the LO off at typ, slow_hot, slow_cold, fast_cold (uA) | Kept |
|---|---|---|---|---|
| a9a2516 | 12u/4u, ng=2 | 4u/4u | 29.0, 25.5, 18.6, 32.9 | |
| 1 | 48u/4u, ng=8 | 5.33u/4u (9:1) | 79.0, 63.8, 56.0, 95.6 | no, the pair is in triode at typ and slow_hot |
| 2 | 48u/4u, ng=8 | 13.7u/4u, ng=2 (3.5:1) | 37.4, 34.4, 23.8, 42.0 | no, the pair is in triode at slow_hot with the LO off |
| 3 (committed) | 48u/4u, ng=6 | 16u/4u, ng=2 (3:1) | 32.1, 29.6, 20.4, 35.9 | yes |
| 4 (proposal) | rppd 2u/44u from VDD to each input, and XM15, XM16 288u/0.2u | | | not in the netlist |

Attempt 1 puts the lift where the slow_cold tail needs it. The tail then keeps 122 to 408 mV with the LO on, but
with the LO off the pair XM1 is 49 mV into triode at typ and 120 mV at slow_hot, and at slow_hot it stays in triode
with the LO on at 2.4 GHz (-113 mV), so the baseband output there falls from 13.96 to 9.80 mV against the 10 mV row.
The lift sources are also out of saturation at every corner with the LO off (-7 to -178 mV).

## Committed design against the requirements

| Corner | Band | Tail headroom, LO on (mV) | Tail headroom, LO off (mV) | Pair, LO off (mV) | Lift, LO off (mV) | Loads XM8, LO off (mV) | CMFB XM10, LO off (mV) | amp_mv |
|---|---|---|---|---|---|---|---|---|
| typ | 0.9 GHz | 80.0 | 164.6 | 118.2 | 207.3 | 329.4 | 40.3 | 36.77 |
| typ | 2.4 GHz | 122.9 | | | | | | 22.64 |
| slow_hot | 0.9 GHz | 12.5 | 70.9 | 4.6 | 106.5 | 335.0 | -45.2 | 25.56 |
| slow_hot | 2.4 GHz | 48.1 | | | | | | 14.00 |
| slow_cold | 0.9 GHz | 1.2 | 73.8 | 173.5 | 250.1 | 381.5 | 65.6 | 45.23 |
| slow_cold | 2.4 GHz | 42.3 | | | | | | 21.96 |
| fast_cold | 0.9 GHz | 158.5 | 258.2 | 217.9 | 291.7 | 314.2 | 120.5 | 43.93 |
| fast_cold | 2.4 GHz | 203.3 | | | | | | 29.31 |

The tail headroom with the LO on is the beat testbench's tail_headroom_mv, and the LO-off columns are from the
offop testbench. a9a2516 gives 70.8, 112.4, -0.1, 33.3, -2.6, 36.3, 149.2 and 193.5 mV of tail headroom with the LO
on in the same order, with its lift sources 39 mV into triode at slow_hot with the LO off. The CMFB pair XM10 is 43
mV into triode at slow_hot with the LO off in a9a2516 as well. Its drain level is set by the CMFB diode and the
output level, not by the inputs, so the lift does not move it.

| Row | Limit | a9a2516 | Committed | Where |
|---|---|---|---|---|
| amp_headroom | at least 100 mV | -2.6 | 1.2 | slow_cold 0.9 GHz, missed at 5 of 8 in both |
| stability_differential | at least 50 deg | 81.1 (10 uA, 75 fF) | 71.6 | slow_cold |
| stability_common_mode | at least 45 deg | 49.1 (10 uA, 75 fF) | 48.9 | fast_cold |
| output_common_mode | -10 to 10 % | -1.53 (10 uA, 75 fF) | -3.99 | slow_cold |
| baseband_output | at least 10 mV | 13.96 | 14.00 | slow_hot 2.4 GHz |
| startup | at most 5 us | 1.12 | 1.12 | slow_cold |
| trim, slow_cold 0.9 GHz | | raw -0.457, trimmed 0.419, range 54.31, step 0.920 mV | raw -0.464, trimmed 0.414, range 54.31, step 0.919 mV | nominal |
| trim, fast_cold 0.9 GHz | | raw 0.170, trimmed 0.170, range 76.43, step 1.222 mV | raw 0.172, trimmed 0.172, range 76.41, step 1.222 mV | nominal |

At the crossing with the least margin (ss with fast passives, 85 C, 1.08 V, 2.4 GHz) the baseband output is
10.003 mV against 10.067 mV for a9a2516, with a tail headroom of 36.9 against 10.5 mV. The wider sources stay in
saturation there, so the lift and the inputs are a little higher, and the pair has less drain headroom. The same
crossing's output_common_mode is -0.26 % and that of ff, 85 C, 1.08 V is -0.45 % with the new loop testbench:

    signoff sim signoff/crossings.toml beat --corner ss_fastpass_hot --at flo=2.4e9 --samples 0 -j 1
    signoff sim signoff/crossings.toml loop --corner ss_fastpass_hot,ff_lowv_hot -j 2

The loop rows of the committed design are judged with the detectors' LO-on load (below), and those of a9a2516 with
the old 10 uA and 75 fF. The baseband bandwidth of the loop testbench is 20.95 to 33.13 MHz, and its f_LO ripple
is at most 0.274 mV. The beat testbench's ripple_mv is at most 0.467 mV (fast_cold, 0.9 GHz).

The lift's own offset, the difference of the two lift currents times 4 kohm, is 0.274, 0.212 and 0.316 mV (one
sigma over 20 samples at typ, slow_cold and fast_cold) against 0.294, 0.228 and 0.335 mV for the 12u/4u sources of
a9a2516. The amplifier's whole output offset with 10 uA into each input is 1.28, 1.15 and 1.25 mV (one sigma)
against 1.27, 1.14 and 1.24 mV for a9a2516, so the offset and trim rows should not move. They were run at the
nominal point only.

The LO-on settling probe (`/work/review/probe/settle.py`, ATRIM 64, slow_cold, 0.9 GHz, nominal) reads -0.4656 mV
at 50 ns and -0.4986 mV at 290 ns with the committed lift, against -0.4566 and -0.4976 mV for a9a2516, so the
wider sources do not change the LO-on settling:

    signoff sim build/probe.toml settle --corner slow_cold --at flo=0.9e9 --samples 0 -j 1

## Loop testbench at the LO-on operating point

The loop testbench now loads each input with copies of M5 and M6 and 30 fF of wire. The M6 copies run from a copy
of the core's VBP diode, and the M5 copies from a replica that draws 10 uA plus the LO-on draw, with its drain 0.23 V
over its gate as in the core. The draw is the fall of the channel's inputs from LO off to LO on at 0.9 GHz over
R_F, which the beat and offop testbenches give as 25.0, 16.1, 24.1 and 32.3 uA at typ, slow_hot, slow_cold and
fast_cold. It is chosen by temperature and supply in the deck, because a deck does not know its corner's name.
core_levels gives 27, 16, 33 and 43 uA with the inputs held 0.15 V above VDD/2. M5 enters triode at the LO peaks
once its drain falls, so the channel's own draw is the lower one. A first version with the core_levels draw and a
plain M5 diode put the inputs at 0.475 V at slow_cold (0.549 V in the channel), where the bandwidth fell to
17.6 MHz. The loop testbench's inputs now sit at 0.643, 0.620, 0.534 and 0.684 V against 0.663, 0.650, 0.549 and
0.699 V in the channel with the LO on, so its operating point errs on the low side.

## No fixed lift meets both ends

The tail and the pair share one stack. With the LO off, the tail headroom plus the pair's headroom is the pair's
drain level less both saturation voltages, whatever the inputs are. The tail needs 100 mV with the LO on, and the
inputs fall by the LO-on draw times R_F when the LO is switched on, so that sum must be at least 100 mV plus that
fall:

| Corner | Sum with the LO off (mV) | Input fall, 0.9 GHz (mV) | Input fall, 2.4 GHz (mV) | Needed at 0.9 GHz (mV) |
|---|---|---|---|---|
| typ | 282.8 | 98.7 | 47.2 | 198.7 |
| slow_hot | 75.5 | 70.2 | 26.4 | 170.2 |
| slow_cold | 247.3 | 103.7 | 38.1 | 203.7 |
| fast_cold | 476.1 | 114.1 | 62.4 | 214.1 |

At slow_hot the pair's drains sit at 0.466 V (XM15 takes 0.614 V of the 1.08 V supply), and the pair and the tail
need 0.174 and 0.217 V. No lift gives the tail 100 mV there even with the LO off and the pair at the edge of
saturation. Between typ and slow_cold a lift from the constant-gm current does not fit either. From the attempts,
the tail headroom rises 3.3 to 4.1 mV and the pair's falls 3.6 to 3.9 mV for each uA of lift, so the lift must lie
within 36 to 65 uA at typ and within 49 to 64 uA at slow_cold. The bias current at slow_cold is 0.64 of that at
typ, so a lift that meets slow_cold is at least 77 uA at typ, where the pair is then in triode with the LO off.
The committed lift is therefore the largest that keeps the pair in saturation at slow_hot with the LO off, 3:1 of
the 10 uA bias (32 uA at typ), and the sources are four times wider so that they stay in saturation with the LO off
at every corner.

## Proposal (attempt 4)

Two changes meet the tail headroom with the LO on at every corner and band, and keep the pair and its loads in
saturation with the LO off:

- XM15 and XM16 at 288u/0.2u (ng=48) in place of 96u/0.2u. Their lower source-gate voltage raises the pair's
  drains, and the sum above at slow_hot from 75.5 to 185.8 mV (150.4 mV at 192u, 208.0 mV at 384u).
- The lift taken from VDD through an rppd resistor of about 5.8 kohm (w=2u l=44u) into each input, in place of
  XML1, XML2 and their diode. A resistor gives more current when the inputs fall, so the LO-on fall is cut to
  R_lift/(R_lift + R_F) of what a current source gives, and it gives more at slow_cold than at slow_hot because
  the inputs sit lower there.

| Corner | Tail headroom, LO on, 0.9 / 2.4 GHz (mV) | Pair, LO off (mV) | amp_mv, 0.9 / 2.4 GHz | pm_dm_deg | pm_cm_deg | cm_error_pct | bw_mhz | settle_us |
|---|---|---|---|---|---|---|---|---|
| typ | 212.8 / 240.4 | 115.4 | 37.49 / 23.10 | 90.3 | 57.9 | 1.28 | 25.81 | 0.988 |
| slow_hot | 107.5 / 130.7 | 38.6 | 25.90 / 14.23 | 88.7 | 64.5 | 3.17 | 20.84 | 1.023 |
| slow_cold | 128.0 / 165.8 | 124.2 | 45.72 / 22.64 | 83.4 | 56.3 | 0.33 | 21.76 | 1.122 |
| fast_cold | 323.8 / 351.0 | 184.3 | 45.09 / 30.09 | 91.5 | 52.9 | 0.97 | 32.31 | 0.981 |

The trim testbench gives a range of 53.94 and 75.97 mV and a largest step of 0.911 and 1.220 mV at slow_cold and
fast_cold, 0.9 GHz (nominal). The CMFB pair XM10 stays 59 mV into triode at slow_hot with the LO off, as in
a9a2516. At the crossing of ss with fast passives, 85 C and 1.08 V the baseband output at 2.4 GHz is 10.31 mV with
110.4 mV of tail headroom.

The cost is offset and noise. The resistor lowers the feedback factor, so the pair's offset and noise reach the
output 1 + R_F/R_lift, or about 1.7, times larger, and the resistors' mismatch adds to it. The amplifier's output
offset is 2.56, 2.35 and 2.51 mV (one sigma over 20 samples at typ, slow_cold and fast_cold) against 1.28, 1.15 and
1.25 mV committed, above the 2.0 mV that the offset budget gives the amplifier, though the untrimmed offset would
stay well within its row. Wider resistors, or a current-source lift whose reference rises toward cold (the lift must
be 58 to 83 uA at slow_cold and 49 to 62 uA at slow_hot with XM15 at 384u), would keep the feedback factor. The
proposal was not run through the trim testbench with mismatch, nor through make crossings.

## Review of attempt 4 and result

Attempt 4 (an rppd lift from VDD into each input with XM15 and XM16 at 288u/0.2u) was reviewed before it could be
built, by hand calculation and short runs of the whole channel with the schematic core. Its findings:

| Case | Failing case | Severity |
|---|---|---|
| W1 | ss with fast passives, 85 C, 1.08 V, 0.9 GHz: the tail keeps 96.3 mV with the LO on, and slow_hot at 0.9 GHz keeps 103.3 mV | serious |
| W2 | slow_hot, LO off: the inputs sit at 0.800 V, so the ATRIM MSB source XMS6 is 46 mV and the detector's M6 23 mV into triode. The LO-off sweep then mispredicts the LO-on trim by 1.30 mV at code 52 (0.39 mV today), and the 63 to 64 carry turns negative. The tail needs the LO-on inputs at 0.743 V or higher, M6 needs the LO-off inputs at 0.777 V or lower, and the LO-on fall is 54 mV, so no lift meets both at slow_hot | serious |
| W3 | the pair's offset reaches the output through a noise gain of 1.70, 2.14 mV at 1 sigma against the 2.0 mV that the budget gives the amplifier | minor |
| W4 | the record's figures are for 2u/44u resistors and leave out the crossings at 0.9 GHz and the trim rows with mismatch | minor |

The same review found the input common mode settling with a time constant of about 22 ns against 36 ns today.

No attempt is kept. Attempts 1 to 3 leave the tail under 100 mV at slow_hot and slow_cold with the LO on, and
attempt 3 takes the weakest crossing (ss with fast passives, 85 C, 1.08 V, 2.4 GHz) from 10.07 to 10.003 mV.
Attempt 4 closes the tail but not the input level window at slow_hot. The row amp_headroom is judged on the
committed amplifier and stays on the pending list. Its cure lowers the saturation voltages of every device on the
input nodes together (the tail, the ATRIM sources and switches, the detector's M6), which is a change of the
amplifier, ATRIM and the core at once.
