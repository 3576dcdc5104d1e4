// ==============================================================================
// sar_reset.sv   Unknown SAR outputs under reset, Icarus
// ==============================================================================

`timescale 1ns/1ps

module sar_reset;

    localparam real HALF  = 250.0;      // 2 MHz
    localparam real PROBE = 1.0;        // sample point after each edge

    logic       clk;
    logic       rst_n;
    logic       comp;
    logic       cal;
    logic       load;
    logic       chop;
    logic [5:0] code_in;
    logic [5:0] trim, code, fine, fgate;
    logic       sel_in, sel_cm, close_fb, open_fb, fire, done, range, phase, fhalf;

    sar dut (.*);

    initial begin
        clk = 1'b0;
        forever #(HALF) clk = ~clk;
    end

    // ---- latch stand-in ------------------------------------------------------
    // comp is unknown until the first fire, as a latch's state at power-up.
    initial comp = 1'bx;

    always @(posedge fire)
        comp = trim > 6'd37 || fine > 6'd44;

    // ---- probes --------------------------------------------------------------
    localparam int WIDTH = 33;

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] ever_unknown = '0;
    int               probes = 0;

    assign outputs = {trim, sel_in, sel_cm, close_fb, open_fb, fire, done, code, range,
                      phase, fine, fgate, fhalf};

    task automatic probe();
        probes++;
        for (int k = 0; k < WIDTH; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                ever_unknown[k] = 1'b1;
    endtask

    // Probing starts after the first rising edge, because at time zero the
    // reset's own edge races the processes that wait for it.
    task automatic probe_edges(input int periods);
        repeat (periods) begin
            @(posedge clk); #(PROBE); probe();
            @(negedge clk); #(PROBE); probe();
        end
    endtask

    // ---- sequence ------------------------------------------------------------
    initial begin
        rst_n   = 1'b0;
        cal     = 1'b0;
        load    = 1'b0;
        chop    = 1'b0;
        code_in = 6'b010110;

        // power-up reset and a full search
        probe_edges(5);
        #(100.0);
        rst_n = 1'b1;
        #(PROBE); probe();
        probe_edges(20);

        // cal restart after done, then a load while done is high
        #(120.0);
        cal = 1'b1;
        probe_edges(2);
        #(80.0);
        cal = 1'b0;
        probe_edges(20);
        #(200.0);
        load = 1'b1;
        probe_edges(4);
        load = 1'b0;
        probe_edges(2);

        // chopped calibration, a load while chopping, then cal with chop low
        #(90.0);
        chop = 1'b1;
        #(40.0);
        cal = 1'b1;
        probe_edges(3);
        cal  = 1'b0;
        probe_edges(90);
        #(170.0);
        load = 1'b1;
        probe_edges(4);
        load = 1'b0;
        chop = 1'b0;
        probe_edges(3);
        #(20.0);
        cal = 1'b1;
        probe_edges(3);
        cal = 1'b0;
        probe_edges(18);

        // chopped calibration again, reset while chopping
        #(230.0);
        chop = 1'b1;
        cal  = 1'b1;
        probe_edges(3);
        cal = 1'b0;
        probe_edges(88);
        #(60.0);
        rst_n = 1'b0;
        #(PROBE); probe();
        probe_edges(2);
        #(100.0);
        rst_n = 1'b1;
        probe_edges(18);
        chop = 1'b0;

        // load at release, then cal with load still high
        #(60.0);
        rst_n   = 1'b0;
        load    = 1'b1;
        code_in = 6'b111111;
        #(PROBE); probe();
        probe_edges(2);
        #(170.0);
        rst_n = 1'b1;
        #(PROBE); probe();
        probe_edges(6);
        #(310.0);
        cal = 1'b1;
        probe_edges(20);
        cal  = 1'b0;
        load = 1'b0;
        probe_edges(2);

        // reset after done, then in the middle of a search
        #(60.0);
        rst_n = 1'b0;
        #(PROBE); probe();
        probe_edges(3);
        #(100.0);
        rst_n = 1'b1;
        probe_edges(9);
        #(30.0);
        rst_n = 1'b0;
        #(PROBE); probe();
        probe_edges(2);

        $display("%0d probes, unknown bits %b (trim[5:0] sel_in sel_cm close_fb open_fb fire done code[5:0] range phase fine[5:0] fgate[5:0] fhalf)",
                 probes, ever_unknown);
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
