known answers of the phase step: pairs either side of +-180 degrees and in both orders
rdummy a 0 1k
vdummy a 0 1

.control
op
let phase_before = 179
let phase_now = -179
source $ROOT/benches/measure/phase_step.ngs
echo "straddle_deg = $&phase_step"
let phase_before = -179
let phase_now = 179
source $ROOT/benches/measure/phase_step.ngs
echo "straddle_back_deg = $&phase_step"
let phase_before = 10
let phase_now = 12.5
source $ROOT/benches/measure/phase_step.ngs
echo "rising_deg = $&phase_step"
let phase_before = 12.5
let phase_now = 10
source $ROOT/benches/measure/phase_step.ngs
echo "falling_deg = $&phase_step"
let phase_before = -170
let phase_now = 10
source $ROOT/benches/measure/phase_step.ngs
echo "half_turn_deg = $&phase_step"
.endc
.end
