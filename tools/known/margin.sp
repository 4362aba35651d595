known answers of the loop-gain probe: ideal loops with two poles and with three
* each return path is loaded by nine times its output resistance, so the loop gain falls by a tenth
* two poles, 1000 at dc, 10 kHz and 10 MHz, inverting first stage
vprobe fb drv dc 0 ac 0
iprobe 0 drv dc 0 ac 0
g1 n1 0 fb 0 1m
r1 n1 0 100k
c1 n1 0 159.155p
g2 0 drv n1 0 1m
r2 drv 0 10k
c2 drv 0 1.59155p
rfb fb 0 90k

* three poles, 1000 at dc, 10 kHz, 3 MHz and 3 MHz
vprobe3 fb3 drv3 dc 0 ac 0
iprobe3 0 drv3 dc 0 ac 0
g31 m1 0 fb3 0 1m
r31 m1 0 100k
c31 m1 0 159.155p
g32 0 m2 m1 0 1m
r32 m2 0 10k
c32 m2 0 5.30516p
g33 0 drv3 m2 0 1m
r33 drv3 0 1k
c33 drv3 0 53.0516p
rfb3 fb3 0 9k

.control
alter vprobe acmag=1
alter vprobe3 acmag=1
ac dec 100 100 1g
set tian_after = drv
set tian_before = fb
source $ROOT/benches/measure/tian_voltage.ngs
let tv2 = tian_tv
set tian_after = drv3
set tian_before = fb3
source $ROOT/benches/measure/tian_voltage.ngs
let tv3 = tian_tv
alter vprobe acmag=0
alter vprobe3 acmag=0
alter iprobe acmag=1
alter iprobe3 acmag=1
ac dec 100 100 1g
let tian_tv = ac1.tv2
set tian_source = vprobe
source $ROOT/benches/measure/tian_margin.ngs
let fu_mhz = tian_fu/1e6
echo "two_pole_pm_deg = $&tian_pm"
echo "two_pole_fu_mhz = $&fu_mhz"
echo "two_pole_dc_db = $&tian_dc_db"
let tian_tv = ac1.tv3
set tian_source = vprobe3
source $ROOT/benches/measure/tian_margin.ngs
echo "three_pole_pm_deg = $&tian_pm"
.endc
.end
