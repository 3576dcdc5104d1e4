// ==============================================================================
// sar_cosim.sv   d_cosim wrapper of the SAR, one vector each way
// ==============================================================================

// The ngspice shim for Verilator does not keep port order, so the SAR is
// seen through one input and one output vector. The first bit named on the ngspice instance is
// the most significant bit of each vector.
`timescale 1ns/1ps

module sar_cosim (
    input  logic [11:0] digital_in,
    output logic [26:0] digital_out
);

    logic       clk, rst_n, comp, cal, load, chop;
    logic [5:0] code_in;
    logic [5:0] trim, fine, fgate;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [5:0] code;
    /* verilator lint_on UNUSEDSIGNAL */
    logic       sel_in, sel_cm, close_fb, open_fb, fire, done, range, phase, fhalf;

    assign {clk, rst_n, comp, cal, load, chop, code_in} = digital_in;

    sar core (.*);

    // code is trim, so it stays out: the shim sets and reads each vector with
    // 32-bit shifts, and a wider vector loses its top bits
    assign digital_out = {trim, sel_in, sel_cm, close_fb, open_fb, fire, done, range,
                          phase, fine, fgate, fhalf};

endmodule
