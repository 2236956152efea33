* girt decide: one strobe at 0.5 ns with a static input and trim code, read at 2.9 ns
* The low phase is 2.4 ns here, so a decision within a few microvolts of the threshold
* still resolves before it is read. The reset phase before it is the operating point.
vclk clk_drive 0 pulse({vdd} 0 0.5n 50p 50p 2.45n 10n)
vinp inp_drive 0 dc 0.6
vinn inn_drive 0 dc 0.6
