`timescale 1ns / 1ps

// Real-number model of the column readout channel. The CTIA output moves from its
// level after the reset release by the CTIA's transfer of the input charge, the
// CDS takes the move from the clamp opening to the sample opening, and the
// follower chain carries it to OUT as a cubic in that move:
//
//   ctia_out = v_reset + release_step + transfer(q)
//   d        = ctia_out - ctia_out at clamp opening
//   out      = chain_offset + chain_gain * d + chain_curvature * d^2 + chain_cubic * d^3
//
// The transfer runs straight through the origin and four measured points of
// charge and move, each end segment extended, because the anti-blooming clamp
// adds capacitance as the output nears it.
//
// The anti-blooming clamp holds ctia_out at the level where it carries the input
// current, linear in the log of that current through two measured points; the
// excess charge leaves through the clamp. At the rise of strobe the comparator
// sets ovr when ctia_out lies below its trip level, and ovr falls with strobe.
// While ovr is high OUT sits at the forced level, and the clamp is closed, so the
// held level returns to the dark level once ovr falls.
//
// q is the charge into IN since the release, from the photocurrent and the DAC
// cells selected by inject. When a cell is steered back to the dump it adds the
// net charge of its two steering edges, less the charge its steered node keeps
// because IN sits above the virtual ground by in_resistance times the other
// input current, and each pair of cells steered in together adds the charge of
// their edges' coupling. The parameter defaults are nominal design values; the
// model bench sets them from block runs at its own corner.
module channel_model #(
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
    parameter real CHAIN_OFFSET       = 0.85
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
    output logic       frame,
    input  logic       strobe,
    output logic       ovr
);

    real cell_current [5];
    real edge_charge [5];
    real steer_cap [5];
    real pair_charge [5][5];
    real transfer_charge [5];
    real transfer_move [5];
    real charge;
    real clamp_level;
    real held;
    real last_time;

    initial begin
        cell_current[0] = CELL_CURRENT_0;
        cell_current[1] = CELL_CURRENT_1;
        cell_current[2] = CELL_CURRENT_2;
        cell_current[3] = CELL_CURRENT_3;
        cell_current[4] = CELL_CURRENT_4;
        edge_charge[0]  = EDGE_CHARGE_0;
        edge_charge[1]  = EDGE_CHARGE_1;
        edge_charge[2]  = EDGE_CHARGE_2;
        edge_charge[3]  = EDGE_CHARGE_3;
        edge_charge[4]  = EDGE_CHARGE_4;
        steer_cap[0]    = STEER_CAP_0;
        steer_cap[1]    = STEER_CAP_1;
        steer_cap[2]    = STEER_CAP_2;
        steer_cap[3]    = STEER_CAP_3;
        steer_cap[4]    = STEER_CAP_4;
        pair_charge[0][1] = PAIR_CHARGE_01;
        pair_charge[0][2] = PAIR_CHARGE_02;
        pair_charge[0][3] = PAIR_CHARGE_03;
        pair_charge[0][4] = PAIR_CHARGE_04;
        pair_charge[1][2] = PAIR_CHARGE_12;
        pair_charge[1][3] = PAIR_CHARGE_13;
        pair_charge[1][4] = PAIR_CHARGE_14;
        pair_charge[2][3] = PAIR_CHARGE_23;
        pair_charge[2][4] = PAIR_CHARGE_24;
        pair_charge[3][4] = PAIR_CHARGE_34;
        transfer_charge = '{0.0, TRANSFER_CHARGE_1, TRANSFER_CHARGE_2, TRANSFER_CHARGE_3, TRANSFER_CHARGE_4};
        transfer_move   = '{0.0, TRANSFER_MOVE_1, TRANSFER_MOVE_2, TRANSFER_MOVE_3, TRANSFER_MOVE_4};
        charge      = 0.0;
        clamp_level = V_RESET;
        held        = CHAIN_OFFSET;
        last_time   = 0.0;
        ctia_out    = V_RESET;
        out         = CHAIN_OFFSET;
        ovr         = 1'b0;
    end

    assign frame = frame_in;

    function automatic real dac_current(logic [4:0] selected);
        real total;
        total = 0.0;
        for (int k = 0; k < 5; k++)
            if (selected[k]) total += cell_current[k];
        return total;
    endfunction

    // charge of the edges of every cell that leaves IN at this event, and of every pair
    // that was steered in together and is parted now
    function automatic real edge_charges(logic [4:0] was_on, logic [4:0] now_on, real detector);
        real total, cells;
        total = 0.0;
        cells = dac_current(was_on);
        for (int k = 0; k < 5; k++) begin
            if (was_on[k] && !now_on[k])
                total += edge_charge[k] - steer_cap[k] * IN_RESISTANCE * (cells - cell_current[k] + detector);
            for (int j = 0; j < k; j++)
                if (was_on[j] && was_on[k] && !(now_on[j] && now_on[k])) total += pair_charge[j][k];
        end
        return total;
    endfunction

    // move for a charge, or with inverse set the charge for a fall, piecewise-linear through the
    // points with each end segment extended
    function automatic real transfer(real x, logic inverse);
        real xs [5], ys [5];
        int segment;
        for (int k = 0; k < 5; k++) begin
            xs[k] = inverse ? -transfer_move[k] : transfer_charge[k];
            ys[k] = inverse ? transfer_charge[k] : transfer_move[k];
        end
        segment = 0;
        while (segment < 3 && x > xs[segment + 1]) segment++;
        return ys[segment] + (ys[segment + 1] - ys[segment]) * (x - xs[segment]) / (xs[segment + 1] - xs[segment]);
    endfunction

    function automatic real ctia_level(real q);
        return V_RESET + RELEASE_STEP + transfer(q, 1'b0);
    endfunction

    function automatic real ctia_charge(real level);
        return transfer(V_RESET + RELEASE_STEP - level, 1'b1);
    endfunction

    // the anti-blooming clamp carries a positive input current at this level
    function automatic real clamp_floor(real current);
        return CLAMP_LEVEL_LOW + (CLAMP_LEVEL_HIGH - CLAMP_LEVEL_LOW)
               * $ln(current / CLAMP_CURRENT_LOW) / $ln(CLAMP_CURRENT_HIGH / CLAMP_CURRENT_LOW);
    endfunction

    task automatic settle(real current);
        ctia_out = ctia_level(charge);
        if (current > 0.0 && ctia_out < clamp_floor(current)) begin
            ctia_out = clamp_floor(current);
            charge   = ctia_charge(ctia_out);
        end
    endtask

    function automatic real chain(real move);
        return CHAIN_OFFSET + move * (CHAIN_GAIN + move * (CHAIN_CURVATURE + move * CHAIN_CUBIC));
    endfunction

    // Inputs as they were before the event that wakes the block. The charge
    // integrates the currents that flowed since the last event, and a switch
    // that was closed until now takes the level of this instant.
    logic [4:0] inject_before;
    real        photocurrent_before;
    logic       reset_before, clamp_before, sample_before, row_before, strobe_before;

    initial begin
        inject_before       = 5'd0;
        photocurrent_before = 0.0;
        reset_before        = 1'b1;
        clamp_before        = 1'b0;
        sample_before       = 1'b0;
        row_before          = 1'b0;
        strobe_before       = 1'b0;
    end

    always @(ctia_reset_n, clamp, sample, row, inject, photocurrent, strobe) begin
        real now;
        now = $realtime * 1.0e-9;

        // integrate up to now
        if (!reset_before) begin
            charge += (dac_current(inject_before) + photocurrent_before) * (now - last_time);
            settle(dac_current(inject_before) + photocurrent_before);
        end
        last_time = now;
        track(row_before, clamp_before, sample_before);

        // new inputs
        if (!ctia_reset_n) begin
            charge   = 0.0;
            ctia_out = V_RESET;
        end else begin
            if (!reset_before) charge += edge_charges(inject_before, inject, photocurrent_before);
            settle(dac_current(inject_before) + photocurrent_before);
        end
        if (strobe && !strobe_before) ovr = ctia_out < TRIP_LEVEL;
        if (!strobe) ovr = 1'b0;
        track(row, clamp, sample);

        inject_before       = inject;
        photocurrent_before = photocurrent;
        reset_before        = !ctia_reset_n;
        clamp_before        = clamp;
        sample_before       = sample;
        row_before          = row;
        strobe_before       = strobe;
    end

    task automatic track(logic row_on, logic clamp_on, logic sample_on);
        if (row_on && (clamp_on || ovr)) clamp_level = ctia_out;
        if (row_on && sample_on) held = chain(ctia_out - clamp_level);
        out = ovr ? FORCED_LEVEL : held;
    endtask

endmodule
