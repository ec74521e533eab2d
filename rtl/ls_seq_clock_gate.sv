// letsample sequencer clock gate

module ls_seq_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

    logic enable_latched;

    // latch the enable while clk is low, then AND
    always_latch begin
        if (!clk) enable_latched = enable;
    end

    assign gclk = clk & enable_latched;

endmodule
