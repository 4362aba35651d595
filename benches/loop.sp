diffamp loop gain, transimpedance and lo ripple
.include ../circuits/bias.spice
.include ../circuits/diffamp.spice
.csparam vsupply={vdd}

* both loops, broken at the amplifier outputs by tian probes
* The miller capacitors stay on the amplifier side, so only the global loops are cut.
vdda vdda 0 {vdd}
xbiasa vdda 0 nc1a nc2a nc3a nc4a iba bias
rnc1a nc1a 0 40k
rnc2a nc2a 0 40k
rnc3a nc3a 0 40k
rnc4a nc4a 0 40k
idac1a vdda ina_a 10u
idac2a vdda inb_a 10u
cdet1a ina_a 0 75f
cdet2a inb_a 0 75f
XAA vdda 0 suma_a sumb_a odp odn cm_a iba diffamp_ota
XSA vdda 0 olp oln cm_a diffamp_sense
XFA 0 ina_a inb_a suma_a sumb_a olp oln diffamp_feedback
vprobep olp odp dc 0 ac 0
vproben oln odn dc 0 ac 0
iprobep 0 odp dc 0 ac 0
iproben 0 odn dc 0 ac 0
cl1a olp 0 2p
cl2a oln 0 2p

* closed loop, signal current drawn out of INA
vddc vddc 0 {vdd}
xbiasc vddc 0 nc1c nc2c nc3c nc4c ibc bias
rnc1c nc1c 0 40k
rnc2c nc2c 0 40k
rnc3c nc3c 0 40k
rnc4c nc4c 0 40k
idac1c vddc ina_c 10u
idac2c vddc inb_c 10u
cdet1c ina_c 0 75f
cdet2c inb_c 0 75f
isig ina_c 0 dc 0 ac 1
XC vddc 0 ina_c inb_c outp_c outn_c ibc diffamp
cl1c outp_c 0 2p
cl2c outn_c 0 2p

* lo current in antiphase at both inputs, 40 uA peak
vddd vddd 0 {vdd}
xbiasd vddd 0 nc1d nc2d nc3d nc4d ibd bias
rnc1d nc1d 0 40k
rnc2d nc2d 0 40k
rnc3d nc3d 0 40k
rnc4d nc4d 0 40k
idac1d vddd ina_d 10u
idac2d vddd inb_d 10u
cdet1d ina_d 0 75f
cdet2d inb_d 0 75f
ilo1 ina_d 0 dc 0 ac 40u
ilo2 inb_d 0 dc 0 ac 40u 180
XD vddd 0 ina_d inb_d outp_d outn_d ibd diffamp
cl1d outp_d 0 2p
cl2d outn_d 0 2p

.control
save odp olp vprobep#branch outp_c outn_c outp_d outn_d vddc#branch
op
let supply_ma = -1e3*i(vddc)
echo supply_ma = $&supply_ma
echo outp_v = $&v(outp_c)
echo outn_v = $&v(outn_c)
let cm_error_pct = 100*((v(outp_c) + v(outn_c))/vsupply - 1)
echo cm_error_pct = $&cm_error_pct

* differential loop
alter vprobep acmag=1
alter vproben acmag=1
alter vproben acphase=180
ac dec 40 1k 10g
let tv = -v(odp)/v(olp)
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
alter iproben acphase=180
ac dec 40 1k 10g
let tv = ac1.tv
let ti = (1+i(vprobep))/(-i(vprobep))
let tdm = (tv*ti - 1)/(tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac fu_dm when tdm_db=0 fall=1
meas ac ph_dm find tdm_ph when tdm_db=0 fall=1
meas ac tdm_dc find tdm_db at=1k
* a phase that leads at the crossing is a lag of more than 180 degrees, so it is wrapped below zero
let phd = ph_dm
if phd > 0
  let phd = phd - 360
end
let pm_dm_deg = 180 + phd
let fu_dm_mhz = fu_dm/1e6
echo pm_dm_deg = $&pm_dm_deg
echo fu_dm_mhz = $&fu_dm_mhz
echo loopgain_dm_db = $&tdm_dc

* common-mode loop
alter iprobep acmag=0
alter iproben acmag=0
alter vprobep acmag=1
alter vproben acmag=1
alter vproben acphase=0
ac dec 40 1k 10g
let tv = -v(odp)/v(olp)
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
alter iproben acphase=0
ac dec 40 1k 10g
let tv = ac3.tv
let ti = (1+i(vprobep))/(-i(vprobep))
let tcm = (tv*ti - 1)/(tv + ti + 2)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac fu_cm when tcm_db=0 fall=1
meas ac ph_cm find tcm_ph when tcm_db=0 fall=1
meas ac tcm_dc find tcm_db at=1k

* transimpedance and lo ripple, from the last run
let zt = v(outp_c)-v(outn_c)
let zt_db = db(zt)
let ripple = 1e3*mag(v(outp_d)-v(outn_d))
meas ac rf find zt at=1k
meas ac zt_dc find zt_db at=1k
let zt_3db = zt_dc - 3
meas ac bw when zt_db=zt_3db fall=1
meas ac ripple_mv find ripple at=0.9g
meas ac ripple24_mv find ripple at=2.4g

let phc = ph_cm
if phc > 0
  let phc = phc - 360
end
let pm_cm_deg = 180 + phc
let fu_cm_mhz = fu_cm/1e6
let bw_mhz = bw/1e6
let rf_ohm = real(rf)
echo pm_cm_deg = $&pm_cm_deg
echo fu_cm_mhz = $&fu_cm_mhz
echo loopgain_cm_db = $&tcm_dc
echo rf_ohm = $&rf_ohm
echo bw_mhz = $&bw_mhz
echo ripple_mv = $&ripple_mv
echo ripple_2g4_mv = $&ripple24_mv
.endc
.end
