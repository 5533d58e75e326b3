// Self-checking testbench of the trim SAR around a behavioural model of the offset loop.

`timescale 1ns / 1ps

module trim_sar_tb;

    localparam real PERIOD = 50.0;             // ns, 20 MHz
    localparam real IF_SETTLE = 10.0;          // ns, IF response to a new code
    localparam real DECIDE = 5.0;              // ns, comparator decision delay
    localparam real NEAR = 0.001;              // ns, release beside an edge and sampling after one
    localparam int SEARCH_CYCLES = 10;         // synchroniser 2, reset exit 1, settle 1, bits 6
    localparam int BUDGET_CYCLES = 16;
    localparam int EVALUATIONS = 6;
    localparam int WATCH_CYCLES = 4;
    localparam logic [5:0] MIDSCALE = 6'd32;
    localparam logic [5:0] FULL_SCALE = 6'd63;
    localparam int DRAWS = 1000;
    localparam int DEFAULT_SEED = 20260;
    localparam int MISSES_SHOWN = 20;

    // LOOP STATISTICS
    localparam real OFFSET_SIGMA = 8.0;        // mV at code 32
    localparam real COMP_OFFSET_SIGMA = 1.2;   // mV
    localparam real STEP_MIN = 1.0;            // mV
    localparam real STEP_MAX = 1.5;            // mV
    localparam real WEIGHT_SIGMA = 0.01;       // relative, each group
    localparam real CARRY_LIMIT = 0.5;         // steps
    localparam real BEYOND_RANGE = 60.0;       // mV, past either end of the DAC

    typedef enum {HOLD, SEARCH, FINISHED} phase_t;
    typedef enum {ON_EDGE, BEFORE_EDGE, AFTER_EDGE, ANY_PHASE} placement_t;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic comp = 1'b0;
    logic [5:0] trim;
    logic mute;
    logic done;
    logic comp_clk;

    phase_t phase = HOLD;
    int failures = 0;
    int evaluations = 0;
    int seed = DEFAULT_SEED;
    int draw;

    real offset;                               // mV, v(if_p) - v(if_n) at code 32
    real comp_offset;                          // mV
    real weight [6];                           // mV each group takes off the IF, bit 0 first
    logic [5:0] settled_trim = MIDSCALE;       // code the IF has settled to

    trim_sar dut (
        .clk(clk),
        .rst_n(rst_n),
        .comp(comp),
        .trim(trim),
        .mute(mute),
        .done(done),
        .comp_clk(comp_clk)
    );

    always #(PERIOD / 2) clk = ~clk;

    // RANDOM DRAWS
    function automatic real uniform();
        return ($urandom + 0.5) / 4294967296.0;
    endfunction

    function automatic real gauss();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.14159265358979 * uniform());
    endfunction

    function automatic real worst_carry();
        real below = 0.0;
        real span = 0.0;
        real step;
        real worst = 0.0;
        for (int k = 0; k < 6; k++)
            span += weight[k];
        step = span / 63.0;
        for (int k = 0; k < 6; k++) begin
            if ($abs(weight[k] - below - step) / step > worst)
                worst = $abs(weight[k] - below - step) / step;
            below += weight[k];
        end
        return worst;
    endfunction

    // Directed offsets beyond the range lead the draws.
    task automatic draw_loop(input int index);
        real step = STEP_MIN + (STEP_MAX - STEP_MIN) * uniform();
        do begin
            for (int k = 0; k < 6; k++)
                weight[k] = (1 << k) * step * (1.0 + WEIGHT_SIGMA * gauss());
        end while (worst_carry() > CARRY_LIMIT);
        comp_offset = COMP_OFFSET_SIGMA * gauss();
        case (index)
            0: offset = BEYOND_RANGE;
            1: offset = -BEYOND_RANGE;
            default: offset = OFFSET_SIGMA * gauss();
        endcase
    endtask

    // ANALOG LOOP
    function automatic real if_offset(input logic [5:0] code);
        real level = offset;
        for (int k = 0; k < 6; k++) begin
            if (code[k])
                level -= weight[k];
            if (MIDSCALE[k])
                level += weight[k];
        end
        return level;
    endfunction

    function automatic logic decision(input logic [5:0] code);
        return if_offset(code) > comp_offset;
    endfunction

    always @(trim)
        settled_trim <= #(IF_SETTLE) trim;

    // The comparator latches on the rising edge of comp_clk and holds until the next one.
    always @(posedge comp_clk)
        comp <= #(DECIDE) decision(settled_trim);

    // REFERENCE SEARCH
    // With unequal steps the loop cannot tell the code of smallest residual from its
    // neighbour, only where the comparator's decision flips. A correct search ends on the
    // last code before that crossing (or at an end of the range), whose residual is then
    // within one step of zero. The code is checked against a reference search on the same
    // decisions and, whatever the search order, against that crossing.
    function automatic logic [5:0] reference_code();
        logic [5:0] code = '0;
        for (int k = 5; k >= 0; k--) begin
            code[k] = 1'b1;
            code[k] = decision(code);
        end
        return code;
    endfunction

    function automatic bit at_crossing(input logic [5:0] code);
        if (code != 6'd0 && !decision(code))
            return 1'b0;
        if (code != FULL_SCALE && decision(code + 6'd1))
            return 1'b0;
        return 1'b1;
    endfunction

    // CHECKS
    task automatic miss(input string text);
        failures++;
        if (failures <= MISSES_SHOWN)
            $display("miss: draw %0d at %0t ps, %s", draw, $time, text);
    endtask

    task automatic check_reset_levels(input string when);
        if (trim !== MIDSCALE)
            miss($sformatf("trim %b while reset holds (%s)", trim, when));
        if (mute !== 1'b1)
            miss($sformatf("mute %b while reset holds (%s)", mute, when));
        if (done !== 1'b0)
            miss($sformatf("done %b while reset holds (%s)", done, when));
        if (comp_clk !== 1'b0)
            miss($sformatf("comp_clk %b while reset holds (%s)", comp_clk, when));
    endtask

    always @(posedge comp_clk) begin
        if (phase == SEARCH)
            evaluations++;
        else
            miss($sformatf("comp_clk rose outside the search (phase %s)", phase.name()));
        if (clk !== 1'b0)
            miss("comp_clk rose while clk was high");
    end

    // RESET AND RELEASE
    task automatic assert_reset(input string when);
        phase = HOLD;
        rst_n = 1'b0;
        #(NEAR);
        check_reset_levels(when);
    endtask

    task automatic hold_reset(input int cycles);
        repeat (cycles) begin
            @(posedge clk) #(NEAR);
            check_reset_levels("after a rising edge");
            @(negedge clk) #(NEAR);
            check_reset_levels("after a falling edge");
        end
    endtask

    task automatic release_reset(input placement_t placement);
        case (placement)
            ON_EDGE:
                @(posedge clk);
            BEFORE_EDGE: begin
                @(negedge clk);
                #(PERIOD / 2 - NEAR);
            end
            AFTER_EDGE: begin
                @(posedge clk);
                #(NEAR);
            end
            ANY_PHASE: begin
                @(posedge clk);
                #(NEAR + (PERIOD - 2 * NEAR) * uniform());
            end
        endcase
        evaluations = 0;
        phase = SEARCH;
        rst_n = 1'b1;
    endtask

    // SEARCH
    // A release on the edge itself may be taken by that edge or by the next one, so both
    // counts are right there.
    task automatic follow_search(input placement_t placement, input logic [5:0] expected,
                                 input int cycles_expected);
        int cycles = 0;
        logic [5:0] code;

        while (cycles < BUDGET_CYCLES + 4) begin
            @(posedge clk) #(NEAR);
            cycles++;
            if (done === 1'b1)
                break;
            if (done !== 1'b0 || mute !== 1'b1)
                miss($sformatf("done %b mute %b in cycle %0d of the search", done, mute, cycles));
        end

        if (done !== 1'b1)
            miss($sformatf("no done within %0d cycles", cycles));
        else if (cycles > BUDGET_CYCLES)
            miss($sformatf("%0d cycles to done, over the limit of %0d", cycles, BUDGET_CYCLES));
        if (cycles != cycles_expected && !(placement == ON_EDGE && cycles == cycles_expected - 1))
            miss($sformatf("%0d cycles to done, %0d expected (%s)", cycles, cycles_expected,
                           placement.name()));
        if (evaluations != EVALUATIONS)
            miss($sformatf("%0d comparator evaluations in the search", evaluations));
        if (mute !== 1'b0)
            miss($sformatf("mute %b at done", mute));

        code = trim;
        if (code !== expected)
            miss($sformatf("code %0d, reference search gives %0d (offset %.3f mV, comparator %.3f mV)",
                           code, expected, offset, comp_offset));
        if ($isunknown(code) || !at_crossing(code))
            miss($sformatf("code %0d is not at the comparator's crossing (residual %.3f mV)",
                           code, if_offset(code) - comp_offset));

        phase = FINISHED;
        repeat (WATCH_CYCLES) begin
            @(posedge clk) #(NEAR);
            if (trim !== code || mute !== 1'b0 || done !== 1'b1 || comp_clk !== 1'b0)
                miss($sformatf("after done trim %0d mute %b done %b comp_clk %b", trim, mute,
                               done, comp_clk));
            @(negedge clk) #(NEAR);
            if (comp_clk !== 1'b0)
                miss("comp_clk high after done");
        end
    endtask

    // One draw of the loop, a reset around it and a search, sometimes cut short by a
    // second reset or restarted from an unused state code.
    task automatic trial();
        placement_t placement = placement_t'(draw % 4);
        bit restart = (draw % 5) == 3;
        bit stray_state = (draw % 7) == 5;
        logic [5:0] expected;

        @(posedge clk);
        #((PERIOD - NEAR) * uniform());
        assert_reset("on assertion");
        draw_loop(draw);
        expected = reference_code();
        hold_reset(1 + $urandom_range(2));
        release_reset(placement);

        if (restart) begin
            repeat (1 + $urandom_range(8))
                @(posedge clk);
            #(NEAR + (PERIOD - 2 * NEAR) * uniform());
            assert_reset("in mid-search");
            hold_reset(1 + $urandom_range(2));
            placement = placement_t'($urandom_range(3));
            release_reset(placement);
        end

        follow_search(placement, expected, SEARCH_CYCLES);

        // The edge that leaves an unused code acts as reset without the synchroniser,
        // so the search is counted from there and is two cycles short.
        if (stray_state) begin
            @(posedge clk);
            #(PERIOD / 4);
            $deposit(dut.state, 4'd9 + 4'($urandom_range(6)));
            @(posedge clk) #(NEAR);
            phase = SEARCH;
            evaluations = 0;
            if (trim !== MIDSCALE || mute !== 1'b1 || done !== 1'b0)
                miss($sformatf("unused state code left trim %0d mute %b done %b", trim, mute, done));
            follow_search(AFTER_EDGE, expected, SEARCH_CYCLES - 2);
        end
    endtask

    // MAIN
    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = DEFAULT_SEED;
        void'($urandom(seed));

        #(NEAR);
        assert_reset("at start");
        hold_reset(2);
        for (draw = 0; draw < DRAWS; draw++)
            trial();

        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a hung run without a figure, so the runner fails it.
    initial begin
        #(PERIOD * DRAWS * 80);
        $fatal(1, "the bench ran past its %0d draws", DRAWS);
    end

endmodule
