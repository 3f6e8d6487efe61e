// cc_tap: well tap; no logic.
`timescale 1ns/1ps
module cc_tap ();
endmodule
