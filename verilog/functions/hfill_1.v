// ----------------------------------------------------------------------------
// hfill_1.v    fill cell, no logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`celldefine
module hfill_1 ();
endmodule
`endcelldefine
