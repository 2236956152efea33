* girt power: 500 MS/s at mid code, average over 16 cycles after settling
.include netlist/girt_core.sp
.include netlist/girt.sp
.include benches/harness.cir

* the sign of a 2 mV input flips on every rising edge, so the latch and buffer switch each cycle
vclk clk_drive 0 pulse({vdd} 0 1n 50p 50p 950p 2n)
vinp inp_drive 0 pulse(0.599 0.601 2n 50p 50p 1.95n 4n)
vinn inn_drive 0 pulse(0.601 0.599 2n 50p 50p 1.95n 4n)

.control
save i(vsupply) v(vdd)
tran 10p 40n
meas tran supply_current avg i(vsupply) from=8n to=40n
let power_mw = -1e3 * supply_current * v(vdd)[0]
echo "power_mw = $&power_mw"
.endc
.end
