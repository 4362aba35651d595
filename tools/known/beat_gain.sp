known answers of the beat gain: a steady 3 mV beat against 20 mV, and one that still grows
bflat flat 0 v = 2m + 3m*sin(2*pi*20e6*time + 0.4)
rflat flat 0 1k
bgrow grow 0 v = 2m + 3m*(1 + (time - 70n)/60n)*sin(2*pi*20e6*time + 0.4)
rgrow grow 0 1k

.control
set measure_dir = $ROOT/benches/measure
tran 29.76p 130n 0 29.76p
let tone_f = 20e6
let gain_from = 70n
let gain_input_v = 0.02
let tone_signal = v(flat)
source $measure_dir/beat_gain.ngs
echo "steady_gain_db = $&gain_db"
echo "steady_ok = $&settle_ok"
let tone_signal = v(grow)
source $measure_dir/beat_gain.ngs
echo "growing_ok = $&settle_ok"
.endc
.end
