// ==============================================================================
// sar.sv   Offset-trim SAR sequencer for the buffer
// ==============================================================================

module sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic       cal,
    input  logic       load,
    input  logic [5:0] code_in,
    output logic [5:0] trim,
    output logic [5:0] code,
    output logic       sel_in,
    output logic       sel_cm,
    output logic       close_fb,
    output logic       open_fb,
    output logic       fire,
    output logic       done,
    output logic       range
);

    // Gray code, kept through synthesis, so that each change of phase moves one
    // flop and open_fb cannot glitch at the edge where the latch fires.
    typedef enum logic [1:0] {
        WAIT      = 2'b00,
        INTEGRATE = 2'b01,
        DECIDE    = 2'b11,
        NORMAL    = 2'b10
    } phase_t;

    // ---- request synchronisers --------------------------------------------
    // Two flops each, as for rst_n. The third holds the last synchronised
    // level, so a rising edge is seen for exactly one period.
    logic [2:0] cal_sync, load_sync;
    logic       cal_edge, load_edge, restart;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cal_sync  <= 3'b000;
            load_sync <= 3'b000;
        end else begin
            cal_sync  <= {cal_sync[1:0], cal};
            load_sync <= {load_sync[1:0], load};
        end

    assign cal_edge  = cal_sync[1] && !cal_sync[2];
    assign load_edge = load_sync[1] && !load_sync[2];

    // a cal edge counts in normal mode only
    assign restart = cal_edge && done;

    // ---- reset synchroniser -------------------------------------------------
    // An accepted cal edge clears it as rst_n does, so a re-calibration runs
    // exactly as the search after reset.
    logic sync_1, run;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)       {run, sync_1} <= 2'b00;
        else if (restart) {run, sync_1} <= 2'b00;
        else              {run, sync_1} <= {sync_1, 1'b1};

    // A search started by cal ignores the level of load, which a controller
    // may have left high since the last reset.
    logic recalled;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)       recalled <= 1'b0;
        else if (restart) recalled <= 1'b1;

    // ---- rising edge: integrate and fire ---------------------------------
    (* fsm_encoding = "none" *) phase_t phase;

    always_ff @(posedge clk or negedge run)
        if (!run)
            phase <= WAIT;
        else
            case (phase)
                WAIT:      phase <= phase_t'((load_sync[1] && !recalled) ? NORMAL : INTEGRATE);
                INTEGRATE: phase <= DECIDE;
                DECIDE:    phase <= phase_t'(done ? NORMAL : INTEGRATE);
                default:   phase <= NORMAL;
            endcase

    // ---- falling edge: decide and set next trial -------------------------
    // decided marks the falling edge that has closed the current decision,
    // so fire lasts from the rising edge to the next falling edge only.
    // NORMAL without done is reached only from WAIT, by a load at release.
    logic       decided;
    logic [2:0] bit_index;

    function automatic logic at_end(input logic [5:0] value);
        return value == 6'b000000 || value == 6'b111111;
    endfunction

    always_ff @(negedge clk or negedge run)
        if (!run) begin
            trim      <= 6'b100000;
            bit_index <= 3'd5;
            decided   <= 1'b0;
            done      <= 1'b0;
            range     <= 1'b0;
        end else begin
            decided <= (phase == DECIDE);
            if (phase == NORMAL && !done) begin
                trim  <= code_in;
                done  <= 1'b1;
                range <= at_end(code_in);
            end else if (load_edge && done) begin
                trim  <= code_in;
                range <= at_end(code_in);
            end else if (phase == DECIDE && !decided && !done) begin
                if (comp)
                    trim[bit_index] <= 1'b0;
                if (bit_index == 3'd0) begin
                    done  <= 1'b1;
                    range <= at_end({trim[5:1], trim[0] && !comp});
                end else begin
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
    assign code     = trim;

endmodule
