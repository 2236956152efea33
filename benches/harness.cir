* girt testbench harness: supply, bias, trim code pins and the encoder load
vsupply vdd 0 {vdd}
ibias vdd ibias 20u

* trim code, mid scale (64)
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0
vtrim6 trim6 0 {vdd}

* source impedance of the residue and clock drivers
rinp inp_drive inp 100 noisy=0
rinn inn_drive inn 100 noisy=0
rclk clk_drive clk 100

xdut inp inn clk ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 outp outn vdd 0 girt

* encoder load, two NAND2 inputs and 10 fF of wire on each output
xloadp1 loadp1 outp vdd vdd 0 sg13g2_nand2_1
xloadp2 loadp2 outp vdd vdd 0 sg13g2_nand2_1
xloadn1 loadn1 outn vdd vdd 0 sg13g2_nand2_1
xloadn2 loadn2 outn vdd vdd 0 sg13g2_nand2_1
cwirep outp 0 10f
cwiren outn 0 10f

* the test logic's input buffer on dec, as the flow places it
xloadt dec_buffer outp vdd 0 sg13g2_buf_8

.option method=gear reltol=1e-4
