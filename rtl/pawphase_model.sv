// pawphase_model: real-number model of the pawphase chain, four polyphase stages and the I/Q sum.
// Each stage couples its inputs onto the gates through a high-pass corner, splits them into the
// follower's high-pass current H_H = A(s + wz)/(s + wp) and the common-source pair's A*x, and
// takes the low-pass as their difference, so the null sits at wp - wz. The pair carries the
// stage's cubic term. The I and Q inputs each have their own values, fitted from the stage
// driven on that input, and each input's currents reach the output nodes through their own load
// doublet and parasitic pole. Every section is a first-order bilinear step on clk, prewarped at
// its own corner. The narrow input halves every gm in the circuit, so the model carries a wide and
// a narrow chain, each with the values fitted in its own mode, and narrow picks which one drives
// the output and the test pin.
`timescale 1ns / 1ps

module pawphase_model_section #(
    parameter real STEP_S = 0.5e-9,
    parameter real GAIN = 1.0,
    parameter real ZERO_HZ = 0.0,
    parameter real POLE_HZ = 1.0e6,
    parameter real DIRECT = 0.0,
    parameter real WARP_HZ = 1.0e6
) (
    input  logic clk,
    input  real  x,
    output real  y
);

    // H(s) = GAIN*(DIRECT*s + wz)/(s + wp), so DIRECT = 1 gives the usual zero and DIRECT = 0 a low-pass
    localparam real PI = 3.14159265358979323846;
    localparam real WZ = 2.0 * PI * ZERO_HZ;
    localparam real WP = 2.0 * PI * POLE_HZ;
    localparam real WW = 2.0 * PI * WARP_HZ;
    localparam real K = WW / $tan(WW * STEP_S / 2.0);
    localparam real B0 = GAIN * (DIRECT * K + WZ) / (K + WP);
    localparam real B1 = GAIN * (WZ - DIRECT * K) / (K + WP);
    localparam real A1 = (WP - K) / (K + WP);

    real state;

    always_comb y = B0 * x + state;

    always_ff @(posedge clk) state <= B1 * x - A1 * y;

endmodule


module pawphase_model_node #(
    parameter real STEP_S = 0.5e-9,
    parameter real LOAD_ZERO_HZ = 17.6e6,
    parameter real LOAD_POLE_HZ = 14.4e6,
    parameter real PARASITIC_HZ = 300.0e6
) (
    input  logic clk,
    input  real  x,
    output real  y
);

    real loaded;

    // load doublet, unity below it
    // Each follower's drain looks into its source's C_H, so the followers' output conductance
    // rises across the stage's pole and the output node loses several percent of its gain there.
    pawphase_model_section #(.STEP_S(STEP_S), .GAIN(LOAD_POLE_HZ / LOAD_ZERO_HZ), .ZERO_HZ(LOAD_ZERO_HZ),
        .POLE_HZ(LOAD_POLE_HZ), .DIRECT(1.0), .WARP_HZ(LOAD_POLE_HZ)) load (.clk(clk), .x(x), .y(loaded));

    // output parasitic pole
    pawphase_model_section #(.STEP_S(STEP_S), .GAIN(1.0), .ZERO_HZ(PARASITIC_HZ), .POLE_HZ(PARASITIC_HZ),
        .DIRECT(0.0), .WARP_HZ(PARASITIC_HZ)) parasitic (.clk(clk), .x(loaded), .y(y));

endmodule


module pawphase_model_stage #(
    parameter real STEP_S = 0.5e-9,
    parameter real A = 0.81,
    parameter real POLE_HZ = 16.0e6,
    parameter real FLOOR = 0.04,
    parameter real COUPLING_HZ = 0.2e6,
    parameter real LOAD_ZERO_HZ = 17.6e6,
    parameter real LOAD_POLE_HZ = 14.4e6,
    parameter real PARASITIC_HZ = 300.0e6,
    parameter real Q_A = A,
    parameter real Q_POLE_HZ = POLE_HZ,
    parameter real Q_FLOOR = FLOOR,
    parameter real Q_COUPLING_HZ = COUPLING_HZ,
    parameter real Q_LOAD_ZERO_HZ = LOAD_ZERO_HZ,
    parameter real Q_LOAD_POLE_HZ = LOAD_POLE_HZ,
    parameter real Q_PARASITIC_HZ = PARASITIC_HZ,
    parameter real K3 = 5.5
) (
    input  logic clk,
    input  real  in_i,
    input  real  in_q,
    output real  out_i,
    output real  out_q
);

    real gate_i, gate_q, hp_i, hp_q, low_i, low_q;
    real low_i_out, low_q_out, hp_i_out, hp_q_out;

    // input coupling
    pawphase_model_section #(.STEP_S(STEP_S), .GAIN(1.0), .ZERO_HZ(0.0), .POLE_HZ(COUPLING_HZ),
        .DIRECT(1.0), .WARP_HZ(COUPLING_HZ)) coupling_i (.clk(clk), .x(in_i), .y(gate_i));
    pawphase_model_section #(.STEP_S(STEP_S), .GAIN(1.0), .ZERO_HZ(0.0), .POLE_HZ(Q_COUPLING_HZ),
        .DIRECT(1.0), .WARP_HZ(Q_COUPLING_HZ)) coupling_q (.clk(clk), .x(in_q), .y(gate_q));

    // follower high-pass currents
    pawphase_model_section #(.STEP_S(STEP_S), .GAIN(A), .ZERO_HZ(FLOOR * POLE_HZ), .POLE_HZ(POLE_HZ),
        .DIRECT(1.0), .WARP_HZ(POLE_HZ)) follower_i (.clk(clk), .x(gate_i), .y(hp_i));
    pawphase_model_section #(.STEP_S(STEP_S), .GAIN(Q_A), .ZERO_HZ(Q_FLOOR * Q_POLE_HZ), .POLE_HZ(Q_POLE_HZ),
        .DIRECT(1.0), .WARP_HZ(Q_POLE_HZ)) follower_q (.clk(clk), .x(gate_q), .y(hp_q));

    // common-source pairs, low-pass as pair less follower
    always_comb begin
        low_i = A * (gate_i - K3 * gate_i * gate_i * gate_i) - hp_i;
        low_q = Q_A * (gate_q - K3 * gate_q * gate_q * gate_q) - hp_q;
    end

    // output nodes, each input's currents through the load it was fitted with
    // The drawn I and Q halves differ in their wiring, so each input's devices and the node
    // terms seen from them carry their own values.
    pawphase_model_node #(.STEP_S(STEP_S), .LOAD_ZERO_HZ(LOAD_ZERO_HZ), .LOAD_POLE_HZ(LOAD_POLE_HZ),
        .PARASITIC_HZ(PARASITIC_HZ)) node_low_i (.clk(clk), .x(low_i), .y(low_i_out));
    pawphase_model_node #(.STEP_S(STEP_S), .LOAD_ZERO_HZ(LOAD_ZERO_HZ), .LOAD_POLE_HZ(LOAD_POLE_HZ),
        .PARASITIC_HZ(PARASITIC_HZ)) node_hp_i (.clk(clk), .x(hp_i), .y(hp_i_out));
    pawphase_model_node #(.STEP_S(STEP_S), .LOAD_ZERO_HZ(Q_LOAD_ZERO_HZ), .LOAD_POLE_HZ(Q_LOAD_POLE_HZ),
        .PARASITIC_HZ(Q_PARASITIC_HZ)) node_low_q (.clk(clk), .x(low_q), .y(low_q_out));
    pawphase_model_node #(.STEP_S(STEP_S), .LOAD_ZERO_HZ(Q_LOAD_ZERO_HZ), .LOAD_POLE_HZ(Q_LOAD_POLE_HZ),
        .PARASITIC_HZ(Q_PARASITIC_HZ)) node_hp_q (.clk(clk), .x(hp_q), .y(hp_q_out));

    // inverting outputs
    always_comb begin
        out_i = -low_i_out + hp_q_out;
        out_q = -low_q_out - hp_i_out;
    end

endmodule


module pawphase_model #(
    parameter real STEP_S = 0.5e-9,

    // typical values, fitted at tt by the model bench, with the extracted stages
    parameter real S1_A = 0.852,
    parameter real S1_POLE_HZ = 5.16e6,
    parameter real S1_FLOOR = 0.034,
    parameter real S1_COUPLING_HZ = 0.212e6,
    parameter real S1_LOAD_ZERO_HZ = 5.20e6,
    parameter real S1_LOAD_POLE_HZ = 4.69e6,
    parameter real S1_PARASITIC_HZ = 231.0e6,
    parameter real S1_Q_A = 0.85,
    parameter real S1_Q_POLE_HZ = 5.02e6,
    parameter real S1_Q_FLOOR = 0.034,
    parameter real S1_Q_COUPLING_HZ = 0.224e6,
    parameter real S1_Q_LOAD_ZERO_HZ = 4.98e6,
    parameter real S1_Q_LOAD_POLE_HZ = 4.52e6,
    parameter real S1_Q_PARASITIC_HZ = 234.0e6,
    parameter real S1_K3 = 5.5,

    parameter real S2_A = 0.853,
    parameter real S2_POLE_HZ = 8.75e6,
    parameter real S2_FLOOR = 0.034,
    parameter real S2_COUPLING_HZ = 0.216e6,
    parameter real S2_LOAD_ZERO_HZ = 8.61e6,
    parameter real S2_LOAD_POLE_HZ = 7.78e6,
    parameter real S2_PARASITIC_HZ = 238.0e6,
    parameter real S2_Q_A = 0.852,
    parameter real S2_Q_POLE_HZ = 8.58e6,
    parameter real S2_Q_FLOOR = 0.035,
    parameter real S2_Q_COUPLING_HZ = 0.221e6,
    parameter real S2_Q_LOAD_ZERO_HZ = 8.49e6,
    parameter real S2_Q_LOAD_POLE_HZ = 7.71e6,
    parameter real S2_Q_PARASITIC_HZ = 241.0e6,
    parameter real S2_K3 = 5.3,

    parameter real S3_A = 0.854,
    parameter real S3_POLE_HZ = 16.45e6,
    parameter real S3_FLOOR = 0.034,
    parameter real S3_COUPLING_HZ = 0.217e6,
    parameter real S3_LOAD_ZERO_HZ = 15.84e6,
    parameter real S3_LOAD_POLE_HZ = 14.35e6,
    parameter real S3_PARASITIC_HZ = 242.0e6,
    parameter real S3_Q_A = 0.853,
    parameter real S3_Q_POLE_HZ = 16.21e6,
    parameter real S3_Q_FLOOR = 0.035,
    parameter real S3_Q_COUPLING_HZ = 0.219e6,
    parameter real S3_Q_LOAD_ZERO_HZ = 15.92e6,
    parameter real S3_Q_LOAD_POLE_HZ = 14.45e6,
    parameter real S3_Q_PARASITIC_HZ = 246.0e6,
    parameter real S3_K3 = 5.3,

    parameter real S4_A = 0.854,
    parameter real S4_POLE_HZ = 30.78e6,
    parameter real S4_FLOOR = 0.034,
    parameter real S4_COUPLING_HZ = 0.218e6,
    parameter real S4_LOAD_ZERO_HZ = 32.2e6,
    parameter real S4_LOAD_POLE_HZ = 28.9e6,
    parameter real S4_PARASITIC_HZ = 247.0e6,
    parameter real S4_Q_A = 0.854,
    parameter real S4_Q_POLE_HZ = 30.42e6,
    parameter real S4_Q_FLOOR = 0.036,
    parameter real S4_Q_COUPLING_HZ = 0.218e6,
    parameter real S4_Q_LOAD_ZERO_HZ = 33.1e6,
    parameter real S4_Q_LOAD_POLE_HZ = 29.6e6,
    parameter real S4_Q_PARASITIC_HZ = 252.0e6,
    parameter real S4_K3 = 5.4,

    parameter real SUM_GAIN = 1.197,
    parameter real SUM_K3 = 6.0,

    // test-pin levels: replica current at 0.3 V, output common mode, first-stage diode gate
    parameter real TEST_IB_A = 29.8e-6,
    parameter real TEST_CM_V = 1.00,
    parameter real TEST_VG_V = 0.663,

    // narrow mode, fitted at tt by the model bench in narrow mode, with the extracted stages
    parameter real NARROW_S1_A = 0.7488,
    parameter real NARROW_S1_POLE_HZ = 2.683e6,
    parameter real NARROW_S1_FLOOR = 0.033,
    parameter real NARROW_S1_COUPLING_HZ = 0.212e6,
    parameter real NARROW_S1_LOAD_ZERO_HZ = 2.824e6,
    parameter real NARROW_S1_LOAD_POLE_HZ = 2.609e6,
    parameter real NARROW_S1_PARASITIC_HZ = 145.9e6,
    parameter real NARROW_S1_Q_A = 0.7458,
    parameter real NARROW_S1_Q_POLE_HZ = 2.573e6,
    parameter real NARROW_S1_Q_FLOOR = 0.033,
    parameter real NARROW_S1_Q_COUPLING_HZ = 0.222e6,
    parameter real NARROW_S1_Q_LOAD_ZERO_HZ = 2.584e6,
    parameter real NARROW_S1_Q_LOAD_POLE_HZ = 2.406e6,
    parameter real NARROW_S1_Q_PARASITIC_HZ = 147.8e6,
    parameter real NARROW_S1_K3 = 10.7,

    parameter real NARROW_S2_A = 0.7506,
    parameter real NARROW_S2_POLE_HZ = 4.537e6,
    parameter real NARROW_S2_FLOOR = 0.033,
    parameter real NARROW_S2_COUPLING_HZ = 0.215e6,
    parameter real NARROW_S2_LOAD_ZERO_HZ = 4.638e6,
    parameter real NARROW_S2_LOAD_POLE_HZ = 4.286e6,
    parameter real NARROW_S2_PARASITIC_HZ = 148.8e6,
    parameter real NARROW_S2_Q_A = 0.7475,
    parameter real NARROW_S2_Q_POLE_HZ = 4.405e6,
    parameter real NARROW_S2_Q_FLOOR = 0.034,
    parameter real NARROW_S2_Q_COUPLING_HZ = 0.219e6,
    parameter real NARROW_S2_Q_LOAD_ZERO_HZ = 4.507e6,
    parameter real NARROW_S2_Q_LOAD_POLE_HZ = 4.194e6,
    parameter real NARROW_S2_Q_PARASITIC_HZ = 151.1e6,
    parameter real NARROW_S2_K3 = 10.8,

    parameter real NARROW_S3_A = 0.7516,
    parameter real NARROW_S3_POLE_HZ = 8.513e6,
    parameter real NARROW_S3_FLOOR = 0.034,
    parameter real NARROW_S3_COUPLING_HZ = 0.216e6,
    parameter real NARROW_S3_LOAD_ZERO_HZ = 8.556e6,
    parameter real NARROW_S3_LOAD_POLE_HZ = 7.907e6,
    parameter real NARROW_S3_PARASITIC_HZ = 151.1e6,
    parameter real NARROW_S3_Q_A = 0.7496,
    parameter real NARROW_S3_Q_POLE_HZ = 8.341e6,
    parameter real NARROW_S3_Q_FLOOR = 0.034,
    parameter real NARROW_S3_Q_COUPLING_HZ = 0.218e6,
    parameter real NARROW_S3_Q_LOAD_ZERO_HZ = 8.534e6,
    parameter real NARROW_S3_Q_LOAD_POLE_HZ = 7.923e6,
    parameter real NARROW_S3_Q_PARASITIC_HZ = 153.7e6,
    parameter real NARROW_S3_K3 = 10.9,

    parameter real NARROW_S4_A = 0.752,
    parameter real NARROW_S4_POLE_HZ = 15.92e6,
    parameter real NARROW_S4_FLOOR = 0.034,
    parameter real NARROW_S4_COUPLING_HZ = 0.217e6,
    parameter real NARROW_S4_LOAD_ZERO_HZ = 17.29e6,
    parameter real NARROW_S4_LOAD_POLE_HZ = 15.84e6,
    parameter real NARROW_S4_PARASITIC_HZ = 153.3e6,
    parameter real NARROW_S4_Q_A = 0.7508,
    parameter real NARROW_S4_Q_POLE_HZ = 15.68e6,
    parameter real NARROW_S4_Q_FLOOR = 0.035,
    parameter real NARROW_S4_Q_COUPLING_HZ = 0.217e6,
    parameter real NARROW_S4_Q_LOAD_ZERO_HZ = 17.64e6,
    parameter real NARROW_S4_Q_LOAD_POLE_HZ = 16.19e6,
    parameter real NARROW_S4_Q_PARASITIC_HZ = 156.3e6,
    parameter real NARROW_S4_K3 = 11.1,

    parameter real NARROW_SUM_GAIN = 1.819,
    parameter real NARROW_SUM_K3 = 11.7,

    parameter real NARROW_TEST_IB_A = 11.3e-6,
    parameter real NARROW_TEST_CM_V = 0.9427,
    parameter real NARROW_TEST_VG_V = 0.7619
) (
    input  logic clk,
    input  real  vin_i,
    input  real  vin_q,
    input  logic en_ib,
    input  logic en_cm,
    input  logic en_vg,
    input  logic narrow,
    output real  vout,
    output real  test_pin
);

    real in_i, in_q, wide_i, wide_q, narrow_i, narrow_q;
    real s1_i, s1_q, s2_i, s2_q, s3_i, s3_q, s4_i, s4_q;
    real n1_i, n1_q, n2_i, n2_q, n3_i, n3_q, n4_i, n4_q;
    real wide_out, narrow_out;
    logic wide_clk, narrow_clk;

    always_ff @(posedge clk) begin
        in_i <= vin_i;
        in_q <= vin_q;
    end

    // chain clocks and inputs
    // Only the chain that the mode selects is clocked and fed, so the other rests and costs no
    // simulation time. narrow is static, so plain gates do for the clocks.
    assign wide_clk = clk & ~narrow;
    assign narrow_clk = clk & narrow;

    always_comb begin
        wide_i = narrow ? 0.0 : in_i;
        wide_q = narrow ? 0.0 : in_q;
        narrow_i = narrow ? in_i : 0.0;
        narrow_q = narrow ? in_q : 0.0;
    end

    // wide chain
    pawphase_model_stage #(.STEP_S(STEP_S), .A(S1_A), .POLE_HZ(S1_POLE_HZ), .FLOOR(S1_FLOOR),
        .COUPLING_HZ(S1_COUPLING_HZ), .LOAD_ZERO_HZ(S1_LOAD_ZERO_HZ), .LOAD_POLE_HZ(S1_LOAD_POLE_HZ),
        .PARASITIC_HZ(S1_PARASITIC_HZ), .Q_A(S1_Q_A), .Q_POLE_HZ(S1_Q_POLE_HZ), .Q_FLOOR(S1_Q_FLOOR),
        .Q_COUPLING_HZ(S1_Q_COUPLING_HZ), .Q_LOAD_ZERO_HZ(S1_Q_LOAD_ZERO_HZ),
        .Q_LOAD_POLE_HZ(S1_Q_LOAD_POLE_HZ), .Q_PARASITIC_HZ(S1_Q_PARASITIC_HZ), .K3(S1_K3))
        stage1 (.clk(wide_clk), .in_i(wide_i), .in_q(wide_q), .out_i(s1_i), .out_q(s1_q));

    pawphase_model_stage #(.STEP_S(STEP_S), .A(S2_A), .POLE_HZ(S2_POLE_HZ), .FLOOR(S2_FLOOR),
        .COUPLING_HZ(S2_COUPLING_HZ), .LOAD_ZERO_HZ(S2_LOAD_ZERO_HZ), .LOAD_POLE_HZ(S2_LOAD_POLE_HZ),
        .PARASITIC_HZ(S2_PARASITIC_HZ), .Q_A(S2_Q_A), .Q_POLE_HZ(S2_Q_POLE_HZ), .Q_FLOOR(S2_Q_FLOOR),
        .Q_COUPLING_HZ(S2_Q_COUPLING_HZ), .Q_LOAD_ZERO_HZ(S2_Q_LOAD_ZERO_HZ),
        .Q_LOAD_POLE_HZ(S2_Q_LOAD_POLE_HZ), .Q_PARASITIC_HZ(S2_Q_PARASITIC_HZ), .K3(S2_K3))
        stage2 (.clk(wide_clk), .in_i(s1_i), .in_q(s1_q), .out_i(s2_i), .out_q(s2_q));

    pawphase_model_stage #(.STEP_S(STEP_S), .A(S3_A), .POLE_HZ(S3_POLE_HZ), .FLOOR(S3_FLOOR),
        .COUPLING_HZ(S3_COUPLING_HZ), .LOAD_ZERO_HZ(S3_LOAD_ZERO_HZ), .LOAD_POLE_HZ(S3_LOAD_POLE_HZ),
        .PARASITIC_HZ(S3_PARASITIC_HZ), .Q_A(S3_Q_A), .Q_POLE_HZ(S3_Q_POLE_HZ), .Q_FLOOR(S3_Q_FLOOR),
        .Q_COUPLING_HZ(S3_Q_COUPLING_HZ), .Q_LOAD_ZERO_HZ(S3_Q_LOAD_ZERO_HZ),
        .Q_LOAD_POLE_HZ(S3_Q_LOAD_POLE_HZ), .Q_PARASITIC_HZ(S3_Q_PARASITIC_HZ), .K3(S3_K3))
        stage3 (.clk(wide_clk), .in_i(s2_i), .in_q(s2_q), .out_i(s3_i), .out_q(s3_q));

    pawphase_model_stage #(.STEP_S(STEP_S), .A(S4_A), .POLE_HZ(S4_POLE_HZ), .FLOOR(S4_FLOOR),
        .COUPLING_HZ(S4_COUPLING_HZ), .LOAD_ZERO_HZ(S4_LOAD_ZERO_HZ), .LOAD_POLE_HZ(S4_LOAD_POLE_HZ),
        .PARASITIC_HZ(S4_PARASITIC_HZ), .Q_A(S4_Q_A), .Q_POLE_HZ(S4_Q_POLE_HZ), .Q_FLOOR(S4_Q_FLOOR),
        .Q_COUPLING_HZ(S4_Q_COUPLING_HZ), .Q_LOAD_ZERO_HZ(S4_Q_LOAD_ZERO_HZ),
        .Q_LOAD_POLE_HZ(S4_Q_LOAD_POLE_HZ), .Q_PARASITIC_HZ(S4_Q_PARASITIC_HZ), .K3(S4_K3))
        stage4 (.clk(wide_clk), .in_i(s3_i), .in_q(s3_q), .out_i(s4_i), .out_q(s4_q));

    // I/Q sum, one pair a path
    always_comb
        wide_out = SUM_GAIN * ((s4_i - SUM_K3 * s4_i * s4_i * s4_i) + (s4_q - SUM_K3 * s4_q * s4_q * s4_q));

    // narrow chain
    pawphase_model_stage #(.STEP_S(STEP_S), .A(NARROW_S1_A), .POLE_HZ(NARROW_S1_POLE_HZ), .FLOOR(NARROW_S1_FLOOR),
        .COUPLING_HZ(NARROW_S1_COUPLING_HZ), .LOAD_ZERO_HZ(NARROW_S1_LOAD_ZERO_HZ),
        .LOAD_POLE_HZ(NARROW_S1_LOAD_POLE_HZ), .PARASITIC_HZ(NARROW_S1_PARASITIC_HZ), .Q_A(NARROW_S1_Q_A),
        .Q_POLE_HZ(NARROW_S1_Q_POLE_HZ), .Q_FLOOR(NARROW_S1_Q_FLOOR), .Q_COUPLING_HZ(NARROW_S1_Q_COUPLING_HZ),
        .Q_LOAD_ZERO_HZ(NARROW_S1_Q_LOAD_ZERO_HZ), .Q_LOAD_POLE_HZ(NARROW_S1_Q_LOAD_POLE_HZ),
        .Q_PARASITIC_HZ(NARROW_S1_Q_PARASITIC_HZ), .K3(NARROW_S1_K3))
        narrow_stage1 (.clk(narrow_clk), .in_i(narrow_i), .in_q(narrow_q), .out_i(n1_i), .out_q(n1_q));

    pawphase_model_stage #(.STEP_S(STEP_S), .A(NARROW_S2_A), .POLE_HZ(NARROW_S2_POLE_HZ), .FLOOR(NARROW_S2_FLOOR),
        .COUPLING_HZ(NARROW_S2_COUPLING_HZ), .LOAD_ZERO_HZ(NARROW_S2_LOAD_ZERO_HZ),
        .LOAD_POLE_HZ(NARROW_S2_LOAD_POLE_HZ), .PARASITIC_HZ(NARROW_S2_PARASITIC_HZ), .Q_A(NARROW_S2_Q_A),
        .Q_POLE_HZ(NARROW_S2_Q_POLE_HZ), .Q_FLOOR(NARROW_S2_Q_FLOOR), .Q_COUPLING_HZ(NARROW_S2_Q_COUPLING_HZ),
        .Q_LOAD_ZERO_HZ(NARROW_S2_Q_LOAD_ZERO_HZ), .Q_LOAD_POLE_HZ(NARROW_S2_Q_LOAD_POLE_HZ),
        .Q_PARASITIC_HZ(NARROW_S2_Q_PARASITIC_HZ), .K3(NARROW_S2_K3))
        narrow_stage2 (.clk(narrow_clk), .in_i(n1_i), .in_q(n1_q), .out_i(n2_i), .out_q(n2_q));

    pawphase_model_stage #(.STEP_S(STEP_S), .A(NARROW_S3_A), .POLE_HZ(NARROW_S3_POLE_HZ), .FLOOR(NARROW_S3_FLOOR),
        .COUPLING_HZ(NARROW_S3_COUPLING_HZ), .LOAD_ZERO_HZ(NARROW_S3_LOAD_ZERO_HZ),
        .LOAD_POLE_HZ(NARROW_S3_LOAD_POLE_HZ), .PARASITIC_HZ(NARROW_S3_PARASITIC_HZ), .Q_A(NARROW_S3_Q_A),
        .Q_POLE_HZ(NARROW_S3_Q_POLE_HZ), .Q_FLOOR(NARROW_S3_Q_FLOOR), .Q_COUPLING_HZ(NARROW_S3_Q_COUPLING_HZ),
        .Q_LOAD_ZERO_HZ(NARROW_S3_Q_LOAD_ZERO_HZ), .Q_LOAD_POLE_HZ(NARROW_S3_Q_LOAD_POLE_HZ),
        .Q_PARASITIC_HZ(NARROW_S3_Q_PARASITIC_HZ), .K3(NARROW_S3_K3))
        narrow_stage3 (.clk(narrow_clk), .in_i(n2_i), .in_q(n2_q), .out_i(n3_i), .out_q(n3_q));

    pawphase_model_stage #(.STEP_S(STEP_S), .A(NARROW_S4_A), .POLE_HZ(NARROW_S4_POLE_HZ), .FLOOR(NARROW_S4_FLOOR),
        .COUPLING_HZ(NARROW_S4_COUPLING_HZ), .LOAD_ZERO_HZ(NARROW_S4_LOAD_ZERO_HZ),
        .LOAD_POLE_HZ(NARROW_S4_LOAD_POLE_HZ), .PARASITIC_HZ(NARROW_S4_PARASITIC_HZ), .Q_A(NARROW_S4_Q_A),
        .Q_POLE_HZ(NARROW_S4_Q_POLE_HZ), .Q_FLOOR(NARROW_S4_Q_FLOOR), .Q_COUPLING_HZ(NARROW_S4_Q_COUPLING_HZ),
        .Q_LOAD_ZERO_HZ(NARROW_S4_Q_LOAD_ZERO_HZ), .Q_LOAD_POLE_HZ(NARROW_S4_Q_LOAD_POLE_HZ),
        .Q_PARASITIC_HZ(NARROW_S4_Q_PARASITIC_HZ), .K3(NARROW_S4_K3))
        narrow_stage4 (.clk(narrow_clk), .in_i(n3_i), .in_q(n3_q), .out_i(n4_i), .out_q(n4_q));

    always_comb
        narrow_out = NARROW_SUM_GAIN * ((n4_i - NARROW_SUM_K3 * n4_i * n4_i * n4_i) +
                                        (n4_q - NARROW_SUM_K3 * n4_q * n4_q * n4_q));

    // mode select
    always_comb
        vout = narrow ? narrow_out : wide_out;

    // test mux
    always_comb
        case ({en_ib, en_cm, en_vg})
            3'b000:  test_pin = 0.0;
            3'b100:  test_pin = narrow ? NARROW_TEST_IB_A : TEST_IB_A;
            3'b010:  test_pin = narrow ? NARROW_TEST_CM_V : TEST_CM_V;
            3'b001:  test_pin = narrow ? NARROW_TEST_VG_V : TEST_VG_V;
            default: test_pin = -1.0;
        endcase

endmodule
