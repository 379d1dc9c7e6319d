// ----------------------------------------------------------------------------
// hfill_2.v    fill cell, no logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`celldefine
module hfill_2 ();
endmodule
`endcelldefine
