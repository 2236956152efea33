* girt_test logic in d_cosim, needs .param girt_test_cosim set to the library path

* Use one instance in a process, because the library keeps its last outputs
* in one static table. Run reset before each further analysis in the same
* process, because a run after destroy without reset gives no outputs.

.subckt girt_test clk rst_n test dec tout tvalid params: vdd=1.2
ain [clk rst_n test dec] [clk_d rst_n_d test_d dec_d] girt_test_in
alogic [clk_d rst_n_d test_d dec_d] [tout_d tvalid_d] girt_test_logic
aout [tout_d tvalid_d] [tout tvalid] girt_test_out
.model girt_test_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model girt_test_logic d_cosim simulation={girt_test_cosim} delay=1p
.model girt_test_out dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
.ends girt_test
