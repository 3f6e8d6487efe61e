// cc_tiehi: constant 1.
`timescale 1ns/1ps
module cc_tiehi (output H);
  assign H = 1'b1;
endmodule
