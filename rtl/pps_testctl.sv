// pps_testctl: serial test-mode controller for the pawphase test mux.
// The tester shifts a 19-bit frame on test_sdi (key 0xA5C3, a 2-bit code, a stop bit of 1),
// MSB first on the rising edge of test_clk. A frame starts with the key's leading 1 while idle,
// which drops every enable, and ends at the stop bit, where a correct key, a non-zero code and
// a stop bit of 1 raise exactly one enable. Low clocks while idle are ignored.
`timescale 1ns / 1ps

module pps_testctl (
    input  logic test_clk,
    input  logic test_rst_n,
    input  logic test_sdi,
    output logic en_ib,
    output logic en_cm,
    output logic en_vg
);

    localparam logic [15:0] KEY = 16'hA5C3;
    localparam int FRAME_BITS = 19;

    logic        busy;
    logic [4:0]  count;
    logic [17:0] shift;

    wire         last_bit = busy && (count == FRAME_BITS - 1);
    wire [17:0]  word = shift;
    wire         frame_ok = (word[17:2] == KEY) && test_sdi;

    always_ff @(posedge test_clk or negedge test_rst_n) begin
        if (!test_rst_n) begin
            busy  <= 1'b0;
            count <= '0;
            shift <= '0;
            en_ib <= 1'b0;
            en_cm <= 1'b0;
            en_vg <= 1'b0;
        end else if (!busy) begin
            // start bit: the key's leading 1
            if (test_sdi) begin
                busy  <= 1'b1;
                count <= 5'd1;
                shift <= {17'd0, 1'b1};
                en_ib <= 1'b0;
                en_cm <= 1'b0;
                en_vg <= 1'b0;
            end
        end else if (last_bit) begin
            // stop bit
            busy  <= 1'b0;
            count <= '0;
            en_ib <= frame_ok && (word[1:0] == 2'b01);
            en_cm <= frame_ok && (word[1:0] == 2'b10);
            en_vg <= frame_ok && (word[1:0] == 2'b11);
        end else begin
            count <= count + 5'd1;
            shift <= {shift[16:0], test_sdi};
        end
    end

endmodule
