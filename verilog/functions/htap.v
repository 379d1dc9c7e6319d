// ----------------------------------------------------------------------------
// htap.v    tap cell, no logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`celldefine
module htap ();
endmodule
`endcelldefine
