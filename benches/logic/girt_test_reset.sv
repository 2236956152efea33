// Reset test of girt_test: tout and tvalid stay known once rst_n is first asserted (Icarus)

`timescale 1ps / 1ps

module girt_test_reset;

    localparam int PERIOD_PS = 2000;
    localparam int SESSIONS = 60;
    localparam int STROBE_LIMIT = 30000;
    localparam int MESSAGE_LIMIT = 20;

    logic clk = 1'b1;
    logic rst_n = 1'b1;
    logic test = 1'b0;
    logic dec = 1'bx;
    wire  tout;
    wire  tvalid;

    girt_test dut (.clk, .rst_n, .test, .dec, .tout, .tvalid);

    always #(PERIOD_PS / 2) clk = ~clk;

    integer seed;
    bit     watching = 1'b0;
    int     unknown_outputs = 0;

    function automatic int between(int low, int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    // output watch
    // Each output is compared with 0 and 1 on its own, because Icarus 13 gives
    // $isunknown({tout, tvalid}) as 1 even with both outputs at 0.
    function automatic bit known(logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    task automatic check(string moment);
        if (!known(tout) || !known(tvalid)) begin
            unknown_outputs++;
            if (unknown_outputs <= MESSAGE_LIMIT)
                $display("girt_test_reset: tout %b, tvalid %b %s at %0t ps", tout, tvalid, moment, $time);
        end
    endtask

    always @(tout or tvalid)
        if (watching)
            check("after a change");

    always @(clk)
        if (watching)
            check("at a clk edge");

    int frames_seen = 0;

    always @(posedge tvalid)
        if (watching)
            frames_seen++;

    // decisions
    // The logic keeps reading dec for two strobes after test falls, through
    // its synchroniser, so dec turns unknown only from the decision after those.
    int low_strobes = 0;
    int strobes_seen = 0;

    always @(negedge clk) begin
        int delay_ps;
        strobes_seen++;
        low_strobes = test ? 0 : low_strobes + 1;
        delay_ps = between(250, 1000);
        if (low_strobes >= 2)
            dec <= #(delay_ps) 1'bx;
        else
            dec <= #(delay_ps) $random(seed) & 1;
    end

    // stimulus
    task automatic strobes(int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic settle_between_strobes();
        #(between(100, PERIOD_PS - 100));
    endtask

    // Releases at a falling clk edge race the flops on purpose, and either
    // order must leave the outputs known.
    task automatic pulse_reset(int kind);
        case (kind)
            0: begin
                settle_between_strobes();
                rst_n = 1'b0;
                strobes(between(1, 6));
                settle_between_strobes();
            end
            1: begin
                settle_between_strobes();
                rst_n = 1'b0;
                strobes(between(1, 6));
            end
            2: begin
                rst_n = 1'b0;
                strobes(between(1, 6));
                #(PERIOD_PS / 2);
            end
            default: begin
                #(between(100, PERIOD_PS / 2 - 200));
                rst_n = 1'b0;
                #(between(50, 150));
            end
        endcase
        rst_n = 1'b1;
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "girt_test_reset: +seed=N is missing");

        // unknown flops until the first assertion
        strobes(2);
        settle_between_strobes();
        rst_n = 1'b0;
        watching = 1'b1;
        #1 check("1 ps after rst_n fell");

        // test and dec move during reset
        strobes(2);
        settle_between_strobes();
        test = 1'b1;
        strobes(between(3, 9));
        settle_between_strobes();
        test = 1'b0;
        strobes(between(2, 5));
        settle_between_strobes();
        rst_n = 1'b1;

        // Each session is a run of frames, cut by test or by a reset.
        for (int session = 0; session < SESSIONS; session++) begin
            strobes(between(1, 12));
            settle_between_strobes();
            test = 1'b1;
            strobes(between(10, 300));
            if (session % 3 == 1) begin
                pulse_reset(session % 4);
                strobes(between(10, 160));
            end
            settle_between_strobes();
            test = 1'b0;
        end

        // reset again with test low and dec unknown
        strobes(6);
        pulse_reset(0);
        strobes(6);

        $display("girt_test_reset: %0d strobes, tvalid rose %0d times", strobes_seen, frames_seen);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // strobe limit
    initial begin
        repeat (STROBE_LIMIT) @(negedge clk);
        $fatal(1, "girt_test_reset: the stimulus ran past %0d strobes", STROBE_LIMIT);
    end

endmodule
