known answers of the eye: an open eye, and one bit on the wrong side
rdummy a 0 1k
vdummy a 0 1

.control
op
let eye_threshold = 0.5m
let ones = vector(3)
let ones[0] = 5m
let ones[1] = 6m
let ones[2] = 4m
let zeros = vector(3)
let zeros[0] = -3m
let zeros[1] = -5m
let zeros[2] = -4m
source $ROOT/benches/measure/eye.ngs
echo "open_eye_mv = $&eye_mv"
echo "open_errors = $&errors"
let ones[1] = 0.2m
let zeros[2] = 0.7m
source $ROOT/benches/measure/eye.ngs
echo "closed_eye_mv = $&eye_mv"
echo "closed_errors = $&errors"
.endc
.end
