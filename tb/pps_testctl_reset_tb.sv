// Reset test of pps_testctl from an unknown start
`timescale 1ns / 1ps

module pps_testctl_reset_tb;

    localparam real CLOCK_NS = 100.0;
    localparam int WATCHDOG_CLOCKS = 200;

    logic test_clk;
    logic test_sdi;
    logic test_rst_n;
    logic en_ib, en_cm, en_vg;

    pps_testctl dut (.*);

    // watchdog
    int clocks = 0;

    always @(posedge test_clk) begin
        clocks++;
        if (clocks > WATCHDOG_CLOCKS)
            $fatal(1, "watchdog: no end after %0d clocks", WATCHDOG_CLOCKS);
    end

    // unknown outputs, each counted once in each phase
    int unknown_outputs = 0;
    bit [2:0] seen;

    function automatic void look(input string phase);
        logic outputs [3];
        string names [3] = '{"en_ib", "en_cm", "en_vg"};
        outputs = '{en_ib, en_cm, en_vg};
        for (int i = 0; i < 3; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !seen[i]) begin
                seen[i] = 1'b1;
                unknown_outputs++;
                $display("unknown output %s (%b) %s at %0.1f ns", names[i], outputs[i], phase, $realtime);
            end
        end
    endfunction

    // fixed-seed data with unknown bits
    logic [15:0] lfsr = 16'hACE1;

    task automatic clock_with_noise(input int count, input bit sample, input string phase);
        repeat (count) begin
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            test_sdi = (lfsr[3:0] % 5 == 0) ? 1'bx : lfsr[0];
            #(CLOCK_NS / 2) test_clk = 1'b1;
            #(CLOCK_NS / 2) test_clk = 1'b0;
            if (sample)
                look(phase);
        end
    endtask

    initial begin
        // unknown start: reset undriven, clock and data toggling
        #10;
        test_clk = 1'b0;
        clock_with_noise(8, 1'b0, "");

        // reset asserted while the clock and data are unknown
        test_clk = 1'bx;
        test_sdi = 1'bx;
        #30 test_rst_n = 1'b0;
        #5;
        seen = '0;
        look("just after reset was asserted");
        #15 test_clk = 1'b0;
        clock_with_noise(10, 1'b1, "in reset with the clock toggling");

        // release between edges, then idle clocks
        test_sdi = 1'b0;
        #(CLOCK_NS / 4) test_rst_n = 1'b1;
        seen = '0;
        repeat (25) begin
            #(CLOCK_NS / 2) test_clk = 1'b1;
            #(CLOCK_NS / 2) test_clk = 1'b0;
            look("after release with idle clocks");
        end

        $display("reset_unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
