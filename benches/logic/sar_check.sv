// ==============================================================================
// sar_check.sv   Self-checking SAR testbench around the analog model
// ==============================================================================

`timescale 1ns/1ps

module sar_check;

    // ==========================================================================
    // Timing
    // ==========================================================================

    localparam real        PERIOD      = 500.0;        // 2 MHz
    localparam real        HALF        = 250.0;
    localparam real        PROBE       = 0.1;          // sample point after each edge
    localparam int         LAST        = 24;           // rising edges walked after release
    localparam int         DONE_PERIOD = 14;
    localparam int         DONE_LIMIT  = 16;
    localparam logic [5:0] RESET_CODE  = 6'b100000;

    // Reset is released at these points of the period after a rising edge,
    // never on a rising edge itself. Zero-delay RTL has no metastability, so no
    // synchroniser slip is allowed here. The slip belongs to silicon, where the
    // sixteen-period limit takes it.
    localparam int  PHASES              = 7;
    localparam real RELEASE_NS [PHASES] = '{1.0, 63.0, 125.0, 250.0, 251.0, 377.0, 499.0};

    localparam real EPSILON_MV          = 1.0e-4;      // either side of a code boundary

    // ==========================================================================
    // DUT and wiring
    // ==========================================================================

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       comp  = 1'b0;
    logic [5:0] trim;
    logic       sel_in, sel_cm, close_fb, open_fb, fire, done;
    logic       th;

    sar dut (.*);

    assign th = done;

    always #(HALF) clk = ~clk;

    // ==========================================================================
    // Analog model
    // ==========================================================================

    // step sets, bit 0 first
    localparam int SETS = 4;
    localparam real STEP_MV [SETS][6] = '{
        '{0.500, 1.000, 2.000, 4.000,  8.000, 16.000},  // binary, 0.5 mV unit
        '{0.434, 0.868, 1.736, 3.472,  6.944, 13.888},  // binary, slow corner's unit
        '{0.510, 0.970, 2.040, 3.930,  8.060, 15.880},  // a few percent of mismatch
        '{0.400, 0.550, 1.200, 2.600,  5.000,  9.900}   // large DNL, still monotonic
    };
    // swing of the half-unit cell when th rises, half of the unit step
    localparam real CELL_MV [SETS] = '{0.250, 0.217, 0.270, 0.230};
    localparam real GAIN    [SETS] = '{100.0, 70.0, 108.0, 130.0};

    localparam int  LATCHES            = 5;
    localparam real LATCH_MV [LATCHES] = '{0.0, 3.0, -3.0, 6.5, -6.5};

    real step_mv [6];
    real cell_mv, gain, latch_mv, raw_mv;

    // The cell sinks its half unit from one side while th is low and from the
    // other once th is high, so it contributes minus or plus half its swing.
    function automatic real offset_mv(input logic [5:0] code, input logic th_level);
        real sum = raw_mv;
        for (int k = 0; k < 6; k++)
            if (code[k]) sum += step_mv[k];
        return th_level ? sum + cell_mv / 2.0 : sum - cell_mv / 2.0;
    endfunction

    // integrator and latch
    // The model wakes 0.1 ns after each edge and integrates the half period
    // that has ended with the state that held through it. Outputs are checked
    // below to change only on edges, so the integral is exact. comp resolves
    // 0.1 ns after fire rises, as the latch regenerates, and holds until the
    // next fire.
    real        integral_mv_ns = 0.0;
    real        last_probe     = 0.0;
    logic       open_before    = 1'b0;
    logic       fire_before    = 1'b0;
    logic       th_before      = 1'b0;
    logic [5:0] code_before    = RESET_CODE;

    initial forever begin
        @(clk);
        #(PROBE);
        if (open_before)
            integral_mv_ns += gain * offset_mv(code_before, th_before) * ($realtime - last_probe);
        if (fire && !fire_before)
            comp = integral_mv_ns / PERIOD + latch_mv > 0.0;
        if (!open_fb)
            integral_mv_ns = 0.0;
        open_before = open_fb;
        fire_before = fire;
        th_before   = th;
        code_before = trim;
        last_probe  = $realtime;
    end

    // ==========================================================================
    // Reference
    // ==========================================================================

    function automatic real code_sum_mv(input int code);
        real sum = 0.0;
        for (int k = 0; k < 6; k++)
            if (code[k]) sum += step_mv[k];
        return sum;
    endfunction

    // largest code whose offset, latch term included, is not positive
    function automatic logic [5:0] expected_code();
        logic [5:0] best = 6'd0;
        for (int code = 0; code < 64; code++)
            if (offset_mv(6'(code), 1'b0) + latch_mv / gain <= 0.0)
                best = 6'(code);
        return best;
    endfunction

    // raw offset at which the given code's offset, latch term included, is zero
    function automatic real boundary_mv(input int code);
        return cell_mv / 2.0 - code_sum_mv(code) - latch_mv / gain;
    endfunction

    // ==========================================================================
    // Failure count
    // ==========================================================================

    int    failures   = 0;
    int    checks     = 0;
    int    case_index = 0;
    string case_name;

    task automatic check(input logic pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            if (failures <= 40)
                $display("FAIL at %0.1f ns, case %0d (%s): %s", $realtime, case_index, case_name, what);
        end
    endtask

    // outputs change on clock edges only, or when reset is asserted
    longint reset_asserted_ps = -1;
    longint change_ps;

    initial forever begin
        @(trim or sel_in or sel_cm or close_fb or open_fb or fire or done);
        change_ps = longint'($realtime * 1000.0);
        check(change_ps % 250000 == 0 || change_ps == reset_asserted_ps,
              $sformatf("output changed between clock edges (trim %b fire %b open_fb %b done %b)",
                        trim, fire, open_fb, done));
    end

    // ==========================================================================
    // Done after release
    // ==========================================================================

    // periods from release to done, by release phase
    real done_rise_ns = -1.0;
    real done_min     = 1.0e9;
    real done_max     = -1.0e9;
    real phase_min    [PHASES];
    real phase_max    [PHASES];
    int  phase_runs   [PHASES];

    always @(posedge done) done_rise_ns = $realtime;

    task automatic record_done(input int phase, input real release_at_ns);
        real periods = (done_rise_ns - release_at_ns) / PERIOD;

        check(done_rise_ns > release_at_ns && periods <= DONE_LIMIT,
              $sformatf("done %0.3f periods after release, limit %0d", periods, DONE_LIMIT));
        if (done_rise_ns <= release_at_ns) return;

        if (phase_runs[phase] == 0 || periods < phase_min[phase]) phase_min[phase] = periods;
        if (phase_runs[phase] == 0 || periods > phase_max[phase]) phase_max[phase] = periods;
        phase_runs[phase]++;
        if (periods < done_min) done_min = periods;
        if (periods > done_max) done_max = periods;
    endtask

    // ==========================================================================
    // Checks
    // ==========================================================================

    task automatic check_wiring();
        check(close_fb === !open_fb, "close_fb is not the inverse of open_fb");
        check(sel_in === done,       "sel_in does not equal done");
        check(sel_cm === !done,      "sel_cm is not the inverse of done");
        check(th === done,           "th does not follow done");
    endtask

    task automatic check_reset_state();
        check(trim === RESET_CODE, $sformatf("trim %b in reset", trim));
        check(open_fb === 1'b0,    "loop open in reset");
        check(fire === 1'b0,       "fire high in reset");
        check(done === 1'b0,       "done high in reset");
        check_wiring();
    endtask

    // Expected loop, fire and done in the interval after rising edge n (fall 0)
    // or after the falling edge that follows it (fall 1). Edge 1 is the first
    // rising edge after release.
    task automatic check_interval(input int n, input logic fall, input logic [5:0] reference);
        logic  loop_open, fire_high, done_high;
        string where;

        if (fall) where = $sformatf("falling edge %0d", n);
        else      where = $sformatf("rising edge %0d", n);

        if (n <= 2) begin
            {loop_open, fire_high, done_high} = 3'b000;                  // synchroniser
        end else if (n <= DONE_PERIOD) begin
            if (n % 2 == 1)
                {loop_open, fire_high, done_high} = 3'b100;              // integrate
            else if (!fall)
                {loop_open, fire_high, done_high} = 3'b110;              // decide
            else if (n < DONE_PERIOD)
                {loop_open, fire_high, done_high} = 3'b000;              // settle
            else
                {loop_open, fire_high, done_high} = 3'b001;              // done
        end else begin
            {loop_open, fire_high, done_high} = 3'b001;                  // normal
        end

        check(open_fb === loop_open, $sformatf("open_fb %b after %s", open_fb, where));
        check(fire === fire_high,    $sformatf("fire %b after %s", fire, where));
        check(done === done_high,    $sformatf("done %b after %s", done, where));
        check(trim === reference,    $sformatf("trim %b, reference %b, after %s", trim, reference, where));
        check_wiring();
    endtask

    // ==========================================================================
    // One calibration
    // ==========================================================================

    // Reset is asserted after the edge given by assert_rising, held, released
    // at RELEASE_NS[phase] after a rising edge, and the search walked to edge
    // last. Only a walk to LAST judges the final code and the time to done.
    task automatic calibrate(input real raw, input logic assert_rising, input real assert_ns,
                             input int hold, input int phase, input int last);
        logic [5:0] reference    = RESET_CODE;
        logic [5:0] code_at_done = RESET_CODE;
        int         done_edge    = 0;
        int         fire_count   = 0;
        logic       fire_seen    = 1'b0;
        int         bit_index;
        real        release_at_ns;

        raw_mv = raw;

        // assert reset
        if (assert_rising) @(posedge clk); else @(negedge clk);
        #(assert_ns);
        reset_asserted_ps = longint'($realtime * 1000.0);
        rst_n = 1'b0;
        #(PROBE);
        check_reset_state();
        repeat (hold) begin
            @(posedge clk); #(PROBE); check_reset_state();
            @(negedge clk); #(PROBE); check_reset_state();
        end

        // release
        @(posedge clk);
        #(RELEASE_NS[phase]);
        done_rise_ns  = -1.0;
        release_at_ns = $realtime;
        rst_n = 1'b1;
        #(PROBE);
        check_interval(0, 1'b1, reference);

        // walk the search
        for (int n = 1; n <= last; n++) begin
            @(posedge clk); #(PROBE);
            check_interval(n, 1'b0, reference);
            if (fire && !fire_seen) fire_count++;
            fire_seen = fire;
            #(HALF - 2.0 * PROBE);
            check_interval(n, 1'b0, reference);

            @(negedge clk); #(PROBE);
            if (n >= 4 && n <= DONE_PERIOD && n % 2 == 0) begin
                bit_index = 5 - (n - 4) / 2;
                if (offset_mv(reference, 1'b0) + latch_mv / gain > 0.0)
                    reference[bit_index] = 1'b0;
                if (bit_index > 0)
                    reference[bit_index - 1] = 1'b1;
            end
            check_interval(n, 1'b1, reference);
            fire_seen = fire;
            if (done && done_edge == 0) begin
                done_edge    = n;
                code_at_done = trim;
            end
            if (done_edge != 0)
                check(trim === code_at_done, $sformatf("trim moved after done, %b to %b", code_at_done, trim));
            #(HALF - 2.0 * PROBE);
            check_interval(n, 1'b1, reference);
        end

        if (last < LAST) return;

        // final judgement
        check(trim === expected_code(),
              $sformatf("final trim %b, expected %b", trim, expected_code()));
        check(done_edge == DONE_PERIOD,
              $sformatf("done rose on falling edge %0d, expected %0d", done_edge, DONE_PERIOD));
        record_done(phase, release_at_ns);
        check(fire_count == 6, $sformatf("%0d fire pulses, expected 6", fire_count));
    endtask

    // ==========================================================================
    // Cases
    // ==========================================================================

    // Per step set and latch offset: four raw offsets beyond the ends of the
    // range, then either side of every code boundary.
    localparam int KINDS = 4 + 2 * 64;

    function automatic real case_raw_mv(input int kind);
        case (kind)
            0: return boundary_mv(63) - 50.0;
            1: return boundary_mv(63) - 2.0;
            2: return boundary_mv(0) + 2.0;
            3: return boundary_mv(0) + 50.0;
            default: return boundary_mv((kind - 4) / 2) + ((kind % 2 == 0) ? -EPSILON_MV : EPSILON_MV);
        endcase
    endfunction

    function automatic string case_label(input int set, input int kind);
        string where;
        case (kind)
            0: where = "far below the range";
            1: where = "below the range";
            2: where = "above the range";
            3: where = "far above the range";
            default: where = $sformatf("just %s the boundary of code %0d",
                                       (kind % 2 == 0) ? "below" : "above", (kind - 4) / 2);
        endcase
        return $sformatf("set %0d, latch %0.1f mV, %s", set, latch_mv, where);
    endfunction

    // Every seventh case first aborts a search at a varied edge, so the next
    // reset lands in the middle of a search.
    task automatic run_case(input real raw);
        int   index = case_index;
        logic abort = (index % 7 == 3);

        for (int pass = abort ? 0 : 1; pass < 2; pass++)
            if (pass == 0)
                calibrate(raw, index % 2 == 0, 19.0 + (index % 11) * 20.0, 1,
                          (index + 3) % PHASES, 1 + index % 17);
            else
                calibrate(raw, index % 3 == 0, 37.0 + (index % 5) * 41.0, 1 + index % 4,
                          index % PHASES, LAST);
        case_index++;
    endtask

    initial begin
        // Every flop starts at zero here, so a reset asserted at once would
        // never give run a falling edge. The SAR leaves reset first.
        repeat (3) @(posedge clk);

        for (int set = 0; set < SETS; set++) begin
            for (int k = 0; k < 6; k++) step_mv[k] = STEP_MV[set][k];
            cell_mv = CELL_MV[set];
            gain    = GAIN[set];

            // the expected code is the SAR's result only for a monotonic DAC
            for (int code = 0; code < 63; code++)
                check(code_sum_mv(code + 1) > code_sum_mv(code),
                      $sformatf("step set %0d is not monotonic at code %0d", set, code));

            for (int latch = 0; latch < LATCHES; latch++) begin
                latch_mv = LATCH_MV[latch];
                for (int kind = 0; kind < KINDS; kind++) begin
                    case_name = case_label(set, kind);
                    run_case(case_raw_mv(kind));
                end
            end
        end

        for (int phase = 0; phase < PHASES; phase++) begin
            check(phase_runs[phase] > 0, $sformatf("no full walk released %0.1f ns after a rising edge",
                                                   RELEASE_NS[phase]));
            $display("release %5.1f ns after a rising edge: done %6.3f to %6.3f periods after release, %0d runs",
                     RELEASE_NS[phase], phase_min[phase], phase_max[phase], phase_runs[phase]);
        end

        $display("%0d cases, %0d checks", case_index, checks);
        $display("done_cycles_min = %0.3f", done_min);
        $display("done_cycles_max = %0.3f", done_max);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
