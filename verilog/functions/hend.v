// ----------------------------------------------------------------------------
// hend.v    row end cap, no logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`celldefine
module hend ();
endmodule
`endcelldefine
