// ls_seq reset test

`timescale 1ns/1ps

module seq_reset;

`ifdef GATES
    localparam string VIEW = "routed netlist";
`else
    localparam string VIEW = "RTL";
`endif

    localparam real PERIOD = 100.0;

    logic clk = 1'b0;
    logic running = 1'b0;
    logic pd;
    logic test;
    logic [7:0] hcnt;
    logic seq_en, seq_track, test_sw, tdone;

    bit watching = 1'b0;
    bit stuck = 1'b0;
    bit [3:0] unknown = '0;
    int samples = 0;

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

    always #(PERIOD / 2) if (running) clk = ~clk;

    // sample every output every 10 ns once reset has been applied
    always #10 if (watching) begin
        samples++;
        if ($isunknown(seq_en)) unknown[0] = 1'b1;
        if ($isunknown(seq_track)) unknown[1] = 1'b1;
        if ($isunknown(test_sw)) unknown[2] = 1'b1;
        if ($isunknown(tdone)) unknown[3] = 1'b1;
    end

    initial begin
        // reset with the clock stopped, every input unknown until now
        $display("seq_reset: %s, pd with the clock stopped", VIEW);
        #20 test = 1'b0;
        hcnt = 8'd8;
        pd = 1'b1;
        #20 watching = 1'b1;

        // run the clock in pd, then release it
        $display("seq_reset: %s, clock running in pd, then pd released", VIEW);
        running = 1'b1;
        repeat (4) @(posedge clk);
        #30 pd = 1'b0;
        repeat (10) @(posedge clk);

        // run one test to tdone and end it
        $display("seq_reset: %s, one test with hcnt 8", VIEW);
        #30 test = 1'b1;
        repeat (32) @(posedge clk);
        stuck = tdone !== 1'b1;
        #30 test = 1'b0;
        repeat (4) @(posedge clk);

        // assert pd in the middle of a test
        $display("seq_reset: %s, pd during a test", VIEW);
        #30 test = 1'b1;
        repeat (12) @(posedge clk);
        #30 pd = 1'b1;
        repeat (4) @(posedge clk);

        $display("seq_reset: %s, %0d samples of each output", VIEW, samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        if (unknown != 0) $fatal(1, "seq_reset: %s, outputs unknown after reset (seq_en, seq_track, test_sw, tdone): %b",
                                 VIEW, {unknown[0], unknown[1], unknown[2], unknown[3]});
        if (stuck) $fatal(1, "seq_reset: %s, the test never reached tdone", VIEW);
        $finish;
    end

endmodule
