* girt: comparator core, trim DAC and bias
.subckt girt inp inn clk ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 outp outn vdd vss
xcore inp inn pp pn x y clk outp outn vbn vbp vdd vss girt_core
xtrim pp pn trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbn vdd vss girt_trimdac
xbias ibias vbn vbp vdd vss girt_bias

* wire loads to the trim DAC and bias
cdacp pp vss 10f
cdacn pn vss 10f
cvbn vbn vss 20f
cvbp vbp vss 20f

.ends
