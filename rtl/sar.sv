// ==============================================================================
// sar.sv   Offset-trim SAR sequencer for the buffer
// ==============================================================================

module sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic [5:0] trim,
    output logic       sel_in,
    output logic       sel_cm,
    output logic       close_fb,
    output logic       open_fb,
    output logic       fire,
    output logic       done
);

    // Gray code, kept through synthesis, so that each change of phase moves one
    // flop and open_fb cannot glitch at the edge where the latch fires.
    typedef enum logic [1:0] {
        WAIT      = 2'b00,
        INTEGRATE = 2'b01,
        DECIDE    = 2'b11,
        NORMAL    = 2'b10
    } phase_t;

    // ---- reset synchroniser ----------------------------------------------
    logic sync_1, run;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {run, sync_1} <= 2'b00;
        else        {run, sync_1} <= {sync_1, 1'b1};

    // ---- rising edge: integrate and fire ---------------------------------
    (* fsm_encoding = "none" *) phase_t phase;

    always_ff @(posedge clk or negedge run)
        if (!run)
            phase <= WAIT;
        else
            case (phase)
                WAIT:      phase <= INTEGRATE;
                INTEGRATE: phase <= DECIDE;
                DECIDE:    phase <= phase_t'(done ? NORMAL : INTEGRATE);
                default:   phase <= NORMAL;
            endcase

    // ---- falling edge: decide and set next trial -------------------------
    // decided marks the falling edge that has closed the current decision,
    // so fire lasts from the rising edge to the next falling edge only.
    logic       decided;
    logic [2:0] bit_index;

    always_ff @(negedge clk or negedge run)
        if (!run) begin
            trim      <= 6'b100000;
            bit_index <= 3'd5;
            decided   <= 1'b0;
            done      <= 1'b0;
        end else begin
            decided <= (phase == DECIDE);
            if (phase == DECIDE && !decided && !done) begin
                if (comp)
                    trim[bit_index] <= 1'b0;
                if (bit_index == 3'd0)
                    done <= 1'b1;
                else begin
                    trim[bit_index - 3'd1] <= 1'b1;
                    bit_index              <= bit_index - 3'd1;
                end
            end
        end

    // ---- switch enables ---------------------------------------------------
    // open_fb is written as the cover that holds through INTEGRATE to DECIDE,
    // where only phase[1] moves and decided is low
    assign fire     = (phase == DECIDE) && !decided;
    assign open_fb  = phase[0] && !(phase[1] && decided);
    assign close_fb = !open_fb;
    assign sel_in   = done;
    assign sel_cm   = !done;

endmodule
