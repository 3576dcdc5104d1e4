// ==============================================================================
// sar_cosim.sv   d_cosim wrapper of the SAR, one vector each way
// ==============================================================================

// The ngspice shim for Verilator does not keep port order, so the SAR is
// seen through one input and one output vector. The first bit named on the ngspice instance is
// the most significant bit of each vector.
`timescale 1ns/1ps

module sar_cosim (
    input  logic [10:0] digital_in,
    output logic [18:0] digital_out
);

    logic       clk, rst_n, comp, cal, load;
    logic [5:0] code_in;
    logic [5:0] trim, code;
    logic       sel_in, sel_cm, close_fb, open_fb, fire, done, range;

    assign {clk, rst_n, comp, cal, load, code_in} = digital_in;

    sar core (.*);

    assign digital_out = {trim, sel_in, sel_cm, close_fb, open_fb, fire, done, code, range};

endmodule
