// Reset test of the trim logic with every input but rst_n unknown.
`timescale 1ns / 1ps

module reset_tb;

    logic en = 1'bx, rst_n = 1'b1, gsel = 1'bx;
    logic [4:0] trim = 5'bx;
    logic gsel_q;
    logic [31:0] tap_n;

    integer unknown = 0;

    trim_logic logic_block (.en(en), .rst_n(rst_n), .gsel(gsel), .trim(trim), .gsel_q(gsel_q), .tap_n(tap_n));

    // UNKNOWN BITS
    task automatic count_unknown(input string label);
        integer index, found;
        found = gsel_q === 1'bx || gsel_q === 1'bz;
        for (index = 0; index < 32; index = index + 1)
            if (tap_n[index] === 1'bx || tap_n[index] === 1'bz)
                found = found + 1;
        if (found > 0)
            $display("%s: %0d unknown bits, gsel_q %b tap_n %b", label, found, gsel_q, tap_n);
        unknown = unknown + found;
    endtask

    // The outputs are counted with rst_n held and again after its release, while en stays unknown.
    initial begin
        #100 rst_n = 1'b0;
        #100 count_unknown("reset held");
        #100 rst_n = 1'b1;
        #100 count_unknown("reset released");
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
