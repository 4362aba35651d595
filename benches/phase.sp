phase trim through balun and lobuf, combiner as load, LO -10 dBm
.include ../circuits/bias.spice
.include ../circuits/balun.spice
.include ../circuits/lobuf.spice
.include ../circuits/core.spice

.include lo_path.spice

.save vdd outp outn vsup#branch

.control
* code 0
op
let vsupply = v(vdd)
set vsupply = "$&vsupply"
let idd = -1000*i(vsup)
let vcm = v(outp)
set idd0 = "$&idd"
set vcm0 = "$&vcm"
ac lin 1 0.9g 0.9g
let phase_signal = v(outp) - v(outn)
source $ROOT/benches/measure/phase_of.ngs
set phac0 = "$&phase_of"
destroy all

* code 127
alter @vt0[dc] = $vsupply
alter @vt1[dc] = $vsupply
alter @vt2[dc] = $vsupply
alter @vt3[dc] = $vsupply
alter @vt4[dc] = $vsupply
alter @vt5[dc] = $vsupply
alter @vt6[dc] = $vsupply
op
let idd_shift_ua = 1000*abs(-1000*i(vsup) - $idd0)
let vcm_shift_mv = 1000*abs(v(outp) - $vcm0)
echo idd_shift_ua = $&idd_shift_ua
echo vcm_shift_mv = $&vcm_shift_mv
ac lin 1 0.9g 0.9g
let phase_signal = v(outp) - v(outn)
source $ROOT/benches/measure/phase_of.ngs
let phase_now = phase_of
let phase_before = $phac0
source $ROOT/benches/measure/phase_step.ngs
echo ac_range_0p9_deg = $&phase_step
destroy all

* code 64
alter @vt0[dc] = 0
alter @vt1[dc] = 0
alter @vt2[dc] = 0
alter @vt3[dc] = 0
alter @vt4[dc] = 0
alter @vt5[dc] = 0
op
let idd_ma = -1000*i(vsup)
let vcm_out = v(outp)
echo idd_ma = $&idd_ma
echo vcm_out = $&vcm_out
destroy all

* 2.4 GHz transient, every code from its own operating point
* Stepped through in one run, a pair switched off keeps conducting for tens of periods while its
* source node charges through its own subthreshold current, so the carries came out wrong.
* Phase from the fundamental over the second period at 20 points a period. Start-up and the coarse
* step shift every code alike, by up to 0.7 degree, and the steps by about 0.002 degree. The last
* linearized sample is dropped so that the window holds one period exactly.
* Newton from the junction guess fails at about half of the codes, so gmin stepping starts at once.
option noopiter gminfactor=100
set code = 0
set maxstep = 0
set maxcode = 0
repeat 128
  let c = $code
  let code_value = c
  let code_supply = $vsupply
  source $ROOT/benches/measure/code_levels.ngs
  alter @vt0[dc] = $&code_level0
  alter @vt1[dc] = $&code_level1
  alter @vt2[dc] = $&code_level2
  alter @vt3[dc] = $&code_level3
  alter @vt4[dc] = $&code_level4
  alter @vt5[dc] = $&code_level5
  alter @vt6[dc] = $&code_level6
  tran 20.83333333p 833.3333333p 416.6666667p 20.83333333p
  linearize outp outn
  let last = length(time) - 2
  let time = time[0,last]
  let tone_f = 2.4g
  let tone_signal = v(outp)[0,last]
  source $ROOT/benches/measure/tone_mean.ngs
  let amp = 1000*tone_amp
  let tone_signal = v(outp)[0,last] - v(outn)[0,last]
  source $ROOT/benches/measure/tone_mean.ngs
  let ph = tone_phase
  if $code = 0
    set ph0 = "$&ph"
    set amp0 = "$&amp"
  else
    let phase_now = ph
    let phase_before = $phprev
    source $ROOT/benches/measure/phase_step.ngs
    let step = phase_step
    if step > $maxstep
      set maxstep = "$&step"
      set maxcode = "$&c"
    end
  end
  if $code = 127
    set amp127 = "$&amp"
    let phase_now = ph
    let phase_before = $ph0
    source $ROOT/benches/measure/phase_step.ngs
    set range24 = "$&phase_step"
  end
  set phprev = "$&ph"
  echo code $code phase $&ph amp $&amp
  let cn = $code + 1
  set code = "$&cn"
  destroy all
end
echo step_2p4_deg = $maxstep
echo step_2p4_code = $maxcode
echo range_2p4_deg = $range24
echo amp_2p4_code0_mv = $amp0
echo amp_2p4_code127_mv = $amp127

* 0.9 GHz transient, end codes
alter @vlo[sin] = [ 0 0.2 0.9g ]
foreach level 0 $vsupply
  alter @vt0[dc] = $level
  alter @vt1[dc] = $level
  alter @vt2[dc] = $level
  alter @vt3[dc] = $level
  alter @vt4[dc] = $level
  alter @vt5[dc] = $level
  alter @vt6[dc] = $level
  tran 27.77777778p 6.666666667n 4.444444444n 27.77777778p
  linearize outp outn
  let last = length(time) - 2
  let time = time[0,last]
  let tone_f = 0.9g
  let tone_signal = v(outp)[0,last]
  source $ROOT/benches/measure/tone_mean.ngs
  let amp = 1000*tone_amp
  let tone_signal = v(outp)[0,last] - v(outn)[0,last]
  source $ROOT/benches/measure/tone_mean.ngs
  let ph = tone_phase
  echo trim level $level phase $&ph amp $&amp
  if $level = 0
    set ph09 = "$&ph"
    set amp09 = "$&amp"
  else
    let phase_now = ph
    let phase_before = $ph09
    source $ROOT/benches/measure/phase_step.ngs
    echo range_0p9_deg = $&phase_step
    echo amp_0p9_code0_mv = $amp09
    echo amp_0p9_code127_mv = $&amp
  end
  destroy all
end
.endc

.end
