// Real-number model of the Eskel stage: AM-AM and AM-PM at 3.0 GHz and the trim code to core current.
`timescale 1ns / 1ps

module eskel_model #(
    // Defaults are the fit of the model bench at tt on the extracted core, and every
    // parameter is overridden per corner from that bench's record.

    // INPUT AND LOAD
    parameter real R_IN_OHM = 100.0,             // differential input
    parameter real R_LOAD_OHM = 50.0,            // differential load

    // AM-AM
    parameter real GAIN_SS_DB = 20.022,          // transducer gain at the smallest drive
    parameter real EXPANSION_DB = 16.065,        // limit of the expansion term
    parameter real V_EXPANSION = 0.1984,         // input amplitude at half that limit, V
    parameter real EXPANSION_ORDER = 2.616,
    parameter real V_SATURATION = 3.713,         // output amplitude limit, V
    parameter real SMOOTHNESS = 1.091,           // Rapp p

    // AM-PM
    parameter real PHASE_PER_EXPANSION = 4.679,  // deg per dB of expansion
    parameter real PHASE_PER_COMPRESSION = -4.934,  // deg per dB of compression

    // TRIM
    parameter real IQ_CODE0_MA = 13.540,         // core current at code 0, ROUND low
    parameter real IQ_LSB_MA = 0.4032            // core current step per code
) (
    input  real        amplitude_in,           // differential input amplitude, V
    input  logic [4:0] trim_code,
    input  logic       round,                  // half-LSB cell
    input  real        die_scale,              // process and mismatch factor on the core current
    output real        amplitude_out,          // differential output amplitude at the load, V
    output real        gain_db,                // transducer gain
    output real        phase_deg,              // output phase against small signal
    output real        iq_ma                   // core quiescent current
);

    localparam real GAIN_SS = 10.0 ** (GAIN_SS_DB / 20.0) * $sqrt(R_LOAD_OHM / R_IN_OHM);
    localparam real EXPANSION = 10.0 ** (EXPANSION_DB / 20.0);

    // GAIN EXPANSION
    // G(v) = G_ss (1 + (X - 1) s),  s = (v / v_x)^n / (1 + (v / v_x)^n)
    function automatic real expanded_gain(input real v);
        real s;
        s = (v / V_EXPANSION) ** EXPANSION_ORDER;
        s = s / (1.0 + s);
        return GAIN_SS * (1.0 + (EXPANSION - 1.0) * s);
    endfunction

    // RAPP COMPRESSION
    // v_out = u / (1 + (u / v_sat)^(2p))^(1 / 2p),  u = G(v) v
    function automatic real compressed(input real u);
        return u / (1.0 + (u / V_SATURATION) ** (2.0 * SMOOTHNESS)) ** (1.0 / (2.0 * SMOOTHNESS));
    endfunction

    // AM-PM
    // phi = k_x 20 log(u / (G_ss v)) + k_c 20 log(u / v_out)
    function automatic real phase_of(input real v, input real u, input real v_out);
        return PHASE_PER_EXPANSION * 20.0 * $log10(u / (GAIN_SS * v))
            + PHASE_PER_COMPRESSION * 20.0 * $log10(u / v_out);
    endfunction

    // CODE TO CURRENT
    // I = k_die (I_0 + I_lsb (code + round / 2))
    function automatic real core_current(input logic [4:0] code, input logic half, input real scale);
        return scale * (IQ_CODE0_MA + IQ_LSB_MA * (real'(code) + (half ? 0.5 : 0.0)));
    endfunction

    real linear_out;

    always @* begin
        linear_out = expanded_gain(amplitude_in) * amplitude_in;
        amplitude_out = compressed(linear_out);
        gain_db = amplitude_in > 0.0
            ? 20.0 * $log10(amplitude_out / amplitude_in) + 10.0 * $log10(R_IN_OHM / R_LOAD_OHM)
            : GAIN_SS_DB;
        phase_deg = amplitude_in > 0.0 ? phase_of(amplitude_in, linear_out, amplitude_out) : 0.0;
        iq_ma = core_current(trim_code, round, die_scale);
    end

endmodule
