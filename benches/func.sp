* girt func: 8 strobes at +-1.95 mV, each after the opposite decision or a 125 mV overdrive
.include netlist/girt_core.sp
.include netlist/girt.sp
.include benches/harness.cir

* a 0.95 ns reset
.param low=950p move=2n
.include benches/strobes.cir
.end
