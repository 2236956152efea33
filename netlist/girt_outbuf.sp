* girt_outbuf: skewed inverters gated by clk into a NOR set-reset latch
.subckt girt_outbuf inp inn clk outp outn vdd vss

* skewed inverters, trip point well above the balance point
XMpa lowp inp vdd vdd sg13_lv_pmos w=4u l=0.13u           ; strong pull-up against the long NMOS
XMna lowp inp vss vss sg13_lv_nmos w=1u l=0.5u            ; long NMOS puts the trip near 0.7 VDD
XMpb lown inn vdd vdd sg13_lv_pmos w=4u l=0.13u
XMnb lown inn vss vss sg13_lv_nmos w=1u l=0.5u

* clock gates, set and reset only while clk is low
XMps1 sa clk vdd vdd sg13_lv_pmos w=6u l=0.13u            ; series PMOS, twice the NMOS strength each
XMps2 set lowp sa vdd sg13_lv_pmos w=6u l=0.13u
XMns1 set clk vss vss sg13_lv_nmos w=1u l=0.13u
XMns2 set lowp vss vss sg13_lv_nmos w=1u l=0.13u
XMpr1 ra clk vdd vdd sg13_lv_pmos w=6u l=0.13u
XMpr2 reset lown ra vdd sg13_lv_pmos w=6u l=0.13u
XMnr1 reset clk vss vss sg13_lv_nmos w=1u l=0.13u
XMnr2 reset lown vss vss sg13_lv_nmos w=1u l=0.13u

* NOR latch, outp = NOR(reset, outn), outn = NOR(set, outp)
XMq1 qa reset vdd vdd sg13_lv_pmos w=6u l=0.13u           ; sized for two NAND2 inputs and 10 fF of wire
XMq2 outp outn qa vdd sg13_lv_pmos w=6u l=0.13u
XMq3 outp reset vss vss sg13_lv_nmos w=2u l=0.13u
XMq4 outp outn vss vss sg13_lv_nmos w=2u l=0.13u
XMq5 qb set vdd vdd sg13_lv_pmos w=6u l=0.13u
XMq6 outn outp qb vdd sg13_lv_pmos w=6u l=0.13u
XMq7 outn set vss vss sg13_lv_nmos w=2u l=0.13u
XMq8 outn outp vss vss sg13_lv_nmos w=2u l=0.13u
.ends
