// Reset test of the I and Q trim SARs with unknown clock and comparator inputs.

`timescale 1ns / 1ps

module trim_sar_iq_reset_tb;

    localparam real PERIOD = 50.0;             // ns, 20 MHz
    localparam real NEAR = 0.001;              // ns, sampling after an edge
    localparam int HOLD_CYCLES = 4;
    localparam int SEARCH_CYCLES = 16;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic comp_i_drive = 1'bz;                 // floating until the search
    logic comp_q_drive = 1'bz;
    wire comp_i;
    wire comp_q;
    logic [5:0] trim_i;
    logic [5:0] trim_q;
    logic mute;
    logic done;
    logic comp_clk;

    int unknowns = 0;

    assign comp_i = comp_i_drive;
    assign comp_q = comp_q_drive;

    trim_sar_iq dut (
        .clk(clk),
        .rst_n(rst_n),
        .comp_i(comp_i),
        .comp_q(comp_q),
        .trim_i(trim_i),
        .trim_q(trim_q),
        .mute(mute),
        .done(done),
        .comp_clk(comp_clk)
    );

    // SAMPLING
    // Each output counts once in each step, however often it is seen unknown.
    bit [4:0] seen;

    task automatic sample(input bit with_trim);
        if (with_trim && $isunknown(trim_i))
            seen[0] = 1'b1;
        if (with_trim && $isunknown(trim_q))
            seen[1] = 1'b1;
        if ($isunknown(mute))
            seen[2] = 1'b1;
        if ($isunknown(done))
            seen[3] = 1'b1;
        if ($isunknown(comp_clk))
            seen[4] = 1'b1;
    endtask

    task automatic close_step(input string step);
        if (seen != 5'b0)
            $display("miss: %s, unknown trim_i %b trim_q %b mute %b done %b comp_clk %b", step,
                     seen[0], seen[1], seen[2], seen[3], seen[4]);
        unknowns += $countones(seen);
        seen = 5'b0;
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
        seen = 5'b0;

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

        // RELEASE WITH THE COMPARATORS UNKNOWN
        // The codes take the comparators' unknown decisions by design, so only the
        // control outputs are counted once reset is released.
        comp_i_drive = 1'bx;
        comp_q_drive = 1'bx;
        @(negedge clk);
        rst_n = 1'b1;
        sample_cycles(SEARCH_CYCLES, 1'b0);
        close_step("search with the comparators unknown");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
