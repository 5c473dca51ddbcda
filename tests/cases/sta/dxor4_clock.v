// dxor4_clock: ipv_dxor4_1 with PC through small clock networks, for the timing test
//
// Each module drives the data pins from ports and PC from clk directly or
// through one network: a buffer, an inverter, two inverters, an XOR with a
// port, or a multiplexer between two clocks.

module dxor4_direct (clk, a, ab, b, bb, c, cb, d, db, q, qb);
    input clk, a, ab, b, bb, c, cb, d, db;
    output q, qb;

    ipv_dxor4_1 xor4 (.A(a), .AB(ab), .B(b), .BB(bb), .C(c), .CB(cb), .D(d), .DB(db), .PC(clk), .Q(q), .QB(qb));
endmodule

module dxor4_buffered (clk, a, ab, b, bb, c, cb, d, db, q, qb);
    input clk, a, ab, b, bb, c, cb, d, db;
    output q, qb;
    wire pc;

    sg13g2_buf_1 clock_buffer (.A(clk), .X(pc));
    ipv_dxor4_1 xor4 (.A(a), .AB(ab), .B(b), .BB(bb), .C(c), .CB(cb), .D(d), .DB(db), .PC(pc), .Q(q), .QB(qb));
endmodule

module dxor4_inverted (clk, a, ab, b, bb, c, cb, d, db, q, qb);
    input clk, a, ab, b, bb, c, cb, d, db;
    output q, qb;
    wire pc;

    sg13g2_inv_1 clock_inverter (.A(clk), .Y(pc));
    ipv_dxor4_1 xor4 (.A(a), .AB(ab), .B(b), .BB(bb), .C(c), .CB(cb), .D(d), .DB(db), .PC(pc), .Q(q), .QB(qb));
endmodule

module dxor4_inverted_twice (clk, a, ab, b, bb, c, cb, d, db, q, qb);
    input clk, a, ab, b, bb, c, cb, d, db;
    output q, qb;
    wire clk_n, pc;

    sg13g2_inv_1 first_inverter (.A(clk), .Y(clk_n));
    sg13g2_inv_1 second_inverter (.A(clk_n), .Y(pc));
    ipv_dxor4_1 xor4 (.A(a), .AB(ab), .B(b), .BB(bb), .C(c), .CB(cb), .D(d), .DB(db), .PC(pc), .Q(q), .QB(qb));
endmodule

module dxor4_xor_clock (clk, flip, a, ab, b, bb, c, cb, d, db, q, qb);
    input clk, flip, a, ab, b, bb, c, cb, d, db;
    output q, qb;
    wire pc;

    sg13g2_xor2_1 clock_xor (.A(clk), .B(flip), .X(pc));
    ipv_dxor4_1 xor4 (.A(a), .AB(ab), .B(b), .BB(bb), .C(c), .CB(cb), .D(d), .DB(db), .PC(pc), .Q(q), .QB(qb));
endmodule

module dxor4_two_clocks (clk, other_clk, select, a, ab, b, bb, c, cb, d, db, q, qb);
    input clk, other_clk, select, a, ab, b, bb, c, cb, d, db;
    output q, qb;
    wire pc;

    sg13g2_mux2_1 clock_mux (.A0(clk), .A1(other_clk), .S(select), .X(pc));
    ipv_dxor4_1 xor4 (.A(a), .AB(ab), .B(b), .BB(bb), .C(c), .CB(cb), .D(d), .DB(db), .PC(pc), .Q(q), .QB(qb));
endmodule
