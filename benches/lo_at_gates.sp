LO amplitude at the combiner gates, whole channel, RF off
.include ../circuits/sixport_i.spice
.include trim_pins.spice
.param flo=2.4e9 plo=-10 ptrim=64 tstop=20n maxstep=10p
.csparam flo={flo}
.csparam tstop={tstop}
.csparam maxstep={maxstep}

vdd vdd 0 {vdd}
xdut vdd 0 lo rf outp outn p0 p1 p2 p3 p4 p5 p6 a0 a1 a2 a3 a4 a5 a6 sixport_i
xpins p0 p1 p2 p3 p4 p5 p6 a0 a1 a2 a3 a4 a5 a6 trim_pins ptrim={ptrim} atrim=64

* 50 ohm sources, lo at plo dBm available
vlo los 0 dc 0 sin(0 {0.2*pow(10, (plo + 10)/20)} {flo})
rlo los lo 50
rrf rf 0 50

cloadp outp 0 2p
cloadn outn 0 2p

.control
* the core is extracted, so its inner nets carry the combiner's prefix
save vdd#branch xdut.xcore.xcomb_gp xdut.xcore.xcomb_gn xdut.xcore.xcomb_sp xdut.xcore.xcomb_sn xdut.xcore.xcomb_n
* The step is held at 10 ps in both bands. A limited lo has edges of a few tens of ps, and 20 points a
* period put up to 3% of numerical common mode into the 0.9 GHz figures.
tran $&maxstep $&tstop 0 $&maxstep

* each gate over the last 4.4 ns of whole periods, settled when it agrees with the window before within 1%
let periods = floor(4.4n*flo)
let tone_f = flo
let window_end = tstop
let window_start = tstop - periods/flo
let early_start = window_start - periods/flo
set settled_all = 1
foreach gate gp gn
  let tone_signal = v(xdut.xcore.xcomb_$gate)
  let tone_from = window_start
  let tone_to = window_end
  source $ROOT/benches/measure/tone.ngs
  let amp_$gate = 1000*tone_amp
  let tone_from = early_start
  let tone_to = window_start
  source $ROOT/benches/measure/tone.ngs
  let settle_now = amp_$gate
  let settle_before = 1000*tone_amp
  let settle_limit = 0.01*amp_$gate
  source $ROOT/benches/measure/settled.ngs
  if settle_ok = 0
    set settled_all = 0
  end
end
let tone_signal = (v(xdut.xcore.xcomb_gp) + v(xdut.xcore.xcomb_gn))/2
let tone_from = window_start
let tone_to = window_end
source $ROOT/benches/measure/tone.ngs
let lo_min_mv = min(amp_gp, amp_gn)
let lo_max_mv = max(amp_gp, amp_gn)
let cm_pct = 100*1000*tone_amp/lo_min_mv
echo "gp_mv = $&amp_gp"
echo "gn_mv = $&amp_gn"
echo "cm_pct = $&cm_pct"
if $settled_all = 1
  echo "lo_min_mv = $&lo_min_mv"
  echo "lo_max_mv = $&lo_max_mv"
else
  echo "lo_min_mv = unsettled"
  echo "lo_max_mv = unsettled"
end

* side currents from the drop across each degeneration resistor
let side_a = v(xdut.xcore.xcomb_sp) - v(xdut.xcore.xcomb_n)
let side_b = v(xdut.xcore.xcomb_sn) - v(xdut.xcore.xcomb_n)
let side_from = window_start
let side_to = window_end
source $ROOT/benches/measure/side_current.ngs
echo "side_min_ratio = $&side_min_ratio"
.endc
.end
