// dxor4_launch: two ipv_dxor4_1 fed from flops, for the timing test
//
// The four flops of rise_xor take the rising edge of clk, the same edge that
// evaluates the gates. Those of fall_xor take the falling edge through an
// inverter, so their data changes only while PC is low.

module dxor4_launch (clk, a, b, c, d, rise_q, rise_qb, fall_q, fall_qb);
    input clk;
    input a;
    input b;
    input c;
    input d;
    output rise_q;
    output rise_qb;
    output fall_q;
    output fall_qb;

    wire clk_n;
    wire rise_a, rise_ab, rise_b, rise_bb, rise_c, rise_cb, rise_d, rise_db;
    wire fall_a, fall_ab, fall_b, fall_bb, fall_c, fall_cb, fall_d, fall_db;

    // Launch on the rising edge
    sg13g2_dfrbp_1 rise_flop_a (.CLK(clk), .D(a), .RESET_B(1'b1), .Q(rise_a), .Q_N(rise_ab));
    sg13g2_dfrbp_1 rise_flop_b (.CLK(clk), .D(b), .RESET_B(1'b1), .Q(rise_b), .Q_N(rise_bb));
    sg13g2_dfrbp_1 rise_flop_c (.CLK(clk), .D(c), .RESET_B(1'b1), .Q(rise_c), .Q_N(rise_cb));
    sg13g2_dfrbp_1 rise_flop_d (.CLK(clk), .D(d), .RESET_B(1'b1), .Q(rise_d), .Q_N(rise_db));
    ipv_dxor4_1 rise_xor (.A(rise_a), .AB(rise_ab), .B(rise_b), .BB(rise_bb), .C(rise_c), .CB(rise_cb),
                          .D(rise_d), .DB(rise_db), .PC(clk), .Q(rise_q), .QB(rise_qb));

    // Launch on the falling edge
    sg13g2_inv_1 clock_inverter (.A(clk), .Y(clk_n));
    sg13g2_dfrbp_1 fall_flop_a (.CLK(clk_n), .D(a), .RESET_B(1'b1), .Q(fall_a), .Q_N(fall_ab));
    sg13g2_dfrbp_1 fall_flop_b (.CLK(clk_n), .D(b), .RESET_B(1'b1), .Q(fall_b), .Q_N(fall_bb));
    sg13g2_dfrbp_1 fall_flop_c (.CLK(clk_n), .D(c), .RESET_B(1'b1), .Q(fall_c), .Q_N(fall_cb));
    sg13g2_dfrbp_1 fall_flop_d (.CLK(clk_n), .D(d), .RESET_B(1'b1), .Q(fall_d), .Q_N(fall_db));
    ipv_dxor4_1 fall_xor (.A(fall_a), .AB(fall_ab), .B(fall_b), .BB(fall_bb), .C(fall_c), .CB(fall_cb),
                          .D(fall_d), .DB(fall_db), .PC(clk), .Q(fall_q), .QB(fall_qb));
endmodule
