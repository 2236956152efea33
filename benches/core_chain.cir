* girt core chain: girt_core with the trim DAC and bias at the top level, mid code, zero input, clk high
* Its inner nets sit one level down (v(xcore.xpre.tail)) and x and y are open at the top, for probes.
vsupply vdd 0 {vdd}
ibias vdd ibias 20u
vinp inp 0 0.6
vinn inn 0 0.6
vclk clk 0 {vdd}
vtrim6 trim6 0 {vdd}
xbias ibias vbn vbp vdd 0 girt_bias
xcore inp inn pp pn x y clk outp outn vbn vbp vdd 0 girt_core
xtrim pp pn 0 0 0 0 0 0 trim6 vbn vdd 0 girt_trimdac

* wires to the trim DAC, as in girt.sp
cpp pp 0 10f
cpn pn 0 10f
