// fo16_esddiode_2, written by fo16/char/verilog.py from fo16__tt_025C_1v80.lib; do not edit
`timescale 1ns / 1ps
`celldefine
module fo16_esddiode_2 (DIODE
`ifdef USE_POWER_PINS
    , VGND, VNB, VPB, VPWR
`endif
);
    input DIODE;
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`endif
endmodule
`endcelldefine
