// ipv_buf_16: buffer

`timescale 1ns/1ps
`celldefine
module ipv_buf_16 (A, X);
    input A;
    output X;

    buf (X, A);

    // Begin of the specify block written by python -m char.specify from lib/ipvane_typ_1p20V_25C.lib; do not edit.
    // Delays (rise, fall) in ns are cell_rise and cell_fall at the middle index point
    // of each arc's tables, at the input slew and load stated beside it.
    specify
        (A => X) = (0.104713, 0.109739);  // slew 0.113 ns, load 0.102 pF
    endspecify
    // End of the specify block written by python -m char.specify; do not edit.
endmodule
`endcelldefine
