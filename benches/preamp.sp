* girt preamp: small-signal gain from the input to pp - pn, clk high, mid code
.include netlist/girt_core.sp
.include netlist/girt.sp
.include benches/harness.cir

vclk clk_drive 0 {vdd}
vinp inp_drive 0 dc 0.6 ac 0.5
vinn inn_drive 0 dc 0.6 ac 0.5 180

.control
ac dec 10 1k 10G
let response = abs(v(xdut.pp) - v(xdut.pn))
let gain = response[0]
echo "gain = $&gain"
.endc
.end
