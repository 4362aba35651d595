phase steps at the major carries of PTRIM, 2.4 GHz, LO -10 dBm
.include ../circuits/bias.spice
.include ../circuits/balun.spice
.include ../circuits/lobuf.spice
.include ../circuits/core.spice
.include lo_path.spice

.save vdd outp outn

.control
set units=degrees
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
  let v0 = $vsupply*(floor(c/1) - 2*floor(c/2))
  let v1 = $vsupply*(floor(c/2) - 2*floor(c/4))
  let v2 = $vsupply*(floor(c/4) - 2*floor(c/8))
  let v3 = $vsupply*(floor(c/8) - 2*floor(c/16))
  let v4 = $vsupply*(floor(c/16) - 2*floor(c/32))
  let v5 = $vsupply*(floor(c/32) - 2*floor(c/64))
  let v6 = $vsupply*(floor(c/64) - 2*floor(c/128))
  alter @vt0[dc] = $&v0
  alter @vt1[dc] = $&v1
  alter @vt2[dc] = $&v2
  alter @vt3[dc] = $&v3
  alter @vt4[dc] = $&v4
  alter @vt5[dc] = $&v5
  alter @vt6[dc] = $&v6
  tran 20.83333333p 833.3333333p 416.6666667p 20.83333333p
  linearize outp outn
  let last = length(time) - 2
  let wt = 360*2.4g*time[0,last]
  let vo = v(outp)[0,last] - v(outn)[0,last]
  let ph = ph(mean(vo*sin(wt)) + j(mean(vo*cos(wt))))
  echo code $code phase $&ph
  let odd = c - 2*floor(c/2)
  if odd = 1
    set below = "$&ph"
  else
    let step = abs(ph - $below)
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
