sixport_i LO-to-RF isolation, LO -10 dBm, RF port into 50 ohm
.include ../circuits/sixport_i.spice
.include trim_pins.spice
.include lo_timestep.spice
.param flo=2.4e9
.csparam flo={flo}

vdd vdd 0 {vdd}
xdut vdd 0 lo rf outp outn p0 p1 p2 p3 p4 p5 p6 a0 a1 a2 a3 a4 a5 a6 sixport_i
xpins p0 p1 p2 p3 p4 p5 p6 a0 a1 a2 a3 a4 a5 a6 trim_pins ptrim=64 atrim=64

vlo los 0 dc 0 sin(0 0.2 {flo})
rlo los lo 50
rrf rf 0 50

cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(rf) v(lo)
* the leak of a mismatch sample settles within about 3% some 50 ns after the LO is switched on, so the window of
* 20 periods starts there
let tstep = 1/(lo_points*flo)
let tstop = 1n*ceil(1e9*(50n + 20/flo))
tran $&tstep $&tstop 0 $&tstep

* lo at the rf pin over the last 20 lo periods, settled when its last 10 periods agree with the 10 before
let tone_signal = v(rf)
let tone_f = flo
let tone_to = tstop
let tone_from = tstop - 20/flo
source $ROOT/benches/measure/tone.ngs
let leak_v = tone_amp
let tone_from = tstop - 10/flo
source $ROOT/benches/measure/tone.ngs
let settle_now = tone_amp
let tone_to = tstop - 10/flo
let tone_from = tstop - 20/flo
source $ROOT/benches/measure/tone.ngs
let settle_before = tone_amp
* the leak of a small sample moves by a few uV with the time step alone, so 15 uV (0.5% of the leak at 30 dB) is
* the floor of the check
let settle_limit = max(0.03*leak_v, 15u)
source $ROOT/benches/measure/settled.ngs
source $ROOT/benches/measure/isolation.ngs
let leakmv = 1000*leak_v
let moved_pct = 100*settle_moved/leak_v
echo "leak_mv = $&leakmv"
echo "leak_moved_pct = $&moved_pct"
if settle_ok
  echo "lo_rf_db = $&lo_rf_db"
else
  echo "lo_rf_db = unsettled"
end
.endc
.end
