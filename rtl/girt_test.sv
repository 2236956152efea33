// girt_test counts the comparator's decisions for the production tester.
// While the synchronised test input is high it repeats a 71-strobe frame,
// counting the ones among 64 decisions and then shifting the count out on tout,
// MSB first, during the next seven strobes with tvalid high. Every flop is
// clocked on the falling clk edge, which is the comparator's strobe, so each
// edge samples the decision of the previous strobe. With test low the frame
// position, the count and both outputs are held at 0, so a frame starts
// cleanly when test rises.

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

    // test synchroniser
    // rst_n is released without a synchroniser. At the release edge every flop
    // but test_meta loads its reset value again, and test_meta is already the
    // first stage of a synchroniser.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_meta <= 1'b0;
            test_sync <= 1'b0;
        end else begin
            test_meta <= test;
            test_sync <= test_meta;
        end
    end

    assign total = ones + {6'd0, dec};

    // frame position, count and shift-out
    always_ff @(negedge clk or negedge rst_n) begin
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
                ones <= {6'd0, dec};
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
