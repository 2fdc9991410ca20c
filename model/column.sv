// Real-number model of one Eupax column, from the photodiode node to the current into the ADC.
`timescale 1ns / 1ps

// Each coefficient can be set at run time as +NAME=value, which is how the model bench hands
// over the figures that it fitted to the block runs of a corner.
`define COLUMN_COEFFICIENT(NAME) if ($value$plusargs(`"NAME=%g`", value)) NAME = value;

module column_model (
    input  real         pd,            // V, photodiode node
    input  real         vref2,         // V, reference source
    input  real         vref1,         // V, reference source
    input  logic        en,
    input  logic        shs,
    input  logic        shr,
    input  logic        rd,
    input  logic        gsel_q,
    input  logic [31:0] tap_n,
    output real         iout,          // A, sunk from the ADC during rd
    output real         vsd            // V, regulated source-drain voltage of Mtr
);

    // COEFFICIENTS
    // The defaults are the typical corner's, as the model bench fits them on the extracted core.

    // TRANSCONDUCTOR
    // Mtr's channel conductance per volt of Vsd is a cubic in the gate drive u = Vsg - u0, and the
    // triode's square term in Vsd has a linear term in u of its own.
    real u0 = 1.15;                    // V, middle of the gate drive over the swing
    real g0 = 43.9e-6;                 // A/V at u = 0
    real g1 = 74.0e-6;                 // A/V^2
    real g2 = 5.9e-6;                  // A/V^3
    real g3 = -30.5e-6;                // A/V^4
    real h0 = 31.9e-6;                 // A/V^2
    real h1 = 13.5e-6;                 // A/V^3
    real r_vref2 = 10.0;               // ohm, source resistance of vref2, whose drop enters Vsd

    // VSD LOOP AND TRIM DAC
    real vos0 = 0.09e-3;               // V, sense - vref1t at zero pixel current, vref1t 1.478 V
    real vos_i = 2.3;                  // V/A, its change with the pixel current
    real vos_cm = -0.1e-3;             // V/V, its change with vref1t
    real dac_step = -1.0e-3;           // V a code, negative because Vsd rises with the code
    real dac_offset = 0.0;             // V, vref1t - vref1 at code 16
    real ika = 1.04e-6;                // A, keep-alive current through Msel

    // MIRROR
    real ratio1_0 = 1.0025;            // output over input at x1, at zero input
    real ratio1_i = -343.0;            // 1/A, its slope in the input current
    real ratio2_0 = 1.0025;            // the same at x2, over twice the input
    real ratio2_i = -343.0;

    // CDS AND OUTPUT MEMORY
    real i_ped1 = 1.19e-6;             // A, output at equal samples, x1
    real mem_gain1 = 0.998;            // output over the difference of the samples, x1
    real i_ped2 = 1.20e-6;             // A, x2
    real mem_gain2 = 0.999;
    real g_out = 1.4e-9;               // A/V, output conductance seen from the ADC
    real v_fit = 0.9;                  // V, ADC level of the memory runs
    real v_adc = 0.9;                  // V, ADC input level
    real r_adc = 100.0;                // ohm, ADC input resistance

    real value;
    real vref1t;
    real signal_sample = 0.0, reset_sample = 0.0, held = 0.0;
    integer code;
    logic loaded = 1'b0;

    initial begin
        `COLUMN_COEFFICIENT(u0)
        `COLUMN_COEFFICIENT(g0)
        `COLUMN_COEFFICIENT(g1)
        `COLUMN_COEFFICIENT(g2)
        `COLUMN_COEFFICIENT(g3)
        `COLUMN_COEFFICIENT(h0)
        `COLUMN_COEFFICIENT(h1)
        `COLUMN_COEFFICIENT(r_vref2)
        `COLUMN_COEFFICIENT(vos0)
        `COLUMN_COEFFICIENT(vos_i)
        `COLUMN_COEFFICIENT(vos_cm)
        `COLUMN_COEFFICIENT(dac_step)
        `COLUMN_COEFFICIENT(dac_offset)
        `COLUMN_COEFFICIENT(ika)
        `COLUMN_COEFFICIENT(ratio1_0)
        `COLUMN_COEFFICIENT(ratio1_i)
        `COLUMN_COEFFICIENT(ratio2_0)
        `COLUMN_COEFFICIENT(ratio2_i)
        `COLUMN_COEFFICIENT(i_ped1)
        `COLUMN_COEFFICIENT(mem_gain1)
        `COLUMN_COEFFICIENT(i_ped2)
        `COLUMN_COEFFICIENT(mem_gain2)
        `COLUMN_COEFFICIENT(g_out)
        `COLUMN_COEFFICIENT(v_fit)
        `COLUMN_COEFFICIENT(v_adc)
        `COLUMN_COEFFICIENT(r_adc)
        loaded = 1'b1;
    end

    // TRIM DAC
    // Exactly one tap is on. Any other pattern leaves vref1t undefined, and NaN carries it to iout.
    function automatic integer tap_code(input logic [31:0] taps);
        integer index, found, count;
        found = -1;
        count = 0;
        for (index = 0; index < 32; index = index + 1)
            if (taps[index] === 1'b0) begin
                found = index;
                count = count + 1;
            end else if (taps[index] !== 1'b1)
                count = count + 2;
        return count == 1 ? found : -1;
    endfunction

    always @(tap_n or vref1 or loaded) begin
        code = tap_code(tap_n);
        vref1t = code < 0 ? $bitstoreal(64'h7ff8_0000_0000_0000) : vref1 + dac_offset + (code - 16) * dac_step;
    end

    // MTR IN TRIODE
    function automatic real transconductor(input real gate_drive, input real drain);
        real u;
        u = gate_drive - u0;
        return drain * (g0 + g1 * u + g2 * u * u + g3 * u * u * u) - drain * drain * (h0 + h1 * u);
    endfunction

    // REGULATED VSD
    // The loop holds sense at vref1t plus its offset, and vref2 drops with Mtr's current, so Vsd
    // and the current are solved together by a few fixed-point steps.
    function automatic real loop_vsd(input real reference, input real tap, input real current);
        return reference - r_vref2 * current - tap - (vos0 + vos_i * current + vos_cm * (tap - 1.478));
    endfunction

    function automatic real pixel_current(input real level, input real reference, input real tap);
        real current;
        integer step;
        current = 0.0;
        for (step = 0; step < 5; step = step + 1)
            current = transconductor(reference - r_vref2 * current - level, loop_vsd(reference, tap, current));
        return current;
    endfunction

    always @(en or pd or vref2 or vref1t)
        vsd = en ? loop_vsd(vref2, vref1t, pixel_current(pd, vref2, vref1t)) : 0.0;

    // MIRROR X1 AND X2
    function automatic real mirrored(input real current, input logic double);
        return double ? 2.0 * current * (ratio2_0 + ratio2_i * current)
                      : current * (ratio1_0 + ratio1_i * current);
    endfunction

    // SAMPLES
    // Nothing conducts while en is low, so a sample taken then is zero.
    always @(negedge shs)
        signal_sample = en ? mirrored(pixel_current(pd, vref2, vref1t) + ika, gsel_q) : 0.0;

    always @(negedge shr) begin
        reset_sample = en ? mirrored(pixel_current(pd, vref2, vref1t) + ika, gsel_q) : 0.0;
        held = gsel_q ? i_ped2 + mem_gain2 * (signal_sample - reset_sample)
                      : i_ped1 + mem_gain1 * (signal_sample - reset_sample);
    end

    // READ INTO THE ADC
    always @(rd or en or held)
        iout = rd && en ? (held + g_out * (v_adc - v_fit)) / (1.0 + g_out * r_adc) : 0.0;

endmodule
