* girt_core: preamplifier, latch and output buffer, the drawn core
.subckt girt_core inp inn pp pn x y clk outp outn vbn vbp vdd vss
xpre inp inn pp pn vbn vbp vdd vss girt_preamp
xlat pp pn x y clk vbn vbp vdd vss girt_latch
xbuf x y clk outp outn vdd vss girt_outbuf
.ends
