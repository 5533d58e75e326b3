// Baseband-equivalent model of the mixer at the IF, with its start-up trim loop.

`include "constants.vams"
`include "disciplines.vams"

module mixer(vdd, vss, rf_p, rf_n, lo_p, lo_n, if_p, if_n, mute,
             trim0, trim1, trim2, trim3, trim4, trim5, comp_clk, comp);
    inout vdd, vss, rf_p, rf_n, lo_p, lo_n, if_p, if_n, mute;
    inout trim0, trim1, trim2, trim3, trim4, trim5, comp_clk, comp;
    electrical vdd, vss, rf_p, rf_n, lo_p, lo_n, if_p, if_n, mute;
    electrical trim0, trim1, trim2, trim3, trim4, trim5, comp_clk, comp;
    electrical held;                                            // comparator's sampled input

    // RF PORT AND LO
    parameter real r_port = 100 from (0:inf);                   // differential, matched
    parameter real lo_peak = 0.6 from (0:inf);                  // LO peak differential at which gc holds

    // CONVERSION
    parameter real gc = 10m from (0:inf);                       // IF current per RF port volt, both peak
    parameter real c3 = 0 from [0:inf);                         // 1/V^2 at the port
    parameter real mute_db = 40 from [0:inf);                   // fall of the IF tone with the mute on

    // IF OUTPUT
    parameter real r_if = 1k from (0:inf);                      // differential
    parameter real c_if = 1p from [0:inf);                      // differential
    parameter real v_cm = 1.0;

    // OFFSET AND TRIM DAC
    // Both are differential currents into the IF. The offset holds at code 32 (the reset
    // code), and each group removes its weight from v(if_p) - v(if_n) when its bit is set.
    parameter real i_offset = 0;
    parameter real w0 = 1u from [0:inf);
    parameter real w1 = 2u from [0:inf);
    parameter real w2 = 4u from [0:inf);
    parameter real w3 = 8u from [0:inf);
    parameter real w4 = 16u from [0:inf);
    parameter real w5 = 32u from [0:inf);

    // COMPARATOR
    parameter real ripple = 0;                                  // LO ripple at its input, peak
    parameter real v_os = 0;                                    // input offset
    parameter real t_track = 50p from (0:inf);                  // tracking time constant while reset
    parameter real c_hold = 1p from (0:inf);
    parameter real v_decide = 10u from (0:inf);                 // input that drives comp to 88% of the rail

    // LOGIC INPUTS
    parameter real v_logic = 50m from (0:inf);                  // width of each input's threshold

    real rail, lo, pass, v_in, i_rf, i_trim, track, v_cmp;
    real bit0, bit1, bit2, bit3, bit4, bit5, muted;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    analog begin
        rail = V(vdd, vss);

        // LOGIC LEVELS
        bit0 = level(V(trim0, vss), rail / 2, v_logic);
        bit1 = level(V(trim1, vss), rail / 2, v_logic);
        bit2 = level(V(trim2, vss), rail / 2, v_logic);
        bit3 = level(V(trim3, vss), rail / 2, v_logic);
        bit4 = level(V(trim4, vss), rail / 2, v_logic);
        bit5 = level(V(trim5, vss), rail / 2, v_logic);
        muted = level(V(mute, vss), rail / 2, v_logic);
        track = 1 - level(V(comp_clk, vss), rail / 2, v_logic);

        // RF PORT
        I(rf_p, rf_n) <+ V(rf_p, rf_n) / r_port;

        // CONVERSION
        // The mute shorts the port ahead of the transconductor, so it scales the input.
        // A product with the LO normalised to 2 cos(w t) puts gc v at the IF.
        pass = 1 - muted * (1 - pow(10, -mute_db / 20));
        v_in = pass * V(rf_p, rf_n);
        lo = V(lo_p, lo_n) / lo_peak;
        i_rf = 2 * lo * gc * (v_in - c3 * pow(v_in, 3));

        // TRIM DAC, RELATIVE TO CODE 32
        i_trim = w0 * bit0 + w1 * bit1 + w2 * bit2 + w3 * bit3 + w4 * bit4 + w5 * (bit5 - 1);

        // IF OUTPUT
        I(if_p, vss) <+ (V(if_p, vss) - v_cm) / (r_if / 2);
        I(if_n, vss) <+ (V(if_n, vss) - v_cm) / (r_if / 2);
        I(if_p, if_n) <+ c_if * ddt(V(if_p, if_n));
        I(if_p, if_n) <+ -(i_rf + i_offset - i_trim);

        // COMPARATOR
        // The input is tracked while comp_clk is low and held from its rising edge, where
        // the latch decides. The SAR reads comp at the next rising clk edge, before
        // comp_clk falls again.
        v_cmp = V(if_p, if_n) + ripple * lo - v_os;
        I(held, vss) <+ c_hold * ddt(V(held, vss));
        I(held, vss) <+ (V(held, vss) - v_cmp) * (track * c_hold / t_track + 1e-15);
        V(comp, vss) <+ rail * level(V(held, vss), 0, v_decide);
    end
endmodule
