// ipv_inv_8: inverter

`timescale 1ns/1ps
`celldefine
module ipv_inv_8 (A, Y);
    input A;
    output Y;

    not (Y, A);
endmodule
`endcelldefine
