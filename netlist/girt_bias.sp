* girt_bias: bench current to the NMOS and PMOS bias lines
.subckt girt_bias ibias vbn vbp vdd vss

* input diode, the NMOS line itself
XMin vbn vbn vss vss sg13_lv_nmos w=8u l=1u ng=2          ; NMOS unit, 20 uA, the reference every tail copies
XMinc ibias ibias vbn vss sg13_lv_nmos w=8u l=1u ng=2     ; stacked diode, sets the cascode gate one VGS above vbn

* PMOS line
* The copy is cascoded from the stacked diode, so its drain sits at vbn like the input's and the line
* does not follow vdd. Without it an l=1u copy at 0.7 V ran 15 to 28 % high.
XMnp cascode vbn vss vss sg13_lv_nmos w=8u l=1u ng=2      ; 1:1 copy of the input
XMnpc vbp ibias cascode vss sg13_lv_nmos w=8u l=1u ng=2   ; matches XMinc
XMpd vbp vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4         ; PMOS unit, 20 uA at 1.25 uA/sq
.ends
