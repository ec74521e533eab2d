// ls_seq testbench around the chain model

`timescale 1ns/1ps

module seq_bench;

    localparam real PERIOD = 100.0;
    localparam int MIN_HOLD = 8;
    localparam int SETTLE_CLOCKS = 16;
    localparam int WAKE_CLOCKS = 6;

    // Judge the held level against the specification's function limit, and the test line
    // 100 ns after tdone, where a tester would read it.
    localparam real HOLD_TOLERANCE = 5.0e-3;
    localparam real LINE_TOLERANCE = 0.5e-3;
    localparam real READ_DELAY = 100.0;

    logic clk = 1'b0;
    logic running = 1'b1;
    logic pd;
    logic test = 1'b0;
    logic [7:0] hcnt = 8'd8;
    real rail = 0.4;
    real far_level = 1.2;

    logic seq_en, seq_track, test_sw, tdone;
    real out, tline;

    int failures = 0;
    int checks = 0;
    int cycle = 0;
    int tracks = 0;
    int dones = 0;
    bit watching = 1'b1;
    bit test_fell = 1'b0;
    int track_cycle = 0;
    int hold_cycle = 0;
    int gate_cycle = 0;
    int pd_fall_cycle = 0;
    int expected_hold = MIN_HOLD;
    real sampled = 0.0;
    realtime pd_fall_time = 0;
    realtime last_edge = -1;

    ls_seq dut (
        .clk      (clk),
        .pd       (pd),
        .test     (test),
        .hcnt     (hcnt),
        .seq_en   (seq_en),
        .seq_track(seq_track),
        .test_sw  (test_sw),
        .tdone    (tdone)
    );

    ls_model model (
        .rail     (rail),
        .clk      (clk),
        .pd       (pd),
        .seq_en   (seq_en),
        .seq_track(seq_track),
        .test_sw  (test_sw),
        .out      (out),
        .tline    (tline)
    );

    // run the bench clock, stoppable at either level
    always #(PERIOD / 2) if (running) clk = ~clk;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    function automatic bit at_rest();
        return seq_en === 1'b0 && seq_track === 1'b0 && test_sw === 1'b0 && tdone === 1'b0;
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // count clocks, and check IDLE after a clock with test low
    always @(posedge clk) begin
        cycle++;
        last_edge = $realtime;
        if (watching && !pd && !test) #1 check(at_rest(), "outputs not at rest after a clock with test low");
    end

    // check that pd resets at once and stops the inner clock
    always @(posedge pd) begin
        #1 check(at_rest(), "pd does not reset the outputs");
    end

    always @(negedge pd) begin
        pd_fall_cycle = cycle;
        pd_fall_time = $realtime;
    end

    always @(posedge dut.gclk) if (pd) check(1'b0, "clock edge inside ls_seq during pd");

    // check that test low opens the gate and drops tdone at once, clock or no clock
    always @(negedge test) begin
        test_fell = 1'b1;
        if (watching) #1 check(!test_sw && !tdone, "test_sw or tdone stays high after test falls");
    end

    // Check that each output moves only at a clock edge, or falls with test or pd. Outputs
    // that come straight from flops never move in between.
    always @(seq_en or seq_track or test_sw or tdone)
        if (watching) check($realtime == last_edge || pd || !test,
                            "a mode output moves between clock edges");

    // latch the expected hold at TRACK
    always @(posedge seq_track) begin
        tracks++;
        track_cycle = cycle;
        expected_hold = (hcnt < MIN_HOLD) ? MIN_HOLD : hcnt;
        test_fell = 1'b0;
        if (watching) begin
            check(cycle - pd_fall_cycle > WAKE_CLOCKS, "TRACK within 6 clocks of pd falling");
            check($realtime - pd_fall_time >= WAKE_CLOCKS * PERIOD, "TRACK within 600 ns of pd falling");
            #1 check(seq_en === 1'b1, "seq_en low in TRACK");
        end
    end

    // note the sampled level, then move the rail to the far end
    always @(negedge seq_track) if (watching && !pd) begin
        check(cycle - track_cycle == 1, "TRACK does not last one clock");
        hold_cycle = cycle;
        sampled = rail;
        #5 rail = far_level;
    end

    // count the hold up to the test gate
    always @(posedge test_sw) if (watching) begin
        check(cycle - hold_cycle == expected_hold,
              $sformatf("hold of %0d clocks, expected %0d", cycle - hold_cycle, expected_hold));
        check(!test_fell, "test_sw rises for a sample taken before test fell");
        gate_cycle = cycle;
        #1 check(seq_en === 1'b1, "seq_en low with the test gate on");
    end

    // count the settling, then read the held level and the test line
    always @(posedge tdone) if (watching) begin
        dones++;
        check(cycle - gate_cycle == SETTLE_CLOCKS,
              $sformatf("settling of %0d clocks, expected %0d", cycle - gate_cycle, SETTLE_CLOCKS));
        check(!test_fell, "tdone rises for a sample taken before test fell");
        #(READ_DELAY);
        if (tdone && test_sw) begin
            check(magnitude(out - sampled / 2.0) <= HOLD_TOLERANCE,
                  $sformatf("out %0.4f V does not keep the sampled level %0.4f V", out, sampled / 2.0));
            check(magnitude(tline - out) <= LINE_TOLERANCE,
                  $sformatf("tline %0.4f V does not follow out %0.4f V", tline, out));
        end
    end

    // follow the test line through READ
    always @(negedge clk)
        if (watching && tdone && test_sw && cycle - gate_cycle > SETTLE_CLOCKS)
            check(magnitude(tline - out) <= LINE_TOLERANCE,
                  $sformatf("tline %0.4f V does not follow out %0.4f V in READ", tline, out));

    task automatic between_edges();
        @(posedge clk);
        #30;
    endtask

    task automatic await_done(input int clocks, input string what);
        int count = 0;
        while (tdone !== 1'b1 && count < clocks) begin
            @(posedge clk);
            #1 count++;
        end
        check(tdone === 1'b1, {what, ": tdone never rose"});
    endtask

    task automatic start_test(input int count, input real level, input real far);
        hcnt = count;
        rail = level;
        far_level = far;
        between_edges();
        test = 1'b1;
    endtask

    task automatic end_test();
        repeat (2) @(posedge clk);
        #30 test = 1'b0;
        repeat (3) @(posedge clk);
    endtask

    function automatic int hold_of(input int count);
        return (count < MIN_HOLD) ? MIN_HOLD : count;
    endfunction

    // run one whole test and expect one tdone
    task automatic run_test(input int count, input real level, input real far);
        int dones_before = dones;
        start_test(count, level, far);
        await_done(hold_of(count) + SETTLE_CLOCKS + 12, $sformatf("hcnt %0d", count));
        #(READ_DELAY) check(magnitude(out - level / 2.0) <= HOLD_TOLERANCE,
                            $sformatf("hcnt %0d: out %0.4f V, rail %0.2f V at TRACK", count, out, level));
        end_test();
        check(dones - dones_before == 1, $sformatf("hcnt %0d: %0d tdone rises", count, dones - dones_before));
    endtask

    // wait for TRACK after pd falls with test high, then finish the test
    task automatic wake_with_test(input real phase);
        int dones_before = dones;
        hcnt = 8;
        rail = 1.2;
        far_level = 0.4;
        @(posedge clk);
        #(phase) pd = 1'b0;
        @(posedge seq_track);
        check(cycle - pd_fall_cycle == WAKE_CLOCKS + 1,
              $sformatf("TRACK on clock %0d after pd falls, expected %0d", cycle - pd_fall_cycle,
                        WAKE_CLOCKS + 1));
        await_done(MIN_HOLD + SETTLE_CLOCKS + 4, "test high at pd release");
        end_test();
        check(dones - dones_before == 1, "test high at pd release: not one tdone");
    endtask

    // pulse test low between edges, then follow the new sample to tdone
    task automatic short_pulse(input string where);
        int dones_before = dones;
        int tracks_before = tracks;
        #30 test = 1'b0;
        #20 test = 1'b1;
        rail = 0.8;
        far_level = 0.4;
        await_done(hold_of(hcnt) + SETTLE_CLOCKS + 12, {"short pulse in ", where});
        check(tracks - tracks_before == 1, {"short pulse in ", where, ": no new TRACK"});
        check(dones - dones_before == 1, {"short pulse in ", where, ": not one tdone for the new sample"});
        end_test();
    endtask

    // abort by test low for a few clocks, then run a whole test
    task automatic abort(input string where);
        int dones_before = dones;
        #30 test = 1'b0;
        repeat (4) @(posedge clk);
        check(dones == dones_before, {"abort in ", where, ": tdone rose"});
        run_test(8, 1.2, 0.4);
    endtask

    initial begin
        // power up in pd
        $display("seq_bench: power-up in pd");
        pd = 1'b1;
        repeat (5) @(posedge clk);
        #1 check(at_rest(), "outputs unknown or not at rest in pd");
        between_edges();
        pd = 1'b0;
        repeat (8) @(posedge clk);
        #1 check(at_rest(), "outputs not at rest after pd falls");

        // run every hold count, sampling at either end
        for (int count = 0; count <= 9; count++) begin
            $display("seq_bench: hcnt %0d", count);
            if (count % 2) run_test(count, 1.2, 0.4);
            else run_test(count, 0.4, 1.2);
        end
        $display("seq_bench: hcnt 254, 255");
        run_test(254, 0.4, 1.2);
        run_test(255, 1.2, 0.4);

        // change hcnt in TRACK and in HOLD
        $display("seq_bench: hcnt changed in TRACK and HOLD");
        start_test(20, 0.4, 1.2);
        @(posedge seq_track);
        #30 hcnt = 100;
        @(negedge seq_track);
        repeat (3) @(posedge clk);
        #30 hcnt = 3;
        repeat (5) @(posedge clk);
        #30 hcnt = 255;
        await_done(20 + SETTLE_CLOCKS + 12, "hcnt changed in HOLD");
        end_test();
        start_test(255, 1.2, 0.4);
        @(negedge seq_track);
        repeat (100) @(posedge clk);
        #30 hcnt = 9;
        await_done(255 + SETTLE_CLOCKS + 12, "hcnt lowered in HOLD");
        end_test();

            // abort in each state
        $display("seq_bench: aborts in TRACK, HOLD, SETTLE and READ");
        start_test(40, 0.4, 1.2);
        @(posedge seq_track);
        abort("TRACK");
        start_test(40, 0.4, 1.2);
        @(negedge seq_track);
        repeat (10) @(posedge clk);
        abort("HOLD");
        start_test(8, 0.4, 1.2);
        @(posedge test_sw);
        repeat (4) @(posedge clk);
        abort("SETTLE");
        start_test(8, 0.4, 1.2);
        await_done(MIN_HOLD + SETTLE_CLOCKS + 12, "before abort in READ");
        repeat (3) @(posedge clk);
        abort("READ");

        // pulse test low in each state
        $display("seq_bench: short low pulses on test");
        start_test(8, 0.4, 1.2);
        repeat (1) @(posedge clk);
        short_pulse("synchroniser");
        start_test(12, 0.4, 1.2);
        @(negedge seq_track);
        repeat (4) @(posedge clk);
        short_pulse("HOLD");
        start_test(8, 0.4, 1.2);
        @(posedge test_sw);
        repeat (4) @(posedge clk);
        short_pulse("SETTLE");
        start_test(8, 0.4, 1.2);
        await_done(MIN_HOLD + SETTLE_CLOCKS + 12, "before short pulse in READ");
        repeat (2) @(posedge clk);
        short_pulse("READ");

        // stop the clock in READ, low and high
        $display("seq_bench: clock stopped in READ");
        for (int level = 0; level < 2; level++) begin
            start_test(8, 0.4, 1.2);
            await_done(MIN_HOLD + SETTLE_CLOCKS + 12, "before stopping the clock");
            if (level) @(posedge clk);
            else @(negedge clk);
            #10 running = 1'b0;
            #200 test = 1'b0;
            #500 check(!test_sw && !tdone, "gate closed with the clock stopped after test falls");
            running = 1'b1;
            repeat (3) @(posedge clk);
        end

        // assert pd in HOLD with test held high, then wake
        $display("seq_bench: pd in HOLD, test high at pd release");
        start_test(40, 0.4, 1.2);
        @(negedge seq_track);
        repeat (5) @(posedge clk);
        #30 pd = 1'b1;
        repeat (5) @(posedge clk);
        wake_with_test(30.0);
        #30 pd = 1'b1;
        test = 1'b1;
        repeat (5) @(posedge clk);
        wake_with_test(70.0);

        // force every state at power-up, pd low, test low
        $display("seq_bench: every state forced without pd");
        for (int code = 0; code < 8; code++) begin
            between_edges();
            watching = 1'b0;
            $deposit(dut.state, code[2:0]);
            $deposit(dut.count, 8'hff);
            $deposit(dut.hold_clocks, 8'(code));
            $deposit(dut.wake, code[2:0]);
            $deposit(dut.test_meta, 1'b1);
            $deposit(dut.test_sync, 1'b1);
            $deposit(dut.seq_en, 1'b1);
            $deposit(dut.seq_track, 1'b1);
            $deposit(dut.test_sw, 1'b1);
            $deposit(dut.tdone, 1'b1);
            repeat (3) @(posedge clk);
            #1 check(at_rest(), $sformatf("state %0d not cleared within 3 clocks", code));
            watching = 1'b1;
            repeat (2) @(posedge clk);
            run_test(8, 0.4, 1.2);
        end

        $display("seq_bench: %0d checks, %0d tests to tdone", checks, dones);
        $display("failures = %0d", failures);
        $finish;
    end

    // stop a hung bench
    initial begin
        #5ms;
        check(1'b0, "bench did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
