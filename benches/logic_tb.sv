// Self-checking testbench of test_access with the real-number model on its outputs
`timescale 1ns / 1ps

module logic_tb;

    localparam logic [15:0] KEY = 16'hA5C3;

    localparam logic [2:0] OP_LOAD    = 3'b101;
    localparam logic [2:0] OP_RELEASE = 3'b110;
    localparam logic [2:0] OP_EXIT    = 3'b111;

    // 20 MHz test clock. Data is unknown outside its window of SETUP_NS before to HOLD_NS after
    // each rising edge, so a sample taken at the wrong time reads X.
    localparam real PERIOD_NS = 50.0;
    localparam real SETUP_NS  = 10.0;
    localparam real HOLD_NS   = 5.0;

    localparam real TOLERANCE = 1.0e-9;
    localparam real NAN       = 0.0 / 0.0;

    logic       test_clock;
    logic       reset_n;
    logic       test_data;
    logic [4:0] trim;
    logic [4:0] trim_code;
    logic       test_mode;
    logic       enable = 1'b1;

    real temperature = 27.0;
    real vdd         = 5.0;
    real v_out       = 1.2;
    real v_pad       = 1.2;
    real i_out;
    real i_pad;
    real expected_i_out;
    real expected_i_pad;

    // Protocol reference
    logic [15:0] expected_window;
    logic [7:0]  expected_frame;
    int          frame_bits;
    int          sync_clocks;
    logic        expected_mode;
    logic        expected_override;
    logic [4:0]  expected_shadow;
    logic [4:0]  expected_code;

    int checks         = 0;
    int failures       = 0;
    int reset_unknowns = 0;

    test_access access (.*);

    indwidref_model model (
        .temperature(temperature),
        .vdd        (vdd),
        .v_out      (v_out),
        .v_pad      (v_pad),
        .trim_code  (trim_code),
        .test_mode  (test_mode),
        .enable     (enable),
        .i_out      (i_out),
        .i_pad      (i_pad)
    );

    indwidref_model reference (
        .temperature(temperature),
        .vdd        (vdd),
        .v_out      (v_out),
        .v_pad      (v_pad),
        .trim_code  (expected_code),
        .test_mode  (expected_mode),
        .enable     (enable),
        .i_out      (expected_i_out),
        .i_pad      (expected_i_pad)
    );

    assign expected_code = expected_override ? expected_shadow : trim;

    function automatic bit is_nan(input real value);
        return value != value;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Equal within TOLERANCE of the larger current. NaN never matches, not even itself.
    function automatic bit same_current(input real a, input real b);
        real bound;
        bound = TOLERANCE * (magnitude(a) > magnitude(b) ? magnitude(a) : magnitude(b));
        return a == b || (a - b <= bound && b - a <= bound);
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %t: %s", $realtime, message);
    endtask

    // Comparison self-test
    task automatic check_comparison();
        checks++;
        if (!same_current(5.0, 5.0) || !same_current(0.0, 0.0)
            || !same_current(5.0, 5.0 * (1.0 + 1.0e-12)) || !same_current(5.0 * (1.0 + 1.0e-12), 5.0))
            fail("current comparison rejects equal currents");
        if (same_current(5.0, 5.0 * (1.0 + 1.0e-6)) || same_current(5.0 * (1.0 + 1.0e-6), 5.0)
            || same_current(0.0, 1.0e-6) || same_current(1.0e-6, 0.0)
            || same_current(NAN, NAN) || same_current(5.0, NAN) || same_current(NAN, 5.0))
            fail("current comparison accepts different or unknown currents");
    endtask

    // Outputs against the protocol reference
    task automatic check_outputs(input string step);
        checks++;
        if (test_mode !== expected_mode)
            fail($sformatf("%s: test_mode %b, expected %b", step, test_mode, expected_mode));
        if (trim_code !== expected_code)
            fail($sformatf("%s: trim_code %b, expected %b", step, trim_code, expected_code));
        if (!same_current(i_out, expected_i_out))
            fail($sformatf("%s: i_out %g uA, expected %g uA", step, i_out, expected_i_out));
        if (!same_current(i_pad, expected_i_pad))
            fail($sformatf("%s: i_pad %g uA, expected %g uA", step, i_pad, expected_i_pad));
        if (expected_mode ? (i_out != 0.0 || !(i_pad > 0.0)) : (i_pad != 0.0 || !(i_out > 0.0)))
            fail($sformatf("%s: %g uA at the output and %g uA at the pad in %s mode", step, i_out, i_pad,
                           expected_mode ? "test" : "normal"));
    endtask

    // Outputs against what the sequence states
    task automatic expect_state(input string step, input logic mode, input logic [4:0] code);
        checks++;
        if (test_mode !== mode)
            fail($sformatf("%s: test_mode %b, the sequence expects %b", step, test_mode, mode));
        if (trim_code !== code)
            fail($sformatf("%s: trim_code %b, the sequence expects %b", step, trim_code, code));
    endtask

    task automatic count_unknowns(input string step);
        int found;
        found = 0;
        for (int i = 0; i < 5; i++)
            if ($isunknown(trim_code[i])) found++;
        if ($isunknown(test_mode)) found++;
        if (is_nan(i_out)) found++;
        if (is_nan(i_pad)) found++;
        if (found > 0)
            $display("UNKNOWN at %t: %s: trim_code %b, test_mode %b, i_out %g uA, i_pad %g uA", $realtime,
                     step, trim_code, test_mode, i_out, i_pad);
        reset_unknowns += found;
    endtask

    task automatic reference_edge(input logic value);
        if (sync_clocks > 0) begin
            sync_clocks--;
        end else if (!expected_mode) begin
            expected_window = {expected_window[14:0], value};
            if (expected_window == KEY) begin
                expected_mode   = 1'b1;
                expected_window = '0;
                frame_bits      = 0;
            end
        end else begin
            expected_frame = {expected_frame[6:0], value};
            frame_bits++;
            if (frame_bits == 8) begin
                frame_bits = 0;
                case (expected_frame[7:5])
                    OP_LOAD: begin
                        expected_shadow   = expected_frame[4:0];
                        expected_override = 1'b1;
                    end
                    OP_RELEASE: expected_override = 1'b0;
                    OP_EXIT: begin
                        expected_mode     = 1'b0;
                        expected_override = 1'b0;
                        expected_window   = '0;
                    end
                    default: ;
                endcase
            end
        end
    endtask

    // One period from falling edge to falling edge, with the outputs checked after the rising edge
    task automatic clock_bit(input logic value, input string step);
        #(PERIOD_NS / 2.0 - SETUP_NS) test_data = value;
        #(SETUP_NS) test_clock = 1'b1;
        reference_edge(value);
        #(HOLD_NS) test_data = 1'bx;
        check_outputs(step);
        #(PERIOD_NS / 2.0 - HOLD_NS) test_clock = 1'b0;
    endtask

    task automatic send_bits(input logic [15:0] bits, input int count, input string step);
        for (int i = count - 1; i >= 0; i--)
            clock_bit(bits[i], $sformatf("%s, clock %0d", step, count - i));
    endtask

    task automatic send_key(input string step);
        send_bits(KEY, 16, step);
    endtask

    task automatic send_frame(input logic [2:0] op, input logic [4:0] value, input string step);
        send_bits({op, value}, 8, step);
    endtask

    task automatic expect_frame(input logic [2:0] op, input logic [4:0] value, input string step,
                                input logic mode, input logic [4:0] code);
        send_frame(op, value, step);
        expect_state(step, mode, code);
    endtask

    task automatic expect_key(input string step, input logic mode, input logic [4:0] code);
        send_key(step);
        expect_state(step, mode, code);
    endtask

    task automatic idle(input int count, input string step);
        repeat (count) clock_bit(1'b0, step);
    endtask

    task automatic set_pins(input logic [4:0] code);
        trim = code;
        #1 check_outputs($sformatf("pins set to %0d", code));
    endtask

    // Asserted between clock edges, so the outputs must follow without a clock
    task automatic assert_reset();
        reset_n           = 1'b0;
        expected_mode     = 1'b0;
        expected_override = 1'b0;
        expected_shadow   = '0;
        expected_window   = '0;
        expected_frame    = '0;
        frame_bits        = 0;
        sync_clocks       = 2;
        #1;
    endtask

    task automatic release_reset();
        #(PERIOD_NS) reset_n = 1'b1;
    endtask

    task automatic restart(input logic [4:0] pins);
        assert_reset();
        set_pins(pins);
        release_reset();
        idle(2, "idle clock after reset");
        expect_state("after reset", 1'b0, pins);
    endtask

    // Reset from unknown inputs
    task automatic reset_test();
        test_clock = 1'bx;
        reset_n    = 1'bx;
        test_data  = 1'bx;
        trim       = 'x;
        #(PERIOD_NS);

        assert_reset();
        #(PERIOD_NS);
        test_clock = 1'b0;
        test_data  = 1'b0;
        trim       = 5'd16;
        #(PERIOD_NS);
        count_unknowns("reset held");

        release_reset();
        idle(2, "idle clock after reset");
        count_unknowns("after reset and two idle clocks");
    endtask

    task automatic test_key();
        restart(5'd16);
        send_key("key");
        expect_state("key entered", 1'b1, 5'd16);
        expect_frame(OP_EXIT, 5'd0, "exit", 1'b0, 5'd16);
    endtask

    task automatic test_load_and_release();
        logic [4:0] values[6] = '{5'd0, 5'd31, 5'd21, 5'd10, 5'd16, 5'd1};
        restart(5'd13);
        send_key("key");
        foreach (values[i])
            expect_frame(OP_LOAD, values[i], $sformatf("load %0d", values[i]), 1'b1, values[i]);
        expect_frame(OP_RELEASE, 5'd7, "release", 1'b1, 5'd13);
        expect_frame(OP_RELEASE, 5'd0, "second release", 1'b1, 5'd13);
        expect_frame(OP_LOAD, 5'd6, "load after release", 1'b1, 5'd6);
    endtask

    task automatic test_pins_while_overridden();
        restart(5'd13);
        send_key("key");
        expect_frame(OP_LOAD, 5'd7, "load 7", 1'b1, 5'd7);
        set_pins(5'd22);
        expect_state("pins changed under override", 1'b1, 5'd7);
        expect_frame(OP_LOAD, 5'd3, "load 3", 1'b1, 5'd3);
        send_frame(OP_RELEASE, 5'd0, "release");
        expect_state("release to the new pins", 1'b1, 5'd22);
        set_pins(5'd9);
        expect_state("pins changed without override", 1'b1, 5'd9);
        expect_frame(OP_EXIT, 5'd0, "exit", 1'b0, 5'd9);
    endtask

    task automatic test_ignored_ops();
        restart(5'd19);
        send_key("key");
        send_frame(OP_LOAD, 5'd25, "load 25");
        for (int op = 0; op < 5; op++)
            expect_frame(op[2:0], 5'b00110, $sformatf("op %03b under override", op[2:0]), 1'b1, 5'd25);
        send_frame(OP_RELEASE, 5'd0, "release");
        for (int op = 0; op < 5; op++)
            expect_frame(op[2:0], 5'b11001, $sformatf("op %03b", op[2:0]), 1'b1, 5'd19);
    endtask

    task automatic test_exit();
        restart(5'd11);
        send_key("key");
        send_frame(OP_LOAD, 5'd4, "load 4");
        expect_frame(OP_EXIT, 5'd0, "exit under override", 1'b0, 5'd11);
        idle(32, "idle after exit");
        expect_state("idle after exit", 1'b0, 5'd11);
        set_pins(5'd30);
        expect_frame(OP_LOAD, 5'd1, "load frame in normal mode", 1'b0, 5'd30);
        expect_key("key again", 1'b1, 5'd30);
    endtask

    task automatic test_wrong_keys();
        for (int i = 0; i < 16; i++) begin
            restart(5'd16);
            send_bits(KEY ^ (16'd1 << i), 16, $sformatf("key with bit %0d flipped", i));
            idle(16, $sformatf("idle after key with bit %0d flipped", i));
            expect_state($sformatf("key with bit %0d flipped", i), 1'b0, 5'd16);
            expect_key("whole key after a wrong one", 1'b1, 5'd16);
        end
    endtask

    task automatic test_split_key();
        restart(5'd14);
        send_key("key");

        // A5 loads 5 and C3 releases
        expect_key("key as two frames", 1'b1, 5'd14);

        send_frame(OP_LOAD, 5'd12, "load 12");
        send_bits(16'h0, 4, "key across frames, lead");
        send_key("key across frames");
        send_bits(16'h0, 4, "key across frames, tail");
        expect_state("key across frames", 1'b1, 5'd12);

        // The exit frame ends in the key's first bit
        send_frame(OP_EXIT, 5'b00001, "exit");
        send_bits(KEY, 15, "key without its first bit after exit");
        idle(16, "idle after part of a key");
        expect_state("part of a key after exit", 1'b0, 5'd14);
        expect_key("whole key after exit", 1'b1, 5'd14);
    endtask

    task automatic test_key_twice();
        restart(5'd8);
        expect_key("first key", 1'b1, 5'd8);
        expect_key("second key", 1'b1, 5'd8);

        restart(5'd8);
        send_bits(KEY >> 8, 8, "first half of a key");
        expect_key("whole key after its first half", 1'b1, 5'd8);
    endtask

    // Design review, case 9
    task automatic test_exit_sequences();
        restart(5'd20);
        send_key("key");
        send_frame(OP_EXIT, 5'd0, "exit at once");
        for (int i = 0; i < 32; i++) begin
            clock_bit(1'b0, "clock after exit at once");
            expect_state($sformatf("clock %0d after exit at once", i), 1'b0, 5'd20);
        end

        restart(5'd20);
        send_key("key");
        send_frame(OP_RELEASE, 5'b10010, "release 10010");
        send_frame(OP_EXIT, 5'b00001, "exit 00001");
        for (int i = 0; i < 32; i++) begin
            clock_bit(i == 0, "clock after release and exit");
            expect_state($sformatf("clock %0d after release and exit", i), 1'b0, 5'd20);
        end
    endtask

    // Design review, case 10
    task automatic test_key_after_reset();
        assert_reset();
        set_pins(5'd24);
        release_reset();
        send_key("key from the first clock after reset");
        idle(16, "idle after the early key");
        expect_state("key from the first clock after reset", 1'b0, 5'd24);

        assert_reset();
        release_reset();
        idle(1, "one idle clock after reset");
        send_key("key after one idle clock");
        idle(16, "idle after the early key");
        expect_state("key after one idle clock", 1'b0, 5'd24);

        restart(5'd24);
        expect_key("key after two idle clocks", 1'b1, 5'd24);
    endtask

    task automatic test_reset_in_test_mode();
        restart(5'd2);
        send_key("key");
        expect_frame(OP_LOAD, 5'd9, "load 9", 1'b1, 5'd9);
        assert_reset();
        check_outputs("reset in test mode");
        expect_state("reset in test mode", 1'b0, 5'd2);
        release_reset();
        idle(2, "idle clock after reset");
        expect_key("key after reset", 1'b1, 5'd2);
    endtask

    // The enable pin bypasses the controller: both pins go quiet and the code is kept
    task automatic test_enable();
        restart(5'd6);
        send_key("key");
        expect_frame(OP_LOAD, 5'd19, "load 19", 1'b1, 5'd19);
        enable = 1'b0;
        #(PERIOD_NS);
        checks++;
        if (i_out != 0.0 || i_pad != 0.0)
            fail($sformatf("enable low: %g uA at the output and %g uA at the pad", i_out, i_pad));
        expect_state("enable low in test mode", 1'b1, 5'd19);
        enable = 1'bx;
        #(PERIOD_NS);
        checks++;
        if (!is_nan(i_out) || !is_nan(i_pad))
            fail($sformatf("enable unknown: %g uA at the output and %g uA at the pad", i_out, i_pad));
        enable = 1'b1;
        #(PERIOD_NS);
        check_outputs("enable high again in test mode");
        expect_frame(OP_EXIT, 5'd0, "exit", 1'b0, 5'd6);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        reset_test();
        check_comparison();

        test_key();
        test_load_and_release();
        test_pins_while_overridden();
        test_ignored_ops();
        test_exit();
        test_wrong_keys();
        test_split_key();
        test_key_twice();
        test_exit_sequences();
        test_key_after_reset();
        test_reset_in_test_mode();
        test_enable();

        $display("logic bench: %0d checks", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
