// fo16_inv_4: Y = !A
`timescale 1ns / 1ps
`celldefine
module fo16_inv_4 (A, Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input A;
    output Y;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif

    not (Y, A);
endmodule
`endcelldefine
