phase trim through balun and lobuf, combiner as load, LO -10 dBm
.include ../circuits/bias.spice
.include ../circuits/balun.spice
.include ../circuits/lobuf.spice
.include ../circuits/core.spice

.include lo_path.spice

.save vdd outp outn vsup#branch

.control
set units=degrees

* code 0
op
let vsupply = v(vdd)
set vsupply = "$&vsupply"
let idd = -1000*i(vsup)
let vcm = v(outp)
set idd0 = "$&idd"
set vcm0 = "$&vcm"
ac lin 1 0.9g 0.9g
let phac = ph(v(outp)-v(outn))
set phac0 = "$&phac"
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
let ac_range_0p9_deg = abs(ph(v(outp)-v(outn)) - $phac0)
echo ac_range_0p9_deg = $&ac_range_0p9_deg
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
  let vp = v(outp)[0,last]
  let vo = vp - v(outn)[0,last]
  let ph = ph(mean(vo*sin(wt)) + j(mean(vo*cos(wt))))
  let amp = 2000*mag(mean(vp*sin(wt)) + j(mean(vp*cos(wt))))
  if $code = 0
    set ph0 = "$&ph"
    set amp0 = "$&amp"
  else
    let step = abs(ph - $phprev)
    if step > $maxstep
      set maxstep = "$&step"
      set maxcode = "$&c"
    end
  end
  if $code = 127
    set amp127 = "$&amp"
    let range = abs(ph - $ph0)
    set range24 = "$&range"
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
  let wt = 360*0.9g*time[0,last]
  let vp = v(outp)[0,last]
  let vo = vp - v(outn)[0,last]
  let ph = ph(mean(vo*sin(wt)) + j(mean(vo*cos(wt))))
  let amp = 2000*mag(mean(vp*sin(wt)) + j(mean(vp*cos(wt))))
  echo trim level $level phase $&ph amp $&amp
  if $level = 0
    set ph09 = "$&ph"
    set amp09 = "$&amp"
  else
    let range = abs(ph - $ph09)
    echo range_0p9_deg = $&range
    echo amp_0p9_code0_mv = $amp09
    echo amp_0p9_code127_mv = $&amp
  end
  destroy all
end
.endc

.end
