// fo16_tie_1, written by fo16/char/verilog.py from fo16__tt_025C_1v80.lib; do not edit
`timescale 1ns / 1ps
`celldefine
module fo16_tie_1 (HI, LO
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    output HI;
    output LO;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`endif

    assign HI = 1'b1;

    assign LO = 1'b0;
endmodule
`endcelldefine
