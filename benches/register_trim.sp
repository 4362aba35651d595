sixport_i trim register in d_cosim loading an ATRIM and a PTRIM code over the serial port, LO off
.include ../circuits/sixport_i.spice
.include trim_pins.spice
.param band=1 ptrim_high=40 atrim_high=80 ptrim_low=90 atrim_low=20
.param word={band*2^31 + ptrim_high*2^21 + atrim_high*2^14 + ptrim_low*2^7 + atrim_low}
.func bit(w, k) {floor(w/2^k) - 2*floor(w/2^(k+1))}

vdd vdd 0 {vdd}

* register in icarus, compiled by make logic
.model register d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/trim_register.vvp"] delay=10p
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_pins dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* host, one bit each 10 ns, sdi moved while sck is low
* rstn is pulsed after time zero, because the inputs set at the start of the icarus run give the register no edge
vrstn rstn 0 pwl(0 {vdd} 2n {vdd} 2.5n 0 5n 0 5.5n {vdd})
vcsn csn 0 pwl(0 {vdd} 19.5n {vdd} 20n 0 345n 0 345.5n {vdd})
vsck sck 0 pulse(0 {vdd} 25n 0.5n 0.5n 4.5n 10n 32)
vsdi sdi 0 pwl(0 0
+ 20n {vdd*bit(word,31)} 29.5n {vdd*bit(word,31)} 30n {vdd*bit(word,30)} 39.5n {vdd*bit(word,30)}
+ 40n {vdd*bit(word,29)} 49.5n {vdd*bit(word,29)} 50n {vdd*bit(word,28)} 59.5n {vdd*bit(word,28)}
+ 60n {vdd*bit(word,27)} 69.5n {vdd*bit(word,27)} 70n {vdd*bit(word,26)} 79.5n {vdd*bit(word,26)}
+ 80n {vdd*bit(word,25)} 89.5n {vdd*bit(word,25)} 90n {vdd*bit(word,24)} 99.5n {vdd*bit(word,24)}
+ 100n {vdd*bit(word,23)} 109.5n {vdd*bit(word,23)} 110n {vdd*bit(word,22)} 119.5n {vdd*bit(word,22)}
+ 120n {vdd*bit(word,21)} 129.5n {vdd*bit(word,21)} 130n {vdd*bit(word,20)} 139.5n {vdd*bit(word,20)}
+ 140n {vdd*bit(word,19)} 149.5n {vdd*bit(word,19)} 150n {vdd*bit(word,18)} 159.5n {vdd*bit(word,18)}
+ 160n {vdd*bit(word,17)} 169.5n {vdd*bit(word,17)} 170n {vdd*bit(word,16)} 179.5n {vdd*bit(word,16)}
+ 180n {vdd*bit(word,15)} 189.5n {vdd*bit(word,15)} 190n {vdd*bit(word,14)} 199.5n {vdd*bit(word,14)}
+ 200n {vdd*bit(word,13)} 209.5n {vdd*bit(word,13)} 210n {vdd*bit(word,12)} 219.5n {vdd*bit(word,12)}
+ 220n {vdd*bit(word,11)} 229.5n {vdd*bit(word,11)} 230n {vdd*bit(word,10)} 239.5n {vdd*bit(word,10)}
+ 240n {vdd*bit(word,9)} 249.5n {vdd*bit(word,9)} 250n {vdd*bit(word,8)} 259.5n {vdd*bit(word,8)}
+ 260n {vdd*bit(word,7)} 269.5n {vdd*bit(word,7)} 270n {vdd*bit(word,6)} 279.5n {vdd*bit(word,6)}
+ 280n {vdd*bit(word,5)} 289.5n {vdd*bit(word,5)} 290n {vdd*bit(word,4)} 299.5n {vdd*bit(word,4)}
+ 300n {vdd*bit(word,3)} 309.5n {vdd*bit(word,3)} 310n {vdd*bit(word,2)} 319.5n {vdd*bit(word,2)}
+ 320n {vdd*bit(word,1)} 329.5n {vdd*bit(word,1)} 330n {vdd*bit(word,0)} 339.5n {vdd*bit(word,0)}
+ 340n 0)

aserial [rstn sck csn sdi] [logic_rstn logic_sck logic_csn logic_sdi] to_logic
aregister [logic_rstn logic_sck logic_csn logic_sdi]
+ [logic_sdo logic_p6 logic_p5 logic_p4 logic_p3 logic_p2 logic_p1 logic_p0 logic_a6 logic_a5 logic_a4 logic_a3 logic_a2 logic_a1 logic_a0]
+ register
apins [logic_p0 logic_p1 logic_p2 logic_p3 logic_p4 logic_p5 logic_p6 logic_a0 logic_a1 logic_a2 logic_a3 logic_a4 logic_a5 logic_a6]
+ [drive_p0 drive_p1 drive_p2 drive_p3 drive_p4 drive_p5 drive_p6 drive_a0 drive_a1 drive_a2 drive_a3 drive_a4 drive_a5 drive_a6] to_pins
rp0 drive_p0 p0 1k
rp1 drive_p1 p1 1k
rp2 drive_p2 p2 1k
rp3 drive_p3 p3 1k
rp4 drive_p4 p4 1k
rp5 drive_p5 p5 1k
rp6 drive_p6 p6 1k
ra0 drive_a0 a0 1k
ra1 drive_a1 a1 1k
ra2 drive_a2 a2 1k
ra3 drive_a3 a3 1k
ra4 drive_a4 a4 1k
ra5 drive_a5 a5 1k
ra6 drive_a6 a6 1k

xdut vdd 0 lo rf outp outn p0 p1 p2 p3 p4 p5 p6 a0 a1 a2 a3 a4 a5 a6 sixport_i
rlo lo 0 50
rrf rf 0 50
cloadp outp 0 2p
cloadn outn 0 2p

* reference channel, the selected code from static sources
xref vdd 0 reflo refrf refoutp refoutn refp0 refp1 refp2 refp3 refp4 refp5 refp6 refa0 refa1 refa2 refa3 refa4 refa5 refa6 sixport_i
xrefpins refp0 refp1 refp2 refp3 refp4 refp5 refp6 refa0 refa1 refa2 refa3 refa4 refa5 refa6 trim_pins ptrim={band*ptrim_high + (1-band)*ptrim_low}
+ atrim={band*atrim_high + (1-band)*atrim_low}
rreflo reflo 0 50
rrefrf refrf 0 50
crefp refoutp 0 2p
crefn refoutn 0 2p

.control
save v(vdd) v(outp) v(outn) v(refoutp) v(refoutn) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6)
+ v(refp0) v(refp1) v(refp2) v(refp3) v(refp4) v(refp5) v(refp6) v(refa0) v(refa1) v(refa2) v(refa3) v(refa4) v(refa5) v(refa6)
* gmin stepping fails on this channel and takes half the run, so the operating point goes to source stepping at once
option gminsteps=0
tran 1n 445n 0 2n
let vd = v(outp) - v(outn)
let vref = v(refoutp) - v(refoutn)
meas tran offset_v avg vd from=435n to=445n
meas tran reference_v avg vref from=435n to=445n
meas tran earlier_v avg vd from=415n to=425n
let error = (offset_v - reference_v)*1000
let drift = (offset_v - earlier_v)*1000
echo "offset_error_mv = $&error"
echo "settling_mv = $&drift"

* pins away from the reference by more than half the supply
let last = length(time) - 1
let wrong = 0
foreach pin p0 p1 p2 p3 p4 p5 p6 a0 a1 a2 a3 a4 a5 a6
  let wrong = wrong + (abs(v($pin)[last] - v(ref$pin)[last]) gt v(vdd)[last]/2)
end
echo "pins_wrong = $&wrong"
.endc
.end
