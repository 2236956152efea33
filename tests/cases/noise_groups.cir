* test input for girt/noise_check.py: a made-up comparator with fingers drawn both ways round
.subckt latch x y clk tail vbn vdd vss
X0 x inp tail vss sg13_lv_nmos w=5u l=0.13u
X1 tail inp x vss sg13_lv_nmos w=5u l=0.13u
X2 y inn tail vss sg13_lv_nmos w=5u l=0.13u
X3 x clk y vss sg13_lv_nmos w=6u l=0.4u
X4 tail tail tail vss sg13_lv_nmos w=7u l=0.5u
X5 tail vbn vss vss sg13_lv_nmos
+ w=4u l=1u m=8
R0 x vdd 1k
.ends latch

.subckt comparator clk vdd vss
xlatch x y clk tail vbn vdd vss latch
X9 vbn vbn vss vss sg13_lv_nmos w=2u l=1u
.ends comparator

xdut clk vdd 0 comparator
xload out vdd 0 0 sg13_lv_nmos w=1u l=0.13u
