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
    localparam real        CHOP_RELEASE_LIMIT = 14.5;  // done after release with chop high

    // Chopped calibration, counted in rising edges after the restart edge:
    // the coarse search decides on edges 4 to 14, the fine search integrates
    // from edge 15 to 68, and the coarse search again decides on edges 70 to
    // 80, whose falling edge raises done.
    localparam int         FINE_FIRST      = 15;
    localparam int         AGAIN_FIRST     = 69;
    localparam int         CHOP_DONE_EDGE  = 80;
    localparam int         CHOP_LAST       = 84;
    localparam real        CHOP_DONE_LIMIT = 84.0;     // periods from the cal edge
    localparam int         CHOP_FIRES      = 18;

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
    logic       chop    = 1'b0;
    logic [5:0] code_in = 6'b000000;
    logic [5:0] trim, code, fine, fgate;
    logic       sel_in, sel_cm, close_fb, open_fb, fire, done, range, phase, fhalf;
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

    // fine step sets in sixteenths of the set's coarse bit 0, bit 0 first
    localparam int  FINE_SETS                = 2;
    localparam real FINE_STEP [FINE_SETS][6] = '{
        '{1.00, 2.00, 4.00, 8.00, 16.00, 32.00},
        '{1.04, 1.96, 4.07, 7.91, 16.12, 31.77}
    };

    real step_mv [6];
    real fine_step_mv [6];
    real cell_mv, gain, latch_mv, raw_mv;
    real fine_cell_mv, fine_reset_mv;
    real error_mv = 0.0;

    // The fine DAC steers each bit's current to one side or the other, so a
    // gate adds or takes away half its step, and its half cell likewise.
    function automatic real fine_mv(input logic [5:0] gates, input logic half);
        real sum = half ? fine_cell_mv / 2.0 : -fine_cell_mv / 2.0;
        for (int k = 0; k < 6; k++)
            sum += gates[k] ? fine_step_mv[k] / 2.0 : -fine_step_mv[k] / 2.0;
        return sum;
    endfunction

    // Offset integrated in chopper phase p. The offset X, the coarse DAC and
    // the fine DAC inject before the second chopper and change sign with the
    // phase. E (error_mv) acts after it and does not. raw_mv is the phase 0
    // offset at code 0 with th low and the fine DAC at its reset state, and
    // X is raw_mv - E with the coarse and fine terms added. The cell sinks its
    // half unit from one side while th is low and from the other once th is
    // high, so it contributes minus or plus half its swing.
    function automatic real offset_at_mv(input logic p, input logic [5:0] code, input logic th_level,
                                         input logic [5:0] gates, input logic half);
        real chopped = raw_mv - error_mv + fine_mv(gates, half) - fine_reset_mv;
        for (int k = 0; k < 6; k++)
            if (code[k]) chopped += step_mv[k];
        chopped += th_level ? cell_mv / 2.0 : -cell_mv / 2.0;
        return (p ? -chopped : chopped) + error_mv;
    endfunction

    // phase 0 with the fine DAC at its reset state, as in every default search
    function automatic real offset_mv(input logic [5:0] code, input logic th_level);
        return offset_at_mv(1'b0, code, th_level, RESET_CODE, 1'b0);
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
    logic       phase_before   = 1'b0;
    logic       half_before    = 1'b0;
    logic [5:0] code_before    = RESET_CODE;
    logic [5:0] gates_before   = RESET_CODE;

    initial forever begin
        @(clk);
        #(PROBE);
        if (open_before)
            integral_mv_ns += gain * offset_at_mv(phase_before, code_before, th_before, gates_before, half_before)
                                   * ($realtime - last_probe);
        if (fire && !fire_before)
            comp = integral_mv_ns / PERIOD + latch_mv > 0.0;
        if (!open_fb)
            integral_mv_ns = 0.0;
        open_before  = open_fb;
        fire_before  = fire;
        th_before    = th;
        phase_before = phase;
        half_before  = fhalf;
        code_before  = trim;
        gates_before = fgate;
        last_probe   = $realtime;
    end

    // The default cases have no E, and their fine DAC stays at its reset
    // state, where it adds nothing to raw_mv.
    task automatic use_model(input int set, input int latch);
        for (int k = 0; k < 6; k++) step_mv[k] = STEP_MV[set][k];
        cell_mv  = CELL_MV[set];
        gain     = GAIN[set];
        latch_mv = LATCH_MV[latch];
        error_mv = 0.0;
        use_fine(0);
    endtask

    task automatic use_fine(input int fine_set);
        for (int k = 0; k < 6; k++) fine_step_mv[k] = FINE_STEP[fine_set][k] * step_mv[0] / 16.0;
        fine_cell_mv  = step_mv[0] / 32.0;
        fine_reset_mv = fine_mv(RESET_CODE, 1'b0);
    endtask

    // high while the codes in use are the chopped calibration's of this part
    logic part_trimmed = 1'b0;

    // a part given by its chopped offset X at the reset codes and its E
    task automatic use_part(input real x_mv, input real e_mv);
        part_trimmed = 1'b0;
        error_mv     = e_mv;
        raw_mv   = x_mv + e_mv - step_mv[5] + cell_mv / 2.0;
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

    // chopper phase in integration period i of a fine trial: 0, 1, 1, 0
    function automatic logic fine_phase(input int i);
        return ((i + 1) / 2) % 2 == 1;
    endfunction

    function automatic int fine_periods(input int bit_index);
        return bit_index >= 3 ? 4 : 12;
    endfunction

    // rising edge after the restart edge that starts fine bit bit_index
    function automatic int fine_start(input int bit_index);
        return bit_index >= 3 ? FINE_FIRST + 5 * (5 - bit_index) : FINE_FIRST + 15 + 13 * (2 - bit_index);
    endfunction

    // The fine gates are fine XOR phase and the half cell done XOR phase, so
    // the sum over a fine trial's phases holds E and the fine term only.
    function automatic real fine_sum_mv(input logic [5:0] code, input logic [5:0] fine_code, input int periods);
        real  sum = 0.0;
        logic p;
        for (int i = 0; i < periods; i++) begin
            p    = fine_phase(i);
            sum += offset_at_mv(p, code, 1'b0, fine_code ^ {6{p}}, p);
        end
        return sum;
    endfunction

    // fine code that the fine search leaves after coarse code c1
    function automatic logic [5:0] expected_fine(input logic [5:0] c1);
        logic [5:0] fine_code = RESET_CODE;
        for (int k = 5; k >= 0; k--) begin
            if (gain * fine_sum_mv(c1, fine_code, fine_periods(k)) + latch_mv > 0.0)
                fine_code[k] = 1'b0;
            if (k > 0)
                fine_code[k - 1] = 1'b1;
        end
        return fine_code;
    endfunction

    // largest coarse code whose phase 0 offset with the final fine code in
    // place, latch term included, is not positive
    function automatic logic [5:0] expected_again(input logic [5:0] fine_code);
        logic [5:0] best = 6'd0;
        for (int code = 0; code < 64; code++)
            if (offset_at_mv(1'b0, 6'(code), 1'b0, fine_code, 1'b0) + latch_mv / gain <= 0.0)
                best = 6'(code);
        return best;
    endfunction

    // E at which fine code c's trial, latch term included, is zero
    function automatic real fine_boundary_mv(input int c);
        int low = 0;
        while (c[low] == 1'b0) low++;
        return -fine_mv(6'(c), 1'b0) - latch_mv / (gain * fine_periods(low));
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
        LOAD_IN_NORMAL, CAL_THROUGH_RESET, CAL_AFTER_LOAD,
        CHOP_SEQUENCE, CHOP_BOUNDARY, CHOP_AT_RELEASE, CHOP_RECAL, CHOP_FALL,
        CHOP_LOAD, CHOP_IN_SEARCH
    } mode_t;

    localparam int    MODES             = 15;
    localparam string MODE_NAME [MODES] = '{
        "search after reset",
        "cal restart after done",
        "cal edge during a search",
        "load edge during a search",
        "load at reset release",
        "load while done is high",
        "cal held through reset",
        "cal with load held high",
        "chopped calibration",
        "chopped, fine boundaries",
        "chop high at reset release",
        "cal while chopping",
        "chop falling while chopping",
        "load while chopping",
        "requests in a chopped search"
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
        @(trim or code or sel_in or sel_cm or close_fb or open_fb or fire or done or range
          or phase or fine or fgate or fhalf);
        change_ps = longint'($realtime * 1000.0);
        check(change_ps % 250000 == 0 || change_ps == reset_asserted_ps,
              $sformatf("output changed between clock edges (trim %b fire %b open_fb %b done %b range %b phase %b fine %b)",
                        trim, fire, open_fb, done, range, phase, fine));
    end

    // Each fine gate is fine[k] or done XOR phase. The gate cannot glitch only
    // if no time step moves both of its inputs, reset assertion aside.
    longint     moved_ps;
    longint     phase_moved_ps = -1;
    longint     done_moved_ps  = -1;
    longint     fine_moved_ps [6] = '{-1, -1, -1, -1, -1, -1};
    logic       phase_last     = 1'b0;
    logic       done_last      = 1'b0;
    logic [5:0] fine_last      = 6'b000000;
    int         gate_input_checks = 0;

    initial forever begin
        @(phase or done or fine);
        moved_ps = longint'($realtime * 1000.0);
        if (phase !== phase_last) phase_moved_ps = moved_ps;
        if (done !== done_last)   done_moved_ps  = moved_ps;
        for (int k = 0; k < 6; k++)
            if (fine[k] !== fine_last[k]) fine_moved_ps[k] = moved_ps;
        phase_last = phase;
        done_last  = done;
        fine_last  = fine;
        if (reset_asserted_ps >= 0 && moved_ps != reset_asserted_ps && phase_moved_ps == moved_ps) begin
            gate_input_checks++;
            check(done_moved_ps != moved_ps, "done and phase moved in one time step, fhalf may glitch");
            for (int k = 0; k < 6; k++)
                check(fine_moved_ps[k] != moved_ps,
                      $sformatf("fine[%0d] and phase moved in one time step, fgate[%0d] may glitch", k, k));
        end
    end

    // ==========================================================================
    // Requests on cal, load and chop
    // ==========================================================================

    // A request rises at an absolute time and falls after its hold, or stays
    // high for a negative hold. Each case waits for its requests to end.
    int pulses_pending = 0;

    typedef enum {CAL, LOAD, CHOP} request_t;

    task automatic drive(input request_t line, input logic level);
        case (line)
            CAL:     cal  = level;
            LOAD:    load = level;
            default: chop = level;
        endcase
    endtask

    task automatic pulse(input request_t line, input real rise_ns, input real hold_ns);
        pulses_pending++;
        fork begin
            automatic real wait_ns = rise_ns - $realtime;
            automatic real high_ns = hold_ns;
            #(wait_ns);
            drive(line, 1'b1);
            if (high_ns >= 0.0) begin
                #(high_ns);
                drive(line, 1'b0);
            end
            pulses_pending--;
        end join_none
    endtask

    // chop falls at an absolute time
    task automatic drop(input request_t line, input real fall_ns);
        pulses_pending++;
        fork begin
            automatic real wait_ns = fall_ns - $realtime;
            #(wait_ns);
            drive(line, 1'b0);
            pulses_pending--;
        end join_none
    endtask

    task automatic end_case();
        wait (pulses_pending == 0);
        cal  = 1'b0;
        load = 1'b0;
        chop = 1'b0;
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

    // phase expected in the period after a restart edge, which holds it
    logic held_phase = 1'b0;

    task automatic check_wiring();
        check(close_fb === !open_fb, "close_fb is not the inverse of open_fb");
        check(sel_in === done,       "sel_in does not equal done");
        check(sel_cm === !done,      "sel_cm is not the inverse of done");
        check(th === done,           "th does not follow done");

        check(fgate === (fine ^ {6{phase}}), $sformatf("fgate %b with fine %b and phase %b", fgate, fine, phase));
        check(fhalf === (done ^ phase),      $sformatf("fhalf %b with done %b and phase %b", fhalf, done, phase));
        check(!phase || done || held_phase || (open_fb && !fire),
              "phase high while the loop is closed or the latch fires");

        // the fine DAC, chopped by phase and driven through the gates, acts
        // as the fine code with the half cell on done in both phases
        check((phase ? -fine_mv(fgate, fhalf) : fine_mv(fgate, fhalf)) == fine_mv(fine, done),
              $sformatf("fine DAC term changes with phase %b (fgate %b, fhalf %b)", phase, fgate, fhalf));

        check(code === trim, $sformatf("code %b, trim %b", code, trim));
        readback_checks++;

        check(range === (done && at_end(trim)),
              $sformatf("range %b with done %b and trim %b", range, done, trim));
        range_checks++;
        if (range === 1'b1) range_high++;
    endtask

    task automatic check_reset_state();
        check(trim === RESET_CODE, $sformatf("trim %b in reset", trim));
        check(fine === RESET_CODE, $sformatf("fine %b in reset", fine));
        check(open_fb === 1'b0,    "loop open in reset");
        check(fire === 1'b0,       "fire high in reset");
        check(done === 1'b0,       "done high in reset");
        check(phase === 1'b0,      "phase high in reset");
        check_wiring();
    endtask

    task automatic check_full(input logic loop_open, input logic fire_high, input logic done_high,
                              input logic phase_high, input logic [5:0] reference,
                              input logic [5:0] fine_reference, input string where);
        check(open_fb === loop_open,     $sformatf("open_fb %b after %s", open_fb, where));
        check(fire === fire_high,        $sformatf("fire %b after %s", fire, where));
        check(done === done_high,        $sformatf("done %b after %s", done, where));
        check(phase === phase_high,      $sformatf("phase %b after %s", phase, where));
        check(trim === reference,        $sformatf("trim %b, reference %b, after %s", trim, reference, where));
        check(fine === fine_reference,   $sformatf("fine %b, reference %b, after %s", fine, fine_reference, where));
        check_wiring();
    endtask

    // default mode: phase low, except where a restart edge holds it, and the
    // fine code at its reset state
    task automatic check_state(input logic loop_open, input logic fire_high, input logic done_high,
                               input logic [5:0] reference, input string where);
        check_full(loop_open, fire_high, done_high, held_phase, reference, RESET_CODE, where);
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

    // high once a chopped calibration is done, until reset or a default one
    logic chop_mode = 1'b0;

    // Reset is asserted after the edge given by assert_rising, held, and
    // released at RELEASE_NS[phase] after a rising edge.
    task automatic release_body(input logic assert_rising, input real assert_ns, input int hold,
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
        chop_mode     = 1'b0;
        rst_n = 1'b1;
        #(PROBE);
        check_interval(0, 1'b1, RESET_CODE);
    endtask

    // Walks rising edges 1 to last of a search whose edge 0 has passed, with
    // the model's decisions, and ends just before rising edge last + 1.
    task automatic search_body(input int last, output logic [5:0] code_at_done,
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
    task automatic judge_search_body(input logic [5:0] code_at_done, input int done_edge, input int fire_count);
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
    task automatic normal_body(input int periods, input logic [5:0] start,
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

    // A restart edge while chopping holds the phase for one period, so that
    // phase does not move with done and fine.
    task automatic restart_body(input real cal_rise_ns, output real restart_ns);
        logic range_before = range;

        held_phase = phase;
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
        held_phase = 1'b0;
    endtask

    // the restart and the search after it, walked and judged
    task automatic walk_restart(input real cal_rise_ns);
        real        restart_ns;
        logic [5:0] code_at_done;
        int         done_edge, fire_count;

        enter_restart(cal_rise_ns, restart_ns);
        chop_mode = 1'b0;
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

    task automatic load_body(input int last, input logic [5:0] loaded, input real release_at_ns);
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
    // Chopped calibration
    // ==========================================================================

    localparam int         CODES              = 8;
    localparam logic [5:0] LOAD_CODES [CODES] = '{
        6'b000000, 6'b111111, 6'b100000, 6'b000001, 6'b111110, 6'b010101, 6'b101010, 6'b011111
    };

    // Expected loop, fire, done and phase in the interval after rising edge n
    // of a chopped calibration (fall 0) or after the falling edge that follows
    // it (fall 1). Edge 0 is the restart edge.
    task automatic chop_interval(input int n, input logic fall, output logic loop_open,
                                 output logic fire_high, output logic done_high, output logic phase_high);
        int bit_index, i;

        phase_high = 1'b0;
        if (n <= 2) begin
            {loop_open, fire_high, done_high} = 3'b000;                  // synchroniser
        end else if (n < FINE_FIRST || (n >= AGAIN_FIRST && n <= CHOP_DONE_EDGE)) begin
            if (n % 2 == 1)
                {loop_open, fire_high, done_high} = 3'b100;              // integrate
            else if (!fall)
                {loop_open, fire_high, done_high} = 3'b110;              // decide
            else if (n < CHOP_DONE_EDGE)
                {loop_open, fire_high, done_high} = 3'b000;              // settle
            else
                {loop_open, fire_high, done_high} = 3'b001;              // done
        end else if (n < AGAIN_FIRST) begin
            bit_index = 5;
            while (bit_index > 0 && n >= fine_start(bit_index - 1)) bit_index--;
            i = n - fine_start(bit_index);
            if (i < fine_periods(bit_index)) begin
                {loop_open, fire_high, done_high} = 3'b100;              // fine integration
                phase_high = fine_phase(i);
            end else if (!fall) begin
                {loop_open, fire_high, done_high} = 3'b110;              // decide
            end else begin
                {loop_open, fire_high, done_high} = 3'b000;              // settle
            end
        end else begin
            {loop_open, fire_high, done_high} = 3'b001;                  // chopping
            phase_high = (n - CHOP_DONE_EDGE) % 2 == 1;
        end
    endtask

    // decision on falling edge n: kind 0 none, 1 coarse, 2 fine
    task automatic chop_decision(input int n, output int kind, output int bit_index);
        kind      = 0;
        bit_index = 0;
        if (n >= 4 && n < FINE_FIRST && n % 2 == 0) begin
            kind      = 1;
            bit_index = 5 - (n - 4) / 2;
        end else if (n > AGAIN_FIRST && n <= CHOP_DONE_EDGE && n % 2 == 0) begin
            kind      = 1;
            bit_index = 5 - (n - AGAIN_FIRST - 1) / 2;
        end else begin
            for (int k = 0; k < 6; k++)
                if (n == fine_start(k) + fine_periods(k)) begin
                    kind      = 2;
                    bit_index = k;
                end
        end
    endtask

    // Walks rising edges 1 to last of a chopped calibration whose restart
    // edge has passed, with the model's decisions.
    task automatic chopped_body(input int last, output logic [5:0] code_at_done,
                                output logic [5:0] fine_at_done, output int done_edge, output int fire_count);
        logic [5:0] reference      = RESET_CODE;
        logic [5:0] fine_reference = RESET_CODE;
        logic       loop_open, fire_high, done_high, phase_high;
        logic       fire_seen      = 1'b0;
        int         kind, bit_index;
        string      where;

        code_at_done = RESET_CODE;
        fine_at_done = RESET_CODE;
        done_edge    = 0;
        fire_count   = 0;

        for (int n = 1; n <= last; n++) begin
            where = $sformatf("rising edge %0d of a chopped calibration", n);
            chop_interval(n, 1'b0, loop_open, fire_high, done_high, phase_high);
            @(posedge clk); #(PROBE);
            check_full(loop_open, fire_high, done_high, phase_high, reference, fine_reference, where);
            if (fire && !fire_seen) fire_count++;
            fire_seen = fire;
            #(HALF - 2.0 * PROBE);
            check_full(loop_open, fire_high, done_high, phase_high, reference, fine_reference, where);

            where = $sformatf("falling edge %0d of a chopped calibration", n);
            chop_decision(n, kind, bit_index);
            @(negedge clk); #(PROBE);
            if (kind == 1) begin
                if (offset_at_mv(1'b0, reference, 1'b0, fine_reference, 1'b0) + latch_mv / gain > 0.0)
                    reference[bit_index] = 1'b0;
                if (bit_index > 0)
                    reference[bit_index - 1] = 1'b1;
            end else if (kind == 2) begin
                if (gain * fine_sum_mv(reference, fine_reference, fine_periods(bit_index)) + latch_mv > 0.0)
                    fine_reference[bit_index] = 1'b0;
                if (bit_index > 0)
                    fine_reference[bit_index - 1] = 1'b1;
                else
                    reference = RESET_CODE;
            end
            chop_interval(n, 1'b1, loop_open, fire_high, done_high, phase_high);
            check_full(loop_open, fire_high, done_high, phase_high, reference, fine_reference, where);
            if (n == FINE_FIRST - 1)
                check(trim === expected_code(),
                      $sformatf("coarse code %b after the first search, expected %b", trim, expected_code()));
            fire_seen = fire;
            if (done && done_edge == 0) begin
                done_edge    = n;
                code_at_done = trim;
                fine_at_done = fine;
            end
            if (done_edge != 0)
                check(trim === code_at_done && fine === fine_at_done,
                      $sformatf("codes moved after done, %b %b to %b %b", code_at_done, fine_at_done, trim, fine));
            #(HALF - 2.0 * PROBE);
            check_full(loop_open, fire_high, done_high, phase_high, reference, fine_reference, where);
        end
        if (done_edge != 0) chop_mode = 1'b1;
    endtask

    real chop_done_min = 1.0e9;
    real chop_done_max = -1.0e9;
    int  chop_runs     = 0;

    // final codes, done edge, fire count, range and time to done of a chopped
    // calibration walked to done
    task automatic judge_chopped_body(input logic [5:0] code_at_done, input logic [5:0] fine_at_done,
                                      input int done_edge, input int fire_count,
                                      input real cal_rise_ns, input real restart_ns);
        logic [5:0] first    = expected_code();
        logic [5:0] fine_end = expected_fine(first);
        logic [5:0] again    = expected_again(fine_end);
        real        periods  = (done_rise_ns - cal_rise_ns) / PERIOD;

        check(fine === fine_end && fine_at_done === fine_end,
              $sformatf("final fine %b, expected %b", fine, fine_end));
        check(trim === again && code_at_done === again,
              $sformatf("final trim %b, expected %b", trim, again));
        check(done_edge == CHOP_DONE_EDGE,
              $sformatf("done rose on falling edge %0d of a chopped calibration, expected %0d",
                        done_edge, CHOP_DONE_EDGE));
        check(fire_count == CHOP_FIRES, $sformatf("%0d fire pulses, expected %0d", fire_count, CHOP_FIRES));
        check(range === at_end(again), $sformatf("range %b with final code %b", range, again));
        if (at_end(again)) range_end_cases++; else range_inner_cases++;

        check(done_rise_ns - restart_ns == (CHOP_DONE_EDGE + 0.5) * PERIOD,
              $sformatf("done %0.3f periods after the restart edge, expected %0.1f",
                        (done_rise_ns - restart_ns) / PERIOD, CHOP_DONE_EDGE + 0.5));
        check(done_rise_ns > cal_rise_ns && periods <= CHOP_DONE_LIMIT,
              $sformatf("done %0.3f periods after the cal edge, limit %0.1f", periods, CHOP_DONE_LIMIT));
        if (done_rise_ns <= cal_rise_ns) return;
        if (periods < chop_done_min) chop_done_min = periods;
        if (periods > chop_done_max) chop_done_max = periods;
        chop_runs++;
        part_trimmed = 1'b1;
    endtask

    int  gate_level_checks [2] = '{0, 0};
    int  average_checks        = 0;
    real worst_average_uv      = 0.0;

    // every fine gate and the half cell at its level in the given phase
    task automatic check_gate_levels(input logic phase_high, input logic [5:0] fine_reference,
                                     input string where);
        for (int k = 0; k < 6; k++)
            check(fgate[k] === (fine_reference[k] ^ phase_high),
                  $sformatf("fgate[%0d] %b in phase %b with fine %b, %s", k, fgate[k], phase_high,
                            fine_reference, where));
        check(fhalf === !phase_high, $sformatf("fhalf %b in phase %b after done, %s", fhalf, phase_high, where));
        gate_level_checks[phase_high]++;
    endtask

    // The mean of the two phases' offsets is the fine residual with the half
    // cell high. Each fine bit was kept or cleared against its own latch term,
    // so the residual lies within one fine step below the larger term and the
    // smaller, shifted up by the half cell.
    task automatic check_average(input real average_mv);
        real small_mv = -latch_mv / (gain * fine_periods(0));
        real large_mv = -latch_mv / (gain * fine_periods(5));
        real step_max = 0.0;
        real low_mv, high_mv;

        for (int c = 0; c < 63; c++)
            if (fine_mv(6'(c + 1), 1'b0) - fine_mv(6'(c), 1'b0) > step_max)
                step_max = fine_mv(6'(c + 1), 1'b0) - fine_mv(6'(c), 1'b0);
        low_mv  = (small_mv < large_mv ? small_mv : large_mv) - step_max + fine_cell_mv;
        high_mv = (small_mv > large_mv ? small_mv : large_mv) + fine_cell_mv;

        average_checks++;
        check(average_mv > low_mv - 1.0e-9 && average_mv <= high_mv + 1.0e-9,
              $sformatf("chopped average %0.4f mV outside %0.4f to %0.4f mV", average_mv, low_mv, high_mv));
        if (1000.0 * (average_mv < 0.0 ? -average_mv : average_mv) > worst_average_uv)
            worst_average_uv = 1000.0 * (average_mv < 0.0 ? -average_mv : average_mv);
    endtask

    // Chopped operation for a number of periods from the next rising edge:
    // the codes hold, phase toggles on every rising edge, and the gates show
    // the fine code, inverted in phase 1, with the half cell on done XOR phase.
    task automatic chop_normal_body(input int periods, input logic [5:0] code_ref,
                                    input logic [5:0] fine_ref);
        logic  phase_high = phase;
        int    fire_start = fire_rises;
        int    open_start = open_rises;
        real   offset_mv_in [2];
        logic  seen [2]   = '{1'b0, 1'b0};
        string where;

        for (int m = 1; m <= periods; m++) begin
            phase_high = !phase_high;
            where = $sformatf("rising edge %0d of chopped operation", m);
            @(posedge clk); #(PROBE);
            check_full(1'b0, 1'b0, 1'b1, phase_high, code_ref, fine_ref, where);
            check_gate_levels(phase_high, fine_ref, where);
            offset_mv_in[phase_high] = offset_at_mv(phase, trim, th, fgate, fhalf);
            seen[phase_high] = 1'b1;
            #(HALF - 2.0 * PROBE);
            check_full(1'b0, 1'b0, 1'b1, phase_high, code_ref, fine_ref, where);

            where = $sformatf("falling edge %0d of chopped operation", m);
            @(negedge clk); #(PROBE);
            check_full(1'b0, 1'b0, 1'b1, phase_high, code_ref, fine_ref, where);
            check_gate_levels(phase_high, fine_ref, where);
            #(HALF - 2.0 * PROBE);
            check_full(1'b0, 1'b0, 1'b1, phase_high, code_ref, fine_ref, where);
        end
        check_quiet(fire_start, open_start, "in chopped operation");
        if (seen[0] && seen[1] && part_trimmed)
            check_average((offset_mv_in[0] + offset_mv_in[1]) / 2.0);
    endtask

    // ==========================================================================
    // Walk process
    // ==========================================================================

    // The simulator's compiler copies a task's body into every call, which
    // made this bench take minutes to build. The walks and judges therefore
    // run in one process of their own, each body written once, and the tasks
    // below pass the arguments and wait for the result.
    typedef enum int {
        SEARCH_WALK, NORMAL_WALK, CHOPPED_WALK, CHOP_NORMAL_WALK, RELEASE_WALK, RESTART_WALK,
        LOAD_WALK, SEARCH_JUDGE, CHOPPED_JUDGE
    } walk_t;

    int         walks_asked  = 0;
    int         walks_served = 0;
    walk_t      walk_kind    = SEARCH_WALK;
    int         walk_last, walk_change_at, walk_done_edge, walk_fire_count, walk_hold, walk_phase;
    logic       walk_rising;
    real        walk_from_ns, walk_also_ns, walk_result_ns;
    logic [5:0] walk_code, walk_fine, walk_after, walk_code_at_done, walk_fine_at_done;

    initial forever begin
        wait (walks_served != walks_asked);
        case (walk_kind)
            SEARCH_WALK:      search_body(walk_last, walk_code_at_done, walk_done_edge, walk_fire_count);
            NORMAL_WALK:      normal_body(walk_last, walk_code, walk_change_at, walk_after);
            CHOPPED_WALK:     chopped_body(walk_last, walk_code_at_done, walk_fine_at_done, walk_done_edge,
                                           walk_fire_count);
            CHOP_NORMAL_WALK: chop_normal_body(walk_last, walk_code, walk_fine);
            RELEASE_WALK:     release_body(walk_rising, walk_from_ns, walk_hold, walk_phase, walk_result_ns);
            RESTART_WALK:     restart_body(walk_from_ns, walk_result_ns);
            LOAD_WALK:        load_body(walk_last, walk_code, walk_from_ns);
            SEARCH_JUDGE:     judge_search_body(walk_code_at_done, walk_done_edge, walk_fire_count);
            default:          judge_chopped_body(walk_code_at_done, walk_fine_at_done, walk_done_edge,
                                                 walk_fire_count, walk_from_ns, walk_also_ns);
        endcase
        walks_served = walks_asked;
    end

    task automatic run_walk(input walk_t kind);
        walk_kind = kind;
        walks_asked++;
        wait (walks_served == walks_asked);
    endtask

    task automatic walk_search(input int last, output logic [5:0] code_at_done,
                               output int done_edge, output int fire_count);
        walk_last = last;
        run_walk(SEARCH_WALK);
        code_at_done = walk_code_at_done;
        done_edge    = walk_done_edge;
        fire_count   = walk_fire_count;
    endtask

    task automatic walk_normal(input int periods, input logic [5:0] start,
                               input int change_at, input logic [5:0] after);
        walk_last      = periods;
        walk_code      = start;
        walk_change_at = change_at;
        walk_after     = after;
        run_walk(NORMAL_WALK);
    endtask

    task automatic walk_chopped(input int last, output logic [5:0] code_at_done,
                                output logic [5:0] fine_at_done, output int done_edge, output int fire_count);
        walk_last = last;
        run_walk(CHOPPED_WALK);
        code_at_done = walk_code_at_done;
        fine_at_done = walk_fine_at_done;
        done_edge    = walk_done_edge;
        fire_count   = walk_fire_count;
    endtask

    task automatic walk_chop_normal(input int periods, input logic [5:0] code_ref, input logic [5:0] fine_ref);
        walk_last = periods;
        walk_code = code_ref;
        walk_fine = fine_ref;
        run_walk(CHOP_NORMAL_WALK);
    endtask

    task automatic reset_release(input logic assert_rising, input real assert_ns, input int hold,
                                 input int phase, output real release_at_ns);
        walk_rising  = assert_rising;
        walk_from_ns = assert_ns;
        walk_hold    = hold;
        walk_phase   = phase;
        run_walk(RELEASE_WALK);
        release_at_ns = walk_result_ns;
    endtask

    task automatic enter_restart(input real cal_rise_ns, output real restart_ns);
        walk_from_ns = cal_rise_ns;
        run_walk(RESTART_WALK);
        restart_ns = walk_result_ns;
    endtask

    task automatic walk_load(input int last, input logic [5:0] loaded, input real release_at_ns);
        walk_last    = last;
        walk_code    = loaded;
        walk_from_ns = release_at_ns;
        run_walk(LOAD_WALK);
    endtask

    task automatic judge_search(input logic [5:0] code_at_done, input int done_edge, input int fire_count);
        walk_code_at_done = code_at_done;
        walk_done_edge    = done_edge;
        walk_fire_count   = fire_count;
        run_walk(SEARCH_JUDGE);
    endtask

    task automatic judge_chopped(input logic [5:0] code_at_done, input logic [5:0] fine_at_done,
                                 input int done_edge, input int fire_count,
                                 input real cal_rise_ns, input real restart_ns);
        walk_code_at_done = code_at_done;
        walk_fine_at_done = fine_at_done;
        walk_done_edge    = done_edge;
        walk_fire_count   = fire_count;
        walk_from_ns      = cal_rise_ns;
        walk_also_ns      = restart_ns;
        run_walk(CHOPPED_JUDGE);
    endtask

    // ==========================================================================
    // Chopped cases
    // ==========================================================================

    // normal mode of either kind, the codes held
    task automatic walk_held(input int periods);
        if (chop_mode) walk_chop_normal(periods, trim, fine);
        else           walk_normal(periods, trim, 0, trim);
    endtask

    // A cal edge at a phase of the period, wait periods after the next rising
    // edge, with chop raised lead_ns before it, or left as it is for a
    // negative lead_ns. chop falls drop_ns after the first rising edge that
    // follows the cal edge, or stays for a negative drop_ns. The walk stops
    // after the restart edge.
    task automatic start_chopped(input int phase, input int hold, input int wait_periods,
                                 input real lead_ns, input real drop_ns,
                                 output real cal_rise_ns, output real restart_ns);
        cal_rise_ns = rising_after($realtime) + wait_periods * PERIOD + RELEASE_NS[phase];
        if (lead_ns >= 0.0) pulse(CHOP, cal_rise_ns - lead_ns, -1.0);
        pulse(CAL, cal_rise_ns, HOLD_PERIODS[hold] * PERIOD);
        if (drop_ns >= 0.0) drop(CHOP, rising_after(cal_rise_ns) + drop_ns);
        walk_held(wait_periods + SYNC_EDGES);
        enter_restart(cal_rise_ns, restart_ns);
    endtask

    // a chopped calibration from a cal edge to done, walked and judged
    task automatic run_chopped(input int phase, input int hold, input real lead_ns, input real drop_ns);
        real        cal_rise_ns, restart_ns;
        logic [5:0] code_at_done, fine_at_done;
        int         done_edge, fire_count;

        start_chopped(phase, hold, 3, lead_ns, drop_ns, cal_rise_ns, restart_ns);
        walk_chopped(CHOP_LAST, code_at_done, fine_at_done, done_edge, fire_count);
        judge_chopped(code_at_done, fine_at_done, done_edge, fire_count, cal_rise_ns, restart_ns);
    endtask

    // done high by a search from reset (route 0) or a load at release
    task automatic reach_done(input int route, input int index);
        if (route == 0) begin
            search_from_reset(raw_mv, index);
        end else begin
            load_at_release_case(LOAD_CODES[index % CODES], index % PHASES, 1.3 * PERIOD);
            wait (pulses_pending == 0);
        end
    endtask

    // sizes of X and E as fractions of the coarse span's half and the fine span
    localparam int  SIZES          = 3;
    localparam real X_SIZE [SIZES] = '{0.07, 0.42, 0.86};
    localparam real E_SIZE [SIZES] = '{0.05, 0.38, 0.84};

    // rising edges of a chopped calibration after which a stray request rises
    localparam int STRAYS              = 24;
    localparam int STRAY_EDGE [STRAYS] = '{1, 2, 6, 13, 14, 15, 17, 19, 24, 29, 30, 42,
                                           43, 55, 56, 67, 68, 69, 73, 77, 78, 79, 80, 81};

    // E the fine span can null on either side, half of its steps' sum
    function automatic real fine_span_mv();
        real sum = 0.0;
        for (int k = 0; k < 6; k++) sum += fine_step_mv[k];
        return sum / 2.0;
    endfunction

    // chop lead times before the cal edge; the last leaves chop high from
    // before reset
    localparam int  LEADS           = 5;
    localparam real LEAD_NS [LEADS] = '{0.0, 0.3 * PERIOD, 1.3 * PERIOD, 2.7 * PERIOD, -1.0};

    // chop drop times after the first rising edge after the cal edge; the
    // last leaves chop high to the end of the case
    localparam int  DROPS           = 5;
    localparam real DROP_NS [DROPS] = '{10.0, 1.6 * PERIOD, 20.3 * PERIOD, 70.8 * PERIOD, -1.0};

    // a part with chopped offset x_mv and E e_mv calibrated in chopped mode,
    // after a search from reset or a load at release
    task automatic chopped_case(input real x_mv, input real e_mv, input int route);
        int index = case_index;

        use_part(x_mv, e_mv);
        if (LEAD_NS[index % LEADS] < 0.0) chop = 1'b1;
        reach_done(route, index);
        run_chopped(index % PHASES, index % HOLDS, LEAD_NS[index % LEADS], DROP_NS[(index / LEADS) % DROPS]);
        walk_chop_normal(6, trim, fine);
        end_case();
    endtask

    // chop high at reset release, held or raised during the search, or with
    // a load at release: the default calibration runs, and chop is ignored
    // until a cal edge
    task automatic chop_at_release_case(input real raw, input int phase, input int variant);
        logic [5:0] code_at_done;
        int         done_edge, fire_count;
        real        release_at_ns, periods;

        raw_mv = raw;
        if (variant == 2) begin
            chop = 1'b1;
            load_at_release_case(LOAD_CODES[phase % CODES], phase, 1.3 * PERIOD);
            wait (pulses_pending == 0);
        end else begin
            if (variant == 0) chop = 1'b1;
            reset_release(phase % 2 == 0, 31.0 + phase * 29.0, 1 + phase % 3, phase, release_at_ns);
            if (variant == 1) pulse(CHOP, release_at_ns + (1.5 + phase) * PERIOD, -1.0);
            walk_search(LAST, code_at_done, done_edge, fire_count);
            judge_search(code_at_done, done_edge, fire_count);
            record_done(phase, release_at_ns);
            periods = (done_rise_ns - release_at_ns) / PERIOD;
            check(done_rise_ns > release_at_ns && periods <= CHOP_RELEASE_LIMIT,
                  $sformatf("done %0.3f periods after release with chop high, limit %0.1f",
                            periods, CHOP_RELEASE_LIMIT));
        end
        walk_normal(6, trim, 0, trim);
        end_case();
    endtask

    // A default cal edge: chop low at the edge, done falls, the search runs
    // from 100000 with the fine code back at 100000 and phase low.
    task automatic default_recal(input int phase, input int hold);
        real cal_rise_ns = rising_after($realtime) + RELEASE_NS[phase];

        pulse(CAL, cal_rise_ns, HOLD_PERIODS[hold] * PERIOD);
        walk_held(SYNC_EDGES);
        walk_restart(cal_rise_ns);
        walk_normal(4, trim, 0, trim);
    endtask

    // A chopped calibration, then a cal edge while chopping, with chop high
    // for a new chopped calibration or low for a default one, on a new part
    // (the temperature case).
    task automatic chop_recal_case(input real x_mv, input real e_mv, input real second_x_mv,
                                   input real second_e_mv, input int phase, input logic again);
        int index = case_index;

        use_part(x_mv, e_mv);
        reach_done(index % 2, index);
        run_chopped(phase, index % HOLDS, LEAD_NS[index % 4], again ? -1.0 : DROP_NS[index % 3]);
        walk_chop_normal(3, trim, fine);
        wait (pulses_pending == 0);

        use_part(second_x_mv, second_e_mv);
        if (again) begin
            run_chopped((phase + 3) % PHASES, (index + 1) % HOLDS, -1.0, DROP_NS[(index + 1) % DROPS]);
            walk_chop_normal(4, trim, fine);
        end else begin
            default_recal((phase + 3) % PHASES, (index + 1) % HOLDS);
        end
        end_case();
    endtask

    // chop falls while chopping: chopping goes on until a cal edge, which
    // then runs the default calibration
    task automatic chop_fall_case(input real x_mv, input real e_mv, input int phase, input logic rise_again);
        int index = case_index;

        use_part(x_mv, e_mv);
        reach_done(index % 2, index);
        run_chopped(phase, index % HOLDS, LEAD_NS[index % 4], -1.0);
        wait (pulses_pending == 0);

        drop(CHOP, rising_after($realtime) + RELEASE_NS[(phase + 2) % PHASES]);
        walk_chop_normal(5, trim, fine);
        if (rise_again) begin
            pulse(CHOP, rising_after($realtime) + RELEASE_NS[(phase + 4) % PHASES], 2.2 * PERIOD);
            walk_chop_normal(5, trim, fine);
        end
        wait (pulses_pending == 0);
        default_recal((phase + 5) % PHASES, index % HOLDS);
        end_case();
    endtask

    int chop_loads_ignored = 0;

    // load edges while chopping are ignored, whatever code_in holds
    task automatic chop_load_case(input real x_mv, input real e_mv, input int phase,
                                  input logic [5:0] first, input logic [5:0] second);
        int         index = case_index;
        logic [5:0] code_now, fine_now;

        use_part(x_mv, e_mv);
        reach_done(index % 2, index);
        run_chopped(phase, index % HOLDS, LEAD_NS[index % 4], DROP_NS[index % DROPS]);
        code_now = trim;
        fine_now = fine;

        code_in = first;
        pulse(LOAD, rising_after($realtime) + RELEASE_NS[phase], HOLD_PERIODS[index % 3] * PERIOD);
        walk_chop_normal(SYNC_EDGES + 3, code_now, fine_now);
        wait (pulses_pending == 0);

        code_in = second;
        pulse(LOAD, rising_after($realtime) + RELEASE_NS[(phase + 4) % PHASES], HOLD_PERIODS[(index + 1) % 3] * PERIOD);
        walk_chop_normal(SYNC_EDGES + 3, code_now, fine_now);
        wait (pulses_pending == 0);
        chop_loads_ignored += 2;
        end_case();
    endtask

    int chop_cal_ignored   = 0;
    int chop_cal_accepted  = 0;
    int chop_load_ignored  = 0;

    // A cal or load edge raised after rising edge k of a chopped calibration,
    // with chop set to chop_level just before it. Only a cal edge whose
    // restart edge k + 3 comes after done starts a new calibration, chopped
    // if chop is high.
    task automatic chop_request_case(input real x_mv, input real e_mv, input int k, input logic by_cal,
                                     input logic chop_level, input int phase, input int hold);
        int         index = case_index;
        real        cal_rise_ns, restart_ns, stray_rise_ns, second_restart_ns;
        logic [5:0] code_at_done, fine_at_done;
        int         done_edge, fire_count, restart_edge;

        use_part(x_mv, e_mv);
        reach_done(index % 2, index);
        start_chopped((phase + 2) % PHASES, index % HOLDS, 3, LEAD_NS[index % 4], -1.0, cal_rise_ns, restart_ns);

        stray_rise_ns = restart_ns + k * PERIOD + RELEASE_NS[phase];
        if (!chop_level) drop(CHOP, stray_rise_ns - 7.0);
        restart_edge = k + SYNC_EDGES;
        if (by_cal) begin
            pulse(CAL, stray_rise_ns, HOLD_PERIODS[hold] * PERIOD);
        end else begin
            code_in = LOAD_CODES[index % CODES];
            pulse(LOAD, stray_rise_ns, HOLD_PERIODS[hold] * PERIOD);
        end

        if (by_cal && restart_edge > CHOP_DONE_EDGE) begin
            walk_chopped(restart_edge - 1, code_at_done, fine_at_done, done_edge, fire_count);
            judge_chopped(code_at_done, fine_at_done, done_edge, fire_count, cal_rise_ns, restart_ns);
            chop_cal_accepted++;
            enter_restart(stray_rise_ns, second_restart_ns);
            if (chop_level) begin
                walk_chopped(CHOP_LAST, code_at_done, fine_at_done, done_edge, fire_count);
                judge_chopped(code_at_done, fine_at_done, done_edge, fire_count, stray_rise_ns, second_restart_ns);
                walk_chop_normal(4, trim, fine);
            end else begin
                chop_mode = 1'b0;
                walk_search(LAST, code_at_done, done_edge, fire_count);
                judge_search(code_at_done, done_edge, fire_count);
                walk_normal(4, trim, 0, trim);
            end
        end else begin
            walk_chopped(CHOP_LAST, code_at_done, fine_at_done, done_edge, fire_count);
            judge_chopped(code_at_done, fine_at_done, done_edge, fire_count, cal_rise_ns, restart_ns);
            walk_chop_normal(4, trim, fine);
            if (by_cal) chop_cal_ignored++; else chop_load_ignored++;
        end
        end_case();
    endtask

    // ==========================================================================
    // Run
    // ==========================================================================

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

        // chopped calibrations: X and E of each sign, three sizes of each within
        // the spans, on every step set and latch offset
        for (int set = 0; set < SETS; set++)
            for (int latch = 0; latch < LATCHES; latch++) begin
                use_model(set, latch);
                use_fine((set + latch) % FINE_SETS);
                for (int code = 0; code < 63; code++)
                    check(fine_mv(6'(code + 1), 1'b0) > fine_mv(6'(code), 1'b0),
                          $sformatf("fine step set %0d is not monotonic at code %0d", (set + latch) % FINE_SETS, code));
                for (int signs = 0; signs < 4; signs++)
                    for (int size = 0; size < SIZES; size++) begin
                        automatic real x = X_SIZE[size] * code_sum_mv(63) / 2.0 * (signs[1] ? -1.0 : 1.0);
                        automatic real e = E_SIZE[(size + set + latch + signs) % SIZES] * fine_span_mv()
                                           * (signs[0] ? -1.0 : 1.0);
                        start_case(CHOP_SEQUENCE, $sformatf("set %0d, fine set %0d, latch %0.1f mV, X %0.3f mV, E %0.4f mV",
                                                            set, (set + latch) % FINE_SETS, latch_mv, x, e));
                        chopped_case(x, e, case_index % 2);
                    end
            end

        // E either side of every fine code boundary, on two models
        for (int model = 0; model < 2; model++) begin
            use_model(2 * model, 3 * model);
            use_fine(model);
            for (int c = 1; c < 64; c++)
                for (int side = 0; side < 2; side++) begin
                    automatic real x = code_sum_mv(63) / 2.0 * (((c * 37) % 19) - 9) / 12.0;
                    automatic real e = fine_boundary_mv(c) + (side != 0 ? EPSILON_MV : -EPSILON_MV);
                    start_case(CHOP_BOUNDARY, $sformatf("set %0d, latch %0.1f mV, E just %s the boundary of fine code %0d",
                                                        2 * model, latch_mv, side != 0 ? "above" : "below", c));
                    chopped_case(x, e, 1);
                end
        end

        // chop high at reset release
        for (int phase = 0; phase < PHASES; phase++)
            for (int variant = 0; variant < 3; variant++) begin
                use_model(phase % SETS, (phase + variant) % LATCHES);
                start_case(CHOP_AT_RELEASE, $sformatf("release %0.1f ns after a rising edge, %s", RELEASE_NS[phase],
                                                      variant == 0 ? "chop high through reset" :
                                                      variant == 1 ? "chop raised during the search" :
                                                                     "load at release"));
                chop_at_release_case(case_raw_mv(mix(phase * 3 + variant, 29, 5)), phase, variant);
            end

        // cal while chopping, chopped again or default, on a new part
        for (int set = 0; set < SETS; set++)
            for (int phase = 0; phase < PHASES; phase++) begin
                automatic int   index = set * PHASES + phase;
                automatic real  span  = code_sum_mv(63) / 2.0;
                automatic logic again = index % 2 == 0;
                use_model(set, index % LATCHES);
                use_fine(index % FINE_SETS);
                start_case(CHOP_RECAL, $sformatf("set %0d, cal %0.1f ns after a rising edge, %s",
                                                 set, RELEASE_NS[phase], again ? "chop high" : "chop low"));
                chop_recal_case(X_SIZE[index % SIZES] * span, -E_SIZE[(index + 1) % SIZES] * fine_span_mv(),
                                -X_SIZE[(index + 2) % SIZES] * span, E_SIZE[index % SIZES] * fine_span_mv(),
                                phase, again);
            end

        // chop falling while chopping, loads while chopping
        for (int index = 0; index < 2 * PHASES; index++) begin
            automatic real span = 0.0;
            use_model(index % SETS, (index + 1) % LATCHES);
            use_fine(index % FINE_SETS);
            span = code_sum_mv(63) / 2.0;
            start_case(CHOP_FALL, $sformatf("set %0d, chop falls %0.1f ns after a rising edge%s", index % SETS,
                                            RELEASE_NS[(index + 2) % PHASES], index % 2 != 0 ? ", then pulses" : ""));
            chop_fall_case((index % 2 != 0 ? -1.0 : 1.0) * X_SIZE[index % SIZES] * span,
                           (index % 4 < 2 ? -1.0 : 1.0) * E_SIZE[(index + 2) % SIZES] * fine_span_mv(),
                           index % PHASES, index % 2 != 0);

            start_case(CHOP_LOAD, $sformatf("set %0d, loads of %b and %b", index % SETS,
                                            LOAD_CODES[index % CODES], LOAD_CODES[(index + 5) % CODES]));
            chop_load_case((index % 4 < 2 ? -1.0 : 1.0) * X_SIZE[(index + 1) % SIZES] * span,
                           (index % 2 != 0 ? -1.0 : 1.0) * E_SIZE[index % SIZES] * fine_span_mv(),
                           index % PHASES, LOAD_CODES[index % CODES], LOAD_CODES[(index + 5) % CODES]);
        end

        // cal and load edges during a chopped calibration
        for (int stray = 0; stray < STRAYS; stray++)
            for (int by_cal = 0; by_cal < 2; by_cal++) begin
                automatic int   index = stray * 2 + by_cal;
                automatic logic level = (index / 2) % 2 == 0;
                use_model(index % SETS, index % LATCHES);
                use_fine(stray % FINE_SETS);
                start_case(CHOP_IN_SEARCH, $sformatf("%s edge after rising edge %0d, chop %s",
                                                     by_cal != 0 ? "cal" : "load", STRAY_EDGE[stray],
                                                     level ? "high" : "low"));
                chop_request_case((index % 3 == 0 ? -1.0 : 1.0) * X_SIZE[index % SIZES] * code_sum_mv(63) / 2.0,
                                  (index % 5 < 2 ? -1.0 : 1.0) * E_SIZE[(index + 1) % SIZES] * fine_span_mv(),
                                  STRAY_EDGE[stray], by_cal[0], level, index % PHASES, index % HOLDS);
            end

        for (int phase = 0; phase < PHASES; phase++) begin
            check(phase_runs[phase] > 0, $sformatf("no full walk released %0.1f ns after a rising edge",
                                                   RELEASE_NS[phase]));
            $display("release %5.1f ns after a rising edge: done %6.3f to %6.3f periods after release, %0d runs",
                     RELEASE_NS[phase], phase_min[phase], phase_max[phase], phase_runs[phase]);
        end
        $display("load at release: done %6.3f to %6.3f periods after release", load_done_min, load_done_max);

        for (int m = 0; m < MODES; m++)
            $display("%-28s %5d cases, %8d checks", MODE_NAME[m], mode_cases[m], mode_checks[m]);
        $display("requests during a search: cal %0d ignored, %0d taken once done is high, load %0d ignored, %0d taken once done is high",
                 cal_ignored, cal_accepted, load_ignored, load_accepted);
        $display("code readback %0d checks, range %0d checks (%0d high)", readback_checks, range_checks, range_high);
        $display("range: final codes %0d at an end and %0d inside, %0d cal restarts from an end code",
                 range_end_cases, range_inner_cases, restarts_from_end);

        $display("chopped calibration: done %6.3f to %6.3f periods after the cal edge, %0d runs",
                 chop_done_min, chop_done_max, chop_runs);
        $display("requests in chopped calibrations: cal %0d ignored, %0d taken once done is high, load %0d ignored",
                 chop_cal_ignored, chop_cal_accepted, chop_load_ignored);
        $display("loads while chopping: %0d ignored", chop_loads_ignored);
        $display("gate levels after done: %0d checks in phase 0, %0d in phase 1", gate_level_checks[0],
                 gate_level_checks[1]);
        $display("phase moves checked against fine and done: %0d", gate_input_checks);
        $display("chopped average offset after done: %0d checks, worst %0.2f uV", average_checks, worst_average_uv);

        $display("%0d cases, %0d checks", case_index, checks);
        $display("done_cycles_min = %0.3f", done_min);
        $display("done_cycles_max = %0.3f", done_max);
        $display("chop_done_cycles_min = %0.3f", chop_done_min);
        $display("chop_done_cycles_max = %0.3f", chop_done_max);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
