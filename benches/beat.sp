sixport_i baseband beat at RF -30 dBm, LO -10 dBm, 10 MHz offset
.include ../circuits/sixport_i.spice
.include trim_pins.spice
.include lo_timestep.spice
.param flo=2.4e9 fbeat=10e6
.csparam flo={flo}
.csparam fbeat={fbeat}

vdd vdd 0 {vdd}
xdut vdd 0 lo rf outp outn p0 p1 p2 p3 p4 p5 p6 a0 a1 a2 a3 a4 a5 a6 sixport_i
xpins p0 p1 p2 p3 p4 p5 p6 a0 a1 a2 a3 a4 a5 a6 trim_pins ptrim=64 atrim=64

* 50 ohm sources, available power -10 and -30 dBm
vlo los 0 dc 0 sin(0 0.2 {flo})
rlo los lo 50
vrf rfs 0 dc 0 sin(0 0.02 {flo+fbeat})
rrf rfs rf 50

cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(outp) v(outn)
let tstep = 1/(lo_points*flo)
tran $&tstep 130n 0 $&tstep
let vd = v(outp) - v(outn)

* beat over one whole period
let bc = vd*cos(2*pi*fbeat*time)
let bs = vd*sin(2*pi*fbeat*time)
meas tran beat_c integ bc from=30n to=130n
meas tran beat_s integ bs from=30n to=130n
let amp = 2/100n*sqrt(beat_c^2 + beat_s^2)*1000
echo "amp_mv = $&amp"

* lo ripple over the same whole beat period
* a shorter window holds part of a beat period, whose slope then leaks into the f_LO component
let rc = vd*cos(2*pi*flo*time)
let rs = vd*sin(2*pi*flo*time)
meas tran rip_c integ rc from=30n to=130n
meas tran rip_s integ rs from=30n to=130n
let ripple = 2/100n*sqrt(rip_c^2 + rip_s^2)*1000
echo "ripple_mv = $&ripple"
.endc
.end
