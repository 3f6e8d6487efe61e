// cc_fill_1: fill; no logic.
`timescale 1ns/1ps
module cc_fill_1 ();
endmodule
