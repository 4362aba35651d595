known answers of the code levels and of the phase of a complex result
rdummy a 0 1k
vdummy a 0 1

.control
op
let code_supply = 1.2
let code_value = 77
source $ROOT/benches/measure/code_levels.ngs

let weight = code_level0 + 2*code_level1 + 4*code_level2 + 8*code_level3 + 16*code_level4 + 32*code_level5 + 64*code_level6
echo "code_77 = $&weight"
let code_value = 64
source $ROOT/benches/measure/code_levels.ngs
let weight = code_level0 + 2*code_level1 + 4*code_level2 + 8*code_level3 + 16*code_level4 + 32*code_level5 + 64*code_level6
echo "code_64 = $&weight"
let phase_signal = -1 + j(1)
source $ROOT/benches/measure/phase_of.ngs
echo "second_quadrant_deg = $&phase_of"
let phase_signal = 1 - j(2)
source $ROOT/benches/measure/phase_of.ngs
echo "fourth_quadrant_deg = $&phase_of"
.endc
.end
