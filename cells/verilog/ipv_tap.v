// ipv_tap: NWell and substrate ties

`timescale 1ns/1ps
`celldefine
module ipv_tap ();
endmodule
`endcelldefine
