// Trim logic of a column pair, one trim_logic for each column on shared en and rst_n.
`timescale 1ns / 1ps

module trim_logic_pair (
    input  logic        en,
    input  logic        rst_n,
    input  logic        gsel_a,
    input  logic [4:0]  trim_a,
    input  logic        gsel_b,
    input  logic [4:0]  trim_b,
    output logic        gsel_q_a,
    output logic [31:0] tap_n_a,
    output logic        gsel_q_b,
    output logic [31:0] tap_n_b
);

    trim_logic column_a (
        .en(en), .rst_n(rst_n), .gsel(gsel_a), .trim(trim_a), .gsel_q(gsel_q_a), .tap_n(tap_n_a)
    );

    trim_logic column_b (
        .en(en), .rst_n(rst_n), .gsel(gsel_b), .trim(trim_b), .gsel_q(gsel_q_b), .tap_n(tap_n_b)
    );

endmodule
