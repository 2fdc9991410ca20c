// Lines of the column model behind its trim logic, with pd levels and settings from plusargs.
`timescale 1ns / 1ps

module lines_tb;

    localparam real LINE = 125000.0;   // ns

    real pd, vref2 = 1.55, vref1 = 1.478, level_signal, level_reset, value;
    real read_sum, vsd_sample;
    integer lines = 1, line, code = 16, gain2 = 0, reads;
    logic en = 1'b0, shs = 1'b0, shr = 1'b0, rd = 1'b0, rst_n = 1'b0, gsel;
    logic [4:0] trim;
    logic gsel_q;
    logic [31:0] tap_n;
    real iout, vsd;
    string name;

    trim_logic logic_block (.en(en), .rst_n(rst_n), .gsel(gsel), .trim(trim), .gsel_q(gsel_q), .tap_n(tap_n));
    column_model column (.pd(pd), .vref2(vref2), .vref1(vref1), .en(en), .shs(shs), .shr(shr), .rd(rd),
                         .gsel_q(gsel_q), .tap_n(tap_n), .iout(iout), .vsd(vsd));

    initial begin
        void'($value$plusargs("lines=%d", lines));
        void'($value$plusargs("code=%d", code));
        void'($value$plusargs("gain2=%d", gain2));
        if ($value$plusargs("vref1=%g", value)) vref1 = value;
        if ($value$plusargs("vref2=%g", value)) vref2 = value;
        trim = code[4:0];
        gsel = gain2 != 0;
        pd = 0.65;

        #200 rst_n = 1'b1;
        #300;

        // LINES
        // pd holds its signal level until rst rises, and its reset level from then on.
        for (line = 1; line <= lines; line = line + 1) begin
            $sformat(name, "pd_shs_%0d=%%g", line);
            if (!$value$plusargs(name, level_signal)) begin
                $display("Error: no pd_shs_%0d", line);
                $finish;
            end
            $sformat(name, "pd_shr_%0d=%%g", line);
            if (!$value$plusargs(name, level_reset)) begin
                $display("Error: no pd_shr_%0d", line);
                $finish;
            end
            // a line's own code and gain select, taken by the register at en's rising edge
            $sformat(name, "code_%0d=%%d", line);
            if ($value$plusargs(name, code)) trim = code[4:0];
            $sformat(name, "gain2_%0d=%%d", line);
            if ($value$plusargs(name, gain2)) gsel = gain2 != 0;
            fork
                begin
                    pd = level_signal;
                    #3600 pd = level_reset;
                end
                begin
                    en = 1'b1;
                    #1600 shs = 1'b1;
                    #1900 vsd_sample = vsd;
                    shs = 1'b0;
                    #300 shr = 1'b1;
                    #2100 shr = 1'b0;
                    #100 rd = 1'b1;
                    #1500 rd = 1'b0;
                    #500 en = 1'b0;
                end
                begin
                    // average over the same window as the transistor benches
                    read_sum = 0.0;
                    reads = 0;
                    #6300;
                    repeat (110) begin
                        read_sum = read_sum + iout;
                        reads = reads + 1;
                        #10;
                    end
                end
            join
            $display("iout_%0d = %.9e", line, read_sum / reads);
            $display("vsd_%0d = %.9e", line, vsd_sample);
            #(LINE - 8000.0);
        end
        $finish;
    end

endmodule
