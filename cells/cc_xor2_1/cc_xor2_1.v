// cc_xor2_1: two-input exclusive OR.
`timescale 1ns/1ps
module cc_xor2_1 (input A, input B, output Y);
  assign Y = A ^ B;
endmodule
