* test input for girt/pex_merge.py: a made-up extraction with shared and matched fingers
.subckt pair inp inn x y clk tail vbn vdd vss
X0 tail vbn vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=1u pre_layout=0
X1 vss vbn tail vss sg13_lv_nmos ad=3p pd=8u as=5p ps=10u w=4u l=1u pre_layout=0
X2 x inp tail vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u pre_layout=0
X3 tail inp x vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u pre_layout=0
X4 y inn tail vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u pre_layout=0
X5 x clk y vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=6u l=0.4u pre_layout=0
X6 y clk x vss sg13_lv_nmos ad=2p pd=6u as=2p ps=6u w=6u l=0.4u pre_layout=0
X7 tail vbn vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.5u pre_layout=0
Cw0 x y 1.5e-16
Cw1 tail vss 2e-16
.ends pair
