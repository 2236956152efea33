* girt_latch: follower-fed NMOS pair into a cross-coupled latch with one reset switch
.subckt girt_latch inp inn outp outn clk vbn vbp vdd vss

* PMOS followers, 75 uA each
XMfs1 fp vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6        ; half length for a small drain
XMfs2 fn vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XMf1 vss inp fp vdd sg13_lv_pmos w=12u l=0.25u ng=2        ; wide for a small VSG
XMf2 vss inn fn vdd sg13_lv_pmos w=12u l=0.25u ng=2

* input pair, from the shared tail
XMi1 outn fp tail vss sg13_lv_nmos w=20u l=0.13u ng=4
XMi2 outp fn tail vss sg13_lv_nmos w=20u l=0.13u ng=4

* tail, 20 bias units
XMt tail vbn vss vss sg13_lv_nmos w=160u l=1u ng=40       ; 400 uA copy of the 20 uA unit

* cross pairs
XMn1 outp outn tail vss sg13_lv_nmos w=4u l=0.13u ng=1
XMn2 outn outp tail vss sg13_lv_nmos w=4u l=0.13u ng=1
XMp1 outp outn vdd vdd sg13_lv_pmos w=28u l=0.13u ng=4
XMp2 outn outp vdd vdd sg13_lv_pmos w=28u l=0.13u ng=4

* reset switch
XMsw outp clk outn vss sg13_lv_nmos w=40u l=0.13u ng=8
.ends
