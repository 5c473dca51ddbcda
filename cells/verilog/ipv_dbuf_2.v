// ipv_dbuf_2: CVSL differential buffer

`timescale 1ns/1ps
`celldefine
module ipv_dbuf_2 (A, AB, Q, QB);
    input A;
    input AB;
    output Q;
    output QB;

    buf (Q, A);
    buf (QB, AB);

    // Begin of the specify block written by python -m char.specify from lib/ipvane_typ_1p20V_25C.lib; do not edit.
    // Delays (rise, fall) in ns are cell_rise and cell_fall at the middle index point
    // of each arc's tables, at the input slew and load stated beside it.
    specify
        (A => Q) = (0.09307, 0.175133);  // slew 0.0562 ns, load 0.0178 pF
        (AB => QB) = (0.093346, 0.17561);  // slew 0.0562 ns, load 0.0178 pF
    endspecify
    // End of the specify block written by python -m char.specify; do not edit.
endmodule
`endcelldefine
