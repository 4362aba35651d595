balun block bench, LO -10 dBm, loaded by lobuf
.include ../circuits/bias.spice
.include ../circuits/balun.spice
.include ../circuits/lobuf.spice
.include trim_pins.spice
.param flo=0.9e9
.csparam flo={flo}

vdd vdd 0 {vdd}
xbias vdd 0 ib_balun ib_lobuf ib_core ib_atrim ib_diffamp bias
xbalun vdd 0 lo lobp lobn ib_balun balun
xlobuf vdd 0 lobp lobn lop lon p0 p1 p2 p3 p4 p5 p6 ib_lobuf lobuf
xpins p0 p1 p2 p3 p4 p5 p6 a0 a1 a2 a3 a4 a5 a6 trim_pins ptrim=64 atrim=64
rcore ib_core 0 40k
ratrim ib_atrim 0 40k
ramp ib_diffamp 0 40k
ra0 a0 0 1meg
ra1 a1 0 1meg
ra2 a2 0 1meg
ra3 a3 0 1meg
ra4 a4 0 1meg
ra5 a5 0 1meg
ra6 a6 0 1meg
cloadp lop 0 100f
cloadn lon 0 100f

vlo los 0 dc 0 sin(0 0.2 {flo}) ac 1
rlo los lo 50

.control
save v(lo) v(los) v(lobp) v(lobn) @n.xbalun.xmcg.nsg13_lv_nmos[ids]

* match
ac lin 1 $&flo $&flo
let zin = v(lo)/((v(los) - v(lo))/50)
let rl = -20*log10(abs((zin - 50)/(zin + 50)))
echo "return_loss_db = $&rl"

* large signal over 10 lo periods after settling
tran 5p 12n 0 5p
let t0 = 12n - 10/flo
meas tran pin_pp pp v(lo) from=$&t0 to=12n
meas tran lobp_pp pp v(lobp) from=$&t0 to=12n
meas tran lobn_pp pp v(lobn) from=$&t0 to=12n
meas tran icg_min min @n.xbalun.xmcg.nsg13_lv_nmos[ids] from=$&t0 to=12n
meas tran icg_avg avg @n.xbalun.xmcg.nsg13_lv_nmos[ids] from=$&t0 to=12n
let lobp_mv = 500*lobp_pp
let lobn_mv = 500*lobn_pp
let balance_db = 20*log10(lobp_pp/lobn_pp)
let cg_min_ratio = icg_min/icg_avg
echo "lobp_mv = $&lobp_mv"
echo "lobn_mv = $&lobn_mv"
echo "balance_db = $&balance_db"
echo "cg_min_ratio = $&cg_min_ratio"
.endc
.end
