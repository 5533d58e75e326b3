// Start-up SAR that trims the IF offset through the load current DAC.

`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic [5:0] trim,
    output logic       mute,
    output logic       done,
    output logic       comp_clk
);

    localparam logic [5:0] MIDSCALE = 6'd32;

    // STATE CODES
    typedef enum logic [3:0] {
        IDLE   = 4'd0,
        SETTLE = 4'd1,
        BIT5   = 4'd2,
        BIT4   = 4'd3,
        BIT3   = 4'd4,
        BIT2   = 4'd5,
        BIT1   = 4'd6,
        BIT0   = 4'd7,
        FINISH = 4'd8
    } state_t;

    // Keep the binary state code through synthesis, so the default branch
    // still sends every unused code back to reset.
    (* fsm_encoding = "none" *) state_t state;
    logic [1:0] reset_sync;
    logic reset_sync_n;
    logic evaluate;  // comparator clock enable

    // RESET SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_sync_n = reset_sync[1];

    // SEARCH
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            state    <= IDLE;
            trim     <= MIDSCALE;
            mute     <= 1'b1;
            done     <= 1'b0;
            evaluate <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    state <= SETTLE;

                SETTLE: begin
                    state    <= BIT5;
                    evaluate <= 1'b1;
                end

                BIT5: begin
                    state   <= BIT4;
                    trim[5] <= comp;
                    trim[4] <= 1'b1;
                end

                BIT4: begin
                    state   <= BIT3;
                    trim[4] <= comp;
                    trim[3] <= 1'b1;
                end

                BIT3: begin
                    state   <= BIT2;
                    trim[3] <= comp;
                    trim[2] <= 1'b1;
                end

                BIT2: begin
                    state   <= BIT1;
                    trim[2] <= comp;
                    trim[1] <= 1'b1;
                end

                BIT1: begin
                    state   <= BIT0;
                    trim[1] <= comp;
                    trim[0] <= 1'b1;
                end

                BIT0: begin
                    state    <= FINISH;
                    trim[0]  <= comp;
                    mute     <= 1'b0;
                    done     <= 1'b1;
                    evaluate <= 1'b0;
                end

                FINISH:
                    state <= FINISH;

                default: begin
                    state    <= IDLE;
                    trim     <= MIDSCALE;
                    mute     <= 1'b1;
                    done     <= 1'b0;
                    evaluate <= 1'b0;
                end
            endcase
        end
    end

    // COMPARATOR CLOCK
    // The enable only changes just after a rising clk edge, while the inverted
    // clock is low, so the gated clock cannot glitch.
    assign comp_clk = ~clk & evaluate;

endmodule
