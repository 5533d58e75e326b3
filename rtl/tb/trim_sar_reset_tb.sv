// Reset test of the trim SAR with unknown clock and comparator inputs.

`timescale 1ns / 1ps

module trim_sar_reset_tb;

    localparam real PERIOD = 50.0;             // ns, 20 MHz
    localparam real NEAR = 0.001;              // ns, sampling after an edge
    localparam int HOLD_CYCLES = 4;
    localparam int SEARCH_CYCLES = 16;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic comp_drive = 1'bz;                   // floating until the search
    wire comp;
    logic [5:0] trim;
    logic mute;
    logic done;
    logic comp_clk;

    int unknowns = 0;

    assign comp = comp_drive;

    trim_sar dut (
        .clk(clk),
        .rst_n(rst_n),
        .comp(comp),
        .trim(trim),
        .mute(mute),
        .done(done),
        .comp_clk(comp_clk)
    );

    // SAMPLING
    // Each output counts once in each step, however often it is seen unknown.
    bit [3:0] seen;

    task automatic sample(input bit with_trim);
        if (with_trim && $isunknown(trim))
            seen[0] = 1'b1;
        if ($isunknown(mute))
            seen[1] = 1'b1;
        if ($isunknown(done))
            seen[2] = 1'b1;
        if ($isunknown(comp_clk))
            seen[3] = 1'b1;
    endtask

    task automatic close_step(input string step);
        if (seen != 4'b0)
            $display("miss: %s, unknown trim %b mute %b done %b comp_clk %b", step, seen[0],
                     seen[1], seen[2], seen[3]);
        unknowns += $countones(seen);
        seen = 4'b0;
    endtask

    task automatic sample_cycles(input int cycles, input bit with_trim);
        repeat (cycles) begin
            @(posedge clk) #(NEAR);
            sample(with_trim);
            @(negedge clk) #(NEAR);
            sample(with_trim);
        end
    endtask

    initial begin
        seen = 4'b0;

        // RESET WITH THE CLOCK UNKNOWN
        #(PERIOD);
        rst_n = 1'b0;
        #(PERIOD);
        sample(1'b1);
        close_step("reset with the clock unknown");

        // RESET WITH THE CLOCK RUNNING
        clk = 1'b0;
        fork
            forever #(PERIOD / 2) clk = ~clk;
        join_none
        sample_cycles(HOLD_CYCLES, 1'b1);
        close_step("reset with the clock running");

        // RELEASE WITH THE COMPARATOR UNKNOWN
        // The code takes the comparator's unknown decisions by design, so only the
        // control outputs are counted once reset is released.
        comp_drive = 1'bx;
        @(negedge clk);
        rst_n = 1'b1;
        sample_cycles(SEARCH_CYCLES, 1'b0);
        close_step("search with the comparator unknown");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
