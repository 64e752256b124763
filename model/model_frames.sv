`timescale 1ns / 1ps

// Test frames for the channel model, phased as the sequencer phases them in test mode and
// laid out as the model bench's transistor run of the whole chain: two frames with no
// injection, codes 0 to 15 with the always-on cell, the overrange frame and code 0 again.
// Full code injects again from cycle LATE_INJECT of the code-15 frame, the overrange frame
// injects it throughout and is reset only from cycle OVERRANGE_RESET, and the frame after it
// clamps from cycle 0.
module model_frames #(
    parameter real CELL_CURRENT_0     = 2.0e-9,
    parameter real CELL_CURRENT_1     = 2.0e-9,
    parameter real CELL_CURRENT_2     = 4.0e-9,
    parameter real CELL_CURRENT_3     = 8.0e-9,
    parameter real CELL_CURRENT_4     = 16.0e-9,
    parameter real EDGE_CHARGE_0      = 0.0,
    parameter real EDGE_CHARGE_1      = 0.0,
    parameter real EDGE_CHARGE_2      = 0.0,
    parameter real EDGE_CHARGE_3      = 0.0,
    parameter real EDGE_CHARGE_4      = 0.0,
    parameter real STEER_CAP_0        = 0.0,
    parameter real STEER_CAP_1        = 0.0,
    parameter real STEER_CAP_2        = 0.0,
    parameter real STEER_CAP_3        = 0.0,
    parameter real STEER_CAP_4        = 0.0,
    parameter real IN_RESISTANCE      = 200.0e3,
    parameter real PAIR_CHARGE_01     = 0.0,
    parameter real PAIR_CHARGE_02     = 0.0,
    parameter real PAIR_CHARGE_03     = 0.0,
    parameter real PAIR_CHARGE_04     = 0.0,
    parameter real PAIR_CHARGE_12     = 0.0,
    parameter real PAIR_CHARGE_13     = 0.0,
    parameter real PAIR_CHARGE_14     = 0.0,
    parameter real PAIR_CHARGE_23     = 0.0,
    parameter real PAIR_CHARGE_24     = 0.0,
    parameter real PAIR_CHARGE_34     = 0.0,
    parameter real TRANSFER_CHARGE_1  = 24.0e-15,
    parameter real TRANSFER_CHARGE_2  = 48.0e-15,
    parameter real TRANSFER_CHARGE_3  = 72.0e-15,
    parameter real TRANSFER_CHARGE_4  = 96.0e-15,
    parameter real TRANSFER_MOVE_1    = -0.12,
    parameter real TRANSFER_MOVE_2    = -0.24,
    parameter real TRANSFER_MOVE_3    = -0.36,
    parameter real TRANSFER_MOVE_4    = -0.48,
    parameter real V_RESET            = 0.86,
    parameter real RELEASE_STEP       = -0.01,
    parameter real CLAMP_CURRENT_LOW  = 64.0e-9,
    parameter real CLAMP_LEVEL_LOW    = 0.15,
    parameter real CLAMP_CURRENT_HIGH = 3.2e-6,
    parameter real CLAMP_LEVEL_HIGH   = 0.05,
    parameter real TRIP_LEVEL         = 0.25,
    parameter real FORCED_LEVEL       = 0.0,
    parameter real CHAIN_GAIN         = 0.6,
    parameter real CHAIN_CURVATURE    = 0.0,
    parameter real CHAIN_CUBIC        = 0.0,
    parameter real CHAIN_OFFSET       = 0.85,
    parameter real CYCLE_NS           = 100.0,
    parameter int  FRAME_CYCLES       = 64,
    parameter int  CLAMP_START        = 8,
    parameter int  RELEASE_CYCLE      = 10,
    parameter int  CLAMP_END          = 15,
    parameter int  INJECT_START       = 16,
    parameter int  INJECT_END         = 46,
    parameter int  SAMPLE_END         = 54,
    parameter int  READ_CYCLE         = 62,
    parameter int  STROBE_START       = 40,
    parameter int  LATE_INJECT        = 54,
    parameter int  OVERRANGE_RESET    = 51
);

    logic       ctia_reset_n = 1'b0;
    logic       clamp        = 1'b0;
    logic       sample       = 1'b1;
    logic       row          = 1'b1;
    logic       frame_in     = 1'b0;
    logic       strobe       = 1'b0;
    logic [4:0] inject       = 5'd0;
    real        photocurrent = 0.0;
    real        ctia_out, out;
    logic       frame, ovr;

    channel_model #(
        .CELL_CURRENT_0    (CELL_CURRENT_0),
        .CELL_CURRENT_1    (CELL_CURRENT_1),
        .CELL_CURRENT_2    (CELL_CURRENT_2),
        .CELL_CURRENT_3    (CELL_CURRENT_3),
        .CELL_CURRENT_4    (CELL_CURRENT_4),
        .EDGE_CHARGE_0     (EDGE_CHARGE_0),
        .EDGE_CHARGE_1     (EDGE_CHARGE_1),
        .EDGE_CHARGE_2     (EDGE_CHARGE_2),
        .EDGE_CHARGE_3     (EDGE_CHARGE_3),
        .EDGE_CHARGE_4     (EDGE_CHARGE_4),
        .STEER_CAP_0       (STEER_CAP_0),
        .STEER_CAP_1       (STEER_CAP_1),
        .STEER_CAP_2       (STEER_CAP_2),
        .STEER_CAP_3       (STEER_CAP_3),
        .STEER_CAP_4       (STEER_CAP_4),
        .IN_RESISTANCE     (IN_RESISTANCE),
        .PAIR_CHARGE_01    (PAIR_CHARGE_01),
        .PAIR_CHARGE_02    (PAIR_CHARGE_02),
        .PAIR_CHARGE_03    (PAIR_CHARGE_03),
        .PAIR_CHARGE_04    (PAIR_CHARGE_04),
        .PAIR_CHARGE_12    (PAIR_CHARGE_12),
        .PAIR_CHARGE_13    (PAIR_CHARGE_13),
        .PAIR_CHARGE_14    (PAIR_CHARGE_14),
        .PAIR_CHARGE_23    (PAIR_CHARGE_23),
        .PAIR_CHARGE_24    (PAIR_CHARGE_24),
        .PAIR_CHARGE_34    (PAIR_CHARGE_34),
        .TRANSFER_CHARGE_1 (TRANSFER_CHARGE_1),
        .TRANSFER_CHARGE_2 (TRANSFER_CHARGE_2),
        .TRANSFER_CHARGE_3 (TRANSFER_CHARGE_3),
        .TRANSFER_CHARGE_4 (TRANSFER_CHARGE_4),
        .TRANSFER_MOVE_1   (TRANSFER_MOVE_1),
        .TRANSFER_MOVE_2   (TRANSFER_MOVE_2),
        .TRANSFER_MOVE_3   (TRANSFER_MOVE_3),
        .TRANSFER_MOVE_4   (TRANSFER_MOVE_4),
        .V_RESET           (V_RESET),
        .RELEASE_STEP      (RELEASE_STEP),
        .CLAMP_CURRENT_LOW (CLAMP_CURRENT_LOW),
        .CLAMP_LEVEL_LOW   (CLAMP_LEVEL_LOW),
        .CLAMP_CURRENT_HIGH(CLAMP_CURRENT_HIGH),
        .CLAMP_LEVEL_HIGH  (CLAMP_LEVEL_HIGH),
        .TRIP_LEVEL        (TRIP_LEVEL),
        .FORCED_LEVEL      (FORCED_LEVEL),
        .CHAIN_GAIN        (CHAIN_GAIN),
        .CHAIN_CURVATURE   (CHAIN_CURVATURE),
        .CHAIN_CUBIC       (CHAIN_CUBIC),
        .CHAIN_OFFSET      (CHAIN_OFFSET)
    ) model (
        .ctia_reset_n(ctia_reset_n),
        .clamp       (clamp),
        .sample      (sample),
        .row         (row),
        .inject      (inject),
        .frame_in    (frame_in),
        .photocurrent(photocurrent),
        .ctia_out    (ctia_out),
        .out         (out),
        .frame       (frame),
        .strobe      (strobe),
        .ovr         (ovr)
    );

    task automatic run_frame(input int number, input logic [4:0] selected, input logic overrange = 1'b0,
                             input logic after_overrange = 1'b0);
        for (int cycle = 0; cycle < FRAME_CYCLES; cycle++) begin
            ctia_reset_n = overrange ? cycle < OVERRANGE_RESET : cycle >= RELEASE_CYCLE;
            clamp        = (cycle >= CLAMP_START || after_overrange) && cycle < CLAMP_END;
            sample       = cycle < SAMPLE_END;
            strobe       = cycle >= STROBE_START;
            if (overrange || selected == 5'b11111 && cycle >= LATE_INJECT)
                inject = 5'b11111;
            else
                inject = cycle >= INJECT_START && cycle < INJECT_END ? selected : 5'd0;
            if (cycle == READ_CYCLE) begin
                $display("level %0d %.9e", number, out);
                $display("move %0d %.9e", number, ctia_out - model.clamp_level);
                $display("flag %0d %0d", number, ovr);
            end
            #(CYCLE_NS);
        end
    endtask

    initial begin
        run_frame(0, 5'b00000);
        run_frame(1, 5'b00000);
        for (int code = 0; code < 16; code++)
            run_frame(2 + code, {code[3:0], 1'b1});
        run_frame(18, 5'b11111, 1'b1);
        run_frame(19, 5'b00001, 1'b0, 1'b1);
        $finish;
    end

endmodule
