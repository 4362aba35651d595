core levels at the combiner and the detectors
.include ../circuits/bias.spice
.include ../circuits/core.spice

.param flo=0.9g
.param alo={flo > 1.5g ? 80m : 90m}
.param arf=20m
.param lo_on=1
.param rf_on=1

* phase error of LON in degrees, 2 gives a realistic isolation figure
.param lo_skew=0

* supply and bias
VDD vdd 0 {vdd}
XBIAS vdd 0 nc1 nc2 ibias nc4 nc5 bias
RNC1 nc1 0 40k
RNC2 nc2 0 40k
RNC4 nc4 0 40k
RNC5 nc5 0 40k

* lobuf output, 200 ohm per side
VLOP lop_src 0 dc {vdd/2} sin({vdd/2} {alo*lo_on} {flo} 0 0 0)
VLON lon_src 0 dc {vdd/2} sin({vdd/2} {alo*lo_on} {flo} 0 0 {180+lo_skew})
RLOP lop_src lop 200
RLON lon_src lon 200

* rf source, 50 ohm, -30 dBm available
VRF rf_src 0 dc 0 sin(0 {arf*rf_on} {flo+10meg})
RRF rf_src rf 50

* diffamp virtual grounds, 0.15 V above its output common mode
VOUTA outa 0 {vdd/2 + 0.15}
VOUTB outb 0 {vdd/2 + 0.15}

XCORE vdd 0 lop lon rf outa outb ibias core

.control
let sinp = @vlop[sin]
let flo = sinp[2]
let frf = flo + 10e6
let fb = 10e6
print flo

* quiescent point, lo and rf off
alterparam lo_on=0
alterparam rf_on=0
reset
op
* positive when the block sources current into the virtual ground
let iq_outa_ua = 1e6*i(vouta)
let iq_outb_ua = 1e6*i(voutb)
let idd_ma = -1e3*i(vdd)
let ibias_pin_v = v(ibias)
print iq_outa_ua
print iq_outb_ua
print idd_ma
print ibias_pin_v

* lo leakage to the rf pin, rf off
alterparam lo_on=1
reset
save v(rf)
tran 10p 40n 20n 10p
linearize v(rf)
let t = time
let vrf = v(rf)
let lo_at_rf_mv = 2e3*sqrt(mean(vrf*cos(2*pi*flo*t))^2 + mean(vrf*sin(2*pi*flo*t))^2)
let isolation_db = 20*log10(100/max(lo_at_rf_mv, 1e-9))
print lo_at_rf_mv
print isolation_db

* lo and rf, 100 ns window of whole beat periods
alterparam rf_on=1
reset
save v(xcore.xcomb.n) v(xcore.xcomb.gp) v(xcore.xdeta.g) i(vouta) i(voutb) i(vdd)
save @n.xcore.xcomb.xm1.nsg13_lv_nmos[ids] @n.xcore.xcomb.xm2.nsg13_lv_nmos[ids]
tran 10p 120n 20n 10p
rusage time
linearize v(xcore.xcomb.n) v(xcore.xcomb.gp) v(xcore.xdeta.g) i(vouta) i(voutb) i(vdd) @n.xcore.xcomb.xm1.nsg13_lv_nmos[ids] @n.xcore.xcomb.xm2.nsg13_lv_nmos[ids]
let t = time
let cl = cos(2*pi*flo*t)
let sl = sin(2*pi*flo*t)
let cr = cos(2*pi*frf*t)
let sr = sin(2*pi*frf*t)
let cb = cos(2*pi*fb*t)
let sb = sin(2*pi*fb*t)

let vn = v(xcore.xcomb.n)
let vgp = v(xcore.xcomb.gp)
let vga = v(xcore.xdeta.g)
let rf_node_mv = 2e3*sqrt(mean(vn*cr)^2 + mean(vn*sr)^2)
let lo_gate_mv = 2e3*sqrt(mean(vgp*cl)^2 + mean(vgp*sl)^2)
let lo_det_mv = 2e3*sqrt(mean(vga*cl)^2 + mean(vga*sl)^2)
let rf_det_mv = 2e3*sqrt(mean(vga*cr)^2 + mean(vga*sr)^2)

let ia = i(vouta)
let ib = i(voutb)
let idiff = (ia - ib)/2
let beat_ua_a = 2e6*sqrt(mean(ia*cb)^2 + mean(ia*sb)^2)
let beat_ua_b = 2e6*sqrt(mean(ib*cb)^2 + mean(ib*sb)^2)
let beat_ua_diff = 2e6*sqrt(mean(idiff*cb)^2 + mean(idiff*sb)^2)
let out_avg_ua = 1e6*mean(ia)
let idd_lo_ma = -1e3*mean(i(vdd))

let id1 = @n.xcore.xcomb.xm1.nsg13_lv_nmos[ids]
let id2 = @n.xcore.xcomb.xm2.nsg13_lv_nmos[ids]
let ratio1 = minimum(id1)/mean(id1)
let ratio2 = minimum(id2)/mean(id2)
let min_side_ratio = ratio1
if ratio2 < ratio1
  let min_side_ratio = ratio2
end
let side_ma = 1e3*mean(id1)

print rf_node_mv
print lo_gate_mv
print lo_det_mv
print rf_det_mv
print beat_ua_a
print beat_ua_b
print beat_ua_diff
print out_avg_ua
print min_side_ratio
print side_ma
print idd_lo_ma
.endc
.end
