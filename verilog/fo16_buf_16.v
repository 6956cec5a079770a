// fo16_buf_16, written by fo16/char/verilog.py from fo16__tt_025C_1v80.lib; do not edit
`timescale 1ns / 1ps
`celldefine
module fo16_buf_16 (A, X
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input A;
    output X;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`endif

    assign X = A;

    specify
        (A => X) = (0.127, 0.158);
    endspecify
endmodule
`endcelldefine
