diffamp loop gain, transimpedance and lo ripple
.include ../circuits/bias.spice
.include ../circuits/diffamp.spice
.csparam vsupply={vdd}

* detectors at their LO-on operating point
* Copies of M5 draw the 10 uA that copies of M6 supply plus the extra DC draw of a detector with the LO on at
* 0.9 GHz, so the amplifier is judged at the input level where it works. The draw is the fall of the amplifier
* inputs in the channel over R_F, by the temperature and supply of each corner. It is less than core_levels
* out_avg_ua, because M5 enters triode at the LO peaks once its drain falls. The M5 replica runs with its drain
* 0.23 V over its gate, as in the core, and idac1 and idac2 stand for atrim.
.param cold_draw={vdd > 1.2 ? 32u : 24u}

* both loops, broken at the amplifier outputs by tian probes
* The miller capacitors stay on the amplifier side, so only the global loops are cut.
vdda vdda 0 {vdd}
xbiasa vdda 0 nc1a nc2a nc3a nc4a iba bias
rnc1a nc1a 0 40k
rnc2a nc2a 0 40k
rnc4a nc4a 0 40k
idac1a vdda ina_a 10u
idac2a vdda inb_a 10u
xmb0a nc3a nc3a 0 0 sg13_lv_nmos w=1u l=0.13u
xmb4a vbpa nc3a 0 0 sg13_lv_nmos w=1u l=0.13u
xmb5a vbpa vbpa vdda vdda sg13_lv_pmos w=2u l=1u
xm6aa ina_a vbpa vdda vdda sg13_lv_pmos w=2u l=1u
xm6ba inb_a vbpa vdda vdda sg13_lv_pmos w=2u l=1u
brefa vdda vxa i = 20u + (temper < 0 ? {cold_draw} : (temper > 50 ? 16u : 25u))
xm5ra vxa g5a 0 0 sg13_lv_nmos w=10.4u l=0.7u ng=4
xrsha vxa g5a 0 rppd w=0.5u l=44u
isha g5a 0 10u
xm5aa ina_a g5a 0 0 sg13_lv_nmos w=10.4u l=0.7u ng=4
xm5ba inb_a g5a 0 0 sg13_lv_nmos w=10.4u l=0.7u ng=4
cwire1a ina_a 0 30f
cwire2a inb_a 0 30f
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
rnc4c nc4c 0 40k
idac1c vddc ina_c 10u
idac2c vddc inb_c 10u
xmb0c nc3c nc3c 0 0 sg13_lv_nmos w=1u l=0.13u
xmb4c vbpc nc3c 0 0 sg13_lv_nmos w=1u l=0.13u
xmb5c vbpc vbpc vddc vddc sg13_lv_pmos w=2u l=1u
xm6ac ina_c vbpc vddc vddc sg13_lv_pmos w=2u l=1u
xm6bc inb_c vbpc vddc vddc sg13_lv_pmos w=2u l=1u
brefc vddc vxc i = 20u + (temper < 0 ? {cold_draw} : (temper > 50 ? 16u : 25u))
xm5rc vxc g5c 0 0 sg13_lv_nmos w=10.4u l=0.7u ng=4
xrshc vxc g5c 0 rppd w=0.5u l=44u
ishc g5c 0 10u
xm5ac ina_c g5c 0 0 sg13_lv_nmos w=10.4u l=0.7u ng=4
xm5bc inb_c g5c 0 0 sg13_lv_nmos w=10.4u l=0.7u ng=4
cwire1c ina_c 0 30f
cwire2c inb_c 0 30f
isig ina_c 0 dc 0 ac 1
XC vddc 0 ina_c inb_c outp_c outn_c ibc diffamp
cl1c outp_c 0 2p
cl2c outn_c 0 2p

* lo current in antiphase at both inputs, 40 uA peak
vddd vddd 0 {vdd}
xbiasd vddd 0 nc1d nc2d nc3d nc4d ibd bias
rnc1d nc1d 0 40k
rnc2d nc2d 0 40k
rnc4d nc4d 0 40k
idac1d vddd ina_d 10u
idac2d vddd inb_d 10u
xmb0d nc3d nc3d 0 0 sg13_lv_nmos w=1u l=0.13u
xmb4d vbpd nc3d 0 0 sg13_lv_nmos w=1u l=0.13u
xmb5d vbpd vbpd vddd vddd sg13_lv_pmos w=2u l=1u
xm6ad ina_d vbpd vddd vddd sg13_lv_pmos w=2u l=1u
xm6bd inb_d vbpd vddd vddd sg13_lv_pmos w=2u l=1u
brefd vddd vxd i = 20u + (temper < 0 ? {cold_draw} : (temper > 50 ? 16u : 25u))
xm5rd vxd g5d 0 0 sg13_lv_nmos w=10.4u l=0.7u ng=4
xrshd vxd g5d 0 rppd w=0.5u l=44u
ishd g5d 0 10u
xm5ad ina_d g5d 0 0 sg13_lv_nmos w=10.4u l=0.7u ng=4
xm5bd inb_d g5d 0 0 sg13_lv_nmos w=10.4u l=0.7u ng=4
cwire1d ina_d 0 30f
cwire2d inb_d 0 30f
ilo1 ina_d 0 dc 0 ac 40u
ilo2 inb_d 0 dc 0 ac 40u 180
XD vddd 0 ina_d inb_d outp_d outn_d ibd diffamp
cl1d outp_d 0 2p
cl2d outn_d 0 2p

.control
save odp olp vprobep#branch outp_c outn_c outp_d outn_d vddc#branch ina_c
* Newton from the junction guess fails at fast_cold with the detectors' LO-on draw, so gmin stepping starts at once.
option noopiter gminfactor=100
op
let supply_ma = -1e3*i(vddc)
echo supply_ma = $&supply_ma
echo outp_v = $&v(outp_c)
echo outn_v = $&v(outn_c)
echo input_v = $&v(ina_c)
let cm_error_pct = 100*((v(outp_c) + v(outn_c))/vsupply - 1)
echo cm_error_pct = $&cm_error_pct

* differential loop
set tian_after = odp
set tian_before = olp
set tian_source = vprobep
alter vprobep acmag=1
alter vproben acmag=1
alter vproben acphase=180
ac dec 40 1k 10g
source $ROOT/benches/measure/tian_voltage.ngs
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
alter iproben acphase=180
ac dec 40 1k 10g
let tian_tv = ac1.tian_tv
source $ROOT/benches/measure/tian_margin.ngs
let fu_dm_mhz = tian_fu/1e6
echo pm_dm_deg = $&tian_pm
echo fu_dm_mhz = $&fu_dm_mhz
echo loopgain_dm_db = $&tian_dc_db

* common-mode loop
alter iprobep acmag=0
alter iproben acmag=0
alter vprobep acmag=1
alter vproben acmag=1
alter vproben acphase=0
ac dec 40 1k 10g
source $ROOT/benches/measure/tian_voltage.ngs
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
alter iproben acphase=0
ac dec 40 1k 10g
let tian_tv = ac3.tian_tv
source $ROOT/benches/measure/tian_margin.ngs
set pm_cm = "$&tian_pm"
set fu_cm = "$&tian_fu"
set loopgain_cm = "$&tian_dc_db"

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

let fu_cm_mhz = $fu_cm/1e6
let bw_mhz = bw/1e6
let rf_ohm = real(rf)
echo pm_cm_deg = $pm_cm
echo fu_cm_mhz = $&fu_cm_mhz
echo loopgain_cm_db = $loopgain_cm
echo rf_ohm = $&rf_ohm
echo bw_mhz = $&bw_mhz
echo ripple_mv = $&ripple_mv
echo ripple_2g4_mv = $&ripple24_mv
.endc
.end
