// ipv_buf_16: buffer

`timescale 1ns/1ps
`celldefine
module ipv_buf_16 (A, X);
    input A;
    output X;

    buf (X, A);
endmodule
`endcelldefine
