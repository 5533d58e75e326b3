// Output prelude of the d_cosim simulation tops.

// ngspice 45's d_cosim keeps its record of the last output values in event
// memory that it never initialises, and it drops an output change whose new
// value equals that record. An output that leaves reset low and rises for the
// first time in the search (trim4 to trim0, done, comp_clk) was so lost
// whenever the stale memory held a high, which depends on the process's
// earlier allocations and so on the run folder and the environment. Only the
// first report of each output meets that memory. A later report differs from
// the one before it, so it passes whether or not the first was dropped, and
// from then on the record holds a value that d_cosim wrote. So every output is
// preceded by a z from time zero, a high from 1 ps and a low from 2 ps: the z
// is the one report that may be dropped, and high and low always pass. They
// leave d_cosim 300 ps later, and the decks gate the outputs off until 1 ns,
// so the pins never see them. Simulation only.

`timescale 1ns / 1ps

module cosim_prelude #(
    parameter int WIDTH = 1
) (
    input  logic [WIDTH-1:0] logic_out,    // the top's logic
    output logic [WIDTH-1:0] pins          // to d_cosim
);

    // 0: z from time zero, 1: all high from 1 ps, 2: all low from 2 ps, 3: the logic from 3 ps.
    logic [1:0] step = 2'd0;

    initial begin
        #0.001 step = 2'd1;
        #0.001 step = 2'd2;
        #0.001 step = 2'd3;
    end

    always_comb begin
        case (step)
            2'd0:    pins = 'z;
            2'd1:    pins = '1;
            2'd2:    pins = '0;
            default: pins = logic_out;
        endcase
    end

endmodule
