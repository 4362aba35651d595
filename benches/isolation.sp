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
let tstep = 1/(lo_points*flo)
tran $&tstep 25n 0 $&tstep

* lo at the rf pin over the last 20 lo periods
let tr = 20/flo
let t0 = 25n - tr
let lc = v(rf)*cos(2*pi*flo*time)
let ls = v(rf)*sin(2*pi*flo*time)
meas tran leak_c integ lc from=$&t0 to=25n
meas tran leak_s integ ls from=$&t0 to=25n
let leak = 2/tr*sqrt(leak_c^2 + leak_s^2)
let lo_rf = 20*log10(0.1/leak)
let leakmv = 1000*leak
echo "leak_mv = $&leakmv"
echo "lo_rf_db = $&lo_rf"
.endc
.end
