// cc_fill_4: fill; no logic.
`timescale 1ns/1ps
module cc_fill_4 ();
endmodule
