* Stand-ins for the leaf blocks with a memory known exactly, for testing the memory bench
* The including deck sets memory_offset, memory_small, memory_large, memory_step, memory_polarity, memory_swing
* and memory_late.
* The threshold is memory_offset + memory_step*(code - 64) plus what the last strobe left: memory_small
* signed as that strobe's input, and memory_large more when the input exceeded 50 mV.

* 20 uA in, bias lines on resistors
.subckt girt_bias ibias vbn vbp vdd vss
rin ibias vss 10k
rvbn vbn vss 1meg
rvbp vbp vdd 1meg
.ends

* pp - pn = memory_step per code from mid scale
.subckt girt_trimdac outp outn trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbn vdd vss
bcode code vss v = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5) + 64*v(trim6)) / v(vdd)
bp outp vss v = 0.5 + {memory_step} * (floor(v(code) + 0.5) - 64)
vn outn vss 0.5
.ends

* x - y is memory_swing signed as the decision and by memory_polarity while clk is low, and zero while it is high.
* Until memory_late it shows the other sign, as a strobe that turns over late would.
.subckt girt_core inp inn pp pn x y clk outp outn vbn vbp vdd vss

* what a strobe leaves, tracked while clk is low and handed on while clk is high
bshift shift vss v = (v(inp) > v(inn) ? 1 : -1) * ({memory_small} + (abs(v(inp) - v(inn)) > 50m ? {memory_large} : 0))
bmaster_on master_on vss v = v(clk) < 0.1 * v(vdd) ? 1 : 0
bslave_on slave_on vss v = v(clk) > 0.9 * v(vdd) ? 1 : 0
* The leak keeps the operating point's shift off the master, all but a millionth of it
smaster shift master master_on vss hold
cmaster master vss 1p
rleak master vss 1e9
emaster master_copy vss master vss 1
sslave master_copy held slave_on vss hold
cheld held vss 1p
.model hold sw vt=0.5 vh=0 ron=1 roff=1e15

* decision
bthreshold threshold vss v = {memory_offset} + v(pp) - v(pn) + v(held)
bdecision decision vss v = v(inp) - v(inn) > v(threshold) ? 1 : -1
blow low vss v = (v(vdd) - v(clk)) / v(vdd)
bshown shown vss v = {memory_polarity} * {memory_swing} * v(decision) * v(low) * (time > {memory_late} ? 1 : -1)
bx x vss v = 0.6 + 0.5 * v(shown)
by y vss v = 0.6 - 0.5 * v(shown)
routp outp vss 10k
routn outn vss 10k
.ends
