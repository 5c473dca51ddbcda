// ipv_dbuf_2: CVSL differential buffer

`timescale 1ns/1ps
`celldefine
module ipv_dbuf_2 (A, AB, Q, QB);
    input A;
    input AB;
    output Q;
    output QB;

    wire A_low;
    wire AB_low;

    // Each output names both rails. With both rails high both trees conduct
    // and both outputs are high. With both rails low the circuit keeps its
    // outputs, while this model gives both high.
    not (A_low, A);
    not (AB_low, AB);
    or (Q, A, AB_low);
    or (QB, AB, A_low);

    // Begin of the specify block written by python -m char.specify from lib/ipvane_typ_1p20V_25C.lib; do not edit.
    // Delays (rise, fall) in ns are cell_rise and cell_fall at the middle index point
    // of each arc's tables, at the input slew and load stated beside it.
    specify
        (A => Q) = (0.122244, 0.203606);  // slew 0.113 ns, load 0.0178 pF
        (AB => Q) = (0.122244, 0.203606);  // slew 0.113 ns, load 0.0178 pF
        (A => QB) = (0.12255, 0.204055);  // slew 0.113 ns, load 0.0178 pF
        (AB => QB) = (0.12255, 0.204055);  // slew 0.113 ns, load 0.0178 pF
    endspecify
    // End of the specify block written by python -m char.specify; do not edit.
endmodule
`endcelldefine
