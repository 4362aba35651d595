sixport_i baseband beat at RF -30 dBm, LO -10 dBm, 10 MHz offset
.include ../circuits/sixport_i.spice
.include trim_pins.spice
.include lo_timestep.spice
.param flo=2.4e9 fbeat=10e6 lo_dbm=-10
.csparam flo={flo}
.csparam fbeat={fbeat}

vdd vdd 0 {vdd}
xdut vdd 0 lo rf outp outn p0 p1 p2 p3 p4 p5 p6 a0 a1 a2 a3 a4 a5 a6 sixport_i
xpins p0 p1 p2 p3 p4 p5 p6 a0 a1 a2 a3 a4 a5 a6 trim_pins ptrim=64 atrim=64

* 50 ohm sources, available power lo_dbm and -30 dBm
vlo los 0 dc 0 sin(0 {0.2*10**((lo_dbm+10)/20)} {flo})
rlo los lo 50
vrf rfs 0 dc 0 sin(0 0.02 {flo+fbeat})
rrf rfs rf 50

cloadp outp 0 2p
cloadn outn 0 2p

.control
* the amplifier is a schematic, so its tail keeps its device name
save v(outp) v(outn) @n.xdut.xamp.xa.xm5.nsg13_lv_nmos[vds] @n.xdut.xamp.xa.xm5.nsg13_lv_nmos[vdss]
let tstep = 1/(lo_points*flo)
tran $&tstep 160n 0 $&tstep

* beat and lo ripple over one whole beat period, from 60 ns, when the amplifier's input common mode has mostly settled
* a shorter window holds part of a beat period, whose slope then leaks into the f_LO component
let tone_signal = v(outp) - v(outn)
let tone_from = 60n
let tone_to = 160n
let tone_f = fbeat
source $ROOT/benches/measure/tone.ngs
let amp = 1000*tone_amp

* settled when the output level drifts across the window by 5% of the beat or less, which moves the beat by 1.6%
source $ROOT/benches/measure/tone_drift.ngs
let settle_now = drift_moved
let settle_before = 0
let settle_limit = 0.05*tone_amp
source $ROOT/benches/measure/settled.ngs
let drift_mv = 1000*drift_moved
echo "drift_mv = $&drift_mv"
if settle_ok
  echo "amp_mv = $&amp"
else
  echo "amp_mv = unsettled"
end
let tone_f = flo
source $ROOT/benches/measure/tone.ngs
let ripple = 1000*tone_amp
echo "ripple_mv = $&ripple"

* tail headroom of the input pair over the same window
let headroom_vds = @n.xdut.xamp.xa.xm5.nsg13_lv_nmos[vds]
let headroom_vdss = @n.xdut.xamp.xa.xm5.nsg13_lv_nmos[vdss]
let headroom_from = 60n
let headroom_to = 160n
source $ROOT/benches/measure/headroom.ngs
echo "tail_headroom_mv = $&headroom_mv"
.endc
.end
