// ==============================================================================
// sar.sv   Offset-trim SAR sequencer for the buffer
// ==============================================================================

module sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic       cal,
    input  logic       load,
    input  logic       chop,
    input  logic [5:0] code_in,
    output logic [5:0] trim,
    output logic [5:0] code,
    output logic       sel_in,
    output logic       sel_cm,
    output logic       close_fb,
    output logic       open_fb,
    output logic       fire,
    output logic       done,
    output logic       range,
    output logic       phase,
    output logic [5:0] fine,
    output logic [5:0] fgate,
    output logic       fhalf
);

    // Gray code, kept through synthesis, so that each change of step moves one
    // flop and open_fb cannot glitch at the edge where the latch fires.
    typedef enum logic [1:0] {
        WAIT      = 2'b00,
        INTEGRATE = 2'b01,
        DECIDE    = 2'b11,
        NORMAL    = 2'b10
    } step_t;

    typedef enum logic [1:0] {
        COARSE       = 2'b00,
        FINE         = 2'b01,
        COARSE_AGAIN = 2'b11
    } search_t;

    // ---- request synchronisers --------------------------------------------
    // Two flops each, as for rst_n. The third holds the last synchronised
    // level, so a rising edge is seen for exactly one period. chop is a level
    // and needs no third flop.
    logic [2:0] cal_sync, load_sync;
    logic [1:0] chop_sync;
    logic       cal_edge, load_edge, restart;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cal_sync  <= 3'b000;
            load_sync <= 3'b000;
            chop_sync <= 2'b00;
        end else begin
            cal_sync  <= {cal_sync[1:0], cal};
            load_sync <= {load_sync[1:0], load};
            chop_sync <= {chop_sync[0], chop};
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

    // ---- calibration mode ---------------------------------------------------
    // A search started by cal ignores the level of load, which a controller
    // may have left high since the last reset. chop is taken at an accepted
    // cal edge only, so reset release always runs the default search.
    logic recalled, chopped;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            recalled <= 1'b0;
            chopped  <= 1'b0;
        end else if (restart) begin
            recalled <= 1'b1;
            chopped  <= chop_sync[1];
        end

    // ---- rising edge: integrate and fire ---------------------------------
    // count numbers the integration periods of a trial from 1. A coarse trial
    // integrates for one period, a fine trial for 4 (bits 5 to 3) or 12.
    (* fsm_encoding = "none" *) step_t step;
    search_t    search;
    logic [2:0] bit_index;
    logic [3:0] count, count_next, periods;

    assign count_next = count + 4'd1;
    assign periods = (search != FINE)    ? 4'd1
                   : (bit_index >= 3'd3) ? 4'd4
                   :                       4'd12;

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            step  <= WAIT;
            count <= 4'd1;
        end else
            case (step)
                WAIT:      step <= step_t'((load_sync[1] && !recalled) ? NORMAL : INTEGRATE);
                INTEGRATE: if (count == periods) step <= DECIDE;
                           else                  count <= count_next;
                DECIDE: begin
                    step  <= step_t'(done ? NORMAL : INTEGRATE);
                    count <= 4'd1;
                end
                default:   step <= NORMAL;
            endcase

    // ---- chopper phase ------------------------------------------------------
    // A fine integration runs the phases 0, 1, 1, 0 per four periods, which is
    // bit 1 of the count of the period to come. The phase is low while the
    // loop is closed and when the latch fires, and toggles on every rising
    // edge once a chopped calibration is done.
    // An accepted cal edge holds the phase for one more period, because done
    // falls and fine returns to 100000 at that edge, and fhalf or a fine gate
    // would glitch if phase moved with them.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            phase <= 1'b0;
        else if (!restart) begin
            if (done)
                phase <= chopped && !phase;
            else if (step == INTEGRATE && count != periods)
                phase <= count_next[1];
            else
                phase <= 1'b0;
        end

    // ---- falling edge: decide and set next trial -------------------------
    // decided marks the falling edge that has closed the current decision,
    // so fire lasts from the rising edge to the next falling edge only.
    // NORMAL without done is reached only from WAIT, by a load at release.
    // A chopped calibration runs the coarse search, the fine search with the
    // coarse code held, then the coarse search again from 100000.
    logic decided;

    function automatic logic at_end(input logic [5:0] value);
        return value == 6'b000000 || value == 6'b111111;
    endfunction

    always_ff @(negedge clk or negedge run)
        if (!run) begin
            trim      <= 6'b100000;
            fine      <= 6'b100000;
            search    <= COARSE;
            bit_index <= 3'd5;
            decided   <= 1'b0;
            done      <= 1'b0;
            range     <= 1'b0;
        end else begin
            decided <= (step == DECIDE);
            if (step == NORMAL && !done) begin
                trim  <= code_in;
                done  <= 1'b1;
                range <= at_end(code_in);
            end else if (load_edge && done && !chopped) begin
                trim  <= code_in;
                range <= at_end(code_in);
            end else if (step == DECIDE && !decided && !done) begin
                if (search == FINE) begin
                    if (comp)
                        fine[bit_index] <= 1'b0;
                    if (bit_index == 3'd0) begin
                        search    <= COARSE_AGAIN;
                        trim      <= 6'b100000;
                        bit_index <= 3'd5;
                    end else begin
                        fine[bit_index - 3'd1] <= 1'b1;
                        bit_index              <= bit_index - 3'd1;
                    end
                end else begin
                    if (comp)
                        trim[bit_index] <= 1'b0;
                    if (bit_index != 3'd0) begin
                        trim[bit_index - 3'd1] <= 1'b1;
                        bit_index              <= bit_index - 3'd1;
                    end else if (search == COARSE && chopped) begin
                        search    <= FINE;
                        bit_index <= 3'd5;
                    end else begin
                        done  <= 1'b1;
                        range <= at_end({trim[5:1], trim[0] && !comp});
                    end
                end
            end
        end

    // ---- switch enables ---------------------------------------------------
    // open_fb is written as the cover that holds through INTEGRATE to DECIDE,
    // where only step[1] moves and decided is low
    assign fire     = (step == DECIDE) && !decided;
    assign open_fb  = step[0] && !(step[1] && decided);
    assign close_fb = !open_fb;
    assign sel_in   = done;
    assign sel_cm   = !done;
    assign code     = trim;

    // ---- fine DAC gates -----------------------------------------------------
    // Each gate is the XOR of one falling-edge flop (fine[k] or done) and
    // phase, a rising-edge flop. No clock edge moves both inputs of one gate,
    // so each gate switches once per change and cannot glitch.
    assign fgate = fine ^ {6{phase}};
    assign fhalf = done ^ phase;

endmodule
