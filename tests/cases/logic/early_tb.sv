`timescale 1ns / 1ps

module early_tb;

    initial begin
        #10 $finish(0);
        #10 $display("failures = 0");
    end

endmodule
