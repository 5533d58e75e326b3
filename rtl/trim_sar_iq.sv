// Start-up logic of the image-reject mixer, with the I and Q trim SARs searching side by side.

`timescale 1ns / 1ps

module trim_sar_iq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp_i,
    input  logic       comp_q,
    output logic [5:0] trim_i,
    output logic [5:0] trim_q,
    output logic       mute,
    output logic       done,
    output logic       comp_clk
);

    logic mute_i, mute_q;
    logic done_i, done_q;
    logic comp_clk_i, comp_clk_q;

    // I PATH
    trim_sar sar_i (
        .clk      (clk),
        .rst_n    (rst_n),
        .comp     (comp_i),
        .trim     (trim_i),
        .mute     (mute_i),
        .done     (done_i),
        .comp_clk (comp_clk_i)
    );

    // Q PATH
    trim_sar sar_q (
        .clk      (clk),
        .rst_n    (rst_n),
        .comp     (comp_q),
        .trim     (trim_q),
        .mute     (mute_q),
        .done     (done_q),
        .comp_clk (comp_clk_q)
    );

    // SHARED OUTPUTS
    assign mute = mute_i | mute_q;
    assign done = done_i & done_q;

    // COMPARATOR CLOCK
    // Synthesis may merge the two SARs' reset synchronisers. Where they stay
    // apart, a release near a clock edge can leave one SAR a cycle behind the
    // other, so the comparator clocks are ORed to give both searches their six
    // evaluations. The extra pulse falls in the other path's settle or finish
    // state, which ignores it. Both gated clocks rise with the falling edge of
    // clk and fall with the rising one, so their OR cannot glitch.
    assign comp_clk = comp_clk_i | comp_clk_q;

endmodule
