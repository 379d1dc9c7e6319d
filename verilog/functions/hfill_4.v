// ----------------------------------------------------------------------------
// hfill_4.v    fill cell, no logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`celldefine
module hfill_4 ();
endmodule
`endcelldefine
