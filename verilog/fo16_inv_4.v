// fo16_inv_4, written by fo16/char/verilog.py from fo16__tt_025C_1v80.lib; do not edit
`timescale 1ns / 1ps
`celldefine
module fo16_inv_4 (A, Y
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    output Y;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`endif

    assign Y = ~A;

    specify
        (A => Y) = (0.088, 0.061);
    endspecify
endmodule
`endcelldefine
