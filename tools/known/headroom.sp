known answers of the headroom: a drain voltage that dips under a flat saturation voltage
bvds vds 0 v = 0.3 - 0.1*exp(-((time - 60n)/5n)^2)
rvds vds 0 1k
vvdss vdss 0 0.15
rvdss vdss 0 1k

.control
tran 0.1n 130n
let headroom_vds = v(vds)
let headroom_vdss = v(vdss)
let headroom_from = 30n
let headroom_to = 130n
source $ROOT/benches/measure/headroom.ngs
echo "dip_mv = $&headroom_mv"
let headroom_from = 90n
source $ROOT/benches/measure/headroom.ngs
echo "after_dip_mv = $&headroom_mv"
.endc
.end
