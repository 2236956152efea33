* test input for girt/spice.py: a divider and a measure that the model reads
.include tests/cases/divider_cell.cir
.param ratio=0.25
vin in 0 1
xcell in out divider_cell
rbottom out 0 {1k * ratio / (1 - ratio)}
.control
op
let out_v = v(out)
echo "out_v = $&out_v"
.endc
.end
