`timescale 1ns / 1ps

// Test frames for the channel model, phased as the sequencer phases them in test mode:
// a frame with no injection, one at full code, then codes 0 to 15 with the always-on cell.
module model_frames #(
    parameter real CELL_CURRENT_0 = 2.0e-9,
    parameter real CELL_CURRENT_1 = 2.0e-9,
    parameter real CELL_CURRENT_2 = 4.0e-9,
    parameter real CELL_CURRENT_3 = 8.0e-9,
    parameter real CELL_CURRENT_4 = 16.0e-9,
    parameter real CINT_EFF       = 200.0e-15,
    parameter real V_RESET        = 0.86,
    parameter real RELEASE_STEP   = -0.01,
    parameter real CHAIN_GAIN     = 0.6,
    parameter real CHAIN_OFFSET   = 0.85,
    parameter real CYCLE_NS       = 100.0,
    parameter int  FRAME_CYCLES   = 64,
    parameter int  CLAMP_START    = 8,
    parameter int  RELEASE_CYCLE  = 10,
    parameter int  CLAMP_END      = 15,
    parameter int  INJECT_START   = 16,
    parameter int  INJECT_END     = 46,
    parameter int  SAMPLE_END     = 54,
    parameter int  READ_CYCLE     = 62
);

    logic       ctia_reset_n = 1'b0;
    logic       clamp        = 1'b0;
    logic       sample       = 1'b1;
    logic       row          = 1'b1;
    logic       frame_in     = 1'b0;
    logic [4:0] inject       = 5'd0;
    real        photocurrent = 0.0;
    real        ctia_out, out;
    logic       frame;

    channel_model #(
        .CELL_CURRENT_0(CELL_CURRENT_0),
        .CELL_CURRENT_1(CELL_CURRENT_1),
        .CELL_CURRENT_2(CELL_CURRENT_2),
        .CELL_CURRENT_3(CELL_CURRENT_3),
        .CELL_CURRENT_4(CELL_CURRENT_4),
        .CINT_EFF      (CINT_EFF),
        .V_RESET       (V_RESET),
        .RELEASE_STEP  (RELEASE_STEP),
        .CHAIN_GAIN    (CHAIN_GAIN),
        .CHAIN_OFFSET  (CHAIN_OFFSET)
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
        .frame       (frame)
    );

    task automatic run_frame(input int number, input logic [4:0] selected);
        for (int cycle = 0; cycle < FRAME_CYCLES; cycle++) begin
            ctia_reset_n = cycle >= RELEASE_CYCLE;
            clamp        = cycle >= CLAMP_START && cycle < CLAMP_END;
            sample       = cycle < SAMPLE_END;
            inject       = cycle >= INJECT_START && cycle < INJECT_END ? selected : 5'd0;
            if (cycle == READ_CYCLE) $display("level %0d %.9e", number, out);
            #(CYCLE_NS);
        end
    endtask

    initial begin
        run_frame(0, 5'b00000);
        run_frame(1, 5'b11111);
        for (int code = 0; code < 16; code++)
            run_frame(2 + code, {code[3:0], 1'b1});
        $finish;
    end

endmodule
