// letsample test sequencer

module ls_seq (
    input  logic       clk,
    input  logic       pd,
    input  logic       test,
    input  logic [7:0] hcnt,
    output logic       seq_en,
    output logic       seq_track,
    output logic       test_sw,
    output logic       tdone
);

    typedef enum logic [2:0] {
        IDLE   = 3'd0,
        TRACK  = 3'd1,
        HOLD   = 3'd2,
        SETTLE = 3'd3,
        READ   = 3'd4
    } state_t;

    localparam int unsigned MIN_HOLD = 8;
    localparam int unsigned SETTLE_CLOCKS = 16;
    localparam int unsigned WAKE_CLOCKS = 6;

    logic gclk;
    logic test_meta, test_sync;
    logic sync_clear_n, gate_clear_n;
    state_t state, state_next;
    logic [7:0] hold_clocks;
    logic [7:0] count;
    logic [2:0] wake;
    logic woken;

    // gate the clock with pd ahead of the tree
    ls_seq_clock_gate u_gate (
        .clk   (clk),
        .enable(~pd),
        .gclk  (gclk)
    );

    // synchronise test; both flops clear while the raw pin is low
    assign sync_clear_n = test & ~pd;

    always_ff @(posedge gclk or negedge sync_clear_n) begin
        if (!sync_clear_n) begin
            test_meta <= 1'b0;
            test_sync <= 1'b0;
        end else begin
            test_meta <= 1'b1;
            test_sync <= test_meta;
        end
    end

    // count the wake clocks after power-down
    always_ff @(posedge gclk or posedge pd) begin
        if (pd) wake <= '0;
        else if (!woken) wake <= wake + 3'd1;
    end

    assign woken = (wake >= 3'(WAKE_CLOCKS));

    // next state
    always_comb begin
        state_next = state;
        if (!test_sync) begin
            state_next = IDLE;
        end else begin
            case (state)
                IDLE:    if (woken) state_next = TRACK;
                TRACK:   state_next = HOLD;
                HOLD:    if (count == hold_clocks - 8'd1) state_next = SETTLE;
                SETTLE:  if (count == 8'(SETTLE_CLOCKS - 1)) state_next = READ;
                READ:    state_next = READ;
                default: state_next = IDLE;
            endcase
        end
    end

    // step the state and its count
    always_ff @(posedge gclk or posedge pd) begin
        if (pd) begin
            state <= IDLE;
            count <= '0;
            hold_clocks <= 8'(MIN_HOLD);
        end else begin
            state <= state_next;
            if (state_next != state) count <= '0;
            else count <= count + 8'd1;
            if (state == IDLE && state_next == TRACK)
                hold_clocks <= (hcnt < 8'(MIN_HOLD)) ? 8'(MIN_HOLD) : hcnt;
        end
    end

    // register the mode outputs from the next state
    always_ff @(posedge gclk or posedge pd) begin
        if (pd) begin
            seq_en <= 1'b0;
            seq_track <= 1'b0;
        end else begin
            seq_en <= (state_next != IDLE);
            seq_track <= (state_next == TRACK);
        end
    end

    // Clear test_sw and tdone through the second synchroniser flop, so that a low pulse on test
    // opens the gate and drops tdone even while the clock is stopped.
    assign gate_clear_n = test_sync & ~pd;

    always_ff @(posedge gclk or negedge gate_clear_n) begin
        if (!gate_clear_n) begin
            test_sw <= 1'b0;
            tdone <= 1'b0;
        end else begin
            test_sw <= (state_next == SETTLE) || (state_next == READ);
            tdone <= (state_next == READ);
        end
    end

endmodule
