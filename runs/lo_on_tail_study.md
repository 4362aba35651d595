# LO-on offset tail and the amplifier's input level window, a study from commit e23728e with signoff/sixport_i.toml, 2026-12-21

The LO-on offset settles along three paths. The amplifier's input common mode falls by the detectors' LO-on draw
times R_F and settles with a time constant of 33 to 34 ns at slow_cold and 39 to 41 ns at slow_hot. The second tail
comes from the LO path, not from the amplifier. When the LO starts, the DC levels of the balun's inverted output
and of the lobuf direct-pair gates step by a fraction of a millivolt, unequally on the two sides. The differential
part settles through XRBP and XRBN (20 kohm each) in 31 to 34 ns, reaches the combiner gates through the 15 ns
high-pass of XCP, XCN, XRP and XRN, and unbalances the LO at S1 and S2. Its share of the output offset is 17 to 32
uV at its peak near 100 to 120 ns and decays with 40 to 60 ns in three of four samples. The slow part of an ATRIM
code step with the LO on is the ringing of the amplifier's differential loop while the tail XM5 sits at the edge of
triode, which it does at slow_cold with the LO on.

No product file was changed. The probe and the scratch circuits are in build/tail of the worktree (ignored by git),
and every variant below is a copy of circuits/ with the named change, simulated through a copy of the configuration
whose schematic path points at it.

## Commands

The probe is a copy of /work/review/exp/settle_nodes.py that saves 57 nodes of every block, takes their mean over
whole LO periods in 10 ns windows from 20 to 300 ns after the LO is switched on (ATRIM 64, LO source 0.2 V into 50
ohm), and can step the ATRIM code through the staircase sources at 150 ns without pausing the run. Each run took 25
to 35 CPU seconds.

    signoff sim build/tail/probe.toml nodes --corner slow_cold --at flo=0.9e9 --samples 4 -j 2
    signoff sim build/tail/probe.toml nodes --corner slow_hot --at flo=0.9e9 --samples 4 -j 2
    signoff sim build/tail/VARIANT/probe.toml nodes --corner slow_cold --at flo=0.9e9 --samples 4 -j 2
    signoff sim build/tail/probe.toml nodes_step --corner slow_cold,slow_hot --at flo=0.9e9 --samples 4 -j 2
    signoff sim build/tail/probe.toml nodes_fine --corner slow_cold --at flo=0.9e9 --samples 2 -j 2
    signoff sim build/tail/probe.toml nodes_off --corner slow_cold --at flo=0.9e9 --samples 2 -j 1
    signoff sim build/tail/probe.toml nodes_half --corner slow_cold --at flo=0.9e9 --samples 2 -j 2
    signoff sim build/tail/win_VARIANT/probe.toml window --corner slow_hot,ss_fastpass_hot --schematic --samples 0 -j 1
    signoff sim build/tail/win_all/probe.toml window --corner slow_hot --schematic --samples 4 -j 1

nodes_step steps the code from 64 to 58 at 150 ns (every bit switches, 6 LSB), and the step response is the
difference from the plain run of the same sample. nodes_fine does the same and keeps one-period means, nodes_off
runs it with the LO off and nodes_half with the LO source at 0.1 V (-16 dBm). The window deck prints the operating
point with the LO off (VDS - VDSAT of XM5, XM1, M6 of detector A, XMS6, XMS5 and the drop of their switches) and the
input level and least tail headroom over 100 to 150 ns of an LO-on transient. Samples 1 to 4 are the tool's fixed
seeds, and a variant keeps the mismatch draws of the committed circuit only if it adds no instance that draws
(cap_cmim does, so the diagnostic capacitors are the kit's cparasitic).

## Nodes with the LO switched on

Committed circuit, 0.9 GHz, four samples. The step is the node's value at 60 ns less that at 300 ns, and the time
constant is a log fit from 60 to 240 ns.

| Node | slow_cold step | slow_cold tau (ns) | slow_hot step | slow_hot tau (ns) | Sets the output tail |
|---|---|---|---|---|---|
| vga, vgb common mode | +26.8 to +36.8 mV | 32.8 to 34.2 | +23.2 to +30.0 mV | 39.0 to 41.3 | yes, first tail |
| xlobuf.gdirp - gdirn | -0.20 to -0.26 mV | 25.4 to 34.3 | -0.26 to -0.30 mV | 29.5 to 31.3 | yes, second tail |
| lobn (balun inverted output, DC) | -0.13 to -0.16 mV | 30.1 to 30.5 | -0.08 to -0.09 mV | 34.7 to 37.9 | feeds the row above |
| lop - lon (DC) | -0.19 to -0.23 mV | | -0.28 to -0.34 mV | | carries it to the combiner |
| xcore.xcomb_gp - xcomb_gn | -0.10 to +0.08 mV, +0.03 to +0.06 mV at 100 ns | 56 to 71 where a fit applies | +0.07 to +0.15 mV | 47 to 53 | carries it to S1, S2 |
| xcore.s1 - s2 | -0.32 to +0.23 mV, +0.08 to +0.20 mV at 100 ns | 64 to 82 where a fit applies | +0.17 to +0.36 mV | 55 to 67 | |
| xlobuf.vbias | -2.43 to -2.54 mV | 66.3 to 68.7 | -0.95 to -1.26 mV | 47.2 to 53.5 | no |
| ib_diffamp | -0.57 to -0.90 mV | 47.3 to 49.7 | -0.52 to -0.82 mV | 59.9 to 65.1 | no |
| xamp.xa.bp (lift gate) | +0.79 to +1.34 mV, rising to 80 ns | 64.7 to 68.7 | -0.3 to -0.8 mV, then +0.3 to +0.6 mV | | no |
| xatrim.pref | -0.056 to -0.076 mV | 51.7 to 55.5 | -0.27 to -0.42 mV | 57.1 to 61.1 | no at code 64 |

The output offset of the committed circuit, less its value at 300 ns (uV):

| Sample | 60 ns | 100 ns | 140 ns | 180 ns | 200 ns |
|---|---|---|---|---|---|
| slow_cold 1 | -46.4 | +49.1 | +30.7 | +10.9 | +5.9 |
| slow_cold 2 | +203.3 | +113.7 | +56.2 | +22.0 | +13.3 |
| slow_cold 3 | -245.0 | -148.0 | -62.1 | -20.5 | -10.8 |
| slow_cold 4 | -72.4 | -78.5 | -43.8 | -17.5 | -10.2 |
| slow_hot 1 | +10.7 | +0.3 | -0.4 | -0.6 | -0.5 |
| slow_hot 2 | +14.3 | -21.4 | -11.2 | -4.4 | -2.7 |
| slow_hot 3 | -192.2 | -117.3 | -49.3 | -19.1 | -10.3 |
| slow_hot 4 | -11.4 | -34.6 | -18.1 | -7.7 | -4.7 |

### Which node sets the second tail

Each suspect was made faster or stiffer in a scratch copy, at slow_cold with the same four samples.

| Variant | Change | Output tail at 120 to 200 ns against the committed circuit | Verdict |
|---|---|---|---|
| bp | XMB1 and XMB2 ten times wider (lift gate node about five times faster) | within 4 uV from 80 ns | not the cause |
| ibdc | 20 pF cparasitic on ib_diffamp | within 11 uV from 120 ns | not the cause |
| prefc | 20 pF cparasitic from pref to VDD | within 1 uV | not the cause at code 64 |
| lobcap | 5 pF cparasitic on xlobuf.vbias | within 7 uV, slightly larger | the common mode of the lobuf bias is not the cause |
| lob | XRBP and XRBN 5 kohm (l=9.5u) in place of 20 kohm | 10 to 32 uV smaller, table below | the cause |
| l4sc | rppd lift from VDD (2u/44u) into each virtual ground, XML1 and XML2 parked, XM15 and XM16 288u/0.2u | common mode falls with 21 to 25 ns, the second tail stays | reproduces the brief's case |
| l4lob | l4sc and lob together | within 6 uV from 120 ns in three samples, 11 uV in the fourth | the cause |

The second tail as the difference of the output offset with 20 kohm and with 5 kohm at the lobuf gates (uV). It is
the same whether the amplifier's common mode settles in 33 ns (current-source lift) or in 23 ns (rppd lift), so it
does not come from the amplifier:

| Pair of runs | Sample | 80 ns | 100 ns | 120 ns | 140 ns | 160 ns | 180 ns | 200 ns | tau 120 to 200 ns |
|---|---|---|---|---|---|---|---|---|---|
| committed less lob | 1 | +12.2 | +31.6 | +28.8 | +20.4 | +12.8 | +7.4 | +3.9 | 39.8 |
| | 2 | +17.7 | +18.6 | +10.2 | +4.2 | +1.5 | +0.5 | +0.1 | 16.6 |
| | 3 | -29.9 | -31.6 | -28.2 | -21.0 | -13.6 | -8.0 | -4.4 | 42.7 |
| | 4 | -3.2 | -11.4 | -16.9 | -15.4 | -11.4 | -7.5 | -4.6 | 60.7 |
| l4sc less l4lob | 1 | +9.7 | +28.4 | +26.5 | +19.2 | +12.2 | +7.0 | +3.7 | 40.4 |
| | 2 | +15.3 | +8.2 | 0.0 | -3.1 | -3.4 | -2.7 | -1.8 | |
| | 3 | -23.3 | -28.2 | -26.0 | -19.4 | -12.7 | -7.6 | -4.1 | 43.4 |
| | 4 | -0.9 | -10.0 | -14.9 | -13.5 | -10.0 | -6.5 | -3.9 | 59.0 |

The differential step at the lobuf gates falls from -0.20 to -0.26 mV to -0.04 to -0.05 mV with 5 kohm, and the late
part of xcomb_gp - xcomb_gn at 140 ns from +0.029 to +0.006 mV. The chain therefore is lobn and the balun's gate
node gcs (tau near 26 ns), the lobuf gate bias in differential mode (XRBP, XRBN with XCCP, XCCN and the gates, 31 to
34 ns), and the combiner's gate coupling (15 ns), whose cascade leaves a tail of 40 to 60 ns at the output. Its sign
and size follow each sample's detector mismatch. The lower resistors changed the LO-on offset itself by 0.02 to
0.13 mV, so their effect on the LO level at the gates must be measured (core_levels and lo_at_gates) before such a
change is proposed. A smaller high-pass resistor loads the gate at 0.9 GHz, which costs LO amplitude, and its corner
moves from 8 to 32 MHz.

ATRIM's pref moves by 0.27 to 0.42 mV at slow_hot with a time constant near 60 ns. At code 64 both halves carry 64
units, so it does not reach the difference. At a code n away from 64 it reaches the output as 2n units times its
relative change, which by hand (0.144 uA a unit, gm/I near 7 /V) is about 13 uV at code 52 and 140 ns, and about 1
uV at the trimmed read, 300 ns after the LO is switched on.

### The slow part of an ATRIM code step

Code 64 to 58 at 150 ns with the LO on, output offset step response less its value at 300 ns, 10 ns windows (uV):

| Case | Overshoot at 40 to 50 ns after the edge | At 70 ns | At 90 ns | At 110 ns |
|---|---|---|---|---|
| slow_cold, four samples | -462 to -667 | -14 to -109 | +30 to +70 | -4 to +6 |
| slow_hot, four samples | -287 to -334 | -1 to -4 | +6 to +9 | within 1.3 |

The one-period means of the same step at slow_cold show a second-order response. The output first moves the wrong
way by about 1.2 mV while bits 5 and 6 change over (d5 and d6 rise to 0.81 V for about 1 ns), then crosses its final
value near 32 ns, overshoots, and rings at about 13 MHz with a damping ratio near 0.6. The overshoot peak and the
second lobe (one-period means, two samples) locate the cause:

| Case (slow_cold) | Tail node, LO on | Overshoot peak (uV) | Second lobe (uV) |
|---|---|---|---|
| committed, LO on | 125 to 145 mV, XM5 at the edge of triode (-7.6 mV on the schematic core) | -552, -695 | +45, +79 |
| committed, LO off | 205 to 213 mV | -271, -263 | +11, +10 |
| committed, LO at -16 dBm | 172 to 180 mV | -325, -326 | +9, +9 |
| lift2, XMB1 twice as wide (lift about 37 uA) | raised | -334, -357 | +8, +14 |
| l4sc, rppd lift | tail headroom about 128 mV | -262, -258 | +5, +7 |
| tailx2, XMB0, XM5, XM14, XM17, XM18 twice as wide | vdss 0.142 to 0.121 V, LO-on headroom +13 mV | -558, -708 | +46, +80 |

The ringing grows with the LO only through the input level. A larger lift, which leaves the feedback network as
it is, removes it, and a tail that is only 21 mV further from triode does not. With the LO on at slow_cold the
inputs fall far enough that XM5 leaves saturation, the pair's current and gm fall, and the loop crosses over lower,
where the capacitance at the virtual grounds and behind the LO filter takes its phase. The part that holds the trim
testbench's read to 110 to 120 ns after a code change is therefore the second lobe of this ringing, 30 to 80 uV at
80 to 90 ns. pref kicks by +0.15 to +0.18 mV during the edge and then settles from -5 to -46 uV with 45 to 60 ns,
which by hand is under 1 uV at the output for this step.

## Input level window at slow_hot

The window was measured on the schematic core, nominal, 0.9 GHz. Bounds are input levels that leave 100 mV of tail
headroom with the LO on (lower bound, read as the LO-off level by adding the LO-on fall) and saturation of the pair
and of every source on the input node with the LO off (upper bounds). Each bound is the measured level less the
measured margin, which holds because the margins move almost 1:1 with the level.

| Design | Tail, LO on | LO-on fall | Tail as LO-off level | Pair | XMS6 with its switch | XMS5 | M6 | Window |
|---|---|---|---|---|---|---|---|---|
| l4 (plan 2b sizes), slow_hot | 0.743 V | 53 mV | 0.796 V | 0.839 V | 0.754 V | 0.776 V | 0.777 V | -42 mV |
| all (below), slow_hot | 0.707 V | 61 mV | 0.768 V | 0.850 V | 0.840 V | 0.840 V | 0.878 V | +72 mV |
| l4, ss_fastpass_hot | 0.791 V | 31 mV | 0.821 V | 0.822 V | 0.723 V | 0.746 V | 0.749 V | -98 mV |
| all, ss_fastpass_hot | 0.748 V | 37 mV | 0.785 V | 0.833 V | 0.818 V | 0.818 V | 0.863 V | +33 mV |

The l4 figures reproduce the review's (inputs 0.800 V with the LO off, XMS6 46 mV and M6 23 mV into triode, tail
103.5 mV at slow_hot and 96.5 mV at the crossing). The committed circuit sits at 0.695 V with the LO off and 0.607 V
with the LO on at slow_hot, where the tail has -6.5 mV on the schematic core.

### Changes sized

| Change | Hand estimate | Measured at slow_hot | Bound moved | Cost |
|---|---|---|---|---|
| Lift: rppd 2u/44u from VDD into each virtual ground, XML1, XML2, XMB1, XMB2 removed, XM15 and XM16 288u/0.2u | | inputs 0.695 to 0.800 V LO off, fall 89 to 53 mV | level +105 mV, fall -36 mV | noise gain 1.7, amplifier offset 1.25 to 2.14 mV at 1 sigma (W3), unless XM1 and XM2 go to about 120u/0.5u, which adds about 0.4 pF a side at the virtual grounds. Output common mode at slow_hot rises from 0.539 to 0.566 V |
| Tail family twice as wide: XMB0 8u/2u, XM5 248u/2u, XM14 84u/2u, XM17 and XM18 272u/0.5u | square law vdss 0.217 to 0.153 V | vdss 0.217 to 0.181 V | tail bound -36 mV | +476 um2 of gate, ib_diffamp load from about 5 to 10 pF (its time constant near 100 ns, which the LO-on offset did not feel with 20 pF added), twice the drain capacitance on the tail node and the outputs |
| M6 and its replicas XMB5, XM6R1, XM6R2 16u/2u, ng=4, in place of 2u/1u | vdss 0.303 to 0.151 V | vdss 0.303 to 0.202 V | M6 bound +101 mV | 150 um2 of gate in the core and a new layout (ABBA with dummies), about 2 pF on VBP (pole near 12 ns with XMB5), about 20 fF of drain on each input against 8 pF of LO filter. Matching of the M6 current improves about 2.5 times (16 times the area, 0.67 times the saturation voltage), and the longer channel raises M6's output resistance, which feeds the first tail |
| ATRIM units 0.6u/8u in place of 0.3u/8u, XMP0 and XMU0 likewise | vdss 0.279 to 0.197 V | vdss 0.279 to 0.227 V | XMS6 bound +52 mV | array gate 461 to 922 um2, pref load about doubled and its time constant up about 1.4 times (about 80 ns), unit current matching about 13% better (0.71 times the sigma_Vt, 0.81 times the saturation voltage) |
| Bit 6 switches 4u/0.13u, bit 5 switches 2u/0.13u (atrim_steer copies) | drop 47 to 12 mV | drop 47 to 13.5 mV (bit 6), 25 to 13.3 mV (bit 5) | XMS6 bound +33 mV | about 10 fF more on d5, d6 and on each input, about 1.3 fC more charge into 12 pF at a code change of bit 6 |

Design "all" is the lift, the tail family, M6 and both ATRIM changes together. Its other corners, nominal:

| Corner | Inputs LO off / on (V) | Tail LO on (mV) | Pair LO off (mV) | M6 LO off (mV) | XMS6 LO off (mV) | Output common mode (V) |
|---|---|---|---|---|---|---|
| typ | 0.872 / 0.794 | 231.7 | 125.7 | 142.8 | 115.1 | 0.619 (+3.1%) |
| slow_hot | 0.801 / 0.741 | 133.8 | 48.3 | 76.4 | 38.2 | 0.572 (+5.9%) |
| slow_cold | 0.784 / 0.693 | 137.3 | 137.1 | 156.3 | 127.1 | 0.552 (+2.3%) |
| fast_cold | 0.950 / 0.866 | 339.0 | 193.8 | 197.4 | 176.9 | 0.676 (+2.4%) |
| ss_fastpass_hot | 0.818 / 0.782 | 133.2 | 14.8 | 45.0 | -0.6 | 0.595 (+10.2%) |

Over four mismatch samples at slow_hot, design all gives inputs of 0.783 to 0.817 V with the LO off (sigma 15.5 mV),
tail 107 to 137 mV, pair 28 to 67 mV, M6 64 to 95 mV, XMS6 21 to 61 mV and an output common mode of 0.557 to 0.589 V
(sigma 13.7 mV). The spread of the input level is mostly the output common mode, which the inputs follow 1:1, that
is the CMFB's offset (XM10 and XM11, XM12 and XM13, the sense and reference ladders).

### Plan

1. Lower the saturation voltages first, in this order of effect per cost: the bit 5 and bit 6 switches (33 mV for a
   few square micrometres), M6 and its replicas at 16u/2u (101 mV, with a core relayout and better M6 matching),
   the ATRIM units at 0.6u/8u (52 mV, twice the array), and the tail family at twice the width (36 mV). Together
   they open the slow_hot window from -42 to +72 mV and the crossing's from -98 to +33 mV.
2. Size the lift last, for the middle of the windows. With the same lift the crossing's level is 17 mV higher than
   slow_hot's. A lift that puts slow_hot at about 0.792 V and the crossing at about 0.809 V (rppd about 2u/48u,
   by hand, 11 mV less level for 10% more resistance) leaves 24 and 48 mV at slow_hot and 24 and 9 mV at the crossing,
   nominal.
3. The level's mismatch spread (sigma about 15 mV at slow_hot) is larger than those margins. A window that holds 3
   sigma of the level either way needs about 90 mV, so the crossing's must grow by about 60 mV, or the output common
   mode's spread must fall. Reducing the CMFB's offset (larger XM10 to XM13) narrows both bounds' spread at once.
   Further vdss steps that were not run are the ATRIM units at 1.2u/8u (by hand about 0.19 V, 4 times the array)
   and the tail family at 4 times (by hand about 20 mV more).
4. The output common mode with the rppd lift reaches +5.9% at slow_hot and +10.2% at the crossing, nominal, against
   the row's 10%. The CMFB pair XM10 is already in triode at slow_hot in the committed design (lift attempts record),
   so the output common mode has to be held before the lift is raised.
5. Check the result with the beat testbench's tail_headroom_mv at the four corners and the crossings in both bands,
   with rows for the LO-off headroom of XMS6 and M6, the loop testbench, and the trim testbench at slow_hot with
   mismatch, where the LO-off sweep must still predict the LO-on trim.

The tail out of its knee also settles the LO-on code step as fast as with the LO off (second lobe within 14 uV), and
XRBP and XRBN at 5 kohm remove the second tail, so together they would let the trim testbench read the trimmed
offset about 70 ns after a code change and the untrimmed one about 120 ns after the LO is switched on, against 120
and 180 ns today. This is an estimate from the probe runs above, not a trim testbench run.
