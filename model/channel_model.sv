`timescale 1ns / 1ps

// Real-number model of the column readout channel. The CTIA output falls by the
// input charge over the effective Cint from its level after the reset release,
// the CDS takes the move from the clamp opening to the sample opening, and the
// follower chain carries it to OUT with its gain and offset:
//
//   ctia_out = v_reset + release_step - q / cint_eff     (clipped at v_floor)
//   out      = chain_offset + chain_gain * (ctia_out - ctia_out at clamp opening)
//
// q is the charge into IN since the release, from the photocurrent and the DAC
// cells selected by inject. The parameter defaults are the nominal design values;
// the model bench sets them from block runs at its own corner.
module channel_model #(
    parameter real CELL_CURRENT_0 = 2.0e-9,
    parameter real CELL_CURRENT_1 = 2.0e-9,
    parameter real CELL_CURRENT_2 = 4.0e-9,
    parameter real CELL_CURRENT_3 = 8.0e-9,
    parameter real CELL_CURRENT_4 = 16.0e-9,
    parameter real CINT_EFF       = 200.0e-15,
    parameter real V_RESET        = 0.86,
    parameter real RELEASE_STEP   = -0.01,
    parameter real V_FLOOR        = 0.2,
    parameter real CHAIN_GAIN     = 0.6,
    parameter real CHAIN_OFFSET   = 0.85
) (
    input  logic       ctia_reset_n,
    input  logic       clamp,
    input  logic       sample,
    input  logic       row,
    input  logic [4:0] inject,
    input  logic       frame_in,
    input  real        photocurrent,
    output real        ctia_out,
    output real        out,
    output logic       frame
);

    real cell_current [5];
    real charge;
    real clamp_level;
    real last_time;

    initial begin
        cell_current[0] = CELL_CURRENT_0;
        cell_current[1] = CELL_CURRENT_1;
        cell_current[2] = CELL_CURRENT_2;
        cell_current[3] = CELL_CURRENT_3;
        cell_current[4] = CELL_CURRENT_4;
        charge      = 0.0;
        clamp_level = V_RESET;
        last_time   = 0.0;
        ctia_out    = V_RESET;
        out         = CHAIN_OFFSET;
    end

    assign frame = frame_in;

    function automatic real input_current(logic [4:0] selected, real detector);
        real total;
        total = detector;
        for (int k = 0; k < 5; k++)
            if (selected[k]) total += cell_current[k];
        return total;
    endfunction

    function automatic real ctia_level(real q);
        real level;
        level = V_RESET + RELEASE_STEP - q / CINT_EFF;
        return level < V_FLOOR ? V_FLOOR : level;
    endfunction

    // Inputs as they were before the event that wakes the block. The charge
    // integrates the currents that flowed since the last event, and a switch
    // that was closed until now takes the level of this instant.
    logic [4:0] inject_before;
    real        photocurrent_before;
    logic       reset_before, clamp_before, sample_before, row_before;

    initial begin
        inject_before       = 5'd0;
        photocurrent_before = 0.0;
        reset_before        = 1'b1;
        clamp_before        = 1'b0;
        sample_before       = 1'b0;
        row_before          = 1'b0;
    end

    always @(ctia_reset_n, clamp, sample, row, inject, photocurrent) begin
        real now;
        now = $realtime * 1.0e-9;

        // integrate up to now
        if (!reset_before) begin
            charge += input_current(inject_before, photocurrent_before) * (now - last_time);
            ctia_out = ctia_level(charge);
        end
        last_time = now;
        track(row_before, clamp_before, sample_before);

        // new inputs
        if (!ctia_reset_n) begin
            charge   = 0.0;
            ctia_out = V_RESET;
        end else begin
            ctia_out = ctia_level(charge);
        end
        track(row, clamp, sample);

        inject_before       = inject;
        photocurrent_before = photocurrent;
        reset_before        = !ctia_reset_n;
        clamp_before        = clamp;
        sample_before       = sample;
        row_before          = row;
    end

    task automatic track(logic row_on, logic clamp_on, logic sample_on);
        if (row_on && clamp_on) clamp_level = ctia_out;
        if (row_on && sample_on) out = CHAIN_OFFSET + CHAIN_GAIN * (ctia_out - clamp_level);
    endtask

endmodule
