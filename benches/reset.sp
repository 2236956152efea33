* girt reset: differential conductance at the latch outputs with clk high and low
.include netlist/girt_core.sp

.include benches/core_chain.cir

* holds x and y equal and leaves their common mode free
vxy x y 0

.control
save i(vxy) v(x) v(y) v(vdd)

* clk high
dc vxy -1m 1m 1m
let g = -(i(vxy)[2] - i(vxy)[0]) / 2m
let g_on_us = g * 1e6
set g_on_us = $&g_on_us
let balance = v(x)[1]
let balance_v = balance
echo "g_on_us = $&g_on_us"
echo "balance_v = $&balance_v"
let top = v(vdd)[0]
set top = $&top

* clk low
alter vclk dc = 0
dc vxy -1m 1m 1m
let g = -(i(vxy)[2] - i(vxy)[0]) / 2m
let g_off_us = g * 1e6
echo "g_off_us = $&g_off_us"

* with clk low the switch is off, so g_off is -gm/2 and g_on - g_off is g_sw
let switch_ratio = ($g_on_us - g_off_us) / (-g_off_us)
echo "switch_ratio = $&switch_ratio"

* clk level where the conductance changes sign
alter vxy dc = 1m
dc vclk 0 $top 5m
let iplus = i(vxy)
set plus_plot = $curplot
alter vxy dc = -1m
dc vclk 0 $top 5m
let gsweep = -({$plus_plot}.iplus - i(vxy)) / 2m
meas dc clk_zero_v when gsweep=0
.endc
.end
