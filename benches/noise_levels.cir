* girt noise levels: the comparator held at a static clk level for .noise and transfers at x-y
* The including deck steps clk_level from vdd down to 0 and carries each operating point into the
* next as the start of Newton, as benches/noise.sp does for its clk-low point, so every level
* stays at the balanced point instead of a latched one.
.param clk_level={vdd} start_x={vdd/2} start_y={vdd/2} start_pp={vdd/2} start_pn={vdd/2}
+ start_vbn={vdd/2} start_vbp={vdd/2} start_ibias={vdd/2}
.nodeset v(xdut.x)={start_x} v(xdut.y)={start_y} v(xdut.pp)={start_pp} v(xdut.pn)={start_pn}
+ v(xdut.vbn)={start_vbn} v(xdut.vbp)={start_vbp} v(ibias)={start_ibias}

* the 100 ohm sources are noiseless, as in the noise bench
vclk clk_drive 0 {clk_level}
vinp inp_drive 0 dc 0.6 ac 0.5
vinn inn_drive 0 dc 0.6 ac 0.5 180
