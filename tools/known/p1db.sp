known answers of the compression interpolation
rdummy a 0 1k
vdummy a 0 1

.control
op
let gain_30 = 10
let gain_22 = 9.5
let gain_17 = 8.5
source $ROOT/benches/measure/p1db.ngs
echo "between_22_and_17_dbm = $&p1db"
let gain_22 = 8
let gain_17 = 7
source $ROOT/benches/measure/p1db.ngs
echo "below_22_dbm = $&p1db"
let gain_22 = 9.8
let gain_17 = 9.5
source $ROOT/benches/measure/p1db.ngs
echo "not_reached_dbm = $&p1db"
let gain_22 = 10.2
let gain_17 = 8.2
source $ROOT/benches/measure/p1db.ngs
echo "expanding_first_dbm = $&p1db"

* a sweep in 2 dB steps that falls by 1 dB between -26 and -24 dBm, then one that never does
let sweep_level = vector(5)*2 - 30
let sweep_gain = vector(5)
let sweep_gain[0] = 10
let sweep_gain[1] = 10.1
let sweep_gain[2] = 9.8
let sweep_gain[3] = 8.6
let sweep_gain[4] = 7
source $ROOT/benches/measure/p1db_sweep.ngs
echo "sweep_dbm = $&sweep_p1db"
echo "sweep_reached = $&sweep_reached"
let sweep_gain[3] = 9.4
let sweep_gain[4] = 9.1
source $ROOT/benches/measure/p1db_sweep.ngs
echo "short_sweep_dbm = $&sweep_p1db"
echo "short_sweep_reached = $&sweep_reached"
.endc
.end
