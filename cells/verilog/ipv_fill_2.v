// ipv_fill_2: fill, two sites wide

`timescale 1ns/1ps
`celldefine
module ipv_fill_2 ();
endmodule
`endcelldefine
