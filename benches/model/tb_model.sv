// pawphase_model testbench: quadrature tones in, samples of the output written to a table
`timescale 1ns / 1ps
`include "pawphase_model_params.svh"

module tb_model;

    localparam real STEP_NS = 0.5;
    localparam real PI = 3.14159265358979323846;

    logic clk = 1'b0;
    real vin_i = 0.0;
    real vin_q = 0.0;
    real vout;
    real test_pin;
    logic narrow = 1'b0;

    pawphase_model #(.STEP_S(STEP_NS * 1.0e-9), `PAWPHASE_MODEL_PARAMS) dut (
        .clk(clk),
        .vin_i(vin_i),
        .vin_q(vin_q),
        .en_ib(1'b0),
        .en_cm(1'b0),
        .en_vg(1'b0),
        .narrow(narrow),
        .vout(vout),
        .test_pin(test_pin)
    );

    real first_hz, second_hz, amplitude, sequence_sign, settle_s, window_s, time_s;
    real level_start, level_ratio, hold_s, level;
    integer samples, settle_samples, window_samples, hold_samples, levels, index, record_file, mode;
    // A string has no fixed width, so a long path keeps its front.
    string path;

    initial begin
        if (!$value$plusargs("first=%f", first_hz) || !$value$plusargs("amplitude=%f", amplitude) ||
            !$value$plusargs("sequence=%f", sequence_sign) || !$value$plusargs("settle=%f", settle_s) ||
            !$value$plusargs("window=%f", window_s) || !$value$plusargs("out=%s", path)) begin
            $display("tb_model: needs +first +amplitude +sequence +settle +window +out");
            $fatal(1);
        end
        // a second tone only when asked for
        if (!$value$plusargs("second=%f", second_hz))
            second_hz = 0.0;
        // wide mode unless asked for narrow
        if ($value$plusargs("narrow=%d", mode))
            narrow = mode[0];

        // after the first window, levels of a sweep when asked for: level k is held at
        // start*ratio^k for hold seconds, and only the last window of each hold is written
        if (!$value$plusargs("levels=%d", levels))
            levels = 0;
        if (levels > 0 && (!$value$plusargs("start=%f", level_start) || !$value$plusargs("ratio=%f", level_ratio) ||
                           !$value$plusargs("hold=%f", hold_s))) begin
            $display("tb_model: +levels needs +start +ratio +hold");
            $fatal(1);
        end

        settle_samples = $rtoi(settle_s / (STEP_NS * 1.0e-9) + 0.5);
        window_samples = $rtoi(window_s / (STEP_NS * 1.0e-9) + 0.5);
        hold_samples = levels > 0 ? $rtoi(hold_s / (STEP_NS * 1.0e-9) + 0.5) : 0;
        if (levels > 0 && hold_samples < window_samples) begin
            $display("tb_model: +hold is shorter than +window");
            $fatal(1);
        end
        samples = settle_samples + window_samples + levels * hold_samples;
        record_file = $fopen(path, "w");
        if (record_file == 0) begin
            $display("tb_model: cannot write %0s", path);
            $fatal(1);
        end
        $fwrite(record_file, "time vin_i vin_q vout\n");

        // I = cos, Q = -sequence*sin, so sequence 1 has Q leading I by 90 degrees
        for (index = 0; index < samples; index = index + 1) begin
            time_s = index * STEP_NS * 1.0e-9;
            if (index < settle_samples + window_samples)
                level = amplitude;
            else
                level = level_start * level_ratio ** ((index - settle_samples - window_samples) / hold_samples);
            vin_i = level * $cos(2.0 * PI * first_hz * time_s);
            vin_q = -sequence_sign * level * $sin(2.0 * PI * first_hz * time_s);
            if (second_hz > 0.0) begin
                vin_i = vin_i + level * $cos(2.0 * PI * second_hz * time_s);
                vin_q = vin_q - sequence_sign * level * $sin(2.0 * PI * second_hz * time_s);
            end
            #(STEP_NS / 2.0) clk = 1'b1;
            #(STEP_NS / 2.0) clk = 1'b0;
            if (index >= settle_samples && (index < settle_samples + window_samples ||
                (index - settle_samples - window_samples) % hold_samples >= hold_samples - window_samples))
                $fwrite(record_file, "%.15e %.15e %.15e %.15e\n", time_s, vin_i, vin_q, vout);
        end
        $fclose(record_file);
        $finish;
    end

endmodule
