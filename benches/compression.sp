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
* -30 dBm
alterparam arf = 0.02
reset
tran $tstep 70n 0 $tstep
let vd = v(outp) - v(outn)
let bc = vd*cos(2*pi*fbeat*time)
let bs = vd*sin(2*pi*fbeat*time)
meas tran beat_c0 integ bc from=20n to=70n
meas tran beat_s0 integ bs from=20n to=70n
let gain = 20*log10(2/50n*sqrt(beat_c0^2 + beat_s0^2)/0.02)
set gain0 = $&gain

* -22 dBm
alterparam arf = 0.050238
reset
tran $tstep 70n 0 $tstep
let vd = v(outp) - v(outn)
let bc = vd*cos(2*pi*fbeat*time)
let bs = vd*sin(2*pi*fbeat*time)
meas tran beat_c1 integ bc from=20n to=70n
meas tran beat_s1 integ bs from=20n to=70n
let gain = 20*log10(2/50n*sqrt(beat_c1^2 + beat_s1^2)/0.050238)
set gain1 = $&gain

* -17 dBm
alterparam arf = 0.089337
reset
tran $tstep 70n 0 $tstep
let vd = v(outp) - v(outn)
let bc = vd*cos(2*pi*fbeat*time)
let bs = vd*sin(2*pi*fbeat*time)
meas tran beat_c2 integ bc from=20n to=70n
meas tran beat_s2 integ bs from=20n to=70n
let gain = 20*log10(2/50n*sqrt(beat_c2^2 + beat_s2^2)/0.089337)
set gain2 = $&gain

* gain change against -30 dBm, interpolated in dB
let c2 = $gain1 - $gain0
let c3 = $gain2 - $gain0
let p1db = -17
if c2 <= -1
  let p1db = -30 - 8/c2
else
  if c3 <= -1
    let p1db = -22 + 5*(-1 - c2)/(c3 - c2)
  end
end
echo "gain_change_22_db = $&c2"
echo "gain_change_17_db = $&c3"
echo "p1db_dbm = $&p1db"
.endc
.end
