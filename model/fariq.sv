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

    // Fit temperatures, interpolated by a parabola through the three
    localparam real T_COLD = 0.0;
    localparam real T_MID  = 42.5;
    localparam real T_HOT  = 85.0;

    // Power-on reset thresholds, rising and falling
    localparam real POR_ON  = 0.875;
    localparam real POR_OFF = 0.775;
    localparam real POR_PULSE_NS = 1.0;

    // Tank capacitance of each code at each knot and fit temperature (farads)
    real c_tank [0:7][0:4][0:2];

    // Capacitance of one FSK bit at each fit temperature
    real c_fsk [0:2];

    // Wake-up: time from PD release to 10% of the final amplitude, growth
    // time constant of the van der Pol envelope, final differential amplitude
    real wake_delay_ns, growth_ns, final_amplitude;

    // Present code's curve at the present temperature
    real        curve_value [0:4], curve_slope [0:4];
    real        curve_temperature = 0.0;
    logic [2:0] curve_code = 3'bxxx;

    logic       rst_n, pd_buffered;
    logic       above = 1'b0, below = 1'b0;
    wire  [2:0] code;
    wire        done, cmp_en;
    logic       running = 1'b0;
    logic       start_event = 1'b0;
    realtime    released_at = 0.0;

    // Load the built-in fit, then any fit named by +fariq_params=FILE
    initial begin
        string path;

        load_defaults();
        if ($value$plusargs("fariq_params=%s", path))
            load_parameters(path);
        curve_code = 3'bxxx;
    end

    // Built-in parameters: the model bench's fit at tt, written by
    // tools/model_defaults.py from that run's fariq_params.txt
    task load_defaults();
        // BEGIN GENERATED DEFAULTS by tools/model_defaults.py from signoff sim signoff/fariq.toml model --corner tt on the circuits of commit d5d2284
        static real tank [0:7][0:4][0:2] = '{
            '{'{7.79061e-12, 8.01209e-12, 8.21691e-12}, '{7.67839e-12, 7.90094e-12, 8.10795e-12}, '{7.35840e-12, 7.60732e-12, 7.83348e-12}, '{7.30710e-12, 7.55099e-12, 7.77435e-12}, '{7.30500e-12, 7.54776e-12, 7.76959e-12}},
            '{'{7.49144e-12, 7.71446e-12, 7.91946e-12}, '{7.38326e-12, 7.60720e-12, 7.81327e-12}, '{7.07991e-12, 7.32777e-12, 7.55121e-12}, '{7.02684e-12, 7.26986e-12, 7.49125e-12}, '{7.02452e-12, 7.26618e-12, 7.48575e-12}},
            '{'{7.19094e-12, 7.41466e-12, 7.61882e-12}, '{7.08663e-12, 7.31060e-12, 7.51572e-12}, '{6.80003e-12, 7.04542e-12, 7.26582e-12}, '{6.74467e-12, 6.98604e-12, 7.20418e-12}, '{6.74202e-12, 6.98175e-12, 7.19822e-12}},
            '{'{6.89837e-12, 7.12165e-12, 7.32415e-12}, '{6.79802e-12, 7.02085e-12, 7.22370e-12}, '{6.52642e-12, 6.76980e-12, 6.98661e-12}, '{6.46972e-12, 6.70917e-12, 6.92414e-12}, '{6.46666e-12, 6.70411e-12, 6.91677e-12}},
            '{'{6.58815e-12, 6.81024e-12, 7.00969e-12}, '{6.49193e-12, 6.71298e-12, 6.91238e-12}, '{6.23494e-12, 6.47395e-12, 6.68650e-12}, '{6.17682e-12, 6.41279e-12, 6.62291e-12}, '{6.17301e-12, 6.40666e-12, 6.61419e-12}},
            '{'{6.30517e-12, 6.52591e-12, 6.72298e-12}, '{6.21265e-12, 6.43153e-12, 6.62815e-12}, '{5.96985e-12, 6.20568e-12, 6.41335e-12}, '{5.91030e-12, 6.14394e-12, 6.34955e-12}, '{5.90583e-12, 6.13668e-12, 6.33949e-12}},
            '{'{6.01879e-12, 6.23797e-12, 6.43125e-12}, '{5.92884e-12, 6.14650e-12, 6.33898e-12}, '{5.70161e-12, 5.93259e-12, 6.13446e-12}, '{5.64090e-12, 5.86982e-12, 6.07054e-12}, '{5.63541e-12, 5.86186e-12, 6.05889e-12}},
            '{'{5.74138e-12, 5.95814e-12, 6.14764e-12}, '{5.65479e-12, 5.86839e-12, 6.05786e-12}, '{5.44089e-12, 5.66763e-12, 5.86338e-12}, '{5.38005e-12, 5.60504e-12, 5.79980e-12}, '{5.37339e-12, 5.59492e-12, 5.78650e-12}}};
        for (int index = 0; index < 8; index++)
            for (int k = 0; k < 5; k++)
                for (int column = 0; column < 3; column++)
                    c_tank[index][k][column] = tank[index][k][column];
        c_fsk = '{2.7959e-15, 2.7831e-15, 2.7751e-15};
        wake_delay_ns = 405.1;
        growth_ns = 29.1;
        final_amplitude = 0.4826;
        // END GENERATED DEFAULTS
    endtask

    // Read lines of "name code knot temperature value"; an unknown name stops the run
    task automatic load_parameters(input string path);
        integer file, count, index, knot, column;
        reg [8*24:1] name;
        real value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "fariq: cannot open %0s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %d %d %d %f\n", name, index, knot, column, value);
            if (count != 5) $fatal(1, "fariq: bad line in %0s", path);
            case (name)
                "c_tank":          c_tank[index][knot][column] = value;
                "c_fsk":           c_fsk[column] = value;
                "wake_delay_ns":   wake_delay_ns = value;
                "growth_ns":       growth_ns = value;
                "final_amplitude": final_amplitude = value;
                default: $fatal(1, "fariq: unknown parameter %0s in %0s", name, path);
            endcase
        end
        $fclose(file);
    endtask

    // Parabola through the values at the three fit temperatures
    function automatic real at_temperature(input real cold, input real mid, input real hot);
        return cold * (temperature - T_MID) * (temperature - T_HOT) / ((T_COLD - T_MID) * (T_COLD - T_HOT))
             + mid * (temperature - T_COLD) * (temperature - T_HOT) / ((T_MID - T_COLD) * (T_MID - T_HOT))
             + hot * (temperature - T_COLD) * (temperature - T_MID) / ((T_HOT - T_COLD) * (T_HOT - T_MID));
    endfunction

    // Knots of each cluster curve in x, 0 at VL and 1 at VH
    function automatic real knot(input int k);
        case (k)
            0: return 0.0;
            1: return 1.0 / 6.0;
            2: return 7.0 / 12.0;
            3: return 5.0 / 6.0;
            default: return 1.0;
        endcase
    endfunction

    // End slope of a monotone cubic from its two end intervals
    function automatic real end_slope(input real h0, input real h1, input real d0, input real d1);
        real slope;
        slope = ((2.0 * h0 + h1) * d0 - h0 * d1) / (h0 + h1);
        if (slope * d0 <= 0.0)
            return 0.0;
        if (d0 * d1 <= 0.0 && slope * slope > 9.0 * d0 * d0)
            return 3.0 * d0;
        return slope;
    endfunction

    // Knot values and slopes of the present code's curve, worked out again
    // only when the code or the temperature changes
    function automatic void prepare_curve();
        real width [0:3], secant [0:3];
        real w1, w2;

        for (int k = 0; k < 5; k++)
            curve_value[k] = at_temperature(c_tank[code][k][0], c_tank[code][k][1], c_tank[code][k][2]);
        for (int k = 0; k < 4; k++) begin
            width[k] = knot(k + 1) - knot(k);
            secant[k] = (curve_value[k + 1] - curve_value[k]) / width[k];
        end
        for (int k = 1; k < 4; k++) begin
            w1 = 2.0 * width[k] + width[k - 1];
            w2 = width[k] + 2.0 * width[k - 1];
            curve_slope[k] = secant[k - 1] * secant[k] <= 0.0 ? 0.0
                           : (w1 + w2) / (w1 / secant[k - 1] + w2 / secant[k]);
        end
        curve_slope[0] = end_slope(width[0], width[1], secant[0], secant[1]);
        curve_slope[4] = end_slope(width[3], width[2], secant[3], secant[2]);
        curve_code = code;
        curve_temperature = temperature;
    endfunction

    // Cluster curve of the present code at x: a monotone cubic (Fritsch and
    // Carlson) through the knots, straight beyond VL and VH with its end slopes
    function automatic real cluster_capacitance(input real x);
        real t, h;
        int  i;

        if (curve_code !== code || curve_temperature != temperature)
            prepare_curve();
        if (x <= 0.0)
            return curve_value[0] + curve_slope[0] * x;
        if (x >= 1.0)
            return curve_value[4] + curve_slope[4] * (x - 1.0);
        i = 0;
        while (x > knot(i + 1))
            i++;
        h = knot(i + 1) - knot(i);
        t = (x - knot(i)) / h;
        return (2.0 * t ** 3 - 3.0 * t ** 2 + 1.0) * curve_value[i]
             + (t ** 3 - 2.0 * t ** 2 + t) * h * curve_slope[i]
             + (-2.0 * t ** 3 + 3.0 * t ** 2) * curve_value[i + 1]
             + (t ** 3 - t ** 2) * h * curve_slope[i + 1];
    endfunction

    // Tank frequency at the present code, VCTRL, FSK and temperature
    function automatic real tank_frequency();
        real vl, vh, x, capacitance;
        vl = VSS + 0.25 * (VDD - VSS);
        vh = VSS + 0.75 * (VDD - VSS);
        x = (VCTRL - vl) / (vh - vl);
        capacitance = cluster_capacitance(x)
                    + (int'(FSK0 === 1'b1) + int'(FSK1 === 1'b1)) * at_temperature(c_fsk[0], c_fsk[1], c_fsk[2]);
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
