// Self-checking testbench of the I and Q trim SARs around behavioural models of their two offset loops.

`timescale 1ns / 1ps

module trim_sar_iq_tb;

    localparam real PERIOD = 50.0;             // ns, 20 MHz
    localparam real IF_SETTLE = 10.0;          // ns, IF response to a new code
    localparam real DECIDE = 5.0;              // ns, comparator decision delay
    localparam real NEAR = 0.001;              // ns, sampling after an edge
    localparam real BESIDE_MAX = 0.005;        // ns, release before or after an edge
    localparam int SEARCH_CYCLES = 10;         // synchroniser 2, reset exit 1, settle 1, bits 6
    localparam int BUDGET_CYCLES = 16;
    localparam int EVALUATIONS = 6;
    localparam int WATCH_CYCLES = 4;
    localparam logic [5:0] MIDSCALE = 6'd32;
    localparam logic [5:0] FULL_SCALE = 6'd63;
    localparam int DRAWS = 1000;
    localparam int DEFAULT_SEED = 20261;
    localparam int MISSES_SHOWN = 20;

    // LOOP STATISTICS
    localparam real OFFSET_SIGMA = 8.0;        // mV at code 32
    localparam real COMP_OFFSET_SIGMA = 1.2;   // mV
    localparam real STEP_MIN = 1.0;            // mV
    localparam real STEP_MAX = 1.5;            // mV
    localparam real WEIGHT_SIGMA = 0.02;       // relative, each group
    localparam real CARRY_LIMIT = 0.5;         // steps
    localparam real BEYOND_RANGE = 60.0;       // mV, past either end of the DAC

    typedef enum {HOLD, SEARCH, FINISHED} phase_t;
    typedef enum {ON_EDGE, BEFORE_EDGE, AFTER_EDGE, ANY_PHASE} placement_t;
    typedef enum {NEITHER, I_PATH, Q_PATH, BOTH_PATHS} paths_t;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic comp_i = 1'b0;
    logic comp_q = 1'b0;
    logic [5:0] trim_i;
    logic [5:0] trim_q;
    logic mute;
    logic done;
    logic comp_clk;

    phase_t phase = HOLD;
    bit started = 1'b0;
    paths_t late = NEITHER;                    // path whose synchroniser lags the release
    int failures = 0;
    int evaluations = 0;
    int seed = DEFAULT_SEED;
    int draw;

    // Index 0 is the I path and 1 the Q path.
    real offset [2];                           // mV, v(if_p) - v(if_n) at code 32
    real comp_offset [2];                      // mV
    real weight [2][6];                        // mV each group takes off the IF, bit 0 first
    logic [5:0] settled_trim [2] = '{MIDSCALE, MIDSCALE};
    logic [5:0] expected [2];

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

    always #(PERIOD / 2) clk = ~clk;

    function automatic logic [5:0] trim_of(input int path);
        return path == 0 ? trim_i : trim_q;
    endfunction

    function automatic string path_name(input int path);
        return path == 0 ? "I" : "Q";
    endfunction

    // RANDOM DRAWS
    function automatic real uniform();
        return ($urandom + 0.5) / 4294967296.0;
    endfunction

    function automatic real gauss();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.14159265358979 * uniform());
    endfunction

    function automatic real beside();
        return NEAR + (BESIDE_MAX - NEAR) * uniform();
    endfunction

    function automatic real worst_carry(input int path);
        real below = 0.0;
        real span = 0.0;
        real step;
        real worst = 0.0;
        for (int k = 0; k < 6; k++)
            span += weight[path][k];
        step = span / 63.0;
        for (int k = 0; k < 6; k++) begin
            if ($abs(weight[path][k] - below - step) / step > worst)
                worst = $abs(weight[path][k] - below - step) / step;
            below += weight[path][k];
        end
        return worst;
    endfunction

    // The first draws put one or both offsets beyond the range, in opposite directions.
    task automatic draw_loop(input int path, input int index);
        real step = STEP_MIN + (STEP_MAX - STEP_MIN) * uniform();
        real sign = path == 0 ? 1.0 : -1.0;
        do begin
            for (int k = 0; k < 6; k++)
                weight[path][k] = (1 << k) * step * (1.0 + WEIGHT_SIGMA * gauss());
        end while (worst_carry(path) > CARRY_LIMIT);
        comp_offset[path] = COMP_OFFSET_SIGMA * gauss();
        case (index)
            0: offset[path] = sign * BEYOND_RANGE;
            1: offset[path] = -sign * BEYOND_RANGE;
            2: offset[path] = path == 0 ? BEYOND_RANGE : OFFSET_SIGMA * gauss();
            3: offset[path] = path == 1 ? -BEYOND_RANGE : OFFSET_SIGMA * gauss();
            default: offset[path] = OFFSET_SIGMA * gauss();
        endcase
    endtask

    // ANALOG LOOPS
    function automatic real if_offset(input int path, input logic [5:0] code);
        real level = offset[path];
        for (int k = 0; k < 6; k++) begin
            if (code[k])
                level -= weight[path][k];
            if (MIDSCALE[k])
                level += weight[path][k];
        end
        return level;
    endfunction

    function automatic logic decision(input int path, input logic [5:0] code);
        return if_offset(path, code) > comp_offset[path];
    endfunction

    always @(trim_i)
        settled_trim[0] <= #(IF_SETTLE) trim_i;

    always @(trim_q)
        settled_trim[1] <= #(IF_SETTLE) trim_q;

    // Both comparators latch on the rising edge of the shared comp_clk and hold until the next one.
    always @(posedge comp_clk) begin
        comp_i <= #(DECIDE) decision(0, settled_trim[0]);
        comp_q <= #(DECIDE) decision(1, settled_trim[1]);
    end

    // REFERENCE SEARCH
    // With unequal steps the loop cannot tell the code of smallest residual from its
    // neighbour, only where the comparator's decision flips. A correct search ends on the
    // last code before that crossing (or at an end of the range). Each path's code is
    // checked against a reference search on that path's decisions and against its crossing.
    function automatic logic [5:0] reference_code(input int path);
        logic [5:0] code = '0;
        for (int k = 5; k >= 0; k--) begin
            code[k] = 1'b1;
            code[k] = decision(path, code);
        end
        return code;
    endfunction

    function automatic bit at_crossing(input int path, input logic [5:0] code);
        if (code != 6'd0 && !decision(path, code))
            return 1'b0;
        if (code != FULL_SCALE && decision(path, code + 6'd1))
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
        for (int path = 0; path < 2; path++)
            if (trim_of(path) !== MIDSCALE)
                miss($sformatf("%s trim %b while reset holds (%s)", path_name(path), trim_of(path),
                               when));
        if (mute !== 1'b1)
            miss($sformatf("mute %b while reset holds (%s)", mute, when));
        if (done !== 1'b0)
            miss($sformatf("done %b while reset holds (%s)", done, when));
        if (comp_clk !== 1'b0)
            miss($sformatf("comp_clk %b while reset holds (%s)", comp_clk, when));
    endtask

    task automatic check_codes(input string when);
        logic [5:0] code;
        for (int path = 0; path < 2; path++) begin
            code = trim_of(path);
            if (code !== expected[path])
                miss($sformatf("%s code %0d %s, reference search gives %0d (offset %.3f mV, comparator %.3f mV)",
                               path_name(path), code, when, expected[path], offset[path],
                               comp_offset[path]));
            if ($isunknown(code) || !at_crossing(path, code))
                miss($sformatf("%s code %0d %s is not at the comparator's crossing (residual %.3f mV)",
                               path_name(path), code, when,
                               if_offset(path, code) - comp_offset[path]));
        end
    endtask

    always @(posedge comp_clk) begin
        if (phase == SEARCH)
            evaluations++;
        else
            miss($sformatf("comp_clk rose outside the search (phase %s)", phase.name()));
        if (clk !== 1'b0)
            miss("comp_clk rose while clk was high");
    end

    // Checked a moment after every change, since the two may settle in different delta cycles.
    always @(mute or done) begin
        #(NEAR);
        if (started && (mute !== ~done || $isunknown(done)))
            miss($sformatf("mute %b with done %b", mute, done));
    end

    // RESET AND RELEASE
    task automatic assert_reset(input string when);
        phase = HOLD;
        rst_n = 1'b0;
        started = 1'b1;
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
                #(PERIOD / 2 - beside());
            end
            AFTER_EDGE: begin
                @(posedge clk);
                #(beside());
            end
            ANY_PHASE: begin
                @(posedge clk);
                #(BESIDE_MAX + (PERIOD - 2 * BESIDE_MAX) * uniform());
            end
        endcase
        evaluations = 0;
        phase = SEARCH;
        rst_n = 1'b1;
    endtask

    // A path named in late has its synchroniser turned back to the reset value just after
    // the first edge that clocks a release in, as if its first stage had resolved a cycle
    // late. The release must then be off the edge, so that this edge is known.
    always @(posedge clk) begin
        if (late != NEITHER && rst_n === 1'b1) begin
            #(NEAR);
            if (late == I_PATH)
                $deposit(dut.sar_i.reset_sync, 2'b00);
            else
                $deposit(dut.sar_q.reset_sync, 2'b00);
            late = NEITHER;
        end
    end

    // SEARCH
    // A release on the edge itself may be taken by that edge or by the next one, so both
    // counts are right there. A path that starts a cycle late adds a cycle and an evaluation.
    task automatic follow_search(input placement_t placement, input int cycles_expected,
                                 input int evaluations_expected);
        int cycles = 0;
        logic [5:0] code [2];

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
        if (evaluations != evaluations_expected)
            miss($sformatf("%0d comparator evaluations in the search, %0d expected", evaluations,
                           evaluations_expected));
        if (mute !== 1'b0)
            miss($sformatf("mute %b at done", mute));
        check_codes("at done");

        code[0] = trim_i;
        code[1] = trim_q;
        phase = FINISHED;
        repeat (WATCH_CYCLES) begin
            @(posedge clk) #(NEAR);
            if (trim_i !== code[0] || trim_q !== code[1] || mute !== 1'b0 || done !== 1'b1
                    || comp_clk !== 1'b0)
                miss($sformatf("after done trim_i %0d trim_q %0d mute %b done %b comp_clk %b",
                               trim_i, trim_q, mute, done, comp_clk));
            @(negedge clk) #(NEAR);
            if (comp_clk !== 1'b0)
                miss("comp_clk high after done");
        end
    endtask

    // One draw of both loops, a reset around it and a search, sometimes cut short by a
    // second reset, run with one path a cycle late, or restarted from an unused state code
    // in one path or both.
    task automatic trial();
        placement_t placement = placement_t'(draw % 4);
        bit restart = (draw % 5) == 3;
        paths_t lag = NEITHER;
        paths_t stray = NEITHER;
        bit stray_i;
        bit stray_q;
        logic [5:0] kept [2];

        case (draw % 6)
            1: lag = I_PATH;
            4: lag = Q_PATH;
        endcase
        if ((draw % 7) == 5)
            stray = paths_t'(1 + (draw / 7) % 3);

        @(posedge clk);
        #((PERIOD - NEAR) * uniform());
        assert_reset("on assertion");
        for (int path = 0; path < 2; path++) begin
            draw_loop(path, draw);
            expected[path] = reference_code(path);
        end
        hold_reset(1 + $urandom_range(2));

        if (restart) begin
            release_reset(placement);
            repeat (1 + $urandom_range(8))
                @(posedge clk);
            #(NEAR + (PERIOD - 2 * NEAR) * uniform());
            assert_reset("in mid-search");
            hold_reset(1 + $urandom_range(2));
            placement = placement_t'($urandom_range(3));
        end

        if (lag != NEITHER && placement == ON_EDGE)
            placement = AFTER_EDGE;
        release_reset(placement);
        late = lag;
        if (lag != NEITHER)
            follow_search(placement, SEARCH_CYCLES + 1, EVALUATIONS + 1);
        else
            follow_search(placement, SEARCH_CYCLES, EVALUATIONS);

        // The edge that leaves an unused code acts as reset without the synchroniser, so
        // the search is counted from there and is two cycles short. A path left alone keeps
        // its code and ignores the comparator clocks of the other.
        if (stray != NEITHER) begin
            stray_i = stray != Q_PATH;
            stray_q = stray != I_PATH;
            kept[0] = trim_i;
            kept[1] = trim_q;
            @(posedge clk);
            #(PERIOD / 4);
            if (stray_i)
                $deposit(dut.sar_i.state, 4'd9 + 4'($urandom_range(6)));
            if (stray_q)
                $deposit(dut.sar_q.state, 4'd9 + 4'($urandom_range(6)));
            @(posedge clk) #(NEAR);
            phase = SEARCH;
            evaluations = 0;
            if (trim_i !== (stray_i ? MIDSCALE : kept[0])
                    || trim_q !== (stray_q ? MIDSCALE : kept[1]) || mute !== 1'b1 || done !== 1'b0)
                miss($sformatf("unused state code in %s left trim_i %0d trim_q %0d mute %b done %b",
                               stray.name(), trim_i, trim_q, mute, done));
            follow_search(AFTER_EDGE, SEARCH_CYCLES - 2, EVALUATIONS);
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
