`timescale 1ns/1ps
// Port and bit mapping probe for d_cosim (tests/test_rtl.py): a scalar input before a vector
// input, a scalar output before a vector output.  y = a + 1 and z = ~b: with a = 4'b0010 the
// answer 4'b0011 differs from what a reversed input order (0100 -> 0101) or a reversed output
// order (1100) would give.
module cosim_map (
    input  logic       b,
    input  logic [3:0] a,
    output logic       z,
    output logic [3:0] y
);
    assign z = ~b;
    assign y = a + 4'd1;
endmodule
