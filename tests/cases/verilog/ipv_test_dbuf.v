// ipv_test_dbuf: differential buffer of the Liberty writer's test case

`timescale 1ns/1ps
`celldefine
module ipv_test_dbuf (A, AB, Q, QB);
    input A;
    input AB;
    output Q;
    output QB;

    buf (Q, A);
    buf (QB, AB);
endmodule
`endcelldefine
