// cc_inv_2: inverter.
`timescale 1ns/1ps
module cc_inv_2 (input A, output Y);
  assign Y = ~A;
endmodule
