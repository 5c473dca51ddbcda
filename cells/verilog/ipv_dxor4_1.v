// ipv_dxor4_1: clocked CVSL 4-way XOR

`timescale 1ns/1ps
`celldefine
module ipv_dxor4_1 (A, AB, B, BB, C, CB, D, DB, PC, Q, QB);
    input A;
    input AB;
    input B;
    input BB;
    input C;
    input CB;
    input D;
    input DB;
    input PC;
    output Q;
    output QB;

    reg disturbed;
    wire legal;
    wire parity;

    // Data that moves while PC is high discharges the second node too, and
    // nothing recharges it before PC falls, so both outputs are unknown until then.
    initial disturbed = 1'b0;
    always @(A or AB or B or BB or C or CB or D or DB)
        if (PC !== 1'b0)
            disturbed = 1'b1;
    always @(negedge PC)
        disturbed = 1'b0;

    // Outputs low while PC is low; one of them high in evaluation
    assign legal = (A ^ AB) & (B ^ BB) & (C ^ CB) & (D ^ DB);
    assign parity = A ^ B ^ C ^ D;
    assign Q = (PC === 1'b0) ? 1'b0 : (disturbed || legal !== 1'b1) ? 1'bx : PC & parity;
    assign QB = (PC === 1'b0) ? 1'b0 : (disturbed || legal !== 1'b1) ? 1'bx : PC & ~parity;
endmodule
`endcelldefine
