// cc_inv_1: inverter.
`timescale 1ns/1ps
module cc_inv_1 (input A, output Y);
  assign Y = ~A;
endmodule
