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
    localparam int         LOAD_EDGE   = 3;            // falling edge that takes a code loaded at release
    localparam int         LOAD_LIMIT  = 4;
    localparam int         SYNC_EDGES  = 3;            // rising edges from a request to its action
    localparam logic [5:0] RESET_CODE  = 6'b100000;

    // Reset is released at these points of the period after a rising edge,
    // never on a rising edge itself. Zero-delay RTL has no metastability, so no
    // synchroniser slip is allowed here. The slip belongs to silicon, where the
    // sixteen-period limit takes it. cal and load are raised at the same points.
    localparam int  PHASES              = 7;
    localparam real RELEASE_NS [PHASES] = '{1.0, 63.0, 125.0, 250.0, 251.0, 377.0, 499.0};

    // Hold times of a cal or load request, in periods from its rising edge.
    // From none of the phases above does a request fall on a rising edge,
    // where the bench would race the synchroniser.
    localparam int  HOLDS               = 5;
    localparam real HOLD_PERIODS [HOLDS] = '{1.01, 1.55, 3.0, 7.25, 40.0};

    localparam real EPSILON_MV          = 1.0e-4;      // either side of a code boundary

    // ==========================================================================
    // DUT and wiring
    // ==========================================================================

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b1;
    logic       comp    = 1'b0;
    logic       cal     = 1'b0;
    logic       load    = 1'b0;
    logic [5:0] code_in = 6'b000000;
    logic [5:0] trim, code;
    logic       sel_in, sel_cm, close_fb, open_fb, fire, done, range;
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

    task automatic use_model(input int set, input int latch);
        for (int k = 0; k < 6; k++) step_mv[k] = STEP_MV[set][k];
        cell_mv  = CELL_MV[set];
        gain     = GAIN[set];
        latch_mv = LATCH_MV[latch];
    endtask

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

    function automatic logic at_end(input logic [5:0] value);
        return value == 6'b000000 || value == 6'b111111;
    endfunction

    // first rising edge after a time that is not itself an edge
    function automatic real rising_after(input real time_ns);
        return HALF + PERIOD * $ceil((time_ns - HALF) / PERIOD);
    endfunction

    // ==========================================================================
    // Failure count
    // ==========================================================================

    typedef enum int {
        SEARCH, CAL_RESTART, CAL_IN_SEARCH, LOAD_IN_SEARCH, LOAD_AT_RELEASE,
        LOAD_IN_NORMAL, CAL_THROUGH_RESET, CAL_AFTER_LOAD
    } mode_t;

    localparam int    MODES             = 8;
    localparam string MODE_NAME [MODES] = '{
        "search after reset",
        "cal restart after done",
        "cal edge during a search",
        "load edge during a search",
        "load at reset release",
        "load while done is high",
        "cal held through reset",
        "cal with load held high"
    };

    int    failures   = 0;
    int    checks     = 0;
    int    case_index = 0;
    string case_name;
    mode_t mode       = SEARCH;
    int    mode_cases  [MODES];
    int    mode_checks [MODES];

    task automatic check(input logic pass, input string what);
        checks++;
        mode_checks[mode]++;
        if (!pass) begin
            failures++;
            if (failures <= 40)
                $display("FAIL at %0.1f ns, case %0d (%s, %s): %s",
                         $realtime, case_index, MODE_NAME[mode], case_name, what);
        end
    endtask

    task automatic start_case(input mode_t case_mode, input string name);
        mode      = case_mode;
        case_name = name;
        mode_cases[case_mode]++;
    endtask

    // Outputs change on clock edges only, or when reset is asserted. At a cal
    // restart done and range fall through the cleared reset synchroniser in
    // the time step of the rising edge, which this test counts as the edge.
    longint reset_asserted_ps = -1;
    longint change_ps;

    initial forever begin
        @(trim or code or sel_in or sel_cm or close_fb or open_fb or fire or done or range);
        change_ps = longint'($realtime * 1000.0);
        check(change_ps % 250000 == 0 || change_ps == reset_asserted_ps,
              $sformatf("output changed between clock edges (trim %b fire %b open_fb %b done %b range %b)",
                        trim, fire, open_fb, done, range));
    end

    // ==========================================================================
    // Requests on cal and load
    // ==========================================================================

    // A request rises at an absolute time and falls after its hold, or stays
    // high for a negative hold. Each case waits for its requests to end.
    int pulses_pending = 0;

    typedef enum {CAL, LOAD} request_t;

    task automatic pulse(input request_t line, input real rise_ns, input real hold_ns);
        pulses_pending++;
        fork begin
            automatic real wait_ns = rise_ns - $realtime;
            automatic real high_ns = hold_ns;
            #(wait_ns);
            if (line == CAL) cal = 1'b1; else load = 1'b1;
            if (high_ns >= 0.0) begin
                #(high_ns);
                if (line == CAL) cal = 1'b0; else load = 1'b0;
            end
            pulses_pending--;
        end join_none
    endtask

    task automatic end_case();
        wait (pulses_pending == 0);
        cal  = 1'b0;
        load = 1'b0;
        case_index++;
    endtask

    // ==========================================================================
    // Done after release
    // ==========================================================================

    // periods from release to done, by release phase
    real done_rise_ns = -1.0;
    real done_fall_ns = -1.0;
    real done_min     = 1.0e9;
    real done_max     = -1.0e9;
    real phase_min    [PHASES];
    real phase_max    [PHASES];
    int  phase_runs   [PHASES];

    always @(posedge done) done_rise_ns = $realtime;
    always @(negedge done) done_fall_ns = $realtime;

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

    // rises of fire and open_fb, so that no pulse between probes is missed
    int fire_rises = 0;
    int open_rises = 0;

    always @(posedge fire)    fire_rises++;
    always @(posedge open_fb) open_rises++;

    task automatic check_quiet(input int fire_start, input int open_start, input string where);
        check(fire_rises == fire_start, $sformatf("%0d fire pulses %s", fire_rises - fire_start, where));
        check(open_rises == open_start, $sformatf("loop opened %0d times %s", open_rises - open_start, where));
    endtask

    int readback_checks = 0;
    int range_checks    = 0;
    int range_high      = 0;

    task automatic check_wiring();
        check(close_fb === !open_fb, "close_fb is not the inverse of open_fb");
        check(sel_in === done,       "sel_in does not equal done");
        check(sel_cm === !done,      "sel_cm is not the inverse of done");
        check(th === done,           "th does not follow done");

        check(code === trim, $sformatf("code %b, trim %b", code, trim));
        readback_checks++;

        check(range === (done && at_end(trim)),
              $sformatf("range %b with done %b and trim %b", range, done, trim));
        range_checks++;
        if (range === 1'b1) range_high++;
    endtask

    task automatic check_reset_state();
        check(trim === RESET_CODE, $sformatf("trim %b in reset", trim));
        check(open_fb === 1'b0,    "loop open in reset");
        check(fire === 1'b0,       "fire high in reset");
        check(done === 1'b0,       "done high in reset");
        check_wiring();
    endtask

    task automatic check_state(input logic loop_open, input logic fire_high, input logic done_high,
                               input logic [5:0] reference, input string where);
        check(open_fb === loop_open, $sformatf("open_fb %b after %s", open_fb, where));
        check(fire === fire_high,    $sformatf("fire %b after %s", fire, where));
        check(done === done_high,    $sformatf("done %b after %s", done, where));
        check(trim === reference,    $sformatf("trim %b, reference %b, after %s", trim, reference, where));
        check_wiring();
    endtask

    // Expected loop, fire and done in the interval after rising edge n (fall 0)
    // or after the falling edge that follows it (fall 1). Edge 1 is the first
    // rising edge after release, or after the rising edge of a cal restart.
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

        check_state(loop_open, fire_high, done_high, reference, where);
    endtask

    // ==========================================================================
    // Walks
    // ==========================================================================

    // Reset is asserted after the edge given by assert_rising, held, and
    // released at RELEASE_NS[phase] after a rising edge.
    task automatic reset_release(input logic assert_rising, input real assert_ns, input int hold,
                                 input int phase, output real release_at_ns);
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

        @(posedge clk);
        #(RELEASE_NS[phase]);
        done_rise_ns  = -1.0;
        release_at_ns = $realtime;
        rst_n = 1'b1;
        #(PROBE);
        check_interval(0, 1'b1, RESET_CODE);
    endtask

    // Walks rising edges 1 to last of a search whose edge 0 has passed, with
    // the model's decisions, and ends just before rising edge last + 1.
    task automatic walk_search(input int last, output logic [5:0] code_at_done,
                               output int done_edge, output int fire_count);
        logic [5:0] reference = RESET_CODE;
        logic       fire_seen = 1'b0;
        int         bit_index;

        code_at_done = RESET_CODE;
        done_edge    = 0;
        fire_count   = 0;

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
    endtask

    int range_end_cases   = 0;
    int range_inner_cases = 0;

    // final code, done edge, fire count and range of a search walked to done
    task automatic judge_search(input logic [5:0] code_at_done, input int done_edge, input int fire_count);
        logic [5:0] expected = expected_code();

        check(trim === expected && code_at_done === expected,
              $sformatf("final trim %b, expected %b", trim, expected));
        check(done_edge == DONE_PERIOD,
              $sformatf("done rose on falling edge %0d, expected %0d", done_edge, DONE_PERIOD));
        check(fire_count == 6, $sformatf("%0d fire pulses, expected 6", fire_count));
        check(range === at_end(expected), $sformatf("range %b with final code %b", range, expected));
        if (at_end(expected)) range_end_cases++; else range_inner_cases++;
    endtask

    // Normal mode for a number of periods, starting with the next rising edge.
    // The code changes from start to after on the falling edge of period
    // change_at.
    task automatic walk_normal(input int periods, input logic [5:0] start,
                               input int change_at, input logic [5:0] after);
        logic [5:0] reference  = start;
        int         fire_start = fire_rises;
        int         open_start = open_rises;
        string      where;

        for (int m = 1; m <= periods; m++) begin
            where = $sformatf("rising edge %0d of normal mode", m);
            @(posedge clk); #(PROBE);
            check_state(1'b0, 1'b0, 1'b1, reference, where);
            #(HALF - 2.0 * PROBE);
            check_state(1'b0, 1'b0, 1'b1, reference, where);

            where = $sformatf("falling edge %0d of normal mode", m);
            @(negedge clk); #(PROBE);
            if (m == change_at) reference = after;
            check_state(1'b0, 1'b0, 1'b1, reference, where);
            #(HALF - 2.0 * PROBE);
            check_state(1'b0, 1'b0, 1'b1, reference, where);
        end
        check_quiet(fire_start, open_start, "in normal mode");
    endtask

    // A cal request accepted in normal mode: done and range fall on the third
    // rising edge after the request, and the interval before edge 1 of the
    // new search is checked as after release.
    int restarts_from_end = 0;

    task automatic enter_restart(input real cal_rise_ns, output real restart_ns);
        logic range_before = range;

        @(posedge clk);
        restart_ns = $realtime;
        check(restart_ns == rising_after(cal_rise_ns) + (SYNC_EDGES - 1) * PERIOD,
              $sformatf("restart edge %0.1f ns after the cal edge", restart_ns - cal_rise_ns));
        #(PROBE);
        check(done_fall_ns == restart_ns,
              $sformatf("done fell at %0.1f ns, restart edge at %0.1f ns", done_fall_ns, restart_ns));
        check(range === 1'b0, "range high after the restart edge");
        if (range_before === 1'b1) restarts_from_end++;
        check_interval(0, 1'b0, RESET_CODE);
        #(HALF - 2.0 * PROBE);
        check_interval(0, 1'b0, RESET_CODE);
        @(negedge clk); #(PROBE);
        check_interval(0, 1'b1, RESET_CODE);
        #(HALF - 2.0 * PROBE);
        check_interval(0, 1'b1, RESET_CODE);
    endtask

    // the restart and the search after it, walked and judged
    task automatic walk_restart(input real cal_rise_ns);
        real        restart_ns;
        logic [5:0] code_at_done;
        int         done_edge, fire_count;

        enter_restart(cal_rise_ns, restart_ns);
        walk_search(LAST, code_at_done, done_edge, fire_count);
        judge_search(code_at_done, done_edge, fire_count);
        check(done_rise_ns - restart_ns == (DONE_PERIOD + 0.5) * PERIOD,
              $sformatf("done %0.3f periods after the restart edge, expected %0.1f",
                        (done_rise_ns - restart_ns) / PERIOD, DONE_PERIOD + 0.5));
    endtask

    // Load at release: the falling edge after rising edge LOAD_EDGE takes the
    // code, with done, and nothing else moves.
    real load_done_min = 1.0e9;
    real load_done_max = -1.0e9;

    task automatic walk_load(input int last, input logic [5:0] loaded, input real release_at_ns);
        logic [5:0] reference;
        logic       done_high;
        real        periods;
        int         fire_start = fire_rises;
        int         open_start = open_rises;
        string      where;

        for (int n = 1; n <= last; n++) begin
            where     = $sformatf("rising edge %0d after a load at release", n);
            done_high = n > LOAD_EDGE;
            reference = done_high ? loaded : RESET_CODE;
            @(posedge clk); #(PROBE);
            check_state(1'b0, 1'b0, done_high, reference, where);
            #(HALF - 2.0 * PROBE);
            check_state(1'b0, 1'b0, done_high, reference, where);

            // code_in moves after the load, and trim must not follow it
            if (n == LOAD_EDGE + 2) code_in = ~loaded;

            where     = $sformatf("falling edge %0d after a load at release", n);
            done_high = n >= LOAD_EDGE;
            reference = done_high ? loaded : RESET_CODE;
            @(negedge clk); #(PROBE);
            check_state(1'b0, 1'b0, done_high, reference, where);
            #(HALF - 2.0 * PROBE);
            check_state(1'b0, 1'b0, done_high, reference, where);
        end

        check_quiet(fire_start, open_start, "after a load at release");
        periods = (done_rise_ns - release_at_ns) / PERIOD;
        check(done_rise_ns > release_at_ns && periods <= LOAD_LIMIT,
              $sformatf("done %0.3f periods after release with load, limit %0d", periods, LOAD_LIMIT));
        if (periods < load_done_min) load_done_min = periods;
        if (periods > load_done_max) load_done_max = periods;
        if (at_end(loaded)) range_end_cases++; else range_inner_cases++;
    endtask

    // ==========================================================================
    // One calibration
    // ==========================================================================

    // The search after a reset, walked to edge last. Only a walk to LAST
    // judges the final code and the time to done.
    task automatic calibrate(input real raw, input logic assert_rising, input real assert_ns,
                             input int hold, input int phase, input int last);
        logic [5:0] code_at_done;
        int         done_edge, fire_count;
        real        release_at_ns;

        raw_mv = raw;
        reset_release(assert_rising, assert_ns, hold, phase, release_at_ns);
        walk_search(last, code_at_done, done_edge, fire_count);
        if (last < LAST) return;

        judge_search(code_at_done, done_edge, fire_count);
        record_done(phase, release_at_ns);
    endtask

    // ==========================================================================
    // Search cases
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
        end_case();
    endtask

    // a full search from reset with the case's own reset timing
    task automatic search_from_reset(input real raw, input int index);
        calibrate(raw, index % 2 == 1, 23.0 + (index % 7) * 31.0, 1 + index % 3,
                  (index + 2) % PHASES, LAST);
    endtask

    // ==========================================================================
    // Mode cases
    // ==========================================================================

    // Temperature case: a search, a new raw offset, then cal raised at a phase
    // of the period with a hold time, and a second search from mid-scale.
    task automatic cal_restart_case(input real first_raw, input real second_raw,
                                    input int phase, input int hold);
        real        cal_rise_ns;
        logic [5:0] first_code;

        search_from_reset(first_raw, case_index);
        first_code = trim;

        raw_mv      = second_raw;
        cal_rise_ns = rising_after($realtime) + RELEASE_NS[phase];
        pulse(CAL, cal_rise_ns, HOLD_PERIODS[hold] * PERIOD);
        walk_normal(SYNC_EDGES, first_code, 0, first_code);
        walk_restart(cal_rise_ns);
        end_case();
    endtask

    int cal_ignored   = 0;
    int cal_accepted  = 0;
    int load_ignored  = 0;
    int load_accepted = 0;

    // A cal edge raised after rising edge k of a search, from reset or from a
    // cal restart. Its synchronised edge reaches the restart term on rising
    // edge k + 3, and only a done high there starts a new search.
    task automatic cal_in_search_case(input real raw, input int k, input int phase,
                                      input int hold, input logic by_cal);
        real        edge_one_ns, stray_rise_ns, cal_rise_ns;
        real        release_at_ns, restart_ns;
        logic [5:0] code_at_done;
        int         done_edge, fire_count, restart_edge;

        raw_mv = raw;
        if (by_cal) begin
            search_from_reset(raw, case_index);
            cal_rise_ns = rising_after($realtime) + RELEASE_NS[(phase + 3) % PHASES];
            pulse(CAL, cal_rise_ns, HOLD_PERIODS[1] * PERIOD);
            walk_normal(SYNC_EDGES, trim, 0, trim);
            enter_restart(cal_rise_ns, restart_ns);
            wait (pulses_pending == 0);
        end else begin
            reset_release(case_index % 2 == 0, 41.0 + (case_index % 5) * 37.0, 1, phase,
                          release_at_ns);
        end

        edge_one_ns   = rising_after($realtime);
        stray_rise_ns = edge_one_ns + (k - 1) * PERIOD + RELEASE_NS[phase];
        restart_edge  = k + SYNC_EDGES;
        pulse(CAL, stray_rise_ns, HOLD_PERIODS[hold] * PERIOD);

        if (restart_edge <= DONE_PERIOD) begin
            cal_ignored++;
            walk_search(LAST, code_at_done, done_edge, fire_count);
            judge_search(code_at_done, done_edge, fire_count);
        end else begin
            walk_search(restart_edge - 1, code_at_done, done_edge, fire_count);
            judge_search(code_at_done, done_edge, fire_count);
            cal_accepted++;
            walk_restart(stray_rise_ns);
        end
        end_case();
    endtask

    // A load edge raised after rising edge k of a search. Its synchronised
    // edge is seen on the falling edge after rising edge k + 2, and is taken
    // only if done is already high there.
    task automatic load_in_search_case(input real raw, input int k, input int phase,
                                       input int hold, input logic [5:0] value);
        real        edge_one_ns, release_at_ns;
        logic [5:0] code_at_done;
        int         done_edge, fire_count, take_edge;

        raw_mv  = raw;
        code_in = value;
        reset_release(case_index % 2 == 1, 17.0 + (case_index % 6) * 43.0, 1 + case_index % 2,
                      (phase + 1) % PHASES, release_at_ns);

        edge_one_ns = rising_after($realtime);
        take_edge   = k + SYNC_EDGES - 1;
        pulse(LOAD, edge_one_ns + (k - 1) * PERIOD + RELEASE_NS[phase], HOLD_PERIODS[hold] * PERIOD);

        walk_search(DONE_PERIOD, code_at_done, done_edge, fire_count);
        judge_search(code_at_done, done_edge, fire_count);
        if (take_edge <= DONE_PERIOD) begin
            load_ignored++;
            walk_normal(LAST - DONE_PERIOD, code_at_done, 0, code_at_done);
        end else begin
            load_accepted++;
            walk_normal(LAST - DONE_PERIOD, code_at_done, take_edge - DONE_PERIOD, value);
        end
        end_case();
    endtask

    // load held high through reset, dropped after drop_ns from release, or
    // never for a negative drop_ns
    task automatic load_at_release_case(input logic [5:0] value, input int phase, input real drop_ns);
        real release_at_ns;

        code_in = value;
        load    = 1'b1;
        reset_release(case_index % 2 == 0, 29.0 + (case_index % 8) * 27.0, 1 + case_index % 3,
                      phase, release_at_ns);
        if (drop_ns >= 0.0) begin
            pulses_pending++;
            fork begin
                automatic real high_ns = drop_ns - PROBE;
                #(high_ns);
                load = 1'b0;
                pulses_pending--;
            end join_none
        end
        walk_load(LOAD_EDGE + 8, value, release_at_ns);
    endtask

    // Two loads in normal mode after a search or a load at release. code_in
    // is set before each load edge, and the next falling edge after the
    // synchronised edge takes it.
    task automatic load_in_normal_case(input real raw, input logic [5:0] first, input logic [5:0] second,
                                       input int phase, input int hold, input logic after_load);
        logic [5:0] previous;
        real        load_rise_ns;

        if (after_load) begin
            load_at_release_case(~first, (phase + 2) % PHASES, 1.3 * PERIOD);
            wait (pulses_pending == 0);
        end else begin
            search_from_reset(raw, case_index);
        end
        previous = trim;

        code_in      = first;
        load_rise_ns = rising_after($realtime) + RELEASE_NS[phase];
        pulse(LOAD, load_rise_ns, HOLD_PERIODS[hold % 3] * PERIOD);
        walk_normal(SYNC_EDGES + 3, previous, SYNC_EDGES, first);
        wait (pulses_pending == 0);
        if (at_end(first)) range_end_cases++; else range_inner_cases++;

        code_in      = second;
        load_rise_ns = rising_after($realtime) + RELEASE_NS[(phase + 4) % PHASES];
        pulse(LOAD, load_rise_ns, HOLD_PERIODS[(hold + 1) % 3] * PERIOD);
        walk_normal(SYNC_EDGES + 3, first, SYNC_EDGES, second);
        wait (pulses_pending == 0);
        if (at_end(second)) range_end_cases++; else range_inner_cases++;
        end_case();
    endtask

    // cal high before reset and held through release: exactly one search,
    // then a fresh cal edge after cal falls is a restart again
    task automatic cal_through_reset_case(input real raw, input real second_raw, input int phase,
                                          input int held);
        real        cal_rise_ns;
        logic [5:0] first_code;

        cal = 1'b1;
        search_from_reset(raw, case_index + phase);
        first_code = trim;
        walk_normal(held, first_code, 0, first_code);
        cal = 1'b0;
        walk_normal(2, first_code, 0, first_code);

        raw_mv      = second_raw;
        cal_rise_ns = rising_after($realtime) + RELEASE_NS[phase];
        pulse(CAL, cal_rise_ns, HOLD_PERIODS[phase % HOLDS] * PERIOD);
        walk_normal(SYNC_EDGES, first_code, 0, first_code);
        walk_restart(cal_rise_ns);
        end_case();
    endtask

    // a load at release with load left high, then cal: a search runs, and the
    // load level is ignored when it ends
    task automatic cal_after_load_case(input logic [5:0] value, input real raw, input int phase,
                                       input int hold);
        real cal_rise_ns;

        load_at_release_case(value, phase, -1.0);
        raw_mv      = raw;
        cal_rise_ns = rising_after($realtime) + RELEASE_NS[(phase + 5) % PHASES];
        pulse(CAL, cal_rise_ns, HOLD_PERIODS[hold] * PERIOD);
        walk_normal(SYNC_EDGES, value, 0, value);
        walk_restart(cal_rise_ns);
        walk_normal(4, expected_code(), 0, expected_code());
        end_case();
    endtask

    // ==========================================================================
    // Run
    // ==========================================================================

    localparam int         CODES              = 8;
    localparam logic [5:0] LOAD_CODES [CODES] = '{
        6'b000000, 6'b111111, 6'b100000, 6'b000001, 6'b111110, 6'b010101, 6'b101010, 6'b011111
    };

    function automatic int mix(input int index, input int scale, input int offset);
        return (index * scale + offset) % KINDS;
    endfunction

    initial begin
        // Every flop starts at zero here, so a reset asserted at once would
        // never give run a falling edge. The SAR leaves reset first.
        repeat (3) @(posedge clk);

        // searches after reset, cal and load low
        for (int set = 0; set < SETS; set++) begin
            use_model(set, 0);

            // the expected code is the SAR's result only for a monotonic DAC
            for (int code = 0; code < 63; code++)
                check(code_sum_mv(code + 1) > code_sum_mv(code),
                      $sformatf("step set %0d is not monotonic at code %0d", set, code));

            for (int latch = 0; latch < LATCHES; latch++) begin
                use_model(set, latch);
                for (int kind = 0; kind < KINDS; kind++) begin
                    start_case(SEARCH, case_label(set, kind));
                    run_case(case_raw_mv(kind));
                end
            end
        end

        // cal restart, temperature case: the raw offset moves between searches,
        // now and then beyond the span
        for (int set = 0; set < SETS; set++)
            for (int latch = 0; latch < LATCHES; latch++) begin
                use_model(set, latch);
                for (int phase = 0; phase < PHASES; phase++) begin
                    automatic int index = (set * LATCHES + latch) * PHASES + phase;
                    automatic int first = mix(index, 29, 5);
                    automatic int second = (index % 5 == 0) ? index % 4 : mix(index, 53, 2);
                    if (second == first) second = (second + 1) % KINDS;
                    start_case(CAL_RESTART, $sformatf("%s, then %s, cal %0.1f ns after a rising edge, held %0.3f periods",
                                                      case_label(set, first), case_label(set, second),
                                                      RELEASE_NS[phase], HOLD_PERIODS[index % HOLDS]));
                    cal_restart_case(case_raw_mv(first), case_raw_mv(second), phase, index % HOLDS);
                end
            end

        // cal and load edges during a search
        for (int set = 0; set < SETS; set++)
            for (int k = 1; k <= DONE_PERIOD - 1; k++)
                for (int by_cal = 0; by_cal < 2; by_cal++) begin
                    automatic int index = (set * DONE_PERIOD + k) * 2 + by_cal;
                    automatic int kind  = mix(index, 37, 11);
                    use_model(set, index % LATCHES);
                    start_case(CAL_IN_SEARCH, $sformatf("%s, search from %s, cal after rising edge %0d",
                                                        case_label(set, kind), by_cal != 0 ? "cal" : "reset", k));
                    cal_in_search_case(case_raw_mv(kind), k, index % PHASES, index % HOLDS, by_cal[0]);
                end

        for (int set = 0; set < SETS; set++)
            for (int k = 1; k <= DONE_PERIOD - 1; k++) begin
                automatic int index = set * DONE_PERIOD + k;
                automatic int kind  = mix(index, 41, 7);
                use_model(set, (index + 2) % LATCHES);
                start_case(LOAD_IN_SEARCH, $sformatf("%s, load of %b after rising edge %0d",
                                                     case_label(set, kind), LOAD_CODES[index % CODES], k));
                load_in_search_case(case_raw_mv(kind), k, index % PHASES, index % HOLDS,
                                    LOAD_CODES[index % CODES]);
            end

        // loads at release, every code at every release phase
        for (int value = 0; value < CODES; value++)
            for (int phase = 0; phase < PHASES; phase++) begin
                automatic int index = value * PHASES + phase;
                real drop_ns;
                case (index % 4)
                    0: drop_ns = 0.5 * PERIOD;     // before the first rising edge
                    1: drop_ns = 1.3 * PERIOD;
                    2: drop_ns = 6.0 * PERIOD;
                    default: drop_ns = -1.0;
                endcase
                // load must still be high on the first rising edge
                if (drop_ns >= 0.0 && drop_ns < PERIOD - RELEASE_NS[phase] + PROBE)
                    drop_ns = PERIOD - RELEASE_NS[phase] + 10.0;
                start_case(LOAD_AT_RELEASE, $sformatf("code %b, release %0.1f ns after a rising edge",
                                                      LOAD_CODES[value], RELEASE_NS[phase]));
                load_at_release_case(LOAD_CODES[value], phase, drop_ns);
                end_case();
            end

        // loads while done is high
        for (int set = 0; set < SETS; set++)
            for (int phase = 0; phase < PHASES; phase++) begin
                automatic int index = set * PHASES + phase;
                automatic int kind  = mix(index, 31, 3);
                use_model(set, index % LATCHES);
                start_case(LOAD_IN_NORMAL, $sformatf("%s, loads of %b and %b, after %s",
                                                     case_label(set, kind), LOAD_CODES[index % CODES],
                                                     LOAD_CODES[(index + 3) % CODES],
                                                     index % 2 != 0 ? "a load at release" : "a search"));
                load_in_normal_case(case_raw_mv(kind), LOAD_CODES[index % CODES],
                                    LOAD_CODES[(index + 3) % CODES], phase, index % HOLDS, index[0]);
            end

        // cal high through reset, and cal with load held high after a load at release
        for (int set = 0; set < SETS; set++)
            for (int phase = 0; phase < PHASES; phase++) begin
                automatic int index = set * PHASES + phase;
                automatic int kind  = mix(index, 43, 13);
                use_model(set, (index + 1) % LATCHES);
                start_case(CAL_THROUGH_RESET, $sformatf("%s, cal held %0d periods after the search",
                                                        case_label(set, kind), 1 + index % 9));
                cal_through_reset_case(case_raw_mv(kind), case_raw_mv(mix(index, 47, 1)), phase,
                                       1 + index % 9);

                kind = mix(index, 59, 17);
                start_case(CAL_AFTER_LOAD, $sformatf("code %b loaded, then cal for %s",
                                                     LOAD_CODES[index % CODES], case_label(set, kind)));
                cal_after_load_case(LOAD_CODES[index % CODES], case_raw_mv(kind), phase, index % HOLDS);
            end

        for (int phase = 0; phase < PHASES; phase++) begin
            check(phase_runs[phase] > 0, $sformatf("no full walk released %0.1f ns after a rising edge",
                                                   RELEASE_NS[phase]));
            $display("release %5.1f ns after a rising edge: done %6.3f to %6.3f periods after release, %0d runs",
                     RELEASE_NS[phase], phase_min[phase], phase_max[phase], phase_runs[phase]);
        end
        $display("load at release: done %6.3f to %6.3f periods after release", load_done_min, load_done_max);

        for (int m = 0; m < MODES; m++)
            $display("%-26s %5d cases, %8d checks", MODE_NAME[m], mode_cases[m], mode_checks[m]);
        $display("requests during a search: cal %0d ignored, %0d taken once done is high, load %0d ignored, %0d taken once done is high",
                 cal_ignored, cal_accepted, load_ignored, load_accepted);
        $display("code readback %0d checks, range %0d checks (%0d high)", readback_checks, range_checks, range_high);
        $display("range: final codes %0d at an end and %0d inside, %0d cal restarts from an end code",
                 range_end_cases, range_inner_cases, restarts_from_end);

        $display("%0d cases, %0d checks", case_index, checks);
        $display("done_cycles_min = %0.3f", done_min);
        $display("done_cycles_max = %0.3f", done_max);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
