differential beat current of the detector pair, bias and core at 2.4 GHz
.include ../circuits/bias.spice

.param flo=2.4g
.param alo=80m
.param arf=20m

* supply and bias
VDD vdd 0 {vdd}
XBIAS vdd 0 nc1 nc2 ibias nc4 nc5 bias
RNC1 nc1 0 40k
RNC2 nc2 0 40k
RNC4 nc4 0 40k
RNC5 nc5 0 40k

* lobuf output, 200 ohm per side
VLOP lop_src 0 dc {vdd/2} sin({vdd/2} {alo} {flo} 0 0 0)
VLON lon_src 0 dc {vdd/2} sin({vdd/2} {alo} {flo} 0 0 180)
RLOP lop_src lop 200
RLON lon_src lon 200

* rf source, 50 ohm, -30 dBm available
VRF rf_src 0 dc 0 sin(0 {arf} {flo+10meg})
RRF rf_src rf 50

* diffamp virtual grounds, 0.15 V above its output common mode
VOUTA outa 0 {vdd/2 + 0.15}
VOUTB outb 0 {vdd/2 + 0.15}

XCORE vdd 0 lop lon rf outa outb ibias core

.control
* 100 ns window of whole beat periods after 20 ns of settling
save i(vouta) i(voutb)
tran 10p 120n 20n 10p
linearize i(vouta) i(voutb)
let t = time
let fb = 10e6
let idiff = (i(vouta) - i(voutb))/2
let beat_ua = 2e6*sqrt(mean(idiff*cos(2*pi*fb*t))^2 + mean(idiff*sin(2*pi*fb*t))^2)
print beat_ua
.endc
.end
