// cc_maj3_1: three-input majority.
`timescale 1ns/1ps
module cc_maj3_1 (input A, input B, input C, output Y);
  assign Y = (A & B) | (B & C) | (A & C);
endmodule
