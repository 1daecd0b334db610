// Self-checking testbench of pps_testctl driving the model's test mux
`timescale 1ns / 1ps

module pps_testctl_tb;

    localparam real CLOCK_NS = 100.0;
    localparam real MODEL_HALF_NS = 0.25;
    localparam int WATCHDOG_MODEL_CLOCKS = 2_000_000;
    localparam logic [15:0] KEY = 16'hA5C3;
    localparam int FRAME_BITS = 19;

    // selections as {en_ib, en_cm, en_vg}
    localparam logic [2:0] NONE = 3'b000;
    localparam logic [2:0] IB = 3'b100;
    localparam logic [2:0] CM = 3'b010;
    localparam logic [2:0] VG = 3'b001;

    logic test_clk = 1'b0;
    logic test_sdi = 1'b0;
    logic test_rst_n;
    logic en_ib, en_cm, en_vg;
    wire [2:0] selected = {en_ib, en_cm, en_vg};

    logic model_clk = 1'b0;
    real vin_i = 0.0;
    real vin_q = 0.0;
    real vout, test_pin;
    real reference_vout, reference_pin;
    logic [2:0] expected = NONE;

    pps_testctl dut (.*);

    pawphase_model model (
        .clk(model_clk),
        .vin_i(vin_i),
        .vin_q(vin_q),
        .en_ib(en_ib),
        .en_cm(en_cm),
        .en_vg(en_vg),
        .narrow(1'b0),
        .vout(vout),
        .test_pin(test_pin)
    );

    // A second model takes the reference decoder's enables, so that the test pin
    // is compared with what the right selection reads. It is never clocked,
    // because only its test pin is read and clocking it would double the run time.
    pawphase_model reference (
        .clk(1'b0),
        .vin_i(vin_i),
        .vin_q(vin_q),
        .en_ib(expected[2]),
        .en_cm(expected[1]),
        .en_vg(expected[0]),
        .narrow(1'b0),
        .vout(reference_vout),
        .test_pin(reference_pin)
    );

    // model clock and watchdog
    // The model's inputs stay at zero. Only its test pin is checked here, and a
    // tone would cost minutes of real arithmetic in every stage.
    int model_clocks = 0;

    always #(MODEL_HALF_NS) model_clk = ~model_clk;

    always @(posedge model_clk) begin
        model_clocks++;
        if (model_clocks > WATCHDOG_MODEL_CLOCKS)
            $fatal(1, "watchdog: no end after %0d model clocks", WATCHDOG_MODEL_CLOCKS);
    end

    // check counting
    string current_case = "";
    int checks = 0;
    int failures = 0;
    int case_checks = 0;
    int case_failures = 0;
    bit started = 1'b0;

    function automatic void check(input bit ok, input string what);
        checks++;
        case_checks++;
        if (!ok) begin
            failures++;
            case_failures++;
            $display("FAIL %s: %s at %0.1f ns", current_case, what, $realtime);
        end
    endfunction

    function automatic void begin_case(input string name);
        if (current_case != "")
            $display("case %s: %0d failures in %0d checks", current_case, case_failures, case_checks);
        current_case = name;
        case_checks = 0;
        case_failures = 0;
    endfunction

    function automatic bit at_most_one(input logic [2:0] selection);
        return (selection & (selection - 3'd1)) == 3'd0;
    endfunction

    function automatic string name_of(input logic [2:0] selection);
        case (selection)
            NONE: return "none";
            IB: return "en_ib";
            CM: return "en_cm";
            VG: return "en_vg";
            default: return $sformatf("%b", selection);
        endcase
    endfunction

    function automatic logic [1:0] code_of(input logic [2:0] selection);
        case (selection)
            IB: return 2'b01;
            CM: return 2'b10;
            VG: return 2'b11;
            default: return 2'b00;
        endcase
    endfunction

    // reference decoder
    int taken = 0;
    logic [18:0] received;

    always @(posedge test_clk or negedge test_rst_n) begin
        if (!test_rst_n) begin
            taken = 0;
            expected = NONE;
        end else if (taken > 0 || test_sdi === 1'b1) begin
            received = {received[17:0], test_sdi};
            taken++;
            if (taken == 1)
                expected = NONE;
            if (taken == FRAME_BITS) begin
                taken = 0;
                if (received[18:3] === KEY && received[0] === 1'b1)
                    case (received[2:1])
                        2'b01: expected = IB;
                        2'b10: expected = CM;
                        2'b11: expected = VG;
                        default: expected = NONE;
                    endcase
            end
        end
    end

    // every clock: one enable at most, the reference's selection, sdi away from the edge
    real last_sdi_change = -1.0e9;
    real last_rise = -1.0e9;

    always @(test_sdi) last_sdi_change = $realtime;

    real shortest_period = 1.0e9;
    real longest_period = 0.0;

    always @(posedge test_clk) begin
        if (started)
            check($realtime - last_sdi_change >= 10.0, "test_sdi changed within 10 ns before the rising edge");
        if ($realtime - last_rise < shortest_period)
            shortest_period = $realtime - last_rise;
        if ($realtime - last_rise > longest_period)
            longest_period = $realtime - last_rise;
        last_rise = $realtime;
        #1;
        if (started) begin
            check(at_most_one(selected), $sformatf("enables %b after the rising edge", selected));
            check(selected === expected, $sformatf("%s where %s is expected", name_of(selected), name_of(expected)));
            check(test_pin != -1.0, "model reads two enables");
        end
    end

    always @(negedge test_clk) begin
        if (started) begin
            check(at_most_one(selected), $sformatf("enables %b at the falling edge", selected));
            check(selected === expected, $sformatf("%s where %s is expected", name_of(selected), name_of(expected)));
        end
    end

    always @(test_sdi) begin
        if (started && test_clk)
            check($realtime - last_rise >= 10.0, "test_sdi changed within 10 ns after the rising edge");
    end

    always @(selected) begin
        if (started && !at_most_one(selected)) begin
            failures++;
            case_failures++;
            $display("FAIL %s: enables %b at %0.1f ns", current_case, selected, $realtime);
        end
    end

    always @(test_pin) begin
        if (started && test_pin == -1.0) begin
            failures++;
            case_failures++;
            $display("FAIL %s: model reads two enables at %0.1f ns", current_case, $realtime);
        end
    end

    // tester
    real sdi_lead = 50.0;

    // test_sdi changes sdi_lead before the rising edge, and the clock falls half a period after it
    task automatic shift_bit(input logic value);
        test_sdi = value;
        #(sdi_lead) test_clk = 1'b1;
        fork
            #(CLOCK_NS / 2.0) test_clk = 1'b0;
        join_none
        #(CLOCK_NS - sdi_lead);
    endtask

    task automatic shift_bits(input logic [18:0] bits, input int count);
        for (int i = 0; i < count; i++)
            shift_bit(bits[FRAME_BITS - 1 - i]);
    endtask

    task automatic send_frame(input logic [15:0] key, input logic [1:0] code, input logic stop);
        shift_bits({key, code, stop}, FRAME_BITS);
    endtask

    task automatic idle_clocks(input int count);
        repeat (count) shift_bit(1'b0);
    endtask

    task automatic expect_selection(input logic [2:0] selection, input string what);
        real tolerance;
        check(selected === selection, $sformatf("%s: %s where %s is expected", what, name_of(selected), name_of(selection)));
        tolerance = 1.0e-12 + 1.0e-9 * (reference_pin < 0.0 ? -reference_pin : reference_pin);
        check(test_pin - reference_pin <= tolerance && reference_pin - test_pin <= tolerance,
              $sformatf("%s: test pin %g against %g for %s", what, test_pin, reference_pin, name_of(selection)));
        case (selection)
            NONE: check(test_pin == 0.0, $sformatf("%s: test pin %g with the mux off", what, test_pin));
            IB: check(test_pin > 10.0e-6 && test_pin < 100.0e-6, $sformatf("%s: pin current %g A", what, test_pin));
            default: check(test_pin > 0.2 && test_pin < 1.3, $sformatf("%s: pin voltage %g V", what, test_pin));
        endcase
    endtask

    task automatic select(input logic [2:0] selection);
        send_frame(KEY, code_of(selection), 1'b1);
        expect_selection(selection, "frame");
        idle_clocks(1);
    endtask

    logic [2:0] selections [3] = '{IB, CM, VG};
    int positions [7] = '{0, 1, 2, 9, 16, 17, 18};

    initial begin
        // reset from the unknown start
        #3 test_rst_n = 1'b0;
        #1 started = 1'b1;
        begin_case("reset");
        check(selected === NONE, $sformatf("enables %b in reset", selected));
        idle_clocks(3);
        #47 test_rst_n = 1'b1;
        #3;
        idle_clocks(3);
        expect_selection(NONE, "after reset");

        begin_case("idle_clocks");
        for (int round = 0; round < 3; round++) begin
            for (int i = 0; i < 25; i++) begin
                shift_bit(1'b0);
                check(selected === (round == 0 ? NONE : selections[round - 1]), "idle clock before the frame");
            end
            send_frame(KEY, code_of(selections[round]), 1'b1);
            expect_selection(selections[round], "frame after idle clocks");
            for (int i = 0; i < 40; i++) begin
                shift_bit(1'b0);
                check(selected === selections[round], "idle clock after the frame");
            end
            expect_selection(selections[round], "after 40 idle clocks");
        end

        begin_case("stop_at_19th_clock");
        foreach (selections[i]) begin
            shift_bits({KEY, code_of(selections[i]), 1'b1}, FRAME_BITS - 1);
            test_sdi = 1'b1;
            #(sdi_lead) test_clk = 1'b1;
            #2 check(selected === selections[i], "enable at the stop bit's rising edge, clock held high");
            #1000 expect_selection(selections[i], "clock held high after the 19th edge");
            test_sdi = 1'b0;
            #500 test_clk = 1'b0;
            #2000 expect_selection(selections[i], "clock stopped low after the 19th clock");
            #(CLOCK_NS - sdi_lead);
        end

        begin_case("wrong_key");
        select(VG);
        for (int bit_index = 0; bit_index < 17; bit_index++) begin
            logic [15:0] key;
            key = bit_index < 16 ? KEY ^ (16'd1 << bit_index) : 16'hFFFF;
            send_frame(key, code_of(selections[bit_index % 3]), 1'b1);
            check(selected === NONE, $sformatf("key %h raised %s", key, name_of(selected)));
            idle_clocks(FRAME_BITS);
            expect_selection(NONE, $sformatf("key %h and 19 low clocks", key));
            select(VG);
        end
        shift_bits(19'h7FFFF, FRAME_BITS);
        idle_clocks(FRAME_BITS);
        expect_selection(NONE, "19 ones");

        begin_case("code_00");
        foreach (selections[i]) begin
            select(selections[i]);
            send_frame(KEY, 2'b00, 1'b1);
            expect_selection(NONE, $sformatf("code 00 after %s", name_of(selections[i])));
            idle_clocks(3);
            expect_selection(NONE, "idle clocks after code 00");
        end

        begin_case("stop_bit_0");
        foreach (selections[i]) begin
            select(selections[(i + 1) % 3]);
            send_frame(KEY, code_of(selections[i]), 1'b0);
            expect_selection(NONE, $sformatf("%s with a stop bit of 0", name_of(selections[i])));
            // the controller is idle again, so a frame may follow at once
            send_frame(KEY, code_of(selections[i]), 1'b1);
            expect_selection(selections[i], "frame right after a stop bit of 0");
            idle_clocks(2);
        end

        begin_case("reset_mid_frame");
        foreach (positions[i]) begin
            select(VG);
            fork
                begin
                    send_frame(KEY, code_of(IB), 1'b1);
                    idle_clocks(2);
                end
                begin
                    #(positions[i] * CLOCK_NS + 30.0) test_rst_n = 1'b0;
                    #1 check(selected === NONE, $sformatf("enables %b just after a reset at bit %0d", selected, positions[i]));
                    #(CLOCK_NS) expect_selection(NONE, $sformatf("reset at bit %0d", positions[i]));
                    #((FRAME_BITS - positions[i]) * CLOCK_NS - 20.0) test_rst_n = 1'b1;
                end
            join
            expect_selection(NONE, $sformatf("released after a reset at bit %0d", positions[i]));
            send_frame(KEY, code_of(CM), 1'b1);
            expect_selection(CM, $sformatf("frame after a reset at bit %0d", positions[i]));
            idle_clocks(2);
        end

        begin_case("resync");
        select(VG);
        for (int prefix = 0; prefix < 2; prefix++) begin
            for (int position = 0; position < FRAME_BITS; position++) begin
                logic [18:0] bits;
                bits = prefix == 0 ? {KEY, code_of(IB), 1'b1} : {1'b1, ~KEY[14:0], code_of(CM), 1'b1};
                shift_bits(bits, position);
                for (int i = 0; i < FRAME_BITS; i++) begin
                    shift_bit(1'b0);
                    check(selected === (position == 0 ? VG : NONE),
                          $sformatf("low clock %0d after %0d bits of a %s frame", i + 1, position, prefix == 0 ? "correct" : "wrong"));
                end
                expect_selection(position == 0 ? VG : NONE, $sformatf("19 low clocks after %0d bits", position));
                send_frame(KEY, code_of(VG), 1'b1);
                expect_selection(VG, $sformatf("frame after resynchronising from bit %0d", position));
            end
        end

        begin_case("change_of_selection");
        foreach (selections[from]) begin
            foreach (selections[to]) begin
                logic [18:0] bits;
                if (from == to)
                    continue;
                select(selections[from]);
                idle_clocks(2);
                bits = {KEY, code_of(selections[to]), 1'b1};
                for (int i = 0; i < FRAME_BITS - 1; i++) begin
                    shift_bit(bits[FRAME_BITS - 1 - i]);
                    expect_selection(NONE, $sformatf("bit %0d from %s to %s", i, name_of(selections[from]), name_of(selections[to])));
                end
                shift_bit(bits[0]);
                expect_selection(selections[to], $sformatf("stop bit from %s to %s", name_of(selections[from]), name_of(selections[to])));
            end
        end

        begin_case("lost_count_after_first_code_bit");
        for (int round = 0; round < 2; round++) begin
            if (round == 1)
                select(IB);
            shift_bits({KEY, 3'b100}, FRAME_BITS - 2);
            for (int i = 0; i < FRAME_BITS; i++) begin
                shift_bit(1'b0);
                expect_selection(NONE, $sformatf("low clock %0d after the key and a code bit of 1", i + 1));
            end
            send_frame(KEY, code_of(IB), 1'b1);
            expect_selection(IB, "frame after the lost count");
            idle_clocks(2);
        end

        begin_case("sdi_timing");
        for (int lead = 0; lead < 4; lead++) begin
            #(CLOCK_NS);
            sdi_lead = lead == 0 ? 10.0 : lead == 1 ? 20.0 : lead == 2 ? 80.0 : 90.0;
            select(IB);
            shortest_period = 1.0e9;
            longest_period = 0.0;
            select(VG);
            send_frame(KEY ^ 16'h0010, code_of(CM), 1'b1);
            expect_selection(NONE, $sformatf("wrong key, sdi %0.0f ns ahead of the edge", sdi_lead));
            select(CM);
            send_frame(KEY, 2'b00, 1'b1);
            expect_selection(NONE, $sformatf("code 00, sdi %0.0f ns ahead of the edge", sdi_lead));
            check(shortest_period > CLOCK_NS - 0.01 && longest_period < CLOCK_NS + 0.01,
                  $sformatf("test_clk period from %0.2f to %0.2f ns", shortest_period, longest_period));
            idle_clocks(2);
        end
        #(CLOCK_NS);
        sdi_lead = 50.0;

        begin_case("end");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
