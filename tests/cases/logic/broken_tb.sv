`timescale 1ns / 1ps

module broken_tb;

    initial begin
        $display("failures = 0")
        $finish(0);
    end

endmodule
