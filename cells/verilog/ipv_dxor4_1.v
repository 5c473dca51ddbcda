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

    // Begin of the specify block written by python -m char.specify from lib/ipvane_typ_1p20V_25C.lib; do not edit.
    // Delays (rise, fall) in ns are cell_rise and cell_fall at the middle index point
    // of each arc's tables, at the input slew and load stated beside it.
    // Each setup in ns is the larger of the setup_rising rise_constraint and
    // fall_constraint, each width the min_pulse_width rise_constraint (high) or
    // fall_constraint (low), at the middle index point of its tables, at the
    // slews stated beside it. A setup may be negative, which only $setuphold
    // honours, so each setup is written there with the high width as its hold:
    // data must stay for the whole high phase, and the model gives X after that.
    specify
        (PC => Q) = (0.495541, 0.360724);  // slew 0.113 ns, load 0.0261 pF
        (PC => QB) = (0.531451, 0.388788);  // slew 0.113 ns, load 0.0261 pF
        $setuphold(posedge PC, A, -0.138334, 0.428707);  // rise_constraint, data slew 0.113 ns, PC slew 0.113 ns
        $setuphold(posedge PC, AB, -0.138334, 0.428707);  // fall_constraint, data slew 0.113 ns, PC slew 0.113 ns
        $setuphold(posedge PC, B, -0.090549, 0.428707);  // rise_constraint, data slew 0.113 ns, PC slew 0.113 ns
        $setuphold(posedge PC, BB, -0.090549, 0.428707);  // fall_constraint, data slew 0.113 ns, PC slew 0.113 ns
        $setuphold(posedge PC, C, -0.055868, 0.428707);  // rise_constraint, data slew 0.113 ns, PC slew 0.113 ns
        $setuphold(posedge PC, CB, -0.055868, 0.428707);  // fall_constraint, data slew 0.113 ns, PC slew 0.113 ns
        $setuphold(posedge PC, D, -0.037336, 0.428707);  // fall_constraint, data slew 0.113 ns, PC slew 0.113 ns
        $setuphold(posedge PC, DB, -0.037336, 0.428707);  // rise_constraint, data slew 0.113 ns, PC slew 0.113 ns
        $width(posedge PC, 0.428707);  // rise_constraint, PC slew 0.113 ns
        $width(negedge PC, 0.196478);  // fall_constraint, PC slew 0.113 ns
    endspecify
    // End of the specify block written by python -m char.specify; do not edit.
endmodule
`endcelldefine
