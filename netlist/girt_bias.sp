* girt_bias: bench current to the NMOS and PMOS bias lines
.subckt girt_bias ibias vbn vbp vdd vss

* input diode, 20 uA
XMin ibias ibias vss vss sg13_lv_nmos w=8u l=1u ng=2      ; 2.5 uA/sq, low overdrive for the 0.19 V tail at ss_cold

* PMOS line
XMnp vbp ibias vss vss sg13_lv_nmos w=8u l=1u ng=2        ; 1:1 copy of the input
XMpd vbp vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4         ; PMOS unit, 20 uA at 1.25 uA/sq

* NMOS line
XMpn vbn vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4         ; 1:1 copy of the PMOS unit
XMnd vbn vbn vss vss sg13_lv_nmos w=8u l=1u ng=2          ; NMOS unit, 20 uA, the reference every tail copies
.ends
