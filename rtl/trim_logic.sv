// Trim code and gain select of one column, latched once a line, with the tap decoder of the DAC.
`timescale 1ns / 1ps

module trim_logic (
    input  logic        en,       // readout window, also the register clock
    input  logic        rst_n,
    input  logic        gsel,
    input  logic [4:0]  trim,
    output logic        gsel_q,
    output logic [31:0] tap_n     // active low, exactly one low
);

    localparam logic [4:0] CODE_RESET = 5'd16;

    logic [4:0] code;

    // LINE REGISTER
    always_ff @(posedge en or negedge rst_n) begin
        if (!rst_n) begin
            code   <= CODE_RESET;
            gsel_q <= 1'b0;
        end else begin
            code   <= trim;
            gsel_q <= gsel;
        end
    end

    // TAP DECODER
    assign tap_n = ~(32'd1 << code);

endmodule
