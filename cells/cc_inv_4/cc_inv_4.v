// cc_inv_4: inverter.
`timescale 1ns/1ps
module cc_inv_4 (input A, output Y);
  assign Y = ~A;
endmodule
