// cc_fa_pt10r_1: full adder (10T with restoring stages, 16T).
`timescale 1ns/1ps
module cc_fa_pt10r_1 (input A, input B, input CI, output CO, output S);
  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (CI & (A | B));
endmodule
