// FARIQ model in a frequency loop

`timescale 1ns / 1fs

module fariq_loop_tb;

    // Charge pump and the bench loop filter: R1 C1 in series with C2 across,
    // then the 2 kohm source impedance into 20 pF at VCTRL. Crossover near
    // 150 kHz at 25 MHz/V with N = 128.
    localparam real ICP = 400e-6;
    localparam real R1  = 12e3;
    localparam real C1  = 350e-12;
    localparam real C2  = 2e-12;
    localparam real RS  = 2e3;
    localparam real C3  = 20e-12;
    localparam real TICK_NS = 1.0;

    // Channels 402.15 to 404.85 MHz, 300 kHz apart, reference near 3.14 MHz
    localparam int  CHANNELS = 10;
    localparam real CHANNEL_0 = 402.15e6;
    localparam real SPACING = 300e3;
    localparam real REFERENCE = 3.14e6;
    localparam int  CAL_CHANNEL = 4;

    // A channel is landed when the last LOCK_CYCLES reference edges of a
    // wake-up all see the frequency within 1 ppm and VCTRL in the window.
    localparam real LOCK_PPM = 1.0;
    localparam int  LOCK_CYCLES = 16;
    localparam int  WAKE_CYCLES = 200;
    localparam int  CAL_LIMIT_CYCLES = 4000;

    real  supply = 1.2;
    real  vdd = 0.0, vss = 0.0, temperature = 0.0;
    real  temperature_list [0:1] = '{0.0, 85.0};
    real  vctrl = 0.0, frequency, amplitude;
    logic [2:0] forced_code;
    logic pd = 1'b1, fsk0 = 1'b0, fsk1 = 1'b0;
    logic ref_clk = 1'b0;
    logic out_ip, out_in, out_qp, out_qn;
    logic code0, code1, code2, done;

    fariq dut (
        .VDD(vdd), .VSS(vss), .PD(pd), .VCTRL(vctrl), .FSK0(fsk0), .FSK1(fsk1),
        .CAL_CLK(ref_clk), .OUT_IP(out_ip), .OUT_IN(out_in), .OUT_QP(out_qp),
        .OUT_QN(out_qn), .CODE0(code0), .CODE1(code1), .CODE2(code2), .DONE(done),
        .temperature(temperature), .frequency(frequency), .amplitude(amplitude)
    );

    // Loop state
    real    v1, v2, v3;
    real    inverse [0:2][0:2];
    real    charge = 0.0, pump_level = 0.0;
    realtime charge_since = 0.0;
    logic   up = 1'b0, down = 1'b0, pfd_on = 1'b0;
    logic   div_clk = 1'b0;
    integer divide = 128, div_count = 0;
    real    channel_hz = 403.35e6;
    integer missed = 0, second_wakeups = 0, failures = 0;
    real    wake_temperature = 0.0, previous_wake_temperature = 0.0;
    integer ref_edges = 0;

    function automatic real channel_frequency(input int channel);
        return CHANNEL_0 + SPACING * channel;
    endfunction

    // Invert I - hA once for the backward-Euler step of the filter
    task automatic prepare_filter();
        real h, m [0:2][0:2], det;
        h = TICK_NS * 1e-9;
        m = '{'{1.0 + h / (R1 * C1), -h / (R1 * C1), 0.0},
              '{-h / (R1 * C2), 1.0 + h / (R1 * C2) + h / (RS * C2), -h / (RS * C2)},
              '{0.0, -h / (RS * C3), 1.0 + h / (RS * C3)}};
        det = m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
            - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
            + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]);
        inverse[0][0] =  (m[1][1] * m[2][2] - m[1][2] * m[2][1]) / det;
        inverse[0][1] = -(m[0][1] * m[2][2] - m[0][2] * m[2][1]) / det;
        inverse[0][2] =  (m[0][1] * m[1][2] - m[0][2] * m[1][1]) / det;
        inverse[1][0] = -(m[1][0] * m[2][2] - m[1][2] * m[2][0]) / det;
        inverse[1][1] =  (m[0][0] * m[2][2] - m[0][2] * m[2][0]) / det;
        inverse[1][2] = -(m[0][0] * m[1][2] - m[0][2] * m[1][0]) / det;
        inverse[2][0] =  (m[1][0] * m[2][1] - m[1][1] * m[2][0]) / det;
        inverse[2][1] = -(m[0][0] * m[2][1] - m[0][1] * m[2][0]) / det;
        inverse[2][2] =  (m[0][0] * m[1][1] - m[0][1] * m[1][0]) / det;
    endtask

    task automatic set_filter(input real volts);
        v1 = volts;
        v2 = volts;
        v3 = volts;
        vctrl = volts;
    endtask

    // Add the pump charge since the last change
    task automatic collect_charge();
        charge = charge + ICP * pump_level * ($realtime - charge_since) * 1e-9;
        charge_since = $realtime;
    endtask

    always @(up or down) begin
        collect_charge();
        pump_level = (up ? 1.0 : 0.0) - (down ? 1.0 : 0.0);
    end

    // Step the filter every tick with the pump charge of that tick
    initial begin
        real b, x0, x1, x2;
        prepare_filter();
        forever begin
            #(TICK_NS);
            collect_charge();
            b = charge / C2;
            charge = 0.0;

            // The pump cannot drive its node beyond the rails
            if ((v2 <= 0.0 && b < 0.0) || (v2 >= vdd && b > 0.0))
                b = 0.0;
            x0 = v1;
            x1 = v2 + b;
            x2 = v3;
            v1 = inverse[0][0] * x0 + inverse[0][1] * x1 + inverse[0][2] * x2;
            v2 = inverse[1][0] * x0 + inverse[1][1] * x1 + inverse[1][2] * x2;
            v3 = inverse[2][0] * x0 + inverse[2][1] * x1 + inverse[2][2] * x2;
            if (v2 < 0.0) v2 = 0.0;
            if (v2 > vdd) v2 = vdd;
            vctrl = v3;
        end
    end

    // Reference, held low in power-down as the datasheet requires
    initial begin
        realtime next_edge;
        forever begin
            wait (pd === 1'b0);
            next_edge = $realtime;
            while (pd === 1'b0) begin
                next_edge = next_edge + divide / channel_hz / 2.0 * 1e9;
                #(next_edge - $realtime);
                if (pd !== 1'b0) break;
                ref_clk = ~ref_clk;
                if (ref_clk) ref_edges = ref_edges + 1;
            end
            ref_clk = 1'b0;
        end
    end

    // Divider on OUT_IP, held at zero in power-down and until the loop
    // starts, so that its first edge comes one reference period after the
    // reference edge that starts the loop
    always @(posedge out_ip or posedge pd)
        if (pd || !pfd_on) begin
            div_count <= 0;
            div_clk <= 1'b0;
        end else begin
            div_count <= (div_count + 1) % divide;
            if (div_count == divide - 1) div_clk <= 1'b1;
            if (div_count == divide / 2 - 1) div_clk <= 1'b0;
        end

    // Phase-aligned start: the phase-frequency detector and the divider
    // start together on the first reference edge after the core oscillates
    logic oscillating = 1'b0;
    always @(posedge out_ip or posedge pd)
        if (pd) oscillating <= 1'b0;
        else oscillating <= 1'b1;

    always @(posedge ref_clk or posedge pd)
        if (pd) pfd_on <= 1'b0;
        else if (oscillating) pfd_on <= 1'b1;

    always @(posedge ref_clk) if (pfd_on) up <= 1'b1;
    always @(posedge div_clk) if (pfd_on) down <= 1'b1;
    always @(posedge pd) begin
        up <= 1'b0;
        down <= 1'b0;
    end
    always @(up or down)
        if (up && down) begin
            #0.1;
            up = 1'b0;
            down = 1'b0;
        end

    // Power on from zero with PD high for 5 us after the supply settles
    task automatic power_on(input real start_volts);
        real from_volts;
        pd = 1'b1;
        from_volts = vdd;
        for (int step = 99; step >= 0; step--) begin
            vdd = from_volts * step / 100.0;
            #10;
        end
        #1000;
        set_filter(start_volts);
        for (int step = 0; step <= 100; step++) begin
            vdd = supply * step / 100.0;
            #10;
        end
        #5000;
    endtask

    // Power down, retune the reference for a channel and wake up
    task automatic wake(input int channel);
        pd = 1'b1;
        #2000;
        channel_hz = channel_frequency(channel);
        divide = $rtoi(channel_hz / REFERENCE + 0.5);
        ref_edges = 0;
        previous_wake_temperature = wake_temperature;
        wake_temperature = temperature;
        pd = 1'b0;
    endtask

    // Watch the last reference edges of a wake-up
    task automatic check_lock(input int cycles, output bit landed, output real worst_ppm);
        real error_ppm, vl, vh;
        bit in_window = 1'b1;
        worst_ppm = 0.0;
        vl = 0.25 * vdd;
        vh = 0.75 * vdd;
        repeat (cycles) begin
            @(posedge ref_clk);
            error_ppm = (frequency - channel_hz) / channel_hz * 1e6;
            if (error_ppm < 0.0) error_ppm = -error_ppm;
            if (error_ppm > worst_ppm) worst_ppm = error_ppm;
            if (vctrl < vl || vctrl > vh) in_window = 1'b0;
        end
        landed = in_window && worst_ppm <= LOCK_PPM;
    endtask

    task automatic run_channel(input int channel, output bit landed);
        real worst_ppm;
        landed = 1'b0;
        for (int attempt = 1; attempt <= 2 && !landed; attempt++) begin
            wake(channel);
            wait (ref_edges >= WAKE_CYCLES - LOCK_CYCLES);
            check_lock(LOCK_CYCLES, landed, worst_ppm);
            $display("channel %0d at %0.1f MHz, %0.0f C, wake-up %0d: code %0d, VCTRL %0.4f V, error %0.3f ppm, %0s",
                     channel, channel_hz / 1e6, temperature, attempt, {code2, code1, code0},
                     vctrl, worst_ppm, landed ? "landed" : "not landed");
            if (attempt == 2) second_wakeups = second_wakeups + 1;
            // the temperature step, if any, that the first wake-up met
            if (attempt == 1 && !landed)
                $display("second wake-up for channel %0d at %0.2f MHz, %0.0f C: the wake-up before this one was at %0.0f C",
                         channel, channel_hz / 1e6, temperature, previous_wake_temperature);
        end
    endtask

    // Calibrate at 0 C on one channel from a given VCTRL, then land every
    // channel at 0 and 85 C on later wake-ups
    task automatic start_from(input real start_volts);
        bit landed;
        real worst_ppm;

        $display("start with VCTRL at %0.3f V", start_volts);
        temperature = 0.0;
        power_on(start_volts);
        if ({code2, code1, code0} !== 3'd3 || done !== 1'b0) begin
            $display("FAIL after power-on reset: code %b done %b", {code2, code1, code0}, done);
            failures = failures + 1;
        end

        wake(CAL_CHANNEL);
        fork : calibration
            wait (done === 1'b1);
            wait (ref_edges == CAL_LIMIT_CYCLES);
        join_any
        disable calibration;
        if (done !== 1'b1) begin
            $display("FAIL calibration did not end in %0d cycles", CAL_LIMIT_CYCLES);
            failures = failures + 1;
        end
        wait (ref_edges >= WAKE_CYCLES - LOCK_CYCLES);
        check_lock(LOCK_CYCLES, landed, worst_ppm);
        $display("calibration at %0.2f MHz ended after %0d cycles: code %0d, VCTRL %0.4f V, error %0.3f ppm",
                 channel_hz / 1e6, ref_edges, {code2, code1, code0}, vctrl, worst_ppm);

        foreach (temperature_list[index]) begin
            temperature = temperature_list[index];
            for (int channel = 0; channel < CHANNELS; channel++) begin
                run_channel(channel, landed);
                if (!landed) missed = missed + 1;
            end
        end
    endtask

    string points_path;

    initial begin
        if (!$value$plusargs("supply=%f", supply))
            $fatal(1, "no +supply=VOLTS");
        if ($value$plusargs("points=%s", points_path))
            evaluate_points(points_path);
        start_from(0.0);
        start_from(supply / 2.0);
        $display("second_wakeups = %0d", second_wakeups);
        $display("loop_failures = %0d", failures);
        $display("channels_missed = %0d", missed + failures);
        $finish;
    end

    // Frequency of the model at given points, with the code forced
    task automatic evaluate_points(input string path);
        integer file, count, code, index = 0;
        real point_temperature, point_vctrl;
        integer point_fsk;

        vdd = supply;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %0s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%d %f %f %d\n", code, point_temperature, point_vctrl, point_fsk);
            if (count != 4) $fatal(1, "bad line in %0s", path);
            forced_code = code[2:0];
            force dut.code = forced_code;
            set_filter(point_vctrl);
            temperature = point_temperature;
            fsk0 = point_fsk[0];
            fsk1 = point_fsk[1];
            pd = 1'b0;
            wait (dut.running === 1'b1);
            #10;
            $display("point %0d frequency_hz = %0.3f", index, frequency);
            pd = 1'b1;
            #10;
            release dut.code;
            fsk0 = 1'b0;
            fsk1 = 1'b0;
            index = index + 1;
        end
        $fclose(file);
    endtask

endmodule
