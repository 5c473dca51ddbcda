// One clocked XOR4 between ports

module one_xor (PC, A, AB, B, BB, C, CB, D, DB, Q, QB);
    input PC, A, AB, B, BB, C, CB, D, DB;
    output Q, QB;

    ipv_dxor4_1 u_xor (.A(A), .AB(AB), .B(B), .BB(BB), .C(C), .CB(CB), .D(D), .DB(DB),
                       .PC(PC), .Q(Q), .QB(QB));
endmodule
