// Real-number model of the Phorvo analog side (PTAT and CTAT sources, the 512-unit DAC and the
// current comparator on the sum node). The DAC's bits are fractions of I_FS = 8 I_P + I_C, and
// CMP is high when they (with the off units' leakage) beat the numerator 11 I_P plus the
// comparator's trip current. Every current settles at once, and PD high draws nothing. The
// defaults are the ideal design, and benches/model.py fits the parameters to block runs.

`timescale 1ns/1ps

module phorvo_analog #(
    // reference point of every polynomial
    parameter real T_REF_C      = 27.0,
    parameter real VDD_REF      = 1.2,

    // PTAT: I_P = IP_PER_KELVIN T_K (1 + IP_SLOPE dT + IP_CURVE dT^2) (1 + IP_SUPPLY dV)
    parameter real IP_PER_KELVIN = 2.865e-9,
    parameter real IP_SLOPE      = 0.0,
    parameter real IP_CURVE      = 0.0,
    parameter real IP_SUPPLY     = 0.0,

    // CTAT: I_C = IC_REF (1 + IC_SLOPE dT + IC_CURVE dT^2) (1 + IC_SUPPLY dV)
    parameter real IC_REF    = 6.06e-6,
    parameter real IC_SLOPE  = -3.46e-3,
    parameter real IC_CURVE  = 0.0,
    parameter real IC_SUPPLY = 0.0,

    // ratios of the design
    parameter real FS_RATIO        = 8.0,
    parameter real NUMERATOR_RATIO = 11.0,
    parameter real NUMERATOR_SLOPE = 0.0,
    parameter real NUMERATOR_CURVE = 0.0,
    parameter real BANK_UNITS      = 512.0,

    // bank against I_FS, and each bit against its 2^k units of the bank
    parameter real BANK_GAIN  = 1.0,
    parameter real BANK_SLOPE = 0.0,
    parameter real BANK_CURVE = 0.0,
    parameter real BIT0_GAIN = 1.0,
    parameter real BIT1_GAIN = 1.0,
    parameter real BIT2_GAIN = 1.0,
    parameter real BIT3_GAIN = 1.0,
    parameter real BIT4_GAIN = 1.0,
    parameter real BIT5_GAIN = 1.0,
    parameter real BIT6_GAIN = 1.0,
    parameter real BIT7_GAIN = 1.0,
    parameter real BIT8_GAIN = 1.0,
    parameter real BIT_GAIN_SLOPE = 0.0,

    // leakage of all 511 units off, growing by e every LEAK_SCALE_C
    parameter real LEAK_REF     = 0.0,
    parameter real LEAK_SCALE_C = 15.0,

    // comparator trip: the extra DAC current needed to raise CMP
    parameter real TRIP_REF   = 0.0,
    parameter real TRIP_SLOPE = 0.0,
    parameter real TRIP_CURVE = 0.0
) (
    input  real        temp_c,
    input  real        vdd,
    input  logic       pd,
    input  logic [8:0] b,
    output logic       cmp
);

    real dt, dv, temp_k;
    real i_p, i_c, i_fs, i_unit, i_numerator;
    real i_dac, i_leak, i_trip;
    real units_on;

    function automatic real bit_gain(input int k);
        case (k)
            0: bit_gain = BIT0_GAIN;
            1: bit_gain = BIT1_GAIN;
            2: bit_gain = BIT2_GAIN;
            3: bit_gain = BIT3_GAIN;
            4: bit_gain = BIT4_GAIN;
            5: bit_gain = BIT5_GAIN;
            6: bit_gain = BIT6_GAIN;
            7: bit_gain = BIT7_GAIN;
            default: bit_gain = BIT8_GAIN;
        endcase
    endfunction

    // explicit list, because @* would also wake on the currents this block writes
    always @(temp_c, vdd, pd, b) begin
        dt     = temp_c - T_REF_C;
        dv     = vdd - VDD_REF;
        temp_k = temp_c + 273.15;

        // sources
        i_p  = IP_PER_KELVIN * temp_k * (1.0 + IP_SLOPE * dt + IP_CURVE * dt * dt) * (1.0 + IP_SUPPLY * dv);
        i_c  = IC_REF * (1.0 + IC_SLOPE * dt + IC_CURVE * dt * dt) * (1.0 + IC_SUPPLY * dv);
        i_fs = FS_RATIO * i_p + i_c;
        i_numerator = NUMERATOR_RATIO * (1.0 + NUMERATOR_SLOPE * dt + NUMERATOR_CURVE * dt * dt) * i_p;

        // DAC
        i_unit   = BANK_GAIN * (1.0 + BANK_SLOPE * dt + BANK_CURVE * dt * dt) * i_fs / BANK_UNITS;
        i_dac    = 0.0;
        units_on = 0.0;
        for (int k = 0; k < 9; k++)
            if (b[k]) begin
                i_dac    = i_dac + bit_gain(k) * (1.0 + BIT_GAIN_SLOPE * dt) * (2.0 ** k) * i_unit;
                units_on = units_on + (2.0 ** k);
            end
        i_leak = LEAK_REF * $exp(dt / LEAK_SCALE_C) * (511.0 - units_on) / 511.0;

        // comparator
        i_trip = TRIP_REF + TRIP_SLOPE * dt + TRIP_CURVE * dt * dt;

        if (pd) begin
            i_p = 0.0; i_c = 0.0; i_fs = 0.0; i_numerator = 0.0;
            i_dac = 0.0; i_leak = 0.0; i_trip = 0.0;
            cmp = 1'b0;
        end else begin
            cmp = (i_dac + i_leak > i_numerator + i_trip);
        end
    end

endmodule
