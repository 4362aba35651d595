known answers of the drift under a beat: a ramp of 0.4 mV across the window, then none
bsig sig 0 v = 5m + 3m*sin(2*pi*10e6*time + 0.3) + 1m*cos(2*pi*0.9e9*time) + 0.4m*(time - 80n)/100n
rsig sig 0 1k
bflat flat 0 v = 5m + 3m*sin(2*pi*10e6*time + 0.3) + 1m*cos(2*pi*0.9e9*time)
rflat flat 0 1k

.control
tran 79.37p 130n 0 79.37p
let tone_f = 10e6
let tone_from = 30n
let tone_to = 130n
let tone_signal = v(sig)
source $ROOT/benches/measure/tone.ngs
source $ROOT/benches/measure/tone_drift.ngs
let ramp_uv = 1e6*drift_moved
echo "ramp_uv = $&ramp_uv"
let tone_signal = v(flat)
source $ROOT/benches/measure/tone.ngs
source $ROOT/benches/measure/tone_drift.ngs
let flat_uv = 1e6*drift_moved
echo "flat_uv = $&flat_uv"
let tone_signal = -v(sig)
source $ROOT/benches/measure/tone.ngs
source $ROOT/benches/measure/tone_drift.ngs
let falling_uv = 1e6*drift_moved
echo "falling_uv = $&falling_uv"
.endc
.end
