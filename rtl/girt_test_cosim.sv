// girt_test on one input and one output vector, for d_cosim through vlnggen

module girt_test_cosim (
    input  logic [3:0] inputs,
    output logic [1:0] outputs
);

    // d_cosim gives the first node of an instance vector to the MSB
    girt_test test_logic (
        .clk    (inputs[3]),
        .rst_n  (inputs[2]),
        .test   (inputs[1]),
        .dec    (inputs[0]),
        .tout   (outputs[1]),
        .tvalid (outputs[0])
    );

endmodule
