* girt regeneration: x - y after one strobe at a small static input, for the model's tau and trip split
.include netlist/girt_core.sp
.include netlist/girt.sp
.include benches/harness.cir

* A -2 mV strobe at 1 ns leaves the outputs low, as in the delay bench, and the small input is
* strobed at 3 ns. It is small enough that x - y grows exponentially from well under 5 mV. The
* model gets the clk level at which the reset conductance changes sign and passes it in as clk_zero.
.param vsmall=1.5m vopposite=-2m clk_zero={vdd/2}
vclk clk_drive 0 pulse({vdd} 0 1n 50p 50p 950p 2n)
vinp inp_drive 0 pwl(0 {0.6 + vopposite/2} 2n {0.6 + vopposite/2} 2.05n {0.6 + vsmall/2})
vinn inn_drive 0 pwl(0 {0.6 - vopposite/2} 2n {0.6 - vopposite/2} 2.05n {0.6 - vsmall/2})
vzero clk_zero_ref 0 {clk_zero}

.control
save v(xdut.x) v(xdut.y) v(outp) v(outn) v(clk) v(vdd) v(clk_zero_ref)
tran 2p 4.95n
let mid = 0.5 * v(vdd)[0]
set mid = $&mid
let level = v(clk_zero_ref)[0]
set level = $&level
let split = abs(v(xdut.x) - v(xdut.y))

* times from the second strobe's clk edge at half supply
meas tran strobe_s when v(clk)=$mid fall=2
meas tran start_s when v(clk)=$level fall=2
meas tran low_s when split=5m td=2.9n rise=1
meas tran high_s when split=50m td=2.9n rise=1
meas tran output_s when v(outp)=$mid td=2.9n rise=1
meas tran split_at_start find split at=start_s

let tau_ps = 1e12 * (high_s - low_s) / ln(10)
let start_ps = 1e12 * (start_s - strobe_s)
let low_ps = 1e12 * (low_s - strobe_s)
let output_ps = 1e12 * (output_s - strobe_s)
let split_at_start_mv = 1e3 * split_at_start
echo "tau_ps = $&tau_ps"
echo "start_ps = $&start_ps"
echo "low_ps = $&low_ps"
echo "output_ps = $&output_ps"
echo "split_at_start_mv = $&split_at_start_mv"
.endc
.end
