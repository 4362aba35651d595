known answers of the side current: two sides with their least at 0.6 and 0.3 of their means
ba a 0 v = 1 + 0.4*sin(2*pi*1e9*time)
ra a 0 1k
bb b 0 v = 2 - 1.4*cos(2*pi*1e9*time)
rb b 0 1k

.control
tran 1p 10n
let side_a = v(a)
let side_b = v(b)
let side_from = 2n
let side_to = 10n
source $ROOT/benches/measure/side_current.ngs
echo "least_ratio = $&side_min_ratio"
let side_a = v(b)
let side_b = v(a)
source $ROOT/benches/measure/side_current.ngs
echo "swapped_ratio = $&side_min_ratio"
.endc
.end
