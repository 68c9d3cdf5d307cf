// lo_align_ctrl with one input and one output vector for d_cosim
// vlnggen takes the ports in the order of Verilator's header, not as declared, hence the two
// vectors. d_cosim maps the first node of each bracket list to the MSB, so the cell lists clk
// first and coarse_eff[0] last.
module lo_align_ctrl_cosim (
    input  logic [7:0]  in_bits,
    output logic [14:0] out_bits
);

    lo_align_ctrl ctrl (
        .clk       (in_bits[7]),
        .reset_n   (in_bits[6]),
        .enable    (in_bits[5]),
        .dec       (in_bits[4]),
        .coarse    (in_bits[3:0]),
        .swap      (out_bits[14]),
        .hold_a    (out_bits[13]),
        .hold_b    (out_bits[12]),
        .strobe    (out_bits[11]),
        .cal_en    (out_bits[10]),
        .done      (out_bits[9]),
        .trim      (out_bits[8:4]),
        .coarse_eff(out_bits[3:0])
    );

endmodule
