// Real-number model of the bias reference. The output current is the 27 C current at code 16,
// scaled by the share of the code's units in the array and by fitted temperature, supply and
// load terms. In test mode the same current leaves through the pad, with the pad's own voltage
// on the output cascode, and the output pin carries none. With enable low neither pin carries
// current, whatever the code and mode. Unknown logic inputs give NaN.
`timescale 1ns / 1ps

module indwidref_model #(
    // The corner's name, untyped: Icarus cannot compare string parameters of unequal length
    parameter         CORNER            = "tt",
    parameter integer SEED              = 0,
    parameter real    CURRENT_SIGMA_PCT = 0.0,
    parameter real    STEP_SIGMA_PCT    = 0.0
) (
    input  real        temperature,
    input  real        vdd,
    input  real        v_out,
    input  real        v_pad,
    input  logic [4:0] trim_code,
    input  logic       test_mode,
    input  logic       enable,
    output real        i_out,
    output real        i_pad
);

    `include "indwidref_params.svh"

    localparam real BASE_UNITS = 28.0;
    localparam real T_NOMINAL  = 27.0;
    localparam real V_NOMINAL  = 5.0;
    localparam real V_OUTPUT   = 1.2;

    // One parameter set for each corner of the sign-off, chosen by the corner's name
    localparam integer SET = CORNER == "tt" ? 0 : CORNER == "ss_cold" ? 1 : CORNER == "ff_hot" ? 2
                           : CORNER == "sf_hot" ? 3 : CORNER == "fs_cold" ? 4 : -1;

    function automatic real pick(input real tt, input real ss_cold, input real ff_hot, input real sf_hot,
                                 input real fs_cold);
        return SET == 1 ? ss_cold : SET == 2 ? ff_hot : SET == 3 ? sf_hot : SET == 4 ? fs_cold : tt;
    endfunction

    localparam real CURRENT_UA = pick(TT_CURRENT_UA, SS_COLD_CURRENT_UA, FF_HOT_CURRENT_UA, SF_HOT_CURRENT_UA, FS_COLD_CURRENT_UA);
    localparam real TC1        = pick(TT_TC1_PER_C, SS_COLD_TC1_PER_C, FF_HOT_TC1_PER_C, SF_HOT_TC1_PER_C, FS_COLD_TC1_PER_C);
    localparam real TC2        = pick(TT_TC2_PER_C2, SS_COLD_TC2_PER_C2, FF_HOT_TC2_PER_C2, SF_HOT_TC2_PER_C2, FS_COLD_TC2_PER_C2);
    localparam real SUPPLY     = pick(TT_SUPPLY_PER_V, SS_COLD_SUPPLY_PER_V, FF_HOT_SUPPLY_PER_V, SF_HOT_SUPPLY_PER_V, FS_COLD_SUPPLY_PER_V);
    localparam real LOAD       = pick(TT_LOAD_PER_V, SS_COLD_LOAD_PER_V, FF_HOT_LOAD_PER_V, SF_HOT_LOAD_PER_V, FS_COLD_LOAD_PER_V);
    localparam real PAD_ERROR  = pick(TT_PAD_ERROR, SS_COLD_PAD_ERROR, FF_HOT_PAD_ERROR, SF_HOT_PAD_ERROR, FS_COLD_PAD_ERROR);
    localparam real WEIGHT_0   = pick(TT_WEIGHT_0, SS_COLD_WEIGHT_0, FF_HOT_WEIGHT_0, SF_HOT_WEIGHT_0, FS_COLD_WEIGHT_0);
    localparam real WEIGHT_1   = pick(TT_WEIGHT_1, SS_COLD_WEIGHT_1, FF_HOT_WEIGHT_1, SF_HOT_WEIGHT_1, FS_COLD_WEIGHT_1);
    localparam real WEIGHT_2   = pick(TT_WEIGHT_2, SS_COLD_WEIGHT_2, FF_HOT_WEIGHT_2, SF_HOT_WEIGHT_2, FS_COLD_WEIGHT_2);
    localparam real WEIGHT_3   = pick(TT_WEIGHT_3, SS_COLD_WEIGHT_3, FF_HOT_WEIGHT_3, SF_HOT_WEIGHT_3, FS_COLD_WEIGHT_3);
    localparam real WEIGHT_4   = pick(TT_WEIGHT_4, SS_COLD_WEIGHT_4, FF_HOT_WEIGHT_4, SF_HOT_WEIGHT_4, FS_COLD_WEIGHT_4);

    localparam real NAN = 0.0 / 0.0;

    // Mismatch of one die, drawn once: a scale on the whole current and one on the trim legs
    real current_scale = 1.0;
    real step_scale    = 1.0;

    initial begin
        integer seed;
        if (SET < 0) $fatal(1, "indwidref_model: no parameter set for corner %s", CORNER);
        seed = SEED;
        current_scale = 1.0 + CURRENT_SIGMA_PCT / 100.0 * $dist_normal(seed, 0, 1_000_000) / 1.0e6;
        step_scale    = 1.0 + STEP_SIGMA_PCT / 100.0 * $dist_normal(seed, 0, 1_000_000) / 1.0e6;
        evaluate();
    end

    function automatic real share(input logic [4:0] code);
        real units;
        units = WEIGHT_0 * code[0] + WEIGHT_1 * code[1] + WEIGHT_2 * code[2]
              + WEIGHT_3 * code[3] + WEIGHT_4 * code[4];
        return (BASE_UNITS + step_scale * units) / (BASE_UNITS + step_scale * WEIGHT_4);
    endfunction

    function automatic real current_ua(input logic [4:0] code, input real v_node);
        real dt;
        dt = temperature - T_NOMINAL;
        return current_scale * CURRENT_UA * share(code)
             * (1.0 + TC1 * dt + TC2 * dt * dt)
             * (1.0 + SUPPLY * (vdd - V_NOMINAL))
             * (1.0 + LOAD * (v_node - V_OUTPUT));
    endfunction

    task automatic evaluate;
        if ($isunknown(enable)) begin
            i_out = NAN;
            i_pad = NAN;
        end else if (!enable) begin
            i_out = 0.0;
            i_pad = 0.0;
        end else if ($isunknown(trim_code) || $isunknown(test_mode)) begin
            i_out = NAN;
            i_pad = NAN;
        end else if (test_mode) begin
            i_out = 0.0;
            i_pad = current_ua(trim_code, v_pad) * (1.0 + PAD_ERROR);
        end else begin
            i_out = current_ua(trim_code, v_out);
            i_pad = 0.0;
        end
    endtask

    // The functions read the inputs and the die's scales, which @* would not see. Inputs that
    // stay unknown from time zero give no event, so the die's draw evaluates once as well.
    always @(temperature, vdd, v_out, v_pad, trim_code, test_mode, enable) evaluate();

endmodule
