* girt_outbuf: clocked skewed gates and inverters into a NOR set-reset latch
.subckt girt_outbuf inp inn clk outp outn vdd vss

* local clk inverted, one a side
XMps1 sa clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XMns1 sa clk vss vss sg13_lv_nmos w=1u l=0.13u
XMpr1 ra clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XMnr1 ra clk vss vss sg13_lv_nmos w=1u l=0.13u

* skewed NAND of x and clk inverted, trip point above the balance point at tt and the slow corners
* While clk is high the foot is off and the small PMOS holds lowp at vdd, so it rests there through
* the reset whatever the trip point. A gate resting near its trip point amplifies what is left of the
* last decision and kicks it back onto x at the strobe. lowp can only fall while clk is low.
* The foot sits at the output and footp is pulled to vss while clk is high. A foot at vss would leave
* footp charging through the input device in reset, to a level that depends on the last decision.
XMpa lowp inp vdd vdd sg13_lv_pmos w=5u l=0.13u           ; strong pull-up against the short NMOS
XMka lowp sa vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMfa lowp sa footp vss sg13_lv_nmos w=2u l=0.13u          ; twice the input device, so the stack is little slower
XMna footp inp vss vss sg13_lv_nmos w=1u l=0.13u          ; short L has the highest VT, so the highest trip point for its speed
XMza footp clk vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpb lown inn vdd vdd sg13_lv_pmos w=5u l=0.13u
XMkb lown ra vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMfb lown ra footn vss sg13_lv_nmos w=2u l=0.13u
XMnb footn inn vss vss sg13_lv_nmos w=1u l=0.13u
XMzb footn clk vss vss sg13_lv_nmos w=0.5u l=0.13u

* keepers, each side holds the other up once it has fallen
* At the fast corners the trip point lies below the reset level, so both gates start to fall at the
* strobe. Without the keepers a slow decision let the losing side fire before the winning one.
XMca lowp lown vdd vdd sg13_lv_pmos w=1u l=0.13u
XMcb lown lowp vdd vdd sg13_lv_pmos w=1u l=0.13u

* set and reset, high only while clk is low
XMps2 set lowp vdd vdd sg13_lv_pmos w=4u l=0.13u          ; skewed for a fast rising set
XMns2 set lowp vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpr2 reset lown vdd vdd sg13_lv_pmos w=4u l=0.13u
XMnr2 reset lown vss vss sg13_lv_nmos w=0.5u l=0.13u

* NOR latch, outp = NOR(reset, outn), outn = NOR(set, outp)
XMq1 qa reset vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2           ; sized for two NAND2 inputs, the test logic's buffer and 10 fF of wire
XMq2 outp outn qa vdd sg13_lv_pmos w=9u l=0.13u ng=2
XMq3 outp reset vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMq4 outp outn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMq5 qb set vdd vdd sg13_lv_pmos w=9u l=0.13u ng=2
XMq6 outn outp qb vdd sg13_lv_pmos w=9u l=0.13u ng=2
XMq7 outn set vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMq8 outn outp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends
