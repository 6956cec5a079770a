// fo16_tie_1: HI = 1, LO = 0
`timescale 1ns / 1ps
`celldefine
module fo16_tie_1 (HI, LO
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output HI;
    output LO;
`ifdef USE_POWER_PINS
    inout VPWR, VGND, VPB, VNB;
`endif

    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
`endcelldefine
