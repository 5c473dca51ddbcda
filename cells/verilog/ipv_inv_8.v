// ipv_inv_8: inverter

`timescale 1ns/1ps
`celldefine
module ipv_inv_8 (A, Y);
    input A;
    output Y;

    not (Y, A);

    // Begin of the specify block written by python -m char.specify from lib/ipvane_typ_1p20V_25C.lib; do not edit.
    // Delays (rise, fall) in ns are cell_rise and cell_fall at the middle index point
    // of each arc's tables, at the input slew and load stated beside it.
    specify
        (A => Y) = (0.102257, 0.092223);  // slew 0.113 ns, load 0.131 pF
    endspecify
    // End of the specify block written by python -m char.specify; do not edit.
endmodule
`endcelldefine
