// ipv_test_inv: inverter of the Liberty writer's test case

`timescale 1ns/1ps
`celldefine
module ipv_test_inv (A, Y);
    input A;
    output Y;

    not (Y, A);
endmodule
`endcelldefine
