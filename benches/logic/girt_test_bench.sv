// Self-checking testbench of girt_test around a behavioural comparator (Verilator)

module girt_test_bench;

    timeunit 1ps;
    timeprecision 1ps;

    localparam int PERIOD_PS = 2000;
    localparam int COUNT_STROBES = 64;
    localparam int FRAME_STROBES = COUNT_STROBES + 7;
    localparam int FRAME_BITS = 7;
    localparam int FRAMES_A_SESSION = 6;
    localparam int ROUNDS = 3;
    localparam int STROBE_LIMIT = 40000;
    localparam int MESSAGE_LIMIT = 20;

    logic clk;
    logic rst_n;
    logic test;
    logic dec;
    logic tout;
    logic tvalid;

    girt_test dut (.clk, .rst_n, .test, .dec, .tout, .tvalid);

    initial clk = 1'b1;
    always #(PERIOD_PS / 2) clk = ~clk;

    // comparator offset and noise, from plusargs
    real offset_uv;
    real sigma_uv;
    longint seed;

    // seeded generator (splitmix64)
    // Our own generator gives the same sequence for a seed in every simulator.
    longint unsigned state;

    function automatic longint unsigned next_random();
        longint unsigned mixed;
        state += 64'h9E37_79B9_7F4A_7C15;
        mixed = state;
        mixed = (mixed ^ (mixed >> 30)) * 64'hBF58_476D_1CE4_E5B9;
        mixed = (mixed ^ (mixed >> 27)) * 64'h94D0_49BB_1331_11EB;
        return mixed ^ (mixed >> 31);
    endfunction

    function automatic real uniform();
        return real'(next_random() >> 11) * 2.0 ** -53;
    endfunction

    function automatic int between(int low, int high);
        longint unsigned span;
        span = longint'(high) - longint'(low) + 1;
        return low + int'(next_random() % span);
    endfunction

    function automatic real gaussian();
        real radius;
        radius = $sqrt(-2.0 * $ln(1.0 - uniform()));
        return radius * $cos(6.283185307179586 * uniform());
    endfunction

    // frames as the tester reads them at the strobes
    class FrameLog;
        int start[$];
        int length[$];
        int value[$];
        bit active;

        function void strobe(int index, bit valid, bit data);
            int last;
            if (valid) begin
                if (!active) begin
                    start.push_back(index);
                    length.push_back(0);
                    value.push_back(0);
                    active = 1'b1;
                end
                last = start.size() - 1;
                length[last] = length[last] + 1;
                value[last] = 2 * value[last] + int'(data);
            end else
                active = 1'b0;
        endfunction
    endclass

    FrameLog observed = new;
    FrameLog expected = new;

    // comparator input, a level or a sawtooth of one frame about it
    real centre_uv;
    real sweep_uv;

    // reference state, one strobe at a time
    int  strobe;
    bit  last_decision;
    bit  reset_seen;
    bit  test_1, test_2;
    bit  live_1, live_2;
    bit  reset_1;
    bit  running;
    int  position;
    int  tally;
    bit  reference_valid;
    bit  reference_bit;

    initial begin
        strobe = 0;
        last_decision = 1'b0;
        reset_seen = 1'b0;
        {test_1, test_2, live_1, live_2, running} = '0;
        reset_1 = 1'b1;
        position = 0;
        tally = 0;
        reference_valid = 1'b0;
        reference_bit = 1'b0;
        centre_uv = 0.0;
        sweep_uv = 0.0;
    end

    always @(negedge rst_n) reset_seen = 1'b1;

    // Every control changes between strobes, so each strobe reads test and rst_n
    // unambiguously. tout and tvalid are read here before this edge updates them.
    always @(negedge clk) begin
        bit reset_now;
        bit run;
        bit decision;
        int delay_ps;
        real level_uv;

        // reset since the last strobe or still asserted
        reset_now = reset_seen || !rst_n;
        reset_seen = 1'b0;

        observed.strobe(strobe, tvalid, tout);
        expected.strobe(strobe, reference_valid && !reset_now, reference_bit && !reset_now);

        // The frame logic runs at this strobe when the strobe two before read
        // test high and no reset has been seen since that strobe.
        run = test_2 && live_2 && !reset_1 && !reset_now;
        if (run) begin
            position = running ? (position + 1) % FRAME_STROBES : 0;
            if (position == 0)
                tally = int'(last_decision);
            else if (position < COUNT_STROBES)
                tally += int'(last_decision);
            reference_valid = position >= COUNT_STROBES - 1 && position < FRAME_STROBES - 1;
            reference_bit = reference_valid && ((tally >> (FRAME_STROBES - 2 - position)) & 1) == 1;
        end else begin
            reference_valid = 1'b0;
            reference_bit = 1'b0;
        end
        running = run;
        test_2 = test_1;
        test_1 = test;
        live_2 = live_1;
        live_1 = rst_n;
        reset_1 = reset_now;

        // comparator decision of this strobe, seen by the logic at the next one
        level_uv = centre_uv + sweep_uv * (real'(strobe % FRAME_STROBES) / 35.0 - 1.0);
        decision = level_uv + offset_uv + sigma_uv * gaussian() > 0.0;
        delay_ps = between(250, 1000);
        dec <= #(delay_ps) decision;
        last_decision = decision;

        strobe++;
    end

    // stimulus
    int planned_frames;

    task automatic strobes(int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic settle_between_strobes();
        #(between(100, PERIOD_PS - 100));
    endtask

    // Run complete frames, then drop test so that the last strobe the frame
    // logic runs is at position stop of the next frame. Frames cut at
    // position 69 or 70 still shift out all seven bits.
    task automatic session(real centre, real sweep, int frames, int stop);
        strobes(between(1, 12));
        settle_between_strobes();
        centre_uv = centre;
        sweep_uv = sweep;
        test = 1'b1;
        strobes(1 + FRAME_STROBES * frames + stop);
        settle_between_strobes();
        test = 1'b0;
        planned_frames += frames + (stop >= FRAME_STROBES - 2 ? 1 : 0);
    endtask

    // Reset just after the frame logic has run position stop of the frame
    // after the complete ones, which cuts that frame unless stop is 70. test
    // stays high, so frames restart after the release.
    task automatic reset_session(real centre, int frames, int stop, bit long_pulse, int frames_after,
                                 int stop_after);
        strobes(between(1, 12));
        settle_between_strobes();
        centre_uv = centre;
        sweep_uv = 0.0;
        test = 1'b1;
        strobes(3 + FRAME_STROBES * frames + stop);
        if (long_pulse) begin
            settle_between_strobes();
            rst_n = 1'b0;
            strobes(between(2, 9));
            settle_between_strobes();
            rst_n = 1'b1;
        end else begin
            #(between(100, 900));
            rst_n = 1'b0;
            #(between(50, 800));
            rst_n = 1'b1;
        end
        strobes(1 + FRAME_STROBES * frames_after + stop_after);
        settle_between_strobes();
        test = 1'b0;
        planned_frames += frames + (stop == FRAME_STROBES - 1 ? 1 : 0)
                          + frames_after + (stop_after >= FRAME_STROBES - 2 ? 1 : 0);
    endtask

    int stops[10] = '{0, 31, 61, 62, 63, 64, 66, 68, 69, 70};

    initial begin
        real threshold;
        real step;
        real far;
        real levels[9];

        rst_n = 1'b0;
        test = 1'b0;
        dec = 1'b0;
        planned_frames = 0;

        if (!$value$plusargs("offset_uv=%f", offset_uv))
            $fatal(1, "girt_test_bench: +offset_uv=MICROVOLTS is missing");
        if (!$value$plusargs("sigma_uv=%f", sigma_uv))
            $fatal(1, "girt_test_bench: +sigma_uv=MICROVOLTS is missing");
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "girt_test_bench: +seed=N is missing");
        if (!(sigma_uv >= 0.0))
            $fatal(1, "girt_test_bench: sigma_uv %f is negative", sigma_uv);
        $display("girt_test_bench: offset %g uV, noise %g uV rms, seed %0d", offset_uv, sigma_uv, seed);
        state = 64'(seed);

        // Near levels are in steps of the noise, far ones well beyond it.
        threshold = -offset_uv;
        step = sigma_uv > 0.0 ? sigma_uv : 100.0;
        far = 20000.0 + 10.0 * sigma_uv;
        levels = '{-far, -2.0 * step, -step, -0.5 * step, 0.0, 0.5 * step, step, 2.0 * step, far};

        strobes(3);
        settle_between_strobes();
        rst_n = 1'b1;

        for (int round = 0; round < ROUNDS; round++) begin
            for (int index = 0; index < 9; index++)
                session(threshold + levels[index], 0.0, FRAMES_A_SESSION, stops[(index + round) % 10]);
            session(threshold, 3.0 * step, FRAMES_A_SESSION, stops[(9 + round) % 10]);
            reset_session(threshold + 0.5 * step, 3, between(0, 62), 1'b0, 3, between(0, 70));
            reset_session(threshold - 0.5 * step, 2, between(64, 69), 1'b1, 3, between(0, 70));
        end
        strobes(12);

        finish_checks();
        $finish;
    end

    // strobe limit
    initial begin
        repeat (STROBE_LIMIT) @(negedge clk);
        $fatal(1, "girt_test_bench: the stimulus ran past %0d strobes", STROBE_LIMIT);
    end

    // checks
    int failures;

    function automatic void fail(string text);
        failures++;
        if (failures <= MESSAGE_LIMIT)
            $display("girt_test_bench: %s", text);
    endfunction

    task automatic finish_checks();
        int read_index;
        int expected_index;
        int distance;
        int complete;
        int empty;
        int full;
        int partial;

        failures = 0;

        // Frames are matched by the strobe at which tvalid rises. Two frames
        // less than half a frame apart are taken as one out of time.
        read_index = 0;
        expected_index = 0;
        while (read_index < observed.start.size() || expected_index < expected.start.size()) begin
            if (read_index < observed.start.size() && expected_index < expected.start.size()) begin
                distance = observed.start[read_index] - expected.start[expected_index];
                if (distance < 0)
                    distance = -distance;
            end else
                distance = FRAME_STROBES;

            if (distance == 0) begin
                if (observed.length[read_index] != expected.length[expected_index])
                    fail($sformatf("frame at strobe %0d: tvalid high for %0d strobes, expected %0d",
                                   observed.start[read_index], observed.length[read_index],
                                   expected.length[expected_index]));
                else if (observed.value[read_index] != expected.value[expected_index])
                    fail($sformatf("frame at strobe %0d: read %0d, expected %0d",
                                   observed.start[read_index], observed.value[read_index],
                                   expected.value[expected_index]));
                read_index++;
                expected_index++;
            end else if (distance <= FRAME_STROBES / 2) begin
                fail($sformatf("frame due at strobe %0d came at strobe %0d (%0d strobes, read %0d, expected %0d)",
                               expected.start[expected_index], observed.start[read_index],
                               observed.length[read_index], observed.value[read_index],
                               expected.value[expected_index]));
                read_index++;
                expected_index++;
            end else if (read_index == observed.start.size()
                         || (expected_index < expected.start.size()
                             && expected.start[expected_index] < observed.start[read_index])) begin
                fail($sformatf("frame missing at strobe %0d (%0d bits, count %0d expected)",
                               expected.start[expected_index], expected.length[expected_index],
                               expected.value[expected_index]));
                expected_index++;
            end else begin
                fail($sformatf("unexpected frame at strobe %0d (tvalid high for %0d strobes)",
                               observed.start[read_index], observed.length[read_index]));
                read_index++;
            end
        end

        // coverage of the reference frames
        complete = 0;
        empty = 0;
        full = 0;
        partial = 0;
        foreach (expected.start[index]) begin
            if (expected.length[index] == FRAME_BITS) begin
                complete++;
                if (expected.value[index] == 0)
                    empty++;
                else if (expected.value[index] == COUNT_STROBES)
                    full++;
                else
                    partial++;
            end
        end
        if (complete != planned_frames)
            fail($sformatf("the reference holds %0d complete frames, the stimulus plans %0d",
                           complete, planned_frames));
        if (empty == 0)
            fail("no complete frame counts 0");
        if (full == 0)
            fail("no complete frame counts 64");
        if (partial == 0)
            fail("no complete frame counts between 0 and 64");
        if (failures > MESSAGE_LIMIT)
            $display("girt_test_bench: %0d more mismatches not shown", failures - MESSAGE_LIMIT);

        $display("girt_test_bench: %0d strobes, %0d frames expected (%0d complete: %0d empty, %0d full, %0d partial), %0d read",
                 strobe, expected.start.size(), complete, empty, full, partial, observed.start.size());
        $display("failures = %0d", failures);
    endtask

endmodule
