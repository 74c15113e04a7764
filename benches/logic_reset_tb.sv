// cal_fsm reset test on the FARIQ model

`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real SUPPLY = 1.2;

    // CAL_CLK never toggles, so every check comes before the first edge
    real  vdd = 0.0, vss = 0.0, vctrl = 0.5 * SUPPLY, temperature = 27.0;
    logic pd_high = 1'b1, pd_low = 1'b0, cal_clk = 1'b0;
    int   unknowns = 0;

    wire [3:0] outputs_high, outputs_low;
    wire [2:0] code_high, code_low;
    wire       done_high, done_low;
    real       frequency_high, frequency_low, amplitude_high, amplitude_low;

    // One model powered up with PD high, one with PD low
    fariq held (
        .VDD(vdd), .VSS(vss), .PD(pd_high), .VCTRL(vctrl), .FSK0(1'b0), .FSK1(1'b0),
        .CAL_CLK(cal_clk),
        .OUT_IP(outputs_high[0]), .OUT_IN(outputs_high[1]), .OUT_QP(outputs_high[2]), .OUT_QN(outputs_high[3]),
        .CODE0(code_high[0]), .CODE1(code_high[1]), .CODE2(code_high[2]), .DONE(done_high),
        .temperature(temperature), .frequency(frequency_high), .amplitude(amplitude_high)
    );

    fariq awake (
        .VDD(vdd), .VSS(vss), .PD(pd_low), .VCTRL(vctrl), .FSK0(1'b0), .FSK1(1'b0),
        .CAL_CLK(cal_clk),
        .OUT_IP(outputs_low[0]), .OUT_IN(outputs_low[1]), .OUT_QP(outputs_low[2]), .OUT_QN(outputs_low[3]),
        .CODE0(code_low[0]), .CODE1(code_low[1]), .CODE2(code_low[2]), .DONE(done_low),
        .temperature(temperature), .frequency(frequency_low), .amplitude(amplitude_low)
    );

    task automatic count(input string where, input string name, input logic value);
        if (value !== 1'b0 && value !== 1'b1) begin
            $display("  unknown %s: %s = %b", where, name, value);
            unknowns++;
        end
    endtask

    // Count the unknown bits of the pins and of cal_fsm's own outputs
    task automatic check(input string where, input logic [2:0] pins, input logic done_pin,
                         input logic [2:0] code, input logic done, input logic cmp_en);
        for (int index = 0; index < 3; index++)
            count(where, $sformatf("CODE%0d", index), pins[index]);
        count(where, "DONE", done_pin);
        for (int index = 0; index < 3; index++)
            count(where, $sformatf("cal_fsm code[%0d]", index), code[index]);
        count(where, "cal_fsm done", done);
        count(where, "cal_fsm cmp_en", cmp_en);
        $display("  %s: CODE %b DONE %b, cal_fsm code %b done %b cmp_en %b",
                 where, pins, done_pin, code, done, cmp_en);
    endtask

    task automatic check_both(input string when);
        check({when, ", PD high"}, code_high, done_high, held.fsm.code, held.fsm.done, held.fsm.cmp_en);
        check({when, ", PD low"}, code_low, done_low, awake.fsm.code, awake.fsm.done, awake.fsm.cmp_en);
    endtask

    task automatic ramp(input real from_volts, input real to_volts);
        for (int step = 1; step <= 100; step++) begin
            vdd = from_volts + (to_volts - from_volts) * step / 100.0;
            #10;
        end
    endtask

    initial begin
        $display("power-up from 0 V in 1 us");
        ramp(0.0, SUPPLY);
        #5000;
        check_both("after power-up");

        $display("supply cycle through 0 V");
        ramp(SUPPLY, 0.0);
        #1000;
        ramp(0.0, SUPPLY);
        #5000;
        check_both("after a supply cycle");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
