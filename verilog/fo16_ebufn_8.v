// fo16_ebufn_8, written by fo16/char/verilog.py from fo16__tt_025C_1v80.lib; do not edit
`timescale 1ns / 1ps
`celldefine
module fo16_ebufn_8 (A, TE_B, Z
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    input TE_B;
    output Z;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`endif

    assign Z = (TE_B) ? 1'bz : (A);

    specify
        (A => Z) = (0.141, 0.137);
        (TE_B => Z) = (0.183, 0.148, 0.089, 0.183, 0.145, 0.148);
    endspecify
endmodule
`endcelldefine
