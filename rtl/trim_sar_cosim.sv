// Top level that ngspice's d_cosim runs through Icarus: the trim SAR, with
// every output stepped through z, high and low in its first picoseconds.
//
// ngspice 45's d_cosim keeps its record of the last output values in event
// memory that it never initialises, and it drops an output change whose new
// value equals that record. An output that leaves reset low and rises for the
// first time in the search (trim4 to trim0, done, comp_clk) was so lost
// whenever the stale memory held a high, which depends on the process's
// earlier allocations and so on the run folder and the environment. Only the
// first report of each output meets that memory. A later report differs from
// the one before it, so it passes whether or not the first was dropped, and
// from then on the record holds a value that d_cosim wrote. So the SAR's
// outputs are preceded by a z from time zero, a high from 1 ps and a low from
// 2 ps: the z is the one report that may be dropped, and high and low always
// pass. They
// leave d_cosim 300 ps later, and the decks that run this top gate them off
// until 1 ns, so the pins never see them.
// Simulation only: the logic that is built is trim_sar alone.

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
    // 0: z from time zero, 1: all high from 1 ps, 2: all low from 2 ps, 3: the SAR from 3 ps.
    logic [1:0] prelude = 2'd0;

    initial begin
        #0.001 prelude = 2'd1;
        #0.001 prelude = 2'd2;
        #0.001 prelude = 2'd3;
    end

    always_comb begin
        case (prelude)
            2'd0:    {trim, mute, done, comp_clk} = 'z;
            2'd1:    {trim, mute, done, comp_clk} = '1;
            2'd2:    {trim, mute, done, comp_clk} = '0;
            default: {trim, mute, done, comp_clk} = {sar_trim, sar_mute, sar_done, sar_comp_clk};
        endcase
    end

endmodule
