// one pawphase_model stage driven on I by a sine, both outputs written to a table
`timescale 1ns / 1ps

module tb_stage;

    localparam real STEP_NS = 0.5;
    localparam real PI = 3.14159265358979323846;

    logic clk = 1'b0;
    real in_i = 0.0;
    real out_i, out_q;

    pawphase_model_stage #(.STEP_S(STEP_NS * 1.0e-9), .A(0.85), .POLE_HZ(16.0e6), .FLOOR(`FLOOR),
        .COUPLING_HZ(0.2e6), .LOAD_ZERO_HZ(17.6e6), .LOAD_POLE_HZ(14.4e6), .PARASITIC_HZ(300.0e6),
        .K3(0.0))
        dut (.clk(clk), .in_i(in_i), .in_q(0.0), .out_i(out_i), .out_q(out_q));

    real frequency_hz, time_s;
    integer index, record_file;
    reg [1023:0] path;

    initial begin
        if (!$value$plusargs("frequency=%f", frequency_hz) || !$value$plusargs("out=%s", path))
            $fatal(1, "tb_stage: needs +frequency +out");
        record_file = $fopen(path, "w");
        $fwrite(record_file, "time vin_i out_i out_q\n");
        // 10 us to settle, then 1 us
        for (index = 0; index < 22000; index = index + 1) begin
            time_s = index * STEP_NS * 1.0e-9;
            in_i = 0.01 * $sin(2.0 * PI * frequency_hz * time_s);
            // read each sample before the clock moves the sections on
            #(STEP_NS / 2.0);
            if (index >= 20000)
                $fwrite(record_file, "%.15e %.15e %.15e %.15e\n", time_s, in_i, out_i, out_q);
            clk = 1'b1;
            #(STEP_NS / 2.0) clk = 1'b0;
        end
        $fclose(record_file);
        $finish;
    end

endmodule
