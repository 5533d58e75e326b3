// Top level that ngspice's d_cosim runs through Icarus: the I and Q trim SARs, with
// every output stepped through z, high and low in its first picoseconds.
//
// ngspice 45's d_cosim keeps its record of the last output values in event
// memory that it never initialises, and it drops an output change whose new
// value equals that record. An output whose first real change is a rise (most
// trim bits, done, comp_clk) is then lost whenever the stale memory holds a high.
// Only the first report of each output meets that memory, so every output is
// preceded by a z from time zero, a high from 1 ps and a low from 2 ps. The z
// is the one report that may be dropped, and the high and low always pass.
// They leave d_cosim 300 ps later, and the decks gate the outputs off until
// 1 ns, so the pins never see them (rtl/trim_sar_cosim.sv does the same).
// Simulation only: the logic that is built is trim_sar_iq alone.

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
    // 0: z from time zero, 1: all high from 1 ps, 2: all low from 2 ps, 3: the SARs from 3 ps.
    logic [1:0] prelude = 2'd0;

    initial begin
        #0.001 prelude = 2'd1;
        #0.001 prelude = 2'd2;
        #0.001 prelude = 2'd3;
    end

    always_comb begin
        case (prelude)
            2'd0:    {trim_i, trim_q, mute, done, comp_clk} = 'z;
            2'd1:    {trim_i, trim_q, mute, done, comp_clk} = '1;
            2'd2:    {trim_i, trim_q, mute, done, comp_clk} = '0;
            default: {trim_i, trim_q, mute, done, comp_clk} =
                         {sar_trim_i, sar_trim_q, sar_mute, sar_done, sar_comp_clk};
        endcase
    end

endmodule
