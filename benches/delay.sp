* girt delay: strobe to valid output at 2 mV after the opposite decision, worse sign
.include netlist/girt_core.sp
.include netlist/girt.sp
.include benches/harness.cir

* -2 mV at 1 ns, +2 mV at 3 ns, -2 mV at 5 ns, the input moves on each rising clk edge
vclk clk_drive 0 pulse({vdd} 0 1n 50p 50p 950p 2n)
.param half=1m
vinp inp_drive 0 pwl(0 {0.6-half} 2n {0.6-half} 2.05n {0.6+half} 4n {0.6+half} 4.05n {0.6-half})
vinn inn_drive 0 pwl(0 {0.6+half} 2n {0.6+half} 2.05n {0.6-half} 4n {0.6-half} 4.05n {0.6+half})

.control
save v(outp) v(outn) v(clk) v(vdd)
tran 10p 6.5n
let mid = 0.5 * v(vdd)[0]
set mid = $&mid
meas tran rising trig v(clk) val=$mid td=2.9n fall=1 targ v(outp) val=$mid td=2.9n rise=1
meas tran falling trig v(clk) val=$mid td=4.9n fall=1 targ v(outn) val=$mid td=4.9n rise=1
let delay_ns = 1e9 * max(rising, falling)
echo "delay_ns = $&delay_ns"

* the decision held at the end of each low phase, 1 for outp high
meas tran outp_plus find v(outp) at=3.95n
meas tran outp_minus find v(outp) at=5.95n
let decision_plus_2mv = outp_plus gt mid
let decision_minus_2mv = outp_minus gt mid
echo "decision_plus_2mv = $&decision_plus_2mv"
echo "decision_minus_2mv = $&decision_minus_2mv"
.endc
.end
