* girt noise: .noise with clk held high, integrated at x-y and referred to the input
.include netlist/girt_core.sp
.include netlist/girt.sp
.include benches/harness.cir

* the 100 ohm sources are noiseless, so the figure is the comparator's own
vclk clk_drive 0 {vdd}
vinp inp_drive 0 dc 0.6 ac 1
vinn inn_drive 0 dc 0.6

.control
ac dec 20 1k 100G
let gain = abs(v(xdut.x) - v(xdut.y))
let gain_dc = gain[0]
set gain_dc = $&gain_dc
echo "gain_xy = $&gain_dc"

noise v(xdut.x, xdut.y) vinp dec 20 1k 100G
setplot noise1
let vout2 = integ(onoise_spectrum * onoise_spectrum)
let vn_mv = 1e3 * sqrt(vout2[length(vout2) - 1]) / $gain_dc
echo "vn_mv = $&vn_mv"
.endc
.end
