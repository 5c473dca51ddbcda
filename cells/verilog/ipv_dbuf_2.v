// ipv_dbuf_2: CVSL differential buffer

`timescale 1ns/1ps
`celldefine
module ipv_dbuf_2 (A, AB, Q, QB);
    input A;
    input AB;
    output Q;
    output QB;

    buf (Q, A);
    buf (QB, AB);
endmodule
`endcelldefine
