// fo16_fill_1, written by fo16/char/verilog.py from fo16__tt_025C_1v80.lib; do not edit
`timescale 1ns / 1ps
`celldefine
module fo16_fill_1 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`endif
endmodule
`endcelldefine
