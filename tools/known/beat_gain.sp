known answers of the beat gain: a steady 3 mV beat against 20 mV, and one that still grows
bflat flat 0 v = 2m + 3m*sin(2*pi*20e6*time + 0.4)
rflat flat 0 1k
bgrow grow 0 v = 2m + 3m*(1 + (time - 70n)/60n)*sin(2*pi*20e6*time + 0.4)
rgrow grow 0 1k

.control
tran 29.76p 130n 0 29.76p
let tone_f = 20e6
let gain_input_v = 0.02
foreach wave flat grow
  let tone_signal = v($wave)
  let tone_from = 70n
  let tone_to = 120n
  source $ROOT/benches/measure/tone.ngs
  let gain_amp = tone_amp
  let tone_from = 80n
  let tone_to = 130n
  source $ROOT/benches/measure/tone.ngs
  let gain_amp_later = tone_amp
  source $ROOT/benches/measure/beat_gain.ngs
  source $ROOT/benches/measure/settled.ngs
  echo "gain_db_$wave = $&gain_db"
  echo "ok_$wave = $&settle_ok"
end
.endc
.end
