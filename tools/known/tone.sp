known answers of the tone measures: a 10 MHz beat with an f_LO ripple and an offset
bsig sig 0 v = 5m + 3m*sin(2*pi*10e6*time + 0.3) + 1m*cos(2*pi*0.9e9*time)
rsig sig 0 1k
bphase ph 0 v = 2m*sin(2*pi*2.4e9*time + pi/6)
rph ph 0 1k
bwrap wr 0 v = 1m*sin(2*pi*2.4e9*time - 2.9)
rwr wr 0 1k

.control
tran 79.37p 130n 0 79.37p
let tone_signal = v(sig)
let tone_f = 10e6
let tone_from = 30n
let tone_to = 130n
source $ROOT/benches/measure/tone.ngs
let beat_mv = 1000*tone_amp
echo "beat_mv = $&beat_mv"
let tone_f = 0.9e9
source $ROOT/benches/measure/tone.ngs
let ripple_mv = 1000*tone_amp
echo "ripple_mv = $&ripple_mv"

* the last 20 periods of a 1 mV leak at 2.4 GHz
let tone_f = 2.4e9
let tone_to = 130n
let tone_from = 130n - 20/2.4e9
let tone_signal = v(wr)
source $ROOT/benches/measure/tone.ngs
let leak_v = tone_amp
source $ROOT/benches/measure/isolation.ngs
echo "lo_rf_db = $&lo_rf_db"

* phases over whole periods, as the phase testbench reads them
tran 20.83333333p 833.3333333p 416.6666667p 20.83333333p
linearize v(ph) v(wr)
let last = length(time) - 2
let tone_signal = v(ph)[0,last]
let tone_f = 2.4e9
let time = time[0,last]
source $ROOT/benches/measure/tone_mean.ngs
let phase_mv = 1000*tone_amp
echo "phase_amp_mv = $&phase_mv"
echo "phase_deg = $&tone_phase"
let phase_before = tone_phase
let tone_signal = v(wr)[0,last]
source $ROOT/benches/measure/tone_mean.ngs
echo "wrap_phase_deg = $&tone_phase"
let phase_now = tone_phase
source $ROOT/benches/measure/phase_step.ngs
echo "step_deg = $&phase_step"
.endc
.end
