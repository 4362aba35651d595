# LO drive at the combiner gates, attempts from commit a9a2516 with signoff/sixport_i.toml, 2026-12-21

The combiner's gates must see 75 to 95 mV of LO per side at both bands, every corner and crossing and every PTRIM
code, for an LO of -13 to -7 dBm at the pin. The committed LO path is linear and spans 36 to 119 mV at the four
corners. Candidate 3, a limiter of three stages at the output of lobuf with a swing reference summed from two
currents, gives 75.6 to 94.1 mV in all 48 cases at the four corners, with 14.80 mA of supply current at typ, but
68.3 to 96.6 mV at the crossings, so the window is missed. The committed netlists are unchanged, and candidate 3's
lobuf is given below.

## Testbench

`benches/lo_at_gates.sp` simulates the whole channel (`circuits/sixport_i.spice`, with the top cell's wire loads)
with the RF pin terminated in 50 ohm and no RF. The LO comes from a 50 ohm source at `plo` dBm available, at `flo`,
with the trim pins at `ptrim` through 1 kohm. The transient runs 20 ns with a 10 ps step, and the figures are taken
over the last 4.4 ns of whole periods (4 periods at 0.9 GHz, 10 at 2.4 GHz).

| Figure | Meaning |
|---|---|
| gp_mv, gn_mv | fundamental of each combiner gate, after XCP and XCN (peak, mV) |
| lo_min_mv, lo_max_mv | the smaller and larger of the two |
| cm_pct | fundamental of (gp + gn)/2 over lo_min_mv (%) |
| settle_pct | change of either side's amplitude from the window before (%) |
| side_min_ratio | smallest side current over its average in the window |
| idd_ma | supply current averaged over the window (mA) |

The core is simulated extracted, and its gate nets are reached as `xdut.xcore.xcomb_gp` and `xdut.xcore.xcomb_gn`,
so the bench needs no `--schematic`. It will not run on the schematic core, whose nets are `xcomb.gp`. Device
currents of the extracted core cannot be probed by name, so each side current is read as the drop across its
degeneration resistor (XRD1, XRD2), whose RC at the source node is a few ps.

The bench is not in `signoff/sixport_i.toml`. It was run from a scratch configuration (`build/probe.toml`, the
project's `[library]` and core layout with this bench alone) with:

    signoff sim build/probe.toml lo_at_gates --corner typ,slow_hot,slow_cold,fast_cold \
        --at flo=0.9e9,2.4e9 --at ptrim=0,127 --at plo=-13,-10,-7 --samples 0 -j 2

Each run takes about 20 CPU seconds. The candidates were run the same way with the library's schematic path pointed
at a copy of `circuits/` holding the candidate lobuf, or with the candidate placed in the worktree's `circuits/` for
the run.

Candidates 1 and 2 were run with an earlier form of the bench (12 ns, 20 points a period). On the baseline the two
forms agree within 1.4 mV in every case (36.0 to 119.5 mV against 36.3 to 118.8 mV), but the earlier form's common
mode reads high (2.22% against 0.76%), because the coarse step puts numerical error into the phase of sharp edges.
On one case of candidate 3's predecessor (fast_cold, 0.9 GHz, code 0, -10 dBm) 20 and 80 points a period gave a
common mode of 3.45% and 0.05%.

## Results

The figures are lo_min_mv, the smaller side, at -13, -10 and -7 dBm.

| Corner | GHz | Code | Baseline (mV) | Candidate 1 (mV) | Candidate 2 (mV) | Candidate 3 (mV) |
|---|---|---|---|---|---|---|
| typ | 0.9 | 0 | 61.6 / 85.2 / 114.8 | 78.3 / 88.1 / 94.1 | 85.8 / 90.6 / 93.8 | 92.3 / 93.5 / 94.1 |
| typ | 0.9 | 127 | 59.9 / 83.0 / 112.4 | 76.9 / 87.4 / 93.6 | 85.3 / 90.3 / 93.6 | 92.2 / 93.4 / 94.0 |
| typ | 2.4 | 0 | 50.4 / 70.1 / 95.5 | 61.5 / 77.3 / 88.8 | 76.6 / 86.4 / 92.6 | 86.7 / 90.7 / 92.4 |
| typ | 2.4 | 127 | 43.6 / 60.9 / 84.0 | 53.7 / 70.0 / 83.9 | 70.3 / 82.4 / 90.1 | 83.6 / 89.0 / 91.7 |
| slow_hot | 0.9 | 0 | 63.6 / 87.9 / 118.2 | 77.3 / 87.0 / 93.2 | 84.6 / 89.9 / 93.3 | 90.4 / 91.8 / 92.5 |
| slow_hot | 0.9 | 127 | 61.3 / 85.0 / 114.9 | 75.5 / 86.0 / 92.5 | 83.9 / 89.5 / 93.0 | 90.1 / 91.7 / 92.4 |
| slow_hot | 2.4 | 0 | 48.2 / 67.1 / 91.7 | 57.2 / 73.3 / 86.4 | 72.1 / 84.1 / 91.5 | 81.0 / 86.6 / 89.2 |
| slow_hot | 2.4 | 127 | 40.2 / 56.2 / 77.8 | 48.2 / 64.1 / 79.4 | 63.4 / 77.9 / 87.7 | 75.6 / 83.6 / 87.8 |
| slow_cold | 0.9 | 0 | 55.2 / 74.7 / 95.7 | 64.2 / 70.4 / 74.5 | 66.8 / 70.2 / 72.4 | 90.9 / 92.2 / 92.9 |
| slow_cold | 0.9 | 127 | 53.5 / 72.7 / 94.0 | 63.2 / 69.9 / 74.2 | 66.4 / 70.0 / 72.3 | 90.7 / 92.1 / 92.8 |
| slow_cold | 2.4 | 0 | 43.0 / 58.9 / 77.7 | 49.5 / 61.5 / 70.1 | 58.9 / 66.5 / 71.3 | 80.5 / 85.2 / 87.2 |
| slow_cold | 2.4 | 127 | 36.3 / 50.3 / 68.3 | 42.6 / 55.3 / 65.9 | 53.1 / 62.8 / 69.1 | 75.8 / 82.9 / 86.2 |
| fast_cold | 0.9 | 0 | 51.9 / 72.3 / 98.8 | 74.4 / 87.4 / 94.7 | 86.2 / 91.9 / 95.7 | 91.4 / 92.6 / 93.2 |
| fast_cold | 0.9 | 127 | 50.9 / 70.9 / 97.2 | 73.1 / 86.6 / 94.2 | 85.7 / 91.6 / 95.5 | 91.2 / 92.6 / 93.2 |
| fast_cold | 2.4 | 0 | 45.3 / 63.1 / 86.6 | 59.2 / 76.1 / 89.0 | 77.2 / 87.7 / 94.2 | 87.2 / 90.9 / 92.7 |
| fast_cold | 2.4 | 127 | 40.4 / 56.5 / 78.2 | 52.7 / 69.5 / 84.7 | 71.9 / 84.4 / 92.2 | 85.0 / 89.6 / 92.1 |

| Figure | Budget | Baseline | Candidate 1 | Candidate 2 | Candidate 3 |
|---|---|---|---|---|---|
| LO at the gates, lowest and highest side (mV) | 75 to 95 | 36.3 to 118.8 | 42.6 to 97.0 | 53.1 to 98.0 | 75.6 to 94.1 |
| Cases inside the window, of 48 | 48 | 11 | 19 | 26 | 48 |
| Common mode at the gates, largest (%) | under 3 | 0.76 | 1.60 (coarse step) | 1.52 (coarse step) | 0.06 |
| Smallest side current over its average | at least 0.2 | 0.609 | 0.647 | 0.615 | 0.599 |
| Amplitude change between the two windows, largest (%) | | 0.07 | 0.22 | 0.22 | 0.22 |
| Supply current at typ, largest over the cases (mA) | at most 15 | 10.75 | 12.96 | 14.10 | 14.84 |

The supply current is the whole channel's with the LO on. The locked supply testbench, with its own LO, reads 14.80
mA at typ for candidate 3.

## Baseline

The committed LO path is linear, so the gates follow the pin level by 3 dB for 3 dB, and the 6 dB range of the pin
alone spans a factor of 2 against the 1.27 that the window allows. Within one corner and level, the band and the
code take the gates from the highest case (0.9 GHz, code 0) down to 0.64 to 0.78 of it (2.4 GHz, code 127), and the
corners spread the highest case by 0.82 to 1. At -10 dBm the gates see 50.3 to 88.3 mV, about 7% below the lobuf
output that the phase testbench reports.

## Candidate 1, one limiting pair after the interpolator

The interpolator's loads were raised from 160 to 320 ohm (4 um by 4.6 um) and drive a limiting pair rather than the
combiner. The pair is 128 um by 0.13 um in 64 fingers, near 8 uA/um, its tail mirrors IBIAS by 160 (320 um by 1 um),
and its rppd loads are about 75 ohm. A first sizing (240 ohm, a pair of 64 um, 100 ohm loads) gave 66.6 to 119.8 mV
at typ and was dropped.

At 0.9 GHz the output moved by 1.2 over the 6 dB of pin level. At 2.4 GHz the pair's gate load (about 230 fF,
estimated) put the interpolator's pole near 2.4 GHz, the pair saw only 160 mV peak-to-peak per side at -13 dBm, and
the output rose by 1.45 from -13 to -7 dBm. The saturated output at slow_cold was 0.78 of that at the other corners.
Dropped.

## Candidate 2, two limiting stages

A first stage (32 um pair, about 1.15 mA, 500 ohm loads) between a 240 ohm interpolator and a 64 um output pair
(about 2.3 mA, 70 ohm loads), all DC-coupled and biased from IBIAS. The output stage saturated at 90 to 96 mV at
typ, slow_hot and fast_cold, but the window was missed for two reasons. The tails follow the constant-gm bias, which
is about 6.6 uA at slow_cold against 9.8 to 10.7 uA elsewhere, so the saturated output there was 72 to 74 mV. The
first stage's gain at 2.4 GHz was only about 1.8, so with code 127 at -13 dBm the output pair was not switched (0.78
of its -7 dBm level at typ). Dropped.

## Candidate 3, three stages with a swing reference

The seven slices now drive xp and xn, loaded by 300 ohm, and a limiter of three stages drives OUTP and OUTN. The
polarity of OUTP against the balun is that of the committed lobuf.

| Stage | Pair | Tail at typ (mA) | Load | Coupling to it |
|---|---|---|---|---|
| pre-stage | 16 um, l 0.13 um | 0.58 | 1 kohm | dc from the interpolator |
| first stage | 32 um, l 0.13 um | 1.15 | 500 ohm | 1 pF, gates at the pre-stage's common mode through 5 kohm |
| output stage | 64 um, l 0.13 um | 0.73 + 1.26 | 96 ohm rppd beside a triode PMOS, 76 ohm at typ | 2 pF, gates at the first stage's common mode through 2.5 kohm |

The steps from candidate 2, each judged at the highest case (0.9 GHz, code 0, -7 dBm) and the lowest (2.4 GHz, code
127, -13 dBm) at the four corners, are below.

| Step | Lowest (mV) | Highest (mV) | Kept |
|---|---|---|---|
| Output tail from vx over XRX alone (10 uA reference), highest case only | 67.6 at slow_hot | 77.6 at slow_cold | characterises the share |
| Output tail summed from the constant-gm share and the vx over XRX share, interpolator 300 ohm | 67.3 at slow_hot | 103.8 at fast_cold | yes |
| Pre-stage of 16 um at 1 kohm, output tail 10% lower | 75.4 at slow_hot | 98.1 at fast_cold | yes |
| Triode PMOS beside the output loads | 76.4 at slow_hot | 89.4 | yes, but see below |
| AC coupling of the first and output stages, 80 uA limiter diodes | 69.2 at slow_hot | 85.8 | yes |
| Coupling 1 pF and 2 pF in place of 0.5 pF and 1 pF, load 91 ohm | 71.3 at slow_hot | 88.3 | yes |
| Output load 96 ohm (candidate 3) | 75.6 at slow_hot | 94.1 at typ | |

The swing reference is the sum of two currents. The constant-gm share falls by a third at slow_cold. The other share
is vx over XRX, where vx is the gate voltage of a wide diode near weak inversion (0.31 V at typ, 0.34 V at
slow_cold). It is taken without an amplifier, as 80 uA of the constant-gm PMOS less a copy of the diode's own
current, so that every branch is one PMOS and one NMOS at 1.08 V. Its current over the corners is 27.1, 24.6, 27.1
and 29.5 uA (typ, slow_hot, slow_cold, fast_cold), while the output tail is 1.99, 1.68, 1.75 and 2.32 mA, and the
load (rppd and the triode PMOS) is 76, 87, 86 and 65 ohm. The PMOS conducts less where its threshold is high and the
supply low, so it raises the load at the slow corners and lowers it at fast_cold.

The first run with the limiters DC-coupled held the window on paper, but its output amplitude fell by 3% over 40 ns
after the LO was switched on. The output tails' gates (about 2.5 pF) sat on a 10 uA diode, whose time constant of
about 20 ns integrated the tail ripple coupled through Cgd. The limiter now has its own diodes at 80 uA (XMDL, and
the reference at 80 uA). With candidate 3 at 0.9 GHz, code 0 and -7 dBm, read over 4-period windows to 40 ns, the
amplitude at the gates changes by 0.7% between the windows ending at 8.9 and 13.3 ns, by 0.3% to the next, and by
under 0.1% from 22 ns on, at fast_cold (93.15 mV at 40 ns) and at slow_cold (92.81 mV), so the 20 ns figures of the
bench read within 0.15% of the settled ones. DC coupling would also carry the offset of the interpolator and of each
pair, times a DC gain of about 30, into the duty cycle of the output, so the first and output stages are AC-coupled
with corners near 30 MHz and time constants of 5 ns.

The phase trim is unchanged, because the interpolator's weights and lag are untouched and the limiter passes the
phase of its input. The phase testbench was run, with candidate 3 placed in the worktree's `circuits/`, at -10 dBm
and, in a scratch copy of `benches/phase.sp` and `benches/lo_path.spice` whose LO source is 0.2825 V (-7 dBm), at -7
dBm:

    signoff sim build/probe_wt.toml phase_m7 phase supply --corner typ,slow_hot,slow_cold,fast_cold --samples 0 -j 2

| Corner | Range at 0.9 GHz, -10 dBm (deg) | Largest step at 2.4 GHz, -10 dBm (deg) | Range at 0.9 GHz, -7 dBm (deg) | Largest step at 2.4 GHz, -7 dBm (deg) | Baseline at -7 dBm, range and step (deg) |
|---|---|---|---|---|---|
| typ | 13.04 | 0.262 | 12.99 | 0.259 | 12.29, 0.251 |
| slow_hot | 14.83 | 0.299 | 14.78 | 0.295 | 14.12, 0.285 |
| slow_cold | 14.68 | 0.292 | 14.60 | 0.288 | 13.95, 0.279 |
| fast_cold | 11.32 | 0.233 | 11.29 | 0.230 | 10.59, 0.221 |

The baseband output at 2.4 GHz with the LO at -13 and -7 dBm was read with a scratch copy of `benches/beat.sp` whose
LO source takes `plo`:

    signoff sim build/probe_wt.toml beat_lo --corner typ,slow_hot,slow_cold,fast_cold --at flo=2.4e9 \
        --at plo=-13,-7 --samples 0 -j 2

| Corner | -13 dBm (mV) | -7 dBm (mV) | f_LO ripple, largest (mV) |
|---|---|---|---|
| typ | 28.49 | 30.07 | 0.033 |
| slow_hot | 17.76 | 19.34 | 0.017 |
| slow_cold | 31.48 | 34.23 | 0.020 |
| fast_cold | 38.83 | 40.69 | 0.062 |

The committed design gives 14.0 mV at slow_hot and 2.4 GHz with -10 dBm (sign-off run of c0e215b).

Headroom at slow_cold and 1.08 V, code 127, -7 dBm (`build/headroom.sp`, the operating point and the lowest value
over 12 to 20 ns): the three tails keep 0.214 to 0.235 V against a saturation voltage (PSP vdss) of 0.162 to 0.163
V, so 50 to 72 mV of margin. The interpolator's outputs sit at 0.887 V and the output stage's drains do not fall
below 0.911 V.

The review's settling probe (LO-on output offset at ATRIM 64, typ, 2.4 GHz, SETTLE_END=100e-9) read, in the windows
ending at 20, 30, 40, 50, 60 and 100 ns:

| Design | 20 ns | 30 ns | 40 ns | 50 ns | 60 ns | 100 ns |
|---|---|---|---|---|---|---|
| Baseline (mV) | -0.309 | 0.009 | 0.040 | 0.038 | 0.041 | 0.047 |
| Candidate 3 (mV) | -0.712 | -0.193 | -0.022 | -0.009 | -0.014 | 0.001 |

The larger first step comes from the full LO reaching the gates at once. From 40 ns on, candidate 3 moves by 0.023
mV and the baseline by 0.009 mV, and both are set by the combiner's gate bias and the amplifier rather than by the
limiter, whose slowest node settles in about 5 ns.

## Crossings

The highest case (0.9 GHz, code 0, -7 dBm) and the lowest (2.4 GHz, code 127, -13 dBm) were run at the crossings of
`signoff/crossings.toml`, from a scratch copy of its corners with this bench (`build/probe_x.toml`):

    signoff sim build/probe_x.toml lo_at_gates --corner ss_fastpass_cold,ss_fastpass_hot,ff_lowv_hot,ff_slowpass_cold,ff_slowpass_hot \
        --at flo=0.9e9 --at plo=-7 --at ptrim=0 --samples 0 -j 2

and the same with `--at flo=2.4e9 --at plo=-13 --at ptrim=127`.

| Crossing | Highest case (mV) | Lowest case (mV) | Supply current (mA) |
|---|---|---|---|
| ss_fastpass_cold | 96.1 | 77.9 | 12.10 |
| ss_fastpass_hot | 96.6 | 73.3 | 15.32 |
| ff_lowv_hot | 87.8 | 73.5 | 18.09 |
| ff_slowpass_cold | 80.1 | 68.3 | 11.39 |
| ff_slowpass_hot | 83.0 | 71.4 | 14.78 |

The four corners pair slow transistors with slow passives and fast with fast, and the two shares of the swing
reference cancel there. The constant-gm share of tail times load goes as 1/(K R), so it rises with fast passives,
and the other share goes as vx, which rises with a slow threshold. At ss with fast passives both shares are high,
and at ff with slow passives both are low, so the crossings spread the saturated level by about 20%. A share that
depends on neither the threshold nor the sheet resistance is needed (a temperature-flat voltage over a matched
rppd), and with MOS and rppd alone such a voltage needs a trim. A static level code per part, set at test, could
take out the process and the passives, which do not move in the field, and leave the limiter the band, the code, the
pin level and the temperature. At ss_fastpass_hot the spread within the one crossing is 1.32 (73.3 to 96.6 mV),
wider than the window, so a code alone does not cover it. The limiting at 2.4 GHz and -13 dBm would have to be
deeper as well, which costs current that the 15 mA limit does not leave.

## Candidate 3 netlist

The slices of lobuf drive xp and xn in place of OUTP and OUTN, and the loads at the end of the subcircuit are
replaced by the following. The rest of `circuits/lobuf.spice` is unchanged.

```
* interpolator loads
XRDP VDD xp VSS rppd w=4u l=4.3u $ 300 ohm, gain ahead of the limiter
XRDN VDD xn VSS rppd w=4u l=4.3u

* limiter tail bias
* The tails' gates take several pF, and a 10 uA diode would leave them a time constant of about 20 ns
* against the tail ripple, so the limiter has its own diodes at 80 uA.
XMPL nbl pbias VDD VDD sg13_lv_pmos w=32u l=0.5u ng=16 $ 80 uA, 8 units of XMB2
XMDL nbl nbl VSS VSS sg13_lv_nmos w=16u l=1u ng=8 $ 8 units of XMB0

* swing reference
* XMQ takes the 80 uA of XMRQ less the copy of XMX, which is vx over XRX. That share rises at slow_cold,
* where the constant-gm share falls, and the output tail sums the two.
XMRF vx pbias VDD VDD sg13_lv_pmos w=32u l=0.5u ng=16 $ 80 uA
XMX vx vx VSS VSS sg13_lv_nmos w=40u l=1u ng=8 $ near weak inversion, vx about 0.31 V
XRX vx VSS VSS rppd w=2u l=80u $ 10.5 kohm, about 27 uA
XMRQ q pbias VDD VDD sg13_lv_pmos w=32u l=0.5u ng=16 $ same as XMRF
XMXC q vx VSS VSS sg13_lv_nmos w=40u l=1u ng=8 $ same as XMX
XMQ q q VSS VSS sg13_lv_nmos w=8u l=1u ng=4 $ 4 units of XMB0, at the density of the tails

* pre-stage
XMT0 tail0 nbl VSS VSS sg13_lv_nmos w=80u l=1u ng=8 $ about 0.6 mA
XM0A wn xp tail0 VSS sg13_lv_nmos w=16u l=0.13u ng=8 $ small, so the interpolator pole stays high
XM0B wp xn tail0 VSS sg13_lv_nmos w=16u l=0.13u ng=8
XR0P VDD wp VSS rppd w=2u l=7.4u $ 1 kohm, gain with a light load
XR0N VDD wn VSS rppd w=2u l=7.4u

* coupling to the first stage
* Each stage is ac-coupled to the next. Dc coupling would carry the offset of the interpolator and of each
* pair, times the gain behind it, into the duty cycle of the output. The corners sit near 30 MHz.
XC1P g1p wp cap_cmim w=26u l=26u $ 1 pF against about 50 fF of gate
XC1N g1n wn cap_cmim w=26u l=26u
XRW1 wp wcm VSS rppd w=0.5u l=38u $ 20 kohm, common mode of the pre-stage
XRW2 wn wcm VSS rppd w=0.5u l=38u
XRG1P g1p wcm VSS rppd w=0.5u l=9.5u $ 5 kohm
XRG1N g1n wcm VSS rppd w=0.5u l=9.5u

* first stage
XMT1 tail1 nbl VSS VSS sg13_lv_nmos w=160u l=1u ng=16 $ about 1.15 mA
XM1A yn g1p tail1 VSS sg13_lv_nmos w=32u l=0.13u ng=16 $ twice the pre-stage, half the output pair
XM1B yp g1n tail1 VSS sg13_lv_nmos w=32u l=0.13u ng=16
XR1P VDD yp VSS rppd w=4u l=7.4u $ 500 ohm, about 0.3 V of drop at typ
XR1N VDD yn VSS rppd w=4u l=7.4u

* coupling to the output stage
XC2P g2p yp cap_cmim w=37u l=37u $ 2 pF against about 100 fF of gate
XC2N g2n yn cap_cmim w=37u l=37u
XRY1 yp ycm VSS rppd w=0.5u l=38u $ 20 kohm, common mode of the first stage
XRY2 yn ycm VSS rppd w=0.5u l=38u
XRG2P g2p ycm VSS rppd w=0.5u l=4.7u $ 2.5 kohm
XRG2N g2n ycm VSS rppd w=0.5u l=4.7u

* output stage
* The swing is the tail times the load, about 0.15 V, and sets the lo at the combiner gates.
XMT2A tail2 nbl VSS VSS sg13_lv_nmos w=100u l=1u ng=10 $ constant-gm share, about 0.7 mA
XMT2B tail2 q VSS VSS sg13_lv_nmos w=270u l=1u ng=27 $ reference share, about 1.3 mA
XM2A OUTP g2n tail2 VSS sg13_lv_nmos w=64u l=0.13u ng=32 $ near 16 uA/um at balance
XM2B OUTN g2p tail2 VSS sg13_lv_nmos w=64u l=0.13u ng=32
XROP VDD OUTP VSS rppd w=4u l=1.22u $ 96 ohm, low so the combiner's input load costs little at 2.4 GHz
XRON VDD OUTN VSS rppd w=4u l=1.22u
XMOP OUTP VSS VDD VDD sg13_lv_pmos w=5.8u l=0.13u ng=2 $ triode, about 370 ohm at typ and lower at fast_cold
XMON OUTN VSS VDD VDD sg13_lv_pmos w=5.8u l=0.13u ng=2
.ends lobuf
```

## Margins and open points

At the four corners the window is held with 0.6 mV to spare at the bottom (slow_hot and slow_cold, 2.4 GHz, code
127, -13 dBm) and 0.9 mV at the top (typ, 0.9 GHz, -7 dBm), and the supply current at typ is 0.20 mA under its
limit. The limiter adds 4.05 mA at typ, which the 2 mA budget of lobuf in the architecture does not cover. No
mismatch sample was run. The limiter's own offset is blocked by the coupling, but the amplitude at -13 dBm and 2.4
GHz depends on how fully the output pair switches, so the mismatch of the pre-stage and first stage must be checked
as well. The trim, isolation, compression, demodulation, start-up and model testbenches were not run. The limited LO
carries a third harmonic at 2.7 GHz in the 0.9 GHz band, and the LO at the detectors, which sets the untrimmed
offset, was not read. The model's LO path parameters and the datasheet would follow the new lobuf.
