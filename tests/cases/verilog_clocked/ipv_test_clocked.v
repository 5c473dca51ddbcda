// ipv_test_clocked: clocked cell of the specify generator's test case

`timescale 1ns/1ps
`celldefine
module ipv_test_clocked (A, AB, PC, Q, QB);
    input A;
    input AB;
    input PC;
    output Q;
    output QB;

    and (Q, PC, A);
    and (QB, PC, AB);
endmodule
`endcelldefine
