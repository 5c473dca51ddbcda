// Evaluation, precharge and a data swap during evaluation of ipv_dxor4_1

`timescale 1ns/1ps
module bench;
    reg A, B, C, D, PC;
    wire Q, QB;

    ipv_dxor4_1 dut (.A(A), .AB(~A), .B(B), .BB(~B), .C(C), .CB(~C), .D(D), .DB(~D), .PC(PC), .Q(Q), .QB(QB));

    task show(input [8*24-1:0] what);
        $display("%0s Q=%b QB=%b", what, Q, QB);
    endtask

    initial begin
        {A, B, C, D} = 4'b1000;
        PC = 0;
        #1 show("precharge");
        PC = 1;
        #1 show("evaluate odd");
        PC = 0;
        #1 {A, B, C, D} = 4'b1100;
        #1 show("precharge, data moved");
        PC = 1;
        #1 show("evaluate even");
        A = 0;
        #1 show("swap in evaluation");
        PC = 0;
        #1 show("precharge after swap");
        PC = 1;
        #1 show("evaluate after swap");
        $finish;
    end
endmodule
