* girt bias: current of each bias line against the 20 uA input, read by unit replicas
vsupply vdd 0 {vdd}
ibias vdd ibias 20u
xbias ibias vbn vbp vdd 0 girt_bias
cvbn vbn 0 20f
cvbp vbp 0 20f

* unit replicas, drains held at their own gate voltage as in the diodes
* Sizes are those of the NMOS and PMOS units in girt_bias.
vsense_n sense_n 0 0
vsense_p sense_p 0 0
xreplica_n sense_n vbn 0 0 sg13_lv_nmos w=8u l=1u ng=2
xreplica_p sense_p vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4

.control
op
let nmos_gate = v(vbn)
let pmos_gate = v(vbp)
alter vsense_n dc = nmos_gate
alter vsense_p dc = pmos_gate
op
let nmos_line_ua = -1e6 * i(vsense_n)
let pmos_line_ua = 1e6 * i(vsense_p)
let nmos_error_pct = 100 * (nmos_line_ua / 20 - 1)
let pmos_error_pct = 100 * (pmos_line_ua / 20 - 1)
echo "nmos_line_ua = $&nmos_line_ua"
echo "pmos_line_ua = $&pmos_line_ua"
echo "nmos_error_pct = $&nmos_error_pct"
echo "pmos_error_pct = $&pmos_error_pct"
.endc
.end
