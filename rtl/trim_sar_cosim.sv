// Simulation top that ngspice's d_cosim runs through Icarus: trim_sar behind the output prelude.

`timescale 1ns / 1ps

module trim_sar_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic [5:0] trim,
    output logic       mute,
    output logic       done,
    output logic       comp_clk
);

    logic [5:0] sar_trim;
    logic       sar_mute;
    logic       sar_done;
    logic       sar_comp_clk;

    trim_sar sar (
        .clk      (clk),
        .rst_n    (rst_n),
        .comp     (comp),
        .trim     (sar_trim),
        .mute     (sar_mute),
        .done     (sar_done),
        .comp_clk (sar_comp_clk)
    );

    // OUTPUT PRELUDE
    logic [8:0] pins;

    cosim_prelude #(.WIDTH(9)) prelude (
        .logic_out ({sar_trim, sar_mute, sar_done, sar_comp_clk}),
        .pins      (pins)
    );

    assign {trim, mute, done, comp_clk} = pins;

endmodule
