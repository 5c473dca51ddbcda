// ipv_fill_1: fill, one site wide

`timescale 1ns/1ps
`celldefine
module ipv_fill_1 ();
endmodule
`endcelldefine
