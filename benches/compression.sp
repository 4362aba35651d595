sixport_i input 1 dB compression, 20 MHz beat, LO -10 dBm
.include ../circuits/sixport_i.spice
.include trim_pins.spice
.include lo_timestep.spice
.param flo=2.4e9 fbeat=20e6 arf=0.02
.csparam flo={flo}
.csparam fbeat={fbeat}

vdd vdd 0 {vdd}
xdut vdd 0 lo rf outp outn p0 p1 p2 p3 p4 p5 p6 a0 a1 a2 a3 a4 a5 a6 sixport_i
xpins p0 p1 p2 p3 p4 p5 p6 a0 a1 a2 a3 a4 a5 a6 trim_pins ptrim=64 atrim=64

vlo los 0 dc 0 sin(0 0.2 {flo})
rlo los lo 50
vrf rfs 0 dc 0 sin(0 {arf} {flo+fbeat})
rrf rfs rf 50

cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(outp) v(outn)
let tstep = 1/(lo_points*flo)
set tstep = $&tstep

* gain at -30, -22 and -17 dBm from 70 ns, after the LO-on tail, each kept as a variable because every run starts a
* new plot
set unsettled = 0
foreach level 30 22 17
  let arf = 0.02*10^((30 - $level)/20)
  set arf = "$&arf"
  alterparam arf = $arf
  reset
  tran $tstep 130n 0 $tstep
  let tone_signal = v(outp) - v(outn)
  let tone_f = fbeat
  let tone_from = 70n
  let tone_to = 120n
  source $ROOT/benches/measure/tone.ngs
  let gain_amp = tone_amp
  let tone_from = 80n
  let tone_to = 130n
  source $ROOT/benches/measure/tone.ngs
  let gain_amp_later = tone_amp
  let gain_input_v = $arf
  source $ROOT/benches/measure/beat_gain.ngs
  source $ROOT/benches/measure/settled.ngs
  let gain = gain_db
  set gain_$level = "$&gain"
  echo "gain_moved_db_$level = $&settle_moved"
  if settle_ok = 0
    set unsettled = 1
  end
end
let gain_30 = $gain_30
let gain_22 = $gain_22
let gain_17 = $gain_17
source $ROOT/benches/measure/p1db.ngs
echo "gain_change_22_db = $&gain_change_22"
echo "gain_change_17_db = $&gain_change_17"
if $unsettled = 0
  echo "p1db_dbm = $&p1db"
else
  echo "p1db_dbm = unsettled"
end
.endc
.end
