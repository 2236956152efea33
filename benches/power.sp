* girt power with the test logic on the kit's cells: 500 MS/s at mid code, test low, average over 8 cycles after settling
.include netlist/girt_core.sp
.include netlist/girt.sp
.include benches/harness.cir

* the sign of a 2 mV input flips on every rising edge, so the latch and buffer switch each cycle
vclk clk_drive 0 pulse({vdd} 0 1n 50p 50p 950p 2n)
vinp inp_drive 0 pulse(0.599 0.601 2n 50p 50p 1.95n 4n)
vinn inn_drive 0 pulse(0.601 0.599 2n 50p 50p 1.95n 4n)

* girt_test from the flow's netlist, which girt/power.py converts and includes, on its own supply
* so that its current is read apart
* rst_n is low for the first 1.5 ns, so that every flop starts from its reset value.
vlogic vdd_logic 0 {vdd}
vtest test 0 0
vreset rst_n 0 pwl(0 0 1.5n 0 1.55n {vdd})
xlogic clk rst_n test outp tout tvalid vdd_logic 0 girt_test
ctout tout 0 10f
ctvalid tvalid 0 10f

* We average 8 cycles, not 16, because the logic's 1500 transistors make each nanosecond slow.
* Over 8 to 40 ns both parts read within 0.02 % of this.
.control
save i(vsupply) i(vlogic) v(vdd)
tran 10p 24n
meas tran analog_current avg i(vsupply) from=8n to=24n
meas tran logic_current avg i(vlogic) from=8n to=24n
let analog_mw = -1e3 * analog_current * v(vdd)[0]
let logic_mw = -1e3 * logic_current * v(vdd)[0]
let power_mw = analog_mw + logic_mw
echo "analog_mw = $&analog_mw"
echo "logic_mw = $&logic_mw"
echo "power_mw = $&power_mw"
.endc
.end
