// FARIQ real-number model

`timescale 1ns / 1fs

// The coil sits inside the model, so TP and TN have no port. temperature,
// frequency and amplitude are model-only ports for the testbench.
module fariq #(
    parameter real OFFSET_HIGH = 0.0,
    parameter real OFFSET_LOW  = 0.0
) (
    input  real  VDD,
    input  real  VSS,
    input  logic PD,
    input  real  VCTRL,
    input  logic FSK0,
    input  logic FSK1,
    input  logic CAL_CLK,
    output logic OUT_IP,
    output logic OUT_IN,
    output logic OUT_QP,
    output logic OUT_QN,
    output logic CODE0,
    output logic CODE1,
    output logic CODE2,
    output logic DONE,
    input  real  temperature,
    output real  frequency,
    output real  amplitude
);

    localparam real PI = 3.14159265358979;

    // Parallel-equivalent coil inductance; every capacitance below is the
    // tank capacitance that gives the simulated frequency with it.
    localparam real L_TANK = 23.2e-9;

    localparam real T_COLD = 0.0;
    localparam real T_HOT  = 85.0;

    // Power-on reset thresholds, rising and falling
    localparam real POR_ON  = 0.875;
    localparam real POR_OFF = 0.775;
    localparam real POR_PULSE_NS = 1.0;

    // Tank capacitance at VL and its fall from VL to VH, per code, at 0 and
    // 85 C (farads). The defaults below are the model bench's fit at tt
    // (signoff sim signoff/fariq.toml model --corner tt, extracted core and
    // filter, schematic bias, the circuits of commit 880381d), typed in.
    real c_low   [0:7][0:1];
    real c_swing [0:7][0:1];

    // Varactor C-V edge, shared by every code: the tank capacitance falls
    // as tanh((x - centre) / width) with x = 0 at VL and 1 at VH
    real shape_centre [0:1];
    real shape_width  [0:1];

    // Capacitance of one FSK bit
    real c_fsk [0:1];

    // Wake-up: time from PD release to 10% of the final amplitude, growth
    // time constant of the van der Pol envelope, final differential amplitude
    real wake_delay_ns, growth_ns, final_amplitude;

    logic       rst_n, pd_buffered;
    logic       above = 1'b0, below = 1'b0;
    wire  [2:0] code;
    wire        done, cmp_en;
    logic       running = 1'b0;
    logic       start_event = 1'b0;
    realtime    released_at = 0.0;

    // Load the design values, then any fitted set named by +fariq_params=FILE
    initial begin
        static real design_c_low [0:7][0:1] = '{
            '{7.7916e-12, 8.2180e-12}, '{7.4925e-12, 7.9205e-12},
            '{7.1920e-12, 7.6199e-12}, '{6.8995e-12, 7.3257e-12},
            '{6.5893e-12, 7.0108e-12}, '{6.3063e-12, 6.7241e-12},
            '{6.0199e-12, 6.4324e-12}, '{5.7425e-12, 6.1488e-12}};
        static real design_c_swing [0:7][0:1] = '{
            '{0.4856e-12, 0.4473e-12}, '{0.4669e-12, 0.4336e-12},
            '{0.4490e-12, 0.4205e-12}, '{0.4318e-12, 0.4079e-12},
            '{0.4152e-12, 0.3955e-12}, '{0.3993e-12, 0.3835e-12},
            '{0.3834e-12, 0.3723e-12}, '{0.3680e-12, 0.3612e-12}};
        string path;

        for (int index = 0; index < 8; index++)
            for (int hot = 0; hot < 2; hot++) begin
                c_low[index][hot]   = design_c_low[index][hot];
                c_swing[index][hot] = design_c_swing[index][hot];
            end
        shape_centre = '{0.2911, 0.2587};
        shape_width  = '{0.2842, 0.3621};
        c_fsk  = '{2.762e-15, 2.767e-15};
        wake_delay_ns   = 405.1;
        growth_ns       = 29.10;
        final_amplitude = 0.4826;

        if ($value$plusargs("fariq_params=%s", path))
            load_parameters(path);
    end

    // Read lines of "name index hot value"; an unknown name stops the run
    task automatic load_parameters(input string path);
        integer file, count, index, hot;
        reg [8*24:1] name;
        real value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "fariq: cannot open %0s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %d %d %f\n", name, index, hot, value);
            if (count != 4) $fatal(1, "fariq: bad line in %0s", path);
            case (name)
                "c_low":           c_low[index][hot]   = value;
                "c_swing":         c_swing[index][hot] = value;
                "shape_centre":    shape_centre[hot] = value;
                "shape_width":     shape_width[hot] = value;
                "c_fsk":           c_fsk[hot] = value;
                "wake_delay_ns":   wake_delay_ns = value;
                "growth_ns":       growth_ns = value;
                "final_amplitude": final_amplitude = value;
                default: $fatal(1, "fariq: unknown parameter %0s in %0s", name, path);
            endcase
        end
        $fclose(file);
    endtask

    // Interpolate linearly between the 0 and 85 C values
    function automatic real at_temperature(input real cold, input real hot);
        return cold + (hot - cold) * (temperature - T_COLD) / (T_HOT - T_COLD);
    endfunction

    // Share of the varactor swing at x, 0 at VL and 1 at VH
    function automatic real shape(input real x);
        real centre, width, bottom, top;
        centre = at_temperature(shape_centre[0], shape_centre[1]);
        width  = at_temperature(shape_width[0], shape_width[1]);
        bottom = $tanh(-centre / width);
        top    = $tanh((1.0 - centre) / width);
        return ($tanh((x - centre) / width) - bottom) / (top - bottom);
    endfunction

    // Tank frequency at the present code, VCTRL, FSK and temperature
    function automatic real tank_frequency();
        real vl, vh, x, capacitance;
        vl = VSS + 0.25 * (VDD - VSS);
        vh = VSS + 0.75 * (VDD - VSS);
        x = (VCTRL - vl) / (vh - vl);
        capacitance = at_temperature(c_low[code][0], c_low[code][1])
                    - at_temperature(c_swing[code][0], c_swing[code][1]) * shape(x)
                    + (int'(FSK0 === 1'b1) + int'(FSK1 === 1'b1)) * at_temperature(c_fsk[0], c_fsk[1]);
        return 1.0 / (2.0 * PI * $sqrt(L_TANK * capacitance));
    endfunction

    // Envelope of a van der Pol start, 10% of final at wake_delay_ns
    function automatic real envelope(input realtime since_release);
        return final_amplitude
             / $sqrt(1.0 + 99.0 * $exp(-2.0 * (since_release - wake_delay_ns) / growth_ns));
    endfunction

    // Power-on reset with hysteresis. It is asserted once at time zero,
    // after every flop waits on its clear, because a reset that is low from
    // the start is no edge and would leave the flops unknown.
    initial begin
        #0 rst_n = 1'b0;
        #(POR_PULSE_NS);
        forever begin
            if (VDD - VSS > POR_ON)
                rst_n = 1'b1;
            else if (VDD - VSS < POR_OFF)
                rst_n = 1'b0;
            @(VDD or VSS);
        end
    end

    // PD through the macro's buffer, copied after time zero for the same reason
    initial #0 pd_buffered = PD;
    always @(PD) pd_buffered = PD;

    // Start oscillating wake_delay_ns after PD falls, stop at once when it
    // rises. A start that an earlier release scheduled is ignored.
    always @(PD) begin
        running = 1'b0;
        if (PD === 1'b0) begin
            released_at = $realtime;
            start_event <= #(wake_delay_ns) ~start_event;
        end
    end

    always @(start_event)
        if (PD === 1'b0 && $realtime >= released_at + wake_delay_ns - 1e-6)
            running = 1'b1;

    // Quadrature outputs, Q lagging I by a quarter period. Edges are placed
    // at absolute times so that rounding to the time precision never adds up.
    initial begin
        realtime next_edge;
        integer quarter;

        {OUT_IP, OUT_IN, OUT_QP, OUT_QN} = 4'b0000;
        frequency = 0.0;
        amplitude = 0.0;
        forever begin
            wait (running === 1'b1);
            next_edge = $realtime;
            quarter = 0;
            while (running === 1'b1) begin
                if ($isunknown(code))
                    $fatal(1, "fariq: CODE is unknown while the core runs");
                frequency = tank_frequency();
                amplitude = envelope($realtime - released_at);
                next_edge = next_edge + 0.25e9 / frequency;
                #(next_edge - $realtime);
                if (running !== 1'b1)
                    break;
                case (quarter)
                    0: {OUT_IP, OUT_IN} = 2'b10;
                    1: {OUT_QP, OUT_QN} = 2'b10;
                    2: {OUT_IP, OUT_IN} = 2'b01;
                    3: {OUT_QP, OUT_QN} = 2'b01;
                endcase
                quarter = (quarter + 1) % 4;
            end
            {OUT_IP, OUT_IN, OUT_QP, OUT_QN} = 4'b0000;
            frequency = 0.0;
            amplitude = 0.0;
        end
    end

    // Comparators fire on the falling clock edge through the clock gate,
    // and cal_fsm takes their latched results on the next rising edge.
    always @(negedge CAL_CLK)
        if (cmp_en && !PD) begin
            above <= VCTRL > VSS + 0.75 * (VDD - VSS) + OFFSET_HIGH;
            below <= VCTRL < VSS + 0.25 * (VDD - VSS) + OFFSET_LOW;
        end

    cal_fsm fsm (
        .clk   (CAL_CLK),
        .rst_n (rst_n),
        .pd    (pd_buffered),
        .above (above),
        .below (below),
        .code  (code),
        .done  (done),
        .cmp_en(cmp_en)
    );

    assign {CODE2, CODE1, CODE0} = code;
    assign DONE = done;

endmodule
