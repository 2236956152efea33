// girt_test counts the comparator's decisions for the production tester.
// While the synchronised test input is high it repeats a 71-strobe frame,
// counting the ones among 64 decisions and then shifting the count out on tout,
// MSB first, during the next seven strobes with tvalid high. Every flop acts
// on the falling clk edge, which is the comparator's strobe, so each edge
// samples the decision of the previous strobe. With test low the frame
// position, the count and both outputs are cleared and the frame logic's clock
// is stopped, so only the synchroniser draws power and a frame starts cleanly
// when test rises.

module girt_test (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    input  logic dec,
    output logic tout,
    output logic tvalid
);

    localparam int COUNT_STROBES = 64;
    localparam int FRAME_STROBES = COUNT_STROBES + 7;

    logic       test_meta;
    logic       test_sync;
    logic [6:0] position;
    logic [6:0] ones;
    logic [6:0] total;
    logic [6:0] shift;

    // Every flop is a rising-edge flop on clk_n or on its gated copy, so the
    // frame flops need no clock inverters of their own.
    logic clk_n;
    assign clk_n = ~clk;

    // test synchroniser
    // rst_n is released without a synchroniser. At the release edge both
    // synchroniser flops load their reset value again, and the frame clock is
    // stopped.
    always_ff @(posedge clk_n or negedge rst_n) begin
        if (!rst_n) begin
            test_meta <= 1'b0;
            test_sync <= 1'b0;
        end else begin
            test_meta <= test;
            test_sync <= test_meta;
        end
    end

    // frame clock gate
    // The frame logic is clocked while test_sync is high, and after it falls
    // until the logic has cleared. The kit's gate latches its enable while
    // clk_n is low, so frame_clk rises only at an enabled falling clk edge.
    logic frame_busy;
    logic frame_enable;
    logic frame_clk;
    assign frame_busy = |{position, ones, shift, tvalid};
    assign frame_enable = test_sync | frame_busy;

    // decision gate
    // dec toggles at every strobe, so it is stopped at its first gate while
    // test_sync is low, where the frame logic ignores it. The gate is a kit
    // cell, so that synthesis keeps it as dec's only load.
    logic dec_counted;

`ifdef SYNTHESIS
    sg13g2_lgcp_1 frame_gate (
        .CLK  (clk_n),
        .GATE (frame_enable),
        .GCLK (frame_clk)
    );
    sg13g2_and2_1 dec_gate (
        .A (dec),
        .B (test_sync),
        .X (dec_counted)
    );
`else
    logic enable_latched;
    always_latch
        if (!clk_n)
            enable_latched = frame_enable;
    assign frame_clk = clk_n & enable_latched;
    assign dec_counted = dec & test_sync;
`endif

    assign total = ones + {6'd0, dec_counted};

    // frame position, count and shift-out
    always_ff @(posedge frame_clk or negedge rst_n) begin
        if (!rst_n) begin
            position <= '0;
            ones     <= '0;
            shift    <= '0;
            tvalid   <= 1'b0;
        end else if (!test_sync) begin
            position <= '0;
            ones     <= '0;
            shift    <= '0;
            tvalid   <= 1'b0;
        end else begin
            if (position == 7'(FRAME_STROBES - 1))
                position <= '0;
            else
                position <= position + 7'd1;

            if (position == '0)
                ones <= {6'd0, dec_counted};
            else if (position < 7'(COUNT_STROBES))
                ones <= total;

            // The seventh shift after the load empties the register, so
            // tout returns to 0 on the same edge as tvalid.
            if (position == 7'(COUNT_STROBES - 1)) begin
                shift  <= total;
                tvalid <= 1'b1;
            end else begin
                shift <= shift << 1;
                if (position == 7'(FRAME_STROBES - 1))
                    tvalid <= 1'b0;
            end
        end
    end

    assign tout = shift[6];

endmodule
