// Ipvane parity block
//
// Structural netlist of the routed block. It holds every row cell of the
// library: eight differential input buffers, four clocked XOR4 over two
// groupings of the buffered pairs, four differential output buffers, four
// inverters on Q, a clock buffer that drives PC, and a single-ended path of
// two inverters and a buffer. The flow's clock tree synthesis builds the
// tree below the clock buffer, and the flow adds the taps and fill. The
// netlist holds no constant. No two names differ only in case, because SPICE
// reads D0 and d0 as one net.

module ipvane_block (
    input  PC,
    input  D0, D0B, D1, D1B, D2, D2B, D3, D3B,
    input  D4, D4B, D5, D5B, D6, D6B, D7, D7B,
    input  S,
    output P0, P0B, P1, P1B, P2, P2B, P3, P3B,
    output E0, E1, E2, E3,
    output Y
);

    wire pc_root;
    wire bd0, bd0b, bd1, bd1b, bd2, bd2b, bd3, bd3b;
    wire bd4, bd4b, bd5, bd5b, bd6, bd6b, bd7, bd7b;
    wire odd0, odd0b, odd1, odd1b, odd2, odd2b, odd3, odd3b;
    wire s1, s2;

    // Clock buffer
    ipv_buf_16 u_pc_root (.A(PC), .X(pc_root));

    // Input pairs
    ipv_dbuf_2 u_in0 (.A(D0), .AB(D0B), .Q(bd0), .QB(bd0b));
    ipv_dbuf_2 u_in1 (.A(D1), .AB(D1B), .Q(bd1), .QB(bd1b));
    ipv_dbuf_2 u_in2 (.A(D2), .AB(D2B), .Q(bd2), .QB(bd2b));
    ipv_dbuf_2 u_in3 (.A(D3), .AB(D3B), .Q(bd3), .QB(bd3b));
    ipv_dbuf_2 u_in4 (.A(D4), .AB(D4B), .Q(bd4), .QB(bd4b));
    ipv_dbuf_2 u_in5 (.A(D5), .AB(D5B), .Q(bd5), .QB(bd5b));
    ipv_dbuf_2 u_in6 (.A(D6), .AB(D6B), .Q(bd6), .QB(bd6b));
    ipv_dbuf_2 u_in7 (.A(D7), .AB(D7B), .Q(bd7), .QB(bd7b));

    // Parity of each group
    ipv_dxor4_1 u_xor0 (.A(bd0), .AB(bd0b), .B(bd1), .BB(bd1b), .C(bd2), .CB(bd2b), .D(bd3), .DB(bd3b),
                        .PC(pc_root), .Q(odd0), .QB(odd0b));
    ipv_dxor4_1 u_xor1 (.A(bd4), .AB(bd4b), .B(bd5), .BB(bd5b), .C(bd6), .CB(bd6b), .D(bd7), .DB(bd7b),
                        .PC(pc_root), .Q(odd1), .QB(odd1b));
    ipv_dxor4_1 u_xor2 (.A(bd0), .AB(bd0b), .B(bd2), .BB(bd2b), .C(bd4), .CB(bd4b), .D(bd6), .DB(bd6b),
                        .PC(pc_root), .Q(odd2), .QB(odd2b));
    ipv_dxor4_1 u_xor3 (.A(bd1), .AB(bd1b), .B(bd3), .BB(bd3b), .C(bd5), .CB(bd5b), .D(bd7), .DB(bd7b),
                        .PC(pc_root), .Q(odd3), .QB(odd3b));

    // Output pairs
    ipv_dbuf_2 u_out0 (.A(odd0), .AB(odd0b), .Q(P0), .QB(P0B));
    ipv_dbuf_2 u_out1 (.A(odd1), .AB(odd1b), .Q(P1), .QB(P1B));
    ipv_dbuf_2 u_out2 (.A(odd2), .AB(odd2b), .Q(P2), .QB(P2B));
    ipv_dbuf_2 u_out3 (.A(odd3), .AB(odd3b), .Q(P3), .QB(P3B));

    // Inverted parity
    ipv_inv_8 u_even0 (.A(odd0), .Y(E0));
    ipv_inv_8 u_even1 (.A(odd1), .Y(E1));
    ipv_inv_8 u_even2 (.A(odd2), .Y(E2));
    ipv_inv_8 u_even3 (.A(odd3), .Y(E3));

    // Single-ended path
    ipv_inv_8  u_s0 (.A(S),  .Y(s1));
    ipv_inv_8  u_s1 (.A(s1), .Y(s2));
    ipv_buf_16 u_s2 (.A(s2), .X(Y));

endmodule
