phase steps at the major carries of PTRIM, 2.4 GHz, LO -10 dBm
.include ../circuits/bias.spice
.include ../circuits/balun.spice
.include ../circuits/lobuf.spice
.include ../circuits/core.spice
.include lo_path.spice

.save vdd outp outn

.control
op
let vsupply = v(vdd)
set vsupply = "$&vsupply"
destroy all

* phase at each code either side of a carry, with the window of the full phase bench
option noopiter gminfactor=100
set worst = 0
set worstcode = 0
foreach code 31 32 63 64 95 96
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
  let tone_signal = v(outp)[0,last] - v(outn)[0,last]
  source $ROOT/benches/measure/tone_mean.ngs
  let ph = tone_phase
  echo code $code phase $&ph
  let odd = c - 2*floor(c/2)
  if odd = 1
    set below = "$&ph"
  else
    let phase_now = ph
    let phase_before = $below
    source $ROOT/benches/measure/phase_step.ngs
    let step = phase_step
    echo carry_$code = $&step
    if step > $worst
      set worst = "$&step"
      set worstcode = $code
    end
  end
  destroy all
end
echo carry_step_deg = $worst
echo carry_step_code = $worstcode
.endc

.end
