* Stand-in for girt_test: an ideal inverter on clk charging 1 pF from its own supply, so P = C V^2 f.
* The pull-up closes below 0.2 V of clk and the pull-down above 1.1 V, so they never conduct together.
.subckt girt_test clk rst_n test dec tout tvalid vdd vss
spullup vdd load vss clk pullup
spulldown load vss clk vss pulldown
cload load vss 1p
rtout tout vss 1g
rtvalid tvalid vss 1g
.model pullup sw vt=-0.3 vh=0.1 ron=100 roff=1e12
.model pulldown sw vt=1.0 vh=0.1 ron=100 roff=1e12
.ends girt_test
