// Simulation top that ngspice's d_cosim runs through Icarus: trim_sar_iq behind the output prelude.

`timescale 1ns / 1ps

module trim_sar_iq_cosim (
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

    logic [5:0] sar_trim_i;
    logic [5:0] sar_trim_q;
    logic       sar_mute;
    logic       sar_done;
    logic       sar_comp_clk;

    trim_sar_iq sar (
        .clk      (clk),
        .rst_n    (rst_n),
        .comp_i   (comp_i),
        .comp_q   (comp_q),
        .trim_i   (sar_trim_i),
        .trim_q   (sar_trim_q),
        .mute     (sar_mute),
        .done     (sar_done),
        .comp_clk (sar_comp_clk)
    );

    // OUTPUT PRELUDE
    logic [14:0] pins;

    cosim_prelude #(.WIDTH(15)) prelude (
        .logic_out ({sar_trim_i, sar_trim_q, sar_mute, sar_done, sar_comp_clk}),
        .pins      (pins)
    );

    assign {trim_i, trim_q, mute, done, comp_clk} = pins;

endmodule
