// letsample sequencer clock gate

module ls_seq_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

`ifdef SYNTHESIS

    // Place the kit's integrated clock gate rather than a loose latch and AND, so that the
    // flow times it as a gate and builds the clock tree after it.
    sky130_fd_sc_hd__dlclkp_1 u_icg (
        .CLK (clk),
        .GATE(enable),
        .GCLK(gclk)
    );

`else

    logic enable_latched;

    // latch the enable while clk is low, then AND
    always_latch begin
        if (!clk) enable_latched = enable;
    end

    assign gclk = clk & enable_latched;

`endif

endmodule
