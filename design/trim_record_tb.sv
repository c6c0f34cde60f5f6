// Production trim of many dies at once, each a test_access with its own model and mismatch draw
`timescale 1ns / 1ps

module trim_record_tb;

    localparam integer      DIES      = `DIES;
    localparam integer      FIRST     = `FIRST_SEED;
    localparam logic [15:0] KEY       = 16'hA5C3;
    localparam real         PERIOD_NS = 50.0;
    localparam real         TARGET_UA = 5.0;
    localparam real         V_OUTPUT  = 1.2;

    logic test_clock = 1'b0;
    logic reset_n    = 1'b0;
    logic test_data  = 1'b0;

    real temperature = 27.0;
    real vdd         = 5.0;
    real v_node      = V_OUTPUT;

    logic [4:0] trim      [DIES];
    logic [4:0] trim_code [DIES];
    logic       test_mode [DIES];
    real        i_out     [DIES];
    real        i_pad     [DIES];

    for (genvar die = 0; die < DIES; die++) begin : dies
        test_access access (
            .test_clock,
            .reset_n,
            .test_data,
            .trim     (trim[die]),
            .trim_code(trim_code[die]),
            .test_mode(test_mode[die])
        );

        // The corner comes in as a macro: Icarus passes no string localparam on to an instance
        indwidref_model #(
            .CORNER           (`MODEL_CORNER),
            .SEED             (FIRST + die),
            .CURRENT_SIGMA_PCT(`CURRENT_SIGMA_PCT),
            .STEP_SIGMA_PCT   (`STEP_SIGMA_PCT)
        ) model (
            .temperature,
            .vdd,
            .v_out      (v_node),
            .v_pad      (v_node),
            .trim_code  (trim_code[die]),
            .test_mode  (test_mode[die]),
            .enable     (1'b1),
            .i_out      (i_out[die]),
            .i_pad      (i_pad[die])
        );
    end

    always #(PERIOD_NS / 2) test_clock = ~test_clock;

    // Data changes on the falling edge, half a period from the sampling edge. The task returns
    // just after the last bit's sampling edge, so that the next call goes on with no idle bit.
    task automatic send(input logic [15:0] bits, input integer count);
        for (int index = count - 1; index >= 0; index--) begin
            @(negedge test_clock);
            test_data = bits[index];
        end
        @(posedge test_clock);
        #1;
    endtask

    real    untrimmed [DIES];
    real    nearest   [DIES];
    integer best      [DIES];

    initial begin
        for (int die = 0; die < DIES; die++) begin
            trim[die]    = 5'd16;
            nearest[die] = 1.0e9;
            best[die]    = 16;
        end

        // Reset, then two idle clocks
        repeat (2) @(negedge test_clock);
        reset_n = 1'b1;
        repeat (2) @(negedge test_clock);

        for (int die = 0; die < DIES; die++) untrimmed[die] = i_out[die];

        // Enter test mode; the pad is held at the application's output voltage
        send(KEY, 16);

        for (int code = 0; code < 32; code++) begin
            send({8'h00, 3'b101, code[4:0]}, 8);
            for (int die = 0; die < DIES; die++) begin
                if (!test_mode[die] || trim_code[die] !== code[4:0]) begin
                    $fatal(1, "die %0d is not in test mode at code %0d", die, code);
                end
                if ((i_pad[die] - TARGET_UA) ** 2 < nearest[die]) begin
                    nearest[die] = (i_pad[die] - TARGET_UA) ** 2;
                    best[die]    = code;
                end
            end
        end

        // Leave test mode and program the kept code into the pins
        send({8'h00, 3'b111, 5'd0}, 8);
        for (int die = 0; die < DIES; die++) trim[die] = best[die][4:0];
        #1;

        for (int die = 0; die < DIES; die++) begin
            if (test_mode[die]) $fatal(1, "die %0d stayed in test mode", die);
            $display("die %0d untrimmed_ua %.6f code %0d trimmed_ua %.6f",
                     FIRST + die, untrimmed[die], best[die], i_out[die]);
        end
        $finish;
    end

endmodule
