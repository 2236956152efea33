* girt reset margin: the func strobes with the reset phase cut to 0.7 ns
.include netlist/girt_core.sp
.include netlist/girt.sp
.include benches/harness.cir

* clk high for 0.7 ns, so the input moves 0.25 ns later than in func and the strobes stay put
.param low=1.2n move=2.25n
.include benches/strobes.cir
.end
