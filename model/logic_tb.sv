// Self-checking testbench of the trim logic driving the column model at mid-scale light.
`timescale 1ns / 1ps

module logic_tb;

    localparam real LINE = 125000.0;            // ns
    localparam real LEVEL_SIGNAL = 0.40;        // V, mid-scale
    localparam real LEVEL_RESET = 0.65;         // V
    localparam real VSD_TOLERANCE = 0.1;        // of a DAC step
    localparam real FOLLOW_TOLERANCE = 0.02;    // signal current per volt of Vsd, against code 16
    localparam real DOUBLE_TOLERANCE = 0.05;    // x2 signal over twice x1
    localparam real REPEAT_TOLERANCE = 1e-3;    // a line repeated with the same settings
    localparam integer MESSAGES = 40;
    localparam integer CODE_RESET = 16;

    real pd = LEVEL_RESET, vref2 = 1.55, vref1 = 1.478;
    logic en = 1'b0, shs = 1'b0, shr = 1'b0, rd = 1'b0, rst_n = 1'b1, gsel = 1'b1;
    logic [4:0] trim = 5'd5;
    logic gsel_q;
    logic [31:0] tap_n;
    real iout, vsd;

    integer failures = 0;
    logic watching = 1'b0;
    real step;
    real dark[0:1];                             // A, iout of a dark line, x1 and x2
    real vsd_line[0:1][0:31];                   // V, Vsd at shs
    real signal_line[0:1][0:31];                // A, iout over the dark line
    real vsd_shs, signal;
    integer code, index, gain;

    trim_logic logic_block (.en(en), .rst_n(rst_n), .gsel(gsel), .trim(trim), .gsel_q(gsel_q), .tap_n(tap_n));
    column_model column (.pd(pd), .vref2(vref2), .vref1(vref1), .en(en), .shs(shs), .shr(shr), .rd(rd),
                         .gsel_q(gsel_q), .tap_n(tap_n), .iout(iout), .vsd(vsd));

    // FAILURE COUNT
    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= MESSAGES)
            $display("failed at %.3f us: %s", $realtime / 1000.0, message);
    endtask

    function automatic logic is_nan(input real value);
        return value != value;
    endfunction

    function automatic logic near(input real value, input real expected, input real tolerance);
        return (value - expected <= tolerance) && (expected - value <= tolerance);
    endfunction

    // Every output is watched from the first reset on, and a NaN on the model's outputs only
    // counts while en is high, because the model parks both at zero outside the window. The logic's
    // outputs are tested apart, because Icarus returns 1 for $isunknown of any concatenation.
    always @(tap_n or gsel_q)
        if (watching && ($isunknown(gsel_q) || $isunknown(tap_n)))
            fail($sformatf("unknown output, gsel_q %b tap_n %b", gsel_q, tap_n));

    always @(vsd or en)
        if (watching && en && is_nan(vsd))
            fail("Vsd is NaN inside the window");

    always @(iout)
        if (watching && is_nan(iout))
            fail("iout is NaN");

    // OUTPUT CHECK
    task automatic check_outputs(input integer expected_code, input integer expected_gain, input string label);
        integer index, low;
        low = 0;
        for (index = 0; index < 32; index = index + 1)
            if (tap_n[index] === 1'b0)
                low = low + 1;
        if (low != 1 || tap_n !== ~(32'd1 << expected_code))
            fail($sformatf("%s: tap_n %b, expected only tap %0d low", label, tap_n, expected_code));
        if (gsel_q !== expected_gain[0])
            fail($sformatf("%s: gsel_q %b, expected %0d", label, gsel_q, expected_gain));
    endtask

    // ONE LINE
    // pd holds its signal level until rst rises, and its reset level from then on. The outputs are
    // checked at shs and at the end of the window against the settings that the line must hold.
    task automatic run_line(input real level, input integer expected_code, input integer expected_gain,
                            input string label, output real vsd_sample, output real current);
        real sum;
        integer reads;
        fork
            begin
                pd = level;
                #3600 pd = LEVEL_RESET;
            end
            begin
                en = 1'b1;
                #1600 shs = 1'b1;
                #1900 vsd_sample = vsd;
                check_outputs(expected_code, expected_gain, {label, " at shs"});
                shs = 1'b0;
                #300 shr = 1'b1;
                #2100 shr = 1'b0;
                #100 rd = 1'b1;
                #1500 rd = 1'b0;
                #450 check_outputs(expected_code, expected_gain, {label, " at the end of the window"});
                #50 en = 1'b0;
            end
            begin
                sum = 0.0;
                reads = 0;
                #6300;
                repeat (110) begin
                    sum = sum + iout;
                    reads = reads + 1;
                    #10;
                end
            end
        join
        current = sum / reads;
        if (is_nan(vsd_sample) || is_nan(current))
            fail({label, ": NaN in the line's figures"});
        #(LINE - 8000.0);
    endtask

    // LINE AGAINST A MEASURED ONE
    task automatic compare_line(input real vsd_sample, input real line_signal, input integer expected_code,
                                input integer expected_gain, input string label);
        if (!near(vsd_sample, vsd_line[expected_gain][expected_code], REPEAT_TOLERANCE * step))
            fail($sformatf("%s: Vsd %.6f V, the line at code %0d x%0d gave %.6f V", label, vsd_sample,
                           expected_code, expected_gain + 1, vsd_line[expected_gain][expected_code]));
        if (!near(line_signal, signal_line[expected_gain][expected_code],
                  REPEAT_TOLERANCE * signal_line[expected_gain][expected_code]))
            fail($sformatf("%s: signal %.4e A, the line at code %0d x%0d gave %.4e A", label, line_signal,
                           expected_code, expected_gain + 1, signal_line[expected_gain][expected_code]));
    endtask

    initial begin
        // The model's dac_step is the step of vref1t, which falls as Vsd rises, so only its size is
        // taken here and Vsd is expected to rise with the code.
        step = column.dac_step < 0.0 ? -column.dac_step : column.dac_step;
        if (!(step > 0.0))
            fail($sformatf("the model's DAC step %g V is not usable", column.dac_step));

        // RESET BEFORE ANY EN EDGE
        // The pins are away from the reset state, so a reset that misses a bit shows.
        #10 rst_n = 1'b0;
        watching = 1'b1;
        #10 check_outputs(CODE_RESET, 0, "reset asserted");
        #90 rst_n = 1'b1;
        #100 check_outputs(CODE_RESET, 0, "reset released");
        trim = 5'd27;
        gsel = 1'b0;
        #100 gsel = 1'b1;
        #100 check_outputs(CODE_RESET, 0, "pins moved with en low");
        #100;

        // DARK LINES
        trim = 5'd16;
        gsel = 1'b0;
        run_line(LEVEL_RESET, 16, 0, "dark x1", vsd_shs, dark[0]);
        gsel = 1'b1;
        run_line(LEVEL_RESET, 16, 1, "dark x2", vsd_shs, dark[1]);

        // REFERENCE LINE
        trim = 5'd16;
        gsel = 1'b0;
        run_line(LEVEL_SIGNAL, 16, 0, "code 16 x1", vsd_line[0][16], signal);
        signal_line[0][16] = signal - dark[0];
        if (!(signal_line[0][16] > 0.0))
            fail($sformatf("code 16 x1: signal %.4e A is not positive", signal_line[0][16]));

        // CODE SWEEP AT X1 AND X2
        // Vsd rises by one DAC step a code, and the signal current is proportional to Vsd. The x2
        // lines repeat a few codes with the gain doubled.
        for (index = 0; index < 37; index = index + 1) begin
            gain = index < 32 ? 0 : 1;
            case (index)
                32: code = 0;
                33: code = 8;
                34: code = 16;
                35: code = 25;
                36: code = 31;
                default: code = index;
            endcase
            trim = code[4:0];
            gsel = gain[0];
            run_line(LEVEL_SIGNAL, code, gain, $sformatf("code %0d x%0d", code, gain + 1), vsd_line[gain][code], signal);
            signal_line[gain][code] = signal - dark[gain];

            if (!near(vsd_line[gain][code], vsd_line[0][16] + (code - 16) * step, VSD_TOLERANCE * step))
                fail($sformatf("code %0d x%0d: Vsd %.6f V, expected %.6f V", code, gain + 1, vsd_line[gain][code],
                               vsd_line[0][16] + (code - 16) * step));
            if (!near((signal_line[gain][code] / (gain + 1)) / vsd_line[gain][code],
                      signal_line[0][16] / vsd_line[0][16], FOLLOW_TOLERANCE * signal_line[0][16] / vsd_line[0][16]))
                fail($sformatf("code %0d x%0d: signal %.4e A at Vsd %.6f V is off the code-16 line", code, gain + 1,
                               signal_line[gain][code], vsd_line[gain][code]));
            if (gain == 0 && code > 0 && !(signal_line[0][code] > signal_line[0][code - 1]))
                fail($sformatf("code %0d x1: signal %.4e A not above code %0d's %.4e A", code, signal_line[0][code],
                               code - 1, signal_line[0][code - 1]));
            if (gain == 1 && !near(signal_line[1][code], 2.0 * signal_line[0][code], DOUBLE_TOLERANCE * 2.0 * signal_line[0][code]))
                fail($sformatf("code %0d: x2 signal %.4e A against x1 %.4e A", code, signal_line[1][code], signal_line[0][code]));
        end

        // PINS CHANGED INSIDE A LINE
        // The change comes 1 us after en rises, before both samples, and must wait for the next line.
        trim = 5'd7;
        gsel = 1'b0;
        fork
            run_line(LEVEL_SIGNAL, 7, 0, "code 7 x1 with the pins moved to 25 x2", vsd_shs, signal);
            #1000 begin
                trim = 5'd25;
                gsel = 1'b1;
            end
        join
        compare_line(vsd_shs, signal - dark[0], 7, 0, "code 7 x1 with the pins moved to 25 x2");
        fork
            run_line(LEVEL_SIGNAL, 25, 1, "code 25 x2 with the pins moved to 7 x1", vsd_shs, signal);
            #1000 begin
                trim = 5'd7;
                gsel = 1'b0;
            end
        join
        compare_line(vsd_shs, signal - dark[1], 25, 1, "code 25 x2 with the pins moved to 7 x1");
        run_line(LEVEL_SIGNAL, 7, 0, "code 7 x1 after the move", vsd_shs, signal);
        compare_line(vsd_shs, signal - dark[0], 7, 0, "code 7 x1 after the move");

        // RESET INSIDE A LINE
        // rst_n falls 2 us into a line at code 8 x2, after the register has taken the pins, and is
        // held over the next line, whose en edge must not take the pins.
        trim = 5'd8;
        gsel = 1'b1;
        fork
            run_line(LEVEL_SIGNAL, CODE_RESET, 0, "reset inside a line", vsd_shs, signal);
            begin
                #1500 check_outputs(8, 1, "before the reset inside a line");
                #500 rst_n = 1'b0;
                #1 check_outputs(CODE_RESET, 0, "1 ns after rst_n fell");
            end
        join
        compare_line(vsd_shs, signal - dark[0], CODE_RESET, 0, "reset inside a line");
        fork
            run_line(LEVEL_SIGNAL, CODE_RESET, 0, "line with reset held", vsd_shs, signal);
            #100 check_outputs(CODE_RESET, 0, "100 ns after en rose with reset held");
        join
        compare_line(vsd_shs, signal - dark[0], CODE_RESET, 0, "line with reset held");
        rst_n = 1'b1;
        #1000;
        run_line(LEVEL_SIGNAL, 8, 1, "code 8 x2 after the reset", vsd_shs, signal);
        compare_line(vsd_shs, signal - dark[1], 8, 1, "code 8 x2 after the reset");

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
