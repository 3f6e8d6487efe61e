// cc_fa_mirror_1: full adder (28T mirror).
`timescale 1ns/1ps
module cc_fa_mirror_1 (input A, input B, input CI, output CO, output S);
  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (CI & (A | B));
endmodule
