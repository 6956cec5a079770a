// fo16 bank: eight pad lanes of the central cells with a rail diode on every pad-side port, each cell placed by name
module fo16_bank (
    input  [7:0] data_out,
    input        oe_n,
    output [7:0] pad_out,
    input  [7:0] pad_in,
    output [7:0] data_in,
    output       id_hi,
    output       id_lo
);

    wire [7:0] out_n, out_drive, in_clean;
    wire       oe_n_fanout;

    // shared enable and identification
    fo16_buf_16 oe_buf (.A(oe_n), .X(oe_n_fanout));
    fo16_tie_1 id_tie (.HI(id_hi), .LO(id_lo));

    // lane 0
    fo16_inv_4      out_inv_0 (.A(data_out[0]), .Y(out_n[0]));
    fo16_buf_8      out_buf_0 (.A(out_n[0]), .X(out_drive[0]));
    fo16_ebufn_8    out_drv_0 (.A(out_drive[0]), .TE_B(oe_n_fanout), .Z(pad_out[0]));
    fo16_esddiode_2 out_esd_0 (.DIODE(pad_out[0]));
    fo16_esddiode_2 in_esd_0  (.DIODE(pad_in[0]));
    fo16_schmitt_2  in_rx_0   (.A(pad_in[0]), .X(in_clean[0]));
    fo16_inv_4      in_inv_0  (.A(in_clean[0]), .Y(data_in[0]));

    // lane 1
    fo16_inv_4      out_inv_1 (.A(data_out[1]), .Y(out_n[1]));
    fo16_buf_8      out_buf_1 (.A(out_n[1]), .X(out_drive[1]));
    fo16_ebufn_8    out_drv_1 (.A(out_drive[1]), .TE_B(oe_n_fanout), .Z(pad_out[1]));
    fo16_esddiode_2 out_esd_1 (.DIODE(pad_out[1]));
    fo16_esddiode_2 in_esd_1  (.DIODE(pad_in[1]));
    fo16_schmitt_2  in_rx_1   (.A(pad_in[1]), .X(in_clean[1]));
    fo16_inv_4      in_inv_1  (.A(in_clean[1]), .Y(data_in[1]));

    // lane 2
    fo16_inv_4      out_inv_2 (.A(data_out[2]), .Y(out_n[2]));
    fo16_buf_8      out_buf_2 (.A(out_n[2]), .X(out_drive[2]));
    fo16_ebufn_8    out_drv_2 (.A(out_drive[2]), .TE_B(oe_n_fanout), .Z(pad_out[2]));
    fo16_esddiode_2 out_esd_2 (.DIODE(pad_out[2]));
    fo16_esddiode_2 in_esd_2  (.DIODE(pad_in[2]));
    fo16_schmitt_2  in_rx_2   (.A(pad_in[2]), .X(in_clean[2]));
    fo16_inv_4      in_inv_2  (.A(in_clean[2]), .Y(data_in[2]));

    // lane 3
    fo16_inv_4      out_inv_3 (.A(data_out[3]), .Y(out_n[3]));
    fo16_buf_8      out_buf_3 (.A(out_n[3]), .X(out_drive[3]));
    fo16_ebufn_8    out_drv_3 (.A(out_drive[3]), .TE_B(oe_n_fanout), .Z(pad_out[3]));
    fo16_esddiode_2 out_esd_3 (.DIODE(pad_out[3]));
    fo16_esddiode_2 in_esd_3  (.DIODE(pad_in[3]));
    fo16_schmitt_2  in_rx_3   (.A(pad_in[3]), .X(in_clean[3]));
    fo16_inv_4      in_inv_3  (.A(in_clean[3]), .Y(data_in[3]));

    // lane 4
    fo16_inv_4      out_inv_4 (.A(data_out[4]), .Y(out_n[4]));
    fo16_buf_8      out_buf_4 (.A(out_n[4]), .X(out_drive[4]));
    fo16_ebufn_8    out_drv_4 (.A(out_drive[4]), .TE_B(oe_n_fanout), .Z(pad_out[4]));
    fo16_esddiode_2 out_esd_4 (.DIODE(pad_out[4]));
    fo16_esddiode_2 in_esd_4  (.DIODE(pad_in[4]));
    fo16_schmitt_2  in_rx_4   (.A(pad_in[4]), .X(in_clean[4]));
    fo16_inv_4      in_inv_4  (.A(in_clean[4]), .Y(data_in[4]));

    // lane 5
    fo16_inv_4      out_inv_5 (.A(data_out[5]), .Y(out_n[5]));
    fo16_buf_8      out_buf_5 (.A(out_n[5]), .X(out_drive[5]));
    fo16_ebufn_8    out_drv_5 (.A(out_drive[5]), .TE_B(oe_n_fanout), .Z(pad_out[5]));
    fo16_esddiode_2 out_esd_5 (.DIODE(pad_out[5]));
    fo16_esddiode_2 in_esd_5  (.DIODE(pad_in[5]));
    fo16_schmitt_2  in_rx_5   (.A(pad_in[5]), .X(in_clean[5]));
    fo16_inv_4      in_inv_5  (.A(in_clean[5]), .Y(data_in[5]));

    // lane 6
    fo16_inv_4      out_inv_6 (.A(data_out[6]), .Y(out_n[6]));
    fo16_buf_8      out_buf_6 (.A(out_n[6]), .X(out_drive[6]));
    fo16_ebufn_8    out_drv_6 (.A(out_drive[6]), .TE_B(oe_n_fanout), .Z(pad_out[6]));
    fo16_esddiode_2 out_esd_6 (.DIODE(pad_out[6]));
    fo16_esddiode_2 in_esd_6  (.DIODE(pad_in[6]));
    fo16_schmitt_2  in_rx_6   (.A(pad_in[6]), .X(in_clean[6]));
    fo16_inv_4      in_inv_6  (.A(in_clean[6]), .Y(data_in[6]));

    // lane 7
    fo16_inv_4      out_inv_7 (.A(data_out[7]), .Y(out_n[7]));
    fo16_buf_8      out_buf_7 (.A(out_n[7]), .X(out_drive[7]));
    fo16_ebufn_8    out_drv_7 (.A(out_drive[7]), .TE_B(oe_n_fanout), .Z(pad_out[7]));
    fo16_esddiode_2 out_esd_7 (.DIODE(pad_out[7]));
    fo16_esddiode_2 in_esd_7  (.DIODE(pad_in[7]));
    fo16_schmitt_2  in_rx_7   (.A(pad_in[7]), .X(in_clean[7]));
    fo16_inv_4      in_inv_7  (.A(in_clean[7]), .Y(data_in[7]));

endmodule
