// cc_fa_pt10_1: full adder (10T pass-transistor XOR-XOR).
`timescale 1ns/1ps
module cc_fa_pt10_1 (input A, input B, input CI, output CO, output S);
  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (CI & (A | B));
endmodule
