probe
xb ib vbn vbp vdd 0 girt_bias
vdd vdd 0 {vdd}
ii vdd ib 20u
.control
op
print v(vbn)
.endc
.end
