// cal_fsm bench around the FARIQ model

`timescale 1ns / 1ps

module logic_tb;

    localparam real SUPPLY      = 1.2;
    localparam real TEMPERATURE = 27.0;
    localparam real VL          = 0.25 * SUPPLY;
    localparam real VH          = 0.75 * SUPPLY;

    // VCTRL set directly, beyond and inside the window
    localparam real HIGH   = VH + 0.15;
    localparam real LOW    = VL - 0.15;
    localparam real MIDDLE = 0.5 * SUPPLY;

    // Edges from the PD fall to the first decision (two synchroniser edges
    // and the 128-cycle wait) and between decisions
    localparam int FIRST = 130;
    localparam int STEP  = 64;
    localparam int DECISION_LIMIT = 12;

    // CAL_CLK half periods: 10 MHz for most cases, then 50 and 1 MHz
    localparam real HALF_10MHZ = 50.0;
    localparam real HALF_50MHZ = 10.0;
    localparam real HALF_1MHZ  = 500.0;

    // Offsets of the gap case. They are far beyond the measured 3 sigma so
    // that a gap opens whatever overlap the fitted model has, and the case
    // checks that it does.
    localparam real OFFSET_HIGH = -0.15;
    localparam real OFFSET_LOW  = 0.15;

    // The ideal loop moves VCTRL to where the model meets the target once
    // the code, the target and PD have been still for SETTLE_NS. With the
    // search on the twin it lands within 0.85 us, inside 64 cycles at 50 MHz.
    localparam real SETTLE_NS = 700.0;
    localparam real POLL_NS   = 10.0;
    localparam real PROBE_NS  = 3.0;

    localparam real WATCHDOG_NS = 20e6;

    // Supply and pins
    real  vdd = 0.0, vss = 0.0, temperature = TEMPERATURE;
    real  vctrl = MIDDLE;
    logic pd = 1'b1, cal_clk = 1'b0, fsk0 = 1'b0, fsk1 = 1'b0;

    // One model with ideal comparators and one with offsets. The one out of
    // use stays in power-down with its clock low.
    logic      use_offsets = 1'b0;
    wire       pd_ideal   = use_offsets ? 1'b1 : pd;
    wire       clk_ideal  = use_offsets ? 1'b0 : cal_clk;
    wire       pd_offset  = use_offsets ? pd : 1'b1;
    wire       clk_offset = use_offsets ? cal_clk : 1'b0;
    wire [3:0] outputs_ideal, outputs_offset;
    wire [2:0] code_ideal, code_offset;
    wire       done_ideal, done_offset;
    real       frequency_ideal, frequency_offset, amplitude_ideal, amplitude_offset;

    fariq ideal (
        .VDD(vdd), .VSS(vss), .PD(pd_ideal), .VCTRL(vctrl), .FSK0(fsk0), .FSK1(fsk1),
        .CAL_CLK(clk_ideal),
        .OUT_IP(outputs_ideal[0]), .OUT_IN(outputs_ideal[1]),
        .OUT_QP(outputs_ideal[2]), .OUT_QN(outputs_ideal[3]),
        .CODE0(code_ideal[0]), .CODE1(code_ideal[1]), .CODE2(code_ideal[2]), .DONE(done_ideal),
        .temperature(temperature), .frequency(frequency_ideal), .amplitude(amplitude_ideal)
    );

    fariq #(.OFFSET_HIGH(OFFSET_HIGH), .OFFSET_LOW(OFFSET_LOW)) offset (
        .VDD(vdd), .VSS(vss), .PD(pd_offset), .VCTRL(vctrl), .FSK0(fsk0), .FSK1(fsk1),
        .CAL_CLK(clk_offset),
        .OUT_IP(outputs_offset[0]), .OUT_IN(outputs_offset[1]),
        .OUT_QP(outputs_offset[2]), .OUT_QN(outputs_offset[3]),
        .CODE0(code_offset[0]), .CODE1(code_offset[1]), .CODE2(code_offset[2]), .DONE(done_offset),
        .temperature(temperature), .frequency(frequency_offset), .amplitude(amplitude_offset)
    );

    wire [2:0] code   = use_offsets ? code_offset : code_ideal;
    wire       done   = use_offsets ? done_offset : done_ideal;
    wire       cmp_en = use_offsets ? offset.cmp_en : ideal.cmp_en;

    // Twin that gives the frequency of any code at any VCTRL. Its code is
    // forced, as in the model's own loop bench.
    real        twin_vdd = SUPPLY, twin_vctrl = MIDDLE, twin_frequency, twin_amplitude;
    logic       twin_pd = 1'b1, twin_busy = 1'b0;
    logic [2:0] twin_code = 3'd3;
    wire  [3:0] twin_outputs;
    wire  [2:0] twin_code_out;
    wire        twin_done;

    fariq twin (
        .VDD(twin_vdd), .VSS(vss), .PD(twin_pd), .VCTRL(twin_vctrl), .FSK0(1'b0), .FSK1(1'b0),
        .CAL_CLK(1'b0),
        .OUT_IP(twin_outputs[0]), .OUT_IN(twin_outputs[1]),
        .OUT_QP(twin_outputs[2]), .OUT_QN(twin_outputs[3]),
        .CODE0(twin_code_out[0]), .CODE1(twin_code_out[1]), .CODE2(twin_code_out[2]), .DONE(twin_done),
        .temperature(temperature), .frequency(twin_frequency), .amplitude(twin_amplitude)
    );

    initial begin
        force twin.code = twin_code;
        #1 twin_pd = 1'b0;
    end

    // Loop state
    real     target_hz = 0.0;
    logic    loop_on = 1'b0, unsettled = 1'b0;
    realtime changed_at = 0.0;

    // Bookkeeping
    string   case_name = "start";
    int      failures = 0, case_failures = 0;
    logic    powering = 1'b1;
    int      changes = 0, reversals = 0, last_direction = 0;
    logic [2:0] last_code;
    realtime woke_at = 0.0;

    // Expected code after each decision of a first calibration
    logic [2:0] expected [0:DECISION_LIMIT-1];
    int         expected_count = 0;

    task automatic complain(input string what);
        $display("  FAIL %s (%0.3f us)", what, $realtime / 1000.0);
        failures++;
        case_failures++;
    endtask

    task automatic check(input string what, input bit ok);
        if (ok)
            $display("  ok   %s", what);
        else
            complain(what);
    endtask

    task automatic expect_state(input string what, input logic [2:0] want_code, input logic want_done);
        check($sformatf("%s: CODE %0d DONE %b, expected %0d %b", what, code, done, want_code, want_done),
              code === want_code && done === want_done);
    endtask

    task automatic finish();
        $display("failures = %0d", failures);
        $finish;
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
        $display("case %s", name);
    endtask

    task automatic end_case();
        if (case_failures == 0)
            $display("pass %s", case_name);
        else
            $display("FAIL %s: %0d failed checks", case_name, case_failures);
    endtask

    // Watch CODE outside power-on: one step at a time, never in power-down,
    // and count the changes of direction of a first calibration
    always @(code) begin
        int direction;
        if (!powering) begin
            changes++;
            if (pd === 1'b1)
                complain($sformatf("CODE changed to %0d in power-down", code));
            if ((^code) === 1'bx)
                complain($sformatf("CODE unknown (%b)", code));
            else if (int'(code) - int'(last_code) != 1 && int'(last_code) - int'(code) != 1)
                complain($sformatf("CODE jumped from %0d to %0d", last_code, code));
            else if (done === 1'b0) begin
                direction = code > last_code ? 1 : -1;
                if (last_direction != 0 && direction != last_direction)
                    reversals++;
                last_direction = direction;
            end
        end
        last_code = code;
    end

    // DONE is cleared only by power-on reset and holds in power-down
    always @(done)
        if (!powering) begin
            if (pd === 1'b1)
                complain($sformatf("DONE changed to %b in power-down", done));
            if (done !== 1'b1)
                complain($sformatf("DONE fell to %b", done));
        end

    // CAL_CLK. Each rising edge is counted before it happens, so that a wait
    // on the count wakes with the edge.
    real  half_ns = HALF_10MHZ;
    logic clock_on = 1'b0;
    int   edges = 0, wake_mark = 0;

    initial forever begin
        wait (clock_on === 1'b1);
        forever begin
            #(half_ns);
            if (!clock_on && !cal_clk)
                break;
            if (!cal_clk)
                edges++;
            cal_clk = ~cal_clk;
        end
    end

    task automatic stop_clock();
        clock_on = 1'b0;
        wait (cal_clk === 1'b0);
    endtask

    // Wait for an edge counted from the last PD fall, then a quarter cycle
    task automatic to_edge(input int count);
        wait (edges - wake_mark >= count);
        #(half_ns / 2.0);
    endtask

    task automatic wake();
        pd = 1'b0;
        wake_mark = edges;
        woke_at = $realtime;
        clock_on = 1'b1;
    endtask

    // Enter power-down as the datasheet asks, clock stopped first
    task automatic sleep();
        stop_clock();
        #100;
        pd = 1'b1;
        #2000;
    endtask

    // Take the supply to 0 V and back with PD high, then keep PD high for 5 us
    task automatic power_on(input logic offsets);
        real from_volts;
        powering = 1'b1;
        loop_on = 1'b0;
        stop_clock();
        half_ns = HALF_10MHZ;
        pd = 1'b1;
        use_offsets = offsets;
        from_volts = vdd;
        for (int step = 99; step >= 0; step--) begin
            vdd = from_volts * step / 100.0;
            #10;
        end
        #1000;
        for (int step = 1; step <= 100; step++) begin
            vdd = SUPPLY * step / 100.0;
            #10;
        end
        #5000;
        changes = 0;
        reversals = 0;
        last_direction = 0;
        last_code = code;
        powering = 1'b0;
        expect_state("after power-on reset", 3'd3, 1'b0);

        // Stop on an unknown code, which stalls the model's oscillator at zero delay
        if ((^{code, done}) === 1'bx) begin
            complain("bench stopped on an unknown CODE or DONE");
            finish();
        end
    endtask

    // Frequency of a code at a VCTRL, from the twin
    task automatic probe(input logic [2:0] code_value, input real volts, output real hz);
        twin_code = code_value;
        twin_vctrl = volts;
        #(PROBE_NS);
        hz = twin_frequency;
    endtask

    task automatic model_frequency(input logic [2:0] code_value, input real volts, output real hz);
        wait (twin_busy === 1'b0);
        twin_busy = 1'b1;
        probe(code_value, volts, hz);
        twin_busy = 1'b0;
    endtask

    // Where an ideal loop puts VCTRL at a code: the point of the target
    // frequency, or the rail when the code cannot reach it
    task automatic settling_point(input logic [2:0] code_value, input real hz, output real volts);
        real low, high, middle, found;
        wait (twin_busy === 1'b0);
        twin_busy = 1'b1;
        low = 0.0;
        high = SUPPLY;
        probe(code_value, low, found);
        if (found >= hz) begin
            volts = low;
        end else begin
            probe(code_value, high, found);
            if (found <= hz) begin
                volts = high;
            end else begin
                repeat (30) begin
                    middle = 0.5 * (low + high);
                    probe(code_value, middle, found);
                    if (found < hz)
                        low = middle;
                    else
                        high = middle;
                end
                volts = 0.5 * (low + high);
            end
        end
        twin_busy = 1'b0;
    endtask

    // Ideal quasi-static loop, holding VCTRL in power-down. It restarts its
    // settling whenever the code, the target or PD changes.
    always @(code or target_hz or loop_on or pd) begin
        changed_at = $realtime;
        unsettled = 1'b1;
    end

    initial begin
        real volts;
        forever begin
            #(POLL_NS);
            if (loop_on && unsettled && pd === 1'b0 && (^code) !== 1'bx
                    && $realtime - changed_at >= SETTLE_NS) begin
                unsettled = 1'b0;
                settling_point(code, target_hz, volts);
                if (!unsettled && loop_on)
                    vctrl = volts;
            end
        end
    end

    task automatic start_loop(input real hz);
        target_hz = hz;
        loop_on = 1'b1;
    endtask

    // Expected codes of a first calibration under the loop, from the rules
    // of the README (Operation) and the comparator thresholds of the model
    task automatic predict(input real hz, input real offset_high, input real offset_low);
        logic [2:0] at;
        real volts;
        bit finished, in_window_last, stepped, last_up, reversed;
        string walk;
        at = 3'd3;
        finished = 0;
        in_window_last = 0;
        stepped = 0;
        last_up = 0;
        reversed = 0;
        expected_count = 0;
        walk = "3";
        while (!finished && expected_count < DECISION_LIMIT) begin
            settling_point(at, hz, volts);
            if (volts > VH + offset_high) begin
                if (at == 3'd7 || (stepped && !last_up && reversed)) begin
                    finished = 1;
                end else begin
                    reversed = reversed || (stepped && !last_up);
                    at = at + 3'd1;
                    stepped = 1;
                    last_up = 1;
                end
                in_window_last = 0;
            end else if (volts < VL + offset_low) begin
                if (at == 3'd0 || (stepped && last_up && reversed)) begin
                    finished = 1;
                end else begin
                    reversed = reversed || (stepped && last_up);
                    at = at - 3'd1;
                    stepped = 1;
                    last_up = 0;
                end
                in_window_last = 0;
            end else begin
                finished = in_window_last;
                in_window_last = 1;
            end
            expected[expected_count] = at;
            expected_count++;
            walk = $sformatf("%s %0d", walk, at);
        end
        $display("  expected codes at %0.3f MHz: %s%0s", hz / 1e6, walk, finished ? ", then DONE" : "");
        check("expected calibration ends", finished);
    endtask

    // Check CODE and DONE at each decision edge of the expected calibration
    // and one edge before it
    task automatic follow_expected();
        logic [2:0] old_code;
        int at_edge;
        old_code = 3'd3;
        for (int index = 0; index < expected_count; index++) begin
            at_edge = FIRST + STEP * index;
            to_edge(at_edge - 1);
            expect_state($sformatf("edge %0d", at_edge - 1), old_code, 1'b0);
            to_edge(at_edge);
            expect_state($sformatf("decision %0d at edge %0d", index, at_edge),
                         expected[index], index == expected_count - 1);
            old_code = expected[index];
        end
    endtask

    // Check one decision of a wake-up with VCTRL set directly
    task automatic expect_decision(input int index, input logic [2:0] old_code, input logic [2:0] new_code,
                                   input logic done_after);
        int at_edge;
        at_edge = FIRST + STEP * index;
        to_edge(at_edge - 1);
        expect_state($sformatf("edge %0d", at_edge - 1), old_code, 1'b0);
        to_edge(at_edge);
        expect_state($sformatf("decision %0d at edge %0d", index, at_edge), new_code, done_after);
    endtask

    task automatic expect_comparators_off(input string what);
        check($sformatf("%s: comparator clock stopped (cmp_en %b)", what, cmp_en), cmp_en === 1'b0);
    endtask

    // Cases

    // Walk to a band edge with the loop's target beyond the end code
    task automatic beyond_window(input string name, input logic up);
        real hz;
        begin_case(name);
        power_on(1'b0);
        if (up)
            model_frequency(3'd7, VH + 0.1, hz);
        else
            model_frequency(3'd0, VL - 0.1, hz);
        predict(hz, 0.0, 0.0);
        check($sformatf("expected walk ends at code %0d", up ? 7 : 0),
              expected_count == (up ? 5 : 4) && expected[expected_count - 1] == (up ? 3'd7 : 3'd0));
        start_loop(hz);
        wake();
        follow_expected();
        to_edge(FIRST + STEP * (expected_count + 2));
        expect_state("held after DONE", up ? 3'd7 : 3'd0, 1'b1);
        expect_comparators_off("after DONE");
        check($sformatf("VCTRL %0.3f V beyond the window", vctrl), up ? vctrl > VH : vctrl < VL);
        end_case();
    endtask

    // PD after a given edge, with CAL_CLK running through it or stopped first
    task automatic power_down_in_calibration(input string name, input int at_edge, input bit clock_running);
        logic [2:0] held;
        int before_changes;
        begin_case(name);
        power_on(1'b0);
        vctrl = HIGH;
        wake();
        to_edge(at_edge);
        held = 3'd3 + (at_edge >= FIRST) + (at_edge >= FIRST + STEP);
        expect_state($sformatf("at edge %0d before PD", at_edge), held, 1'b0);
        before_changes = changes;
        if (clock_running) begin
            pd = 1'b1;
            repeat (40) @(posedge cal_clk);
            #(half_ns / 2.0);
        end else begin
            stop_clock();
            #(half_ns / 4.0);
            pd = 1'b1;
            #4000;
        end
        expect_state("held in power-down", held, 1'b0);
        wake();
        to_edge(FIRST - 1);
        expect_state("wait restarted, no decision before edge 130", held, 1'b0);
        check($sformatf("CODE still since PD rose (%0d changes)", changes - before_changes),
              changes == before_changes);
        to_edge(FIRST);
        expect_state("first decision after release", held + 3'd1, 1'b0);
        to_edge(FIRST + STEP);
        expect_state("next decision", held + 3'd2, 1'b0);
        end_case();
    endtask

    // PD between the two samples of the decision that would set DONE
    task automatic power_down_before_done();
        begin_case("pd_before_done_clock_running");
        power_on(1'b0);
        vctrl = MIDDLE;
        wake();
        expect_decision(0, 3'd3, 3'd3, 1'b0);
        to_edge(FIRST + STEP - 1);
        pd = 1'b1;
        repeat (40) @(posedge cal_clk);
        #(half_ns / 2.0);
        expect_state("held in power-down", 3'd3, 1'b0);
        wake();
        expect_decision(0, 3'd3, 3'd3, 1'b0);
        expect_decision(1, 3'd3, 3'd3, 1'b1);
        expect_comparators_off("after DONE");
        end_case();
    endtask

    // CAL_CLK stopped in a wait, PD low, VCTRL swung across the window
    task automatic clock_stopped();
        int before_changes;
        begin_case("cal_clk_stopped_in_calibration");
        power_on(1'b0);
        vctrl = HIGH;
        wake();
        expect_decision(0, 3'd3, 3'd4, 1'b0);
        to_edge(FIRST + 20);
        stop_clock();
        before_changes = changes;
        #20000;
        vctrl = LOW;
        #20000;
        vctrl = HIGH;
        #10000;
        check($sformatf("nothing changed while stopped (%0d changes)", changes - before_changes),
              changes == before_changes);
        expect_state("after 50 us stopped", 3'd4, 1'b0);
        clock_on = 1'b1;
        expect_decision(1, 3'd4, 3'd5, 1'b0);
        expect_decision(2, 3'd5, 3'd6, 1'b0);
        end_case();
    endtask

    // Up twice, down twice, then up again: the second change of direction
    // ends calibration
    task automatic reversal_limit();
        begin_case("reversal_limit");
        power_on(1'b0);
        vctrl = HIGH;
        wake();
        expect_decision(0, 3'd3, 3'd4, 1'b0);
        expect_decision(1, 3'd4, 3'd5, 1'b0);
        vctrl = LOW;
        expect_decision(2, 3'd5, 3'd4, 1'b0);
        expect_decision(3, 3'd4, 3'd3, 1'b0);
        vctrl = HIGH;
        expect_decision(4, 3'd3, 3'd3, 1'b1);
        to_edge(FIRST + STEP * 8);
        expect_state("held with VCTRL above VH", 3'd3, 1'b1);
        expect_comparators_off("after DONE");
        check($sformatf("one change of direction (%0d)", reversals), reversals == 1);
        end_case();
    endtask

    // Target in a gap that the offsets open between codes 4 and 5
    task automatic gap();
        real top, bottom, hz;
        begin_case("gap_between_clusters");
        power_on(1'b1);
        model_frequency(3'd4, VH + OFFSET_HIGH, top);
        model_frequency(3'd5, VL + OFFSET_LOW, bottom);
        check($sformatf("gap between code 4 (up to %0.3f MHz) and code 5 (from %0.3f MHz)",
                        top / 1e6, bottom / 1e6), top < bottom);
        hz = 0.5 * (top + bottom);
        predict(hz, OFFSET_HIGH, OFFSET_LOW);
        start_loop(hz);
        wake();
        follow_expected();
        to_edge(FIRST + STEP * DECISION_LIMIT);
        check($sformatf("DONE within %0d decisions", DECISION_LIMIT), done === 1'b1);
        check($sformatf("at most one change of direction (%0d)", reversals), reversals <= 1);
        check($sformatf("ends beside the gap (code %0d)", code), code === 3'd4 || code === 3'd5);
        end_case();
    endtask

    // A later wake-up stores its step, the next one applies it
    task automatic later_wakeup();
        real low3, high3, low4, high4, middle3, up, down;
        int before_changes;
        begin_case("later_wakeup_stores_step");
        power_on(1'b0);
        model_frequency(3'd3, VL, low3);
        model_frequency(3'd3, VH, high3);
        model_frequency(3'd3, MIDDLE, middle3);
        model_frequency(3'd4, VL, low4);
        model_frequency(3'd4, VH, high4);
        check($sformatf("codes 3 and 4 overlap (%0.3f to %0.3f MHz)", low4 / 1e6, high3 / 1e6),
              low3 < low4 && low4 < high3 && high3 < high4);
        up = 0.5 * (high3 + high4);
        down = 0.5 * (low3 + low4);

        // Calibrate in the middle of code 3
        start_loop(middle3);
        wake();
        expect_decision(0, 3'd3, 3'd3, 1'b0);
        expect_decision(1, 3'd3, 3'd3, 1'b1);
        sleep();

        // Store a step up and keep CODE through the wake-up
        target_hz = up;
        wake();
        before_changes = changes;
        to_edge(FIRST - 1);
        expect_state("later wake-up before its decision", 3'd3, 1'b1);
        check($sformatf("VCTRL %0.3f V above VH", vctrl), vctrl > VH);
        to_edge(FIRST);
        expect_state("decision stored", 3'd3, 1'b1);
        expect_comparators_off("after one decision");
        to_edge(FIRST + 2 * STEP);
        check($sformatf("CODE constant through the wake-up (%0d changes)", changes - before_changes),
              changes == before_changes);
        sleep();

        // Apply it on the first cycle after the synchroniser
        wake();
        to_edge(2);
        expect_state("edge 2 of the next wake-up", 3'd3, 1'b1);
        to_edge(3);
        expect_state("edge 3 of the next wake-up", 3'd4, 1'b1);
        $display("  note: step applied %0.0f ns after PD fell, core %0s", $realtime - woke_at,
                 frequency_ideal > 0.0 ? "already oscillating" : "not oscillating yet");
        to_edge(FIRST + STEP);
        expect_state("in the window at code 4", 3'd4, 1'b1);
        sleep();
        wake();
        to_edge(FIRST + STEP);
        expect_state("no step without a stored decision", 3'd4, 1'b1);
        sleep();

        // Store and apply a step down
        target_hz = down;
        wake();
        before_changes = changes;
        to_edge(FIRST - 1);
        check($sformatf("VCTRL %0.3f V below VL", vctrl), vctrl < VL);
        to_edge(FIRST + STEP);
        expect_state("step down stored", 3'd4, 1'b1);
        check($sformatf("CODE constant through the wake-up (%0d changes)", changes - before_changes),
              changes == before_changes);
        sleep();
        wake();
        to_edge(2);
        expect_state("edge 2 of the next wake-up", 3'd4, 1'b1);
        to_edge(3);
        expect_state("edge 3 of the next wake-up", 3'd3, 1'b1);
        to_edge(FIRST + STEP);
        expect_state("in the window at code 3", 3'd3, 1'b1);
        sleep();
        wake();
        to_edge(FIRST + STEP);
        expect_state("no step without a stored decision", 3'd3, 1'b1);
        end_case();
    endtask

    // Full calibration at a clock rate to the middle of a code
    task automatic clock_rate(input string name, input real half, input logic [2:0] centre_code);
        real hz;
        begin_case(name);
        power_on(1'b0);
        half_ns = half;
        model_frequency(centre_code, MIDDLE, hz);
        predict(hz, 0.0, 0.0);
        start_loop(hz);
        wake();
        follow_expected();
        check($sformatf("VCTRL %0.3f V inside the window", vctrl), vctrl > VL && vctrl < VH);
        expect_comparators_off("after DONE");
        end_case();
    endtask

    // Give up on a bench that stalls
    initial begin
        #(WATCHDOG_NS);
        complain($sformatf("case %s did not finish", case_name));
        finish();
    end

    initial begin
        #100;
        wait (twin_frequency > 0.0);

        beyond_window("below_window_at_code_0", 1'b0);
        beyond_window("above_window_at_code_7", 1'b1);
        power_down_in_calibration("pd_mid_wait_clock_running", FIRST + STEP / 2, 1'b1);
        power_down_in_calibration("pd_mid_wait_clock_stopped", FIRST + STEP / 2, 1'b0);
        power_down_in_calibration("pd_between_samples_clock_running", FIRST + STEP - 1, 1'b1);
        power_down_in_calibration("pd_between_samples_clock_stopped", FIRST + STEP - 1, 1'b0);
        power_down_in_calibration("pd_after_step_clock_running", FIRST + STEP, 1'b1);
        power_down_in_calibration("pd_after_step_clock_stopped", FIRST + STEP, 1'b0);
        power_down_before_done();
        clock_stopped();
        reversal_limit();
        gap();
        later_wakeup();
        clock_rate("cal_clk_50mhz", HALF_50MHZ, 3'd6);
        clock_rate("cal_clk_1mhz", HALF_1MHZ, 3'd1);
        finish();
    end

endmodule
