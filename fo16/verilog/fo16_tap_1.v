// fo16_tap_1: well ties, no logic
`timescale 1ns / 1ps
`celldefine
module fo16_tap_1 (
`ifdef USE_POWER_PINS
    VPWR, VGND
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR, VGND;
`endif
endmodule
`endcelldefine
