* girt decide: one strobe at 50 ps with a static input and trim code
* The reset phase is the operating point, so the strobe comes as soon as the 10 ps steps
* have settled and the step history at the edge is the same as for a later strobe.
* The low phase lasts 2.4 ns, so only an input within about a nanovolt of the
* threshold is left undecided when the run ends at 2.45 ns. The tester stops the run as soon
* as the decision is final, which is long before that for most inputs.
vclk clk_drive 0 pulse({vdd} 0 0.05n 50p 50p 2.45n 10n)
vinp inp_drive 0 dc 0.6
vinn inn_drive 0 dc 0.6

* latch split for the early stop, x - y scaled down a millionfold
egirt_split girt_split 0 xdut.x xdut.y 1e-6

* nodesets at the operating point, which the tester measures once a session
.include nodesets.cir
