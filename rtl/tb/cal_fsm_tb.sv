// cal_fsm directed testbench

`timescale 1ns / 1ps

module cal_fsm_tb;

    logic       clk = 1'b0, rst_n = 1'b1, pd = 1'b0;
    logic       above = 1'bx, below = 1'bx;
    logic [2:0] code;
    logic       done, cmp_en;
    logic       running = 1'b0;
    int         failures = 0;

    cal_fsm dut (.*);

    // Run a 50 MHz clock only while enabled
    always #10 if (running || clk) clk = ~clk;

    task automatic check(input string what, input logic [2:0] want_code, input logic want_done);
        if (code !== want_code || done !== want_done) begin
            $display("FAIL %s: code %0d done %b, expected %0d %b", what, code, done, want_code, want_done);
            failures++;
        end else begin
            $display("ok   %s: code %0d done %b", what, code, done);
        end
    endtask

    task automatic drive(input logic up, input logic down);
        above = up;
        below = down;
    endtask

    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
        #1;
    endtask

    // Enter power-down with the clock stopped, then wake
    task automatic sleep_and_wake();
        running = 1'b0;
        #40 pd = 1'b1;
        #200 pd = 1'b0;
        #40 running = 1'b1;
    endtask

    task automatic power_on();
        running = 1'b0;
        #20 rst_n = 1'b0;
        pd = 1'b1;
        drive(1'bx, 1'bx);
        #50 rst_n = 1'b1;
        #50 pd = 1'b0;
        #20 running = 1'b1;
    endtask

    // Cycles from release to the first decision, two synchroniser edges included
    localparam int FIRST = 2 + 128;
    localparam int STEP  = 64;

    initial begin
        power_on();
        cycles(3);
        if ((^{code, done, cmp_en}) === 1'bx) begin
            $display("FAIL unknown output after reset");
            failures++;
        end
        check("reset", 3'd3, 1'b0);

        // Calibrate up twice, reverse once, settle in the window
        drive(1, 0);
        cycles(FIRST - 3);
        check("first step up", 3'd4, 1'b0);
        if (cmp_en !== 1'b1) begin $display("FAIL cmp_en low while calibrating"); failures++; end
        cycles(STEP);
        check("second step up", 3'd5, 1'b0);
        drive(0, 1);
        cycles(STEP);
        check("reversal down", 3'd4, 1'b0);
        drive(0, 0);
        cycles(STEP);
        check("first in window", 3'd4, 1'b0);
        cycles(STEP);
        check("second in window", 3'd4, 1'b1);
        if (cmp_en !== 1'b0) begin $display("FAIL cmp_en high after done"); failures++; end
        cycles(300);
        check("held after done", 3'd4, 1'b1);

        // Store a step on a later wake-up and apply it on the next one
        sleep_and_wake();
        drive(1, 0);
        cycles(FIRST);
        check("later wake-up stores up", 3'd4, 1'b1);
        if (cmp_en !== 1'b0) begin $display("FAIL cmp_en high after later decision"); failures++; end
        drive(0, 0);
        sleep_and_wake();
        cycles(3);
        check("pending step applied", 3'd5, 1'b1);
        cycles(FIRST);
        check("in window after wake-up", 3'd5, 1'b1);
        sleep_and_wake();
        cycles(FIRST);
        check("no step without pending", 3'd5, 1'b1);

        // Saturate at the top code and stop
        power_on();
        drive(1, 0);
        cycles(FIRST + 2 * STEP);
        check("climb to 6", 3'd6, 1'b0);
        cycles(STEP);
        check("climb to 7", 3'd7, 1'b0);
        cycles(STEP);
        check("saturate at 7", 3'd7, 1'b1);
        sleep_and_wake();
        cycles(FIRST);
        sleep_and_wake();
        cycles(3);
        check("pending up saturates", 3'd7, 1'b1);

        // Saturate at the bottom code
        power_on();
        drive(0, 1);
        cycles(FIRST + 2 * STEP);
        check("descend to 0", 3'd0, 1'b0);
        cycles(STEP);
        check("saturate at 0", 3'd0, 1'b1);

        // Stop at the second reversal without stepping
        power_on();
        drive(1, 0);
        cycles(FIRST);
        check("gap up", 3'd4, 1'b0);
        drive(0, 1);
        cycles(STEP);
        check("gap down", 3'd3, 1'b0);
        drive(1, 0);
        cycles(STEP);
        check("second reversal stops", 3'd3, 1'b1);

        // Alternate samples count as in window
        power_on();
        cycles(FIRST - 2);
        drive(1, 0);
        cycles(1);
        drive(0, 1);
        cycles(3);
        check("split samples in window", 3'd3, 1'b0);
        drive(1, 1);
        cycles(STEP);
        check("both comparators high in window", 3'd3, 1'b1);

        // Keep the code through a power-down in a wait, clock stopped
        power_on();
        drive(1, 0);
        cycles(FIRST);
        cycles(STEP / 2);
        sleep_and_wake();
        cycles(STEP);
        check("pd mid-wait keeps code", 3'd4, 1'b0);
        cycles(FIRST - STEP);
        check("wait restarts after pd", 3'd5, 1'b0);

        // Keep the code through a power-down with the clock running
        cycles(STEP - 2);
        #3 pd = 1'b1;
        cycles(4);
        pd = 1'b0;
        cycles(3);
        check("pd pulse at a step keeps code", 3'd5, 1'b0);
        cycles(FIRST);
        check("step after pd pulse", 3'd6, 1'b0);

        // Hold the code while the clock is stopped
        running = 1'b0;
        #20000;
        check("stopped clock holds", 3'd6, 1'b0);
        running = 1'b1;

        // Unknown comparator inputs give a defined result
        power_on();
        cycles(FIRST + 2 * STEP);
        if ((^{code, done, cmp_en}) === 1'bx) begin
            $display("FAIL unknown output with unknown comparators");
            failures++;
        end
        check("unknown comparators", 3'd3, 1'b1);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
