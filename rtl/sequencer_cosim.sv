`timescale 1ns / 1ns

// d_cosim maps the first bit of each instance list to the most significant
// bit of a vector, so the bridge lists must follow the orders given here.
module sequencer_cosim #(
    parameter int STARTUP_FRAMES   = 32,
    parameter int PRECHARGE_FRAMES = 12
) (
    input  logic [2:0]  inputs,
    output logic [12:0] outputs
);

    logic       ctia_reset_n, clamp, sample, row, startup, precharge, frame, strobe;
    logic [4:0] inject;

    sequencer #(
        .STARTUP_FRAMES  (STARTUP_FRAMES),
        .PRECHARGE_FRAMES(PRECHARGE_FRAMES)
    ) core (
        .clk         (inputs[2]),
        .rst_n       (inputs[1]),
        .test_en     (inputs[0]),
        .ctia_reset_n(ctia_reset_n),
        .clamp       (clamp),
        .sample      (sample),
        .row         (row),
        .startup     (startup),
        .precharge   (precharge),
        .inject      (inject),
        .frame       (frame),
        .strobe      (strobe)
    );

    assign outputs = {ctia_reset_n, clamp, sample, row, startup, precharge, inject, frame, strobe};

endmodule
