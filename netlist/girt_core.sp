* girt_core: preamplifier, latch and output buffer with their wire loads
.subckt girt_core inp inn pp pn clk outp outn vbn vbp vdd vss
xpre inp inn pp pn vbn vbp vdd vss girt_preamp
xlat pp pn x y clk vbn vbp vdd vss girt_latch
xbuf x y clk outp outn vdd vss girt_outbuf

* wire loads
cpp pp vss 15f
cpn pn vss 15f
cx x vss 5f
cy y vss 5f
cclk clk vss 10f
.ends
