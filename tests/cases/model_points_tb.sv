// Model frequency at forced points

`timescale 1ns / 1fs

module model_points_tb;

    real  vdd = 1.2, vss = 0.0, vctrl = 0.0, temperature = 0.0;
    real  frequency, amplitude;
    logic [2:0] forced_code;
    logic pd = 1'b1, fsk0 = 1'b0, fsk1 = 1'b0, cal_clk = 1'b0;
    logic out_ip, out_in, out_qp, out_qn, code0, code1, code2, done;

    fariq dut (
        .VDD(vdd), .VSS(vss), .PD(pd), .VCTRL(vctrl), .FSK0(fsk0), .FSK1(fsk1),
        .CAL_CLK(cal_clk), .OUT_IP(out_ip), .OUT_IN(out_in), .OUT_QP(out_qp),
        .OUT_QN(out_qn), .CODE0(code0), .CODE1(code1), .CODE2(code2), .DONE(done),
        .temperature(temperature), .frequency(frequency), .amplitude(amplitude)
    );

    // Lines of "code temperature vctrl fsk" from +points=FILE
    initial begin
        string  path;
        integer file, count, code, fsk, index;
        real    point_temperature, point_vctrl;

        if (!$value$plusargs("points=%s", path))
            $fatal(1, "no +points=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %0s", path);
        index = 0;
        #5;
        while (!$feof(file)) begin
            count = $fscanf(file, "%d %f %f %d\n", code, point_temperature, point_vctrl, fsk);
            if (count != 4) $fatal(1, "bad line in %0s", path);
            forced_code = code[2:0];
            force dut.code = forced_code;
            temperature = point_temperature;
            vctrl = point_vctrl;
            {fsk1, fsk0} = fsk[1:0];
            pd = 1'b0;
            wait (dut.running === 1'b1);
            #10;
            $display("point %0d frequency_hz = %0.3f", index, frequency);
            pd = 1'b1;
            #10;
            release dut.code;
            index = index + 1;
        end
        $fclose(file);
        $finish;
    end

endmodule
