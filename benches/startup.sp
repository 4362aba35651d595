sixport_i start-up, supply ramp 0 to VDD through 1 ohm, LO off
.include ../circuits/sixport_i.spice
.include trim_pins.spice
.param tramp=1u

vsup sup 0 pwl(0 0 {tramp} {vdd})
rsup sup vdd 1
xdut vdd 0 lo rf outp outn p0 p1 p2 p3 p4 p5 p6 a0 a1 a2 a3 a4 a5 a6 sixport_i
xpins p0 p1 p2 p3 p4 p5 p6 a0 a1 a2 a3 a4 a5 a6 trim_pins ptrim=64 atrim=64

rlo lo 0 50
rrf rf 0 50
cloadp outp 0 2p
cloadn outn 0 2p

.control
save v(outp) v(outn) v(vdd) v(sup)

* fast ramp, settling counted from its start
tran 2n 20u 0 20n uic
let idd = v(sup) - v(vdd)
meas tran outp_end avg v(outp) from=19u to=20u
meas tran outn_end avg v(outn) from=19u to=20u
meas tran idd_end avg idd from=19u to=20u
meas tran vdd_end avg v(vdd) from=19u to=20u
let dev_p = abs(v(outp)/outp_end - 1)
let dev_n = abs(v(outn)/outn_end - 1)
let dev_i = abs(idd/idd_end - 1)
meas tran t_p when dev_p=0.02 cross=last
meas tran t_n when dev_n=0.02 cross=last
meas tran t_i when dev_i=0.02 cross=last
let ok = (abs(outp_end/vdd_end - 0.5) lt 0.05) and (abs(outn_end/vdd_end - 0.5) lt 0.05) and (idd_end gt 3m)
let times = vector(3)
let times[0] = t_p
let times[1] = t_n
let times[2] = t_i
let settle = 1e6*maximum(times)
let idd_ma = 1000*idd_end
echo "outp_v = $&outp_end"
echo "outn_v = $&outn_end"
echo "idd_ma = $&idd_ma"
set fast_ok = $&ok
set fast_settle = $&settle

* slow ramp, settling counted from its end
alterparam tramp = 100u
reset
tran 20n 120u 0 200n uic
let idd = v(sup) - v(vdd)
meas tran soutp_end avg v(outp) from=119u to=120u
meas tran soutn_end avg v(outn) from=119u to=120u
meas tran sidd_end avg idd from=119u to=120u
meas tran svdd_end avg v(vdd) from=119u to=120u
let dev_p = abs(v(outp)/soutp_end - 1)
let dev_n = abs(v(outn)/soutn_end - 1)
let dev_i = abs(idd/sidd_end - 1)
meas tran st_p when dev_p=0.02 cross=last
meas tran st_n when dev_n=0.02 cross=last
meas tran st_i when dev_i=0.02 cross=last
let ok = (abs(soutp_end/svdd_end - 0.5) lt 0.05) and (abs(soutn_end/svdd_end - 0.5) lt 0.05) and (sidd_end gt 3m)
let times = vector(3)
let times[0] = st_p
let times[1] = st_n
let times[2] = st_i
let settle = 1e6*(maximum(times) - 100u)
echo "slow_ramp_settle_us = $&settle"

* both ramps must reach the operating point
let both = $fast_ok and ok
if both
  echo "settle_us = $fast_settle"
else
  echo "settle_us = failed"
end
.endc
.end
