// Real-number model of the calibrated downconverter. During the search it stands for the loads,
// the test legs and the comparator: at each STROBE it decides on the legs' step at the present
// code, as the block simulations gave it. Afterwards it gives IIP2 at any code from the plan's
// equation, A = 4 G A_L / (a2 R0 (eps + L)) and P = A^2 / (2 x 100 ohm).

`timescale 1ns / 1ps

module huenull_model (
    input  logic [5:0] trim,
    input  logic       strobe,
    output logic       cmp
);

    localparam real SOURCE_OHM = 100.0;
    localparam real LATCH_DELAY = 3.0;

    // block figures, loaded by the bench
    real gain = 0.0;                  // G, in-phase conversion gain (V/V)
    real loop_attenuation = 1.0;      // A_L, |1 + T| at the IM2 frequency
    real a2 = 0.0;                    // a2_eff per side (A/V^2)
    real load_ohm = 0.0;              // R0, loads' common-mode transimpedance with PG held (ohm)
    real switch_term = 0.0;           // eps, from both switch pairs' offsets
    real comparator_offset = 0.0;     // comparator threshold (V)
    real search_step [64];            // legs' differential step with CAL high (V, P minus N)
    real imbalance [64];              // L, loads' imbalance with CAL low (P larger is positive)

    initial cmp = 1'b0;

    always @(posedge strobe) cmp <= #(LATCH_DELAY) (search_step[trim] > comparator_offset);

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // common mode into differential output at the loads
    function automatic real conversion(input int code);
        return switch_term + imbalance[code];
    endfunction

    // peak tone amplitude at the pins at the intercept
    function automatic real intercept_amplitude(input int code);
        return 4.0 * gain * loop_attenuation / (a2 * load_ohm * magnitude(conversion(code)));
    endfunction

    function automatic real iip2_dbm(input int code);
        real amplitude;
        amplitude = intercept_amplitude(code);
        return 10.0 * $log10(amplitude * amplitude / (2.0 * SOURCE_OHM) / 1e-3);
    endfunction

endmodule
