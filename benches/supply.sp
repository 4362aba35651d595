sixport_i supply current in operation, LO -10 dBm, RF -30 dBm
.include ../circuits/sixport_i.spice
.include trim_pins.spice
.include lo_timestep.spice
.param flo=2.4e9
.csparam flo={flo}

vdd vdd 0 {vdd}
xdut vdd 0 lo rf outp outn p0 p1 p2 p3 p4 p5 p6 a0 a1 a2 a3 a4 a5 a6 sixport_i
xpins p0 p1 p2 p3 p4 p5 p6 a0 a1 a2 a3 a4 a5 a6 trim_pins ptrim=64 atrim=64

vlo los 0 dc 0 sin(0 0.2 {flo})
rlo los lo 50
vrf rfs 0 dc 0 sin(0 0.02 {flo+10e6})
rrf rfs rf 50

cloadp outp 0 2p
cloadn outn 0 2p

.control
save i(vdd)
let tstep = 1/(lo_points*flo)
tran $&tstep 20n 0 $&tstep
meas tran idd avg i(vdd) from=10n to=20n

* settled when the last 5 ns and the 5 ns before agree within 0.1 mA
meas tran idd_late avg i(vdd) from=15n to=20n
meas tran idd_early avg i(vdd) from=10n to=15n
let settle_now = -1000*idd_late
let settle_before = -1000*idd_early
let settle_limit = 0.1
source $ROOT/benches/measure/settled.ngs
let idd_ma = -1000*idd
echo "idd_moved_ma = $&settle_moved"
if settle_ok
  echo "idd_ma = $&idd_ma"
else
  echo "idd_ma = unsettled"
end
.endc
.end
