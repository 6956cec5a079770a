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

// fo16_buf_8, written by fo16/char/verilog.py from fo16__tt_025C_1v80.lib; do not edit
`timescale 1ns / 1ps
`celldefine
module fo16_buf_8 (A, X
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
        (A => X) = (0.137, 0.169);
    endspecify
endmodule
`endcelldefine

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

// fo16_schmitt_2, written by fo16/char/verilog.py from fo16__tt_025C_1v80.lib; do not edit
`timescale 1ns / 1ps
`celldefine
module fo16_schmitt_2 (A, X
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
        (A => X) = (0.209, 0.264);
    endspecify
endmodule
`endcelldefine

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

// fo16_tap_1, written by fo16/char/verilog.py from fo16__tt_025C_1v80.lib; do not edit
`timescale 1ns / 1ps
`celldefine
module fo16_tap_1 (
`ifdef USE_POWER_PINS
    VGND, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout VGND, VPWR;
`endif
endmodule
`endcelldefine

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

// fo16_fill_4, written by fo16/char/verilog.py from fo16__tt_025C_1v80.lib; do not edit
`timescale 1ns / 1ps
`celldefine
module fo16_fill_4 (
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR
`endif
);
`ifdef USE_POWER_PINS
    inout VGND, VNB, VPB, VPWR;
`endif
endmodule
`endcelldefine
