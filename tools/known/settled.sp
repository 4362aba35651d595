known answers of the settling check, in both orders
rdummy a 0 1k
vdummy a 0 1

.control
op
let settle_limit = 0.03
let settle_now = 1.00
let settle_before = 1.02
source $ROOT/benches/measure/settled.ngs
echo "close_moved = $&settle_moved"
echo "close_ok = $&settle_ok"
let settle_now = 1.02
let settle_before = 1.00
source $ROOT/benches/measure/settled.ngs
echo "close_back_ok = $&settle_ok"
let settle_now = 1.00
let settle_before = 1.05
source $ROOT/benches/measure/settled.ngs
echo "far_ok = $&settle_ok"
let settle_now = 1.05
let settle_before = 1.00
source $ROOT/benches/measure/settled.ngs
echo "far_back_ok = $&settle_ok"
.endc
.end
