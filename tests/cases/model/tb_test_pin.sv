// pawphase_model test output for every combination of the enables, in both modes
`timescale 1ns / 1ps

module tb_test_pin;

    logic clk = 1'b0;
    logic [2:0] enables;
    logic narrow;
    real vout, test_pin;
    integer code;

    pawphase_model #(.TEST_IB_A(31.0e-6), .TEST_CM_V(0.95), .TEST_VG_V(0.62), .NARROW_TEST_IB_A(12.0e-6),
        .NARROW_TEST_CM_V(0.97), .NARROW_TEST_VG_V(0.58)) dut (
        .clk(clk), .vin_i(0.0), .vin_q(0.0), .en_ib(enables[2]), .en_cm(enables[1]), .en_vg(enables[0]),
        .narrow(narrow), .vout(vout), .test_pin(test_pin));

    initial begin
        for (code = 0; code < 16; code = code + 1) begin
            {narrow, enables} = code[3:0];
            #1 $display("%b%b %.9e", narrow, enables, test_pin);
        end
        $finish;
    end

endmodule
