sixport_i BPSK demodulation, 40 Mb/s at RF -30 dBm, LO -10 dBm
.include ../circuits/sixport_i.spice
.include trim_pins.spice
.include lo_timestep.spice
.param flo=2.4e9 mode=0 cph=1 sph=0
.csparam flo={flo}

vdd vdd 0 {vdd}
xdut vdd 0 lo rf outp outn p0 p1 p2 p3 p4 p5 p6 a0 a1 a2 a3 a4 a5 a6 sixport_i
xpins p0 p1 p2 p3 p4 p5 p6 a0 a1 a2 a3 a4 a5 a6 trim_pins ptrim=64 atrim=64

vlo los 0 dc 0 sin(0 0.2 {flo})
rlo los lo 50

* carrier at f_lo, -30 dBm, 0.5 ns edges
* alignment run: rf off to 40 ns, phase 0 to 80 ns, phase 90 to 120 ns
vseg0 seg0 0 pwl(0 0 40n 0 40.5n 1 80n 1 80.5n 0)
vseg90 seg90 0 pwl(0 0 80n 0 80.5n 1)
* bpsk run: bits 1 0 0 1 1 0 from 40 ns, 25 ns each
vbits bits 0 pwl(0 0 40n 0 40.5n 1 65n 1 65.5n -1 115n -1 115.5n 1 165n 1 165.5n -1)
brf rfs 0 v = 0.02*((1-mode)*(v(seg0)*sin(2*pi*flo*time) + v(seg90)*cos(2*pi*flo*time))
+ + mode*v(bits)*(cph*sin(2*pi*flo*time) + sph*cos(2*pi*flo*time)))
rrf rfs rf 50

cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(outp) v(outn)
let tstep = 1/(lo_points*flo)
set tstep = $&tstep

* carrier phase from the alignment run
tran $tstep 120n 0 $tstep
let vd = v(outp) - v(outn)
meas tran v_off avg vd from=30n to=40n
meas tran v_0 avg vd from=70n to=80n
meas tran v_90 avg vd from=110n to=120n
let ca = v_0 - v_off
let cb = v_90 - v_off
let swing = sqrt(ca^2 + cb^2)
let c_ph = ca/swing
let s_ph = cb/swing
set threshold = $&v_off
set swing_mv = "$&swing"
alterparam mode = 1
alterparam cph = $&c_ph
alterparam sph = $&s_ph
reset

* bits sampled at the end of each bit
tran $tstep 190n 0 $tstep
let vd = v(outp) - v(outn)
meas tran b0 find vd at=64n
meas tran b1 find vd at=89n
meas tran b2 find vd at=114n
meas tran b3 find vd at=139n
meas tran b4 find vd at=164n
meas tran b5 find vd at=189n
let ones = vector(3)
let ones[0] = b0
let ones[1] = b3
let ones[2] = b4
let zeros = vector(3)
let zeros[0] = b1
let zeros[1] = b2
let zeros[2] = b5
let eye_threshold = $threshold
source $ROOT/benches/measure/eye.ngs
let swing = 1000*$swing_mv
echo "aligned_mv = $&swing"
echo "eye_mv = $&eye_mv"
echo "errors = $&errors"
.endc
.end
