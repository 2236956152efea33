* girt_latch: follower-fed NMOS pair into a cross-coupled latch with one reset switch
.subckt girt_latch inp inn outp outn clk vbn vbp vdd vss

* PMOS followers, 65 uA each
XMfs1 fp vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6        ; short L keeps the drain small on the fast node
XMfs2 fn vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XMf1 vss inp fp vdd sg13_lv_pmos w=12u l=0.25u ng=2        ; lifts pp by one VSG, and takes the kickback
XMf2 vss inn fn vdd sg13_lv_pmos w=12u l=0.25u ng=2

* input pair, from the shared tail
XMi1 outn fp tail vss sg13_lv_nmos w=20u l=0.13u ng=4      ; gm near 2.4 mS at 230 uA, no wider because its drains load x and y
XMi2 outp fn tail vss sg13_lv_nmos w=20u l=0.13u ng=4

* tail, 23 bias units
XMt tail vbn vss vss sg13_lv_nmos w=184u l=1u ng=46       ; 460 uA copy of the 20 uA unit

* cross pairs
* The NMOS pair shares the tail, so it is off in reset and only the PMOS pair's gm is left for the switch to beat.
XMn1 outp outn tail vss sg13_lv_nmos w=4u l=0.13u ng=1     ; small, it only speeds the low side once on
XMn2 outn outp tail vss sg13_lv_nmos w=4u l=0.13u ng=1
XMp1 outp outn vdd vdd sg13_lv_pmos w=28u l=0.13u ng=4     ; must source the whole tail on the high side
XMp2 outn outp vdd vdd sg13_lv_pmos w=28u l=0.13u ng=4

* reset switch
XMsw outp clk outn vss sg13_lv_nmos w=48u l=0.4u ng=8     ; long L lowers VT for 150 mV of overdrive at the balance point even with slow NMOS, W breaks a latched state within the reset
.ends
