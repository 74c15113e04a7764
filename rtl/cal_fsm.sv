// FARIQ calibration state machine

`timescale 1ns / 100ps

module cal_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       above,
    input  logic       below,
    output logic [2:0] code,
    output logic       done,
    output logic       cmp_en
);

    localparam logic [2:0] CODE_RESET = 3'd3;

    logic       sleep, wake_n;
    logic       pd_meta, pd_sync;
    logic [5:0] count;
    logic       long_done;
    logic       above_last, below_last;
    logic       in_window_last;
    logic       finished;
    logic       stepped, last_up, reversed;
    logic       pending_up, pending_down;

    logic       active, wrap, first_cycle;
    logic       decide, go_up, go_down, at_top, at_bottom;
    logic       reversal;

    // Power-down synchroniser, forced while pd is high because the clock
    // stops together with pd and a clocked capture would miss the entry.
    assign sleep = pd | ~rst_n;

    always_ff @(posedge clk or posedge sleep)
        if (sleep) begin
            pd_meta <= 1'b1;
            pd_sync <= 1'b1;
        end else begin
            pd_meta <= 1'b0;
            pd_sync <= pd_meta;
        end

    // Clear the wake-up state together with the synchroniser. The release
    // on pd falling is asynchronous to clk, but those flops hold while
    // pd_sync is still high, so the release carries no recovery hazard.
    assign wake_n = ~sleep;

    // Wait 128 cycles after release and 64 after each decision
    assign active      = !pd_sync && !finished;
    assign wrap        = (count == 6'd63);
    assign first_cycle = (count == 6'd0) && !long_done;
    assign decide      = active && long_done && wrap;

    // Decide from two consecutive samples
    assign go_up     = above_last && above && !below_last && !below;
    assign go_down   = below_last && below && !above_last && !above;
    assign at_top    = (code == 3'd7);
    assign at_bottom = (code == 3'd0);
    assign reversal  = stepped && (last_up ? go_down : go_up);

    // Count waits and hold comparator samples within one wake-up
    always_ff @(posedge clk or negedge wake_n)
        if (!wake_n) begin
            count          <= 6'd0;
            long_done      <= 1'b0;
            above_last     <= 1'b0;
            below_last     <= 1'b0;
            in_window_last <= 1'b0;
            finished       <= 1'b0;
        end else if (active) begin
            count      <= count + 6'd1;
            above_last <= (above === 1'b1);
            below_last <= (below === 1'b1);
            if (wrap)
                long_done <= 1'b1;
            if (decide) begin
                if (done) begin
                    finished <= 1'b1;
                end else if (go_up) begin
                    finished       <= at_top || (reversal && reversed);
                    in_window_last <= 1'b0;
                end else if (go_down) begin
                    finished       <= at_bottom || (reversal && reversed);
                    in_window_last <= 1'b0;
                end else begin
                    finished       <= in_window_last;
                    in_window_last <= 1'b1;
                end
            end
        end

    // Step the code, record direction and set done
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code         <= CODE_RESET;
            done         <= 1'b0;
            stepped      <= 1'b0;
            last_up      <= 1'b0;
            reversed     <= 1'b0;
            pending_up   <= 1'b0;
            pending_down <= 1'b0;
        end else if (active) begin
            if (first_cycle) begin
                // Apply the step stored by the previous wake-up
                if (pending_up && !at_top)
                    code <= code + 3'd1;
                else if (pending_down && !at_bottom)
                    code <= code - 3'd1;
                pending_up   <= 1'b0;
                pending_down <= 1'b0;
            end else if (decide && done) begin
                pending_up   <= go_up;
                pending_down <= go_down;
            end else if (decide && go_up) begin
                if (at_top || (reversal && reversed)) begin
                    done <= 1'b1;
                end else begin
                    code     <= code + 3'd1;
                    stepped  <= 1'b1;
                    last_up  <= 1'b1;
                    reversed <= reversed | reversal;
                end
            end else if (decide && go_down) begin
                if (at_bottom || (reversal && reversed)) begin
                    done <= 1'b1;
                end else begin
                    code     <= code - 3'd1;
                    stepped  <= 1'b1;
                    last_up  <= 1'b0;
                    reversed <= reversed | reversal;
                end
            end else if (decide && in_window_last) begin
                done <= 1'b1;
            end
        end

    assign cmp_en = !pd_sync && !finished;

endmodule
