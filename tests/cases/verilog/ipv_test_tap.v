// ipv_test_tap: tap of the Liberty writer's test case

`timescale 1ns/1ps
`celldefine
module ipv_test_tap ();
endmodule
`endcelldefine
