// cc_xnor2_1: two-input exclusive NOR.
`timescale 1ns/1ps
module cc_xnor2_1 (input A, input B, output Y);
  assign Y = ~(A ^ B);
endmodule
