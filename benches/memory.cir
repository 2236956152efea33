* girt memory: a preset strobe at 1 ns and the test strobe at 3 ns, decided at x - y before clk rises at 4 ns
* The memory bench alters both pulses and all four input sources before every run. The values here
* are a test strobe at zero input after a preset strobe at zero input.
vclk clk_drive 0 pulse({vdd} 0 1n 50p 50p 0.95n 2n)

* each input is the test value plus a step that holds the preset value until clk rises at 2 ns
vinp inp_drive inp_preset dc 0.6
vpresetp inp_preset 0 pulse(0 0 2n 50p 50p 100n 200n)
vinn inn_drive inn_preset dc 0.6
vpresetn inn_preset 0 pulse(0 0 2n 50p 50p 100n 200n)

* latch split for the decision and the early stop, x - y scaled down a millionfold
egirt_split girt_split 0 xdut.x xdut.y 1e-6

* nodesets at the operating point, which the tester measures once a session
.include nodesets.cir
