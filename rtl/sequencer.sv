`timescale 1ns / 1ns

// PRECHARGE_FRAMES of zero keeps precharge low through reset too, for a warm reset
// with the DAC gate line already settled.
module sequencer #(
    parameter int STARTUP_FRAMES   = 32,
    parameter int PRECHARGE_FRAMES = 12
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    output logic       ctia_reset_n,
    output logic       clamp,
    output logic       sample,
    output logic       row,
    output logic       startup,
    output logic       precharge,
    output logic [4:0] inject,
    output logic       frame,
    output logic       strobe
);

    localparam int LAST_CYCLE = 63;
    localparam int STARTUP_WIDTH = $clog2(STARTUP_FRAMES + 2);
    localparam logic [STARTUP_WIDTH-1:0] STARTUP_DONE = STARTUP_WIDTH'(STARTUP_FRAMES + 1);

    // reset synchroniser
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // test_en synchroniser
    // The third stage only serves to find the rise of test_sync. It sits on
    // the frame clock, which runs whenever the second and third stages
    // differ, so it always holds test_sync of the cycle before.
    logic [1:0] test_pipe;
    logic       test_last;
    logic       test_sync, test_rise, test_change;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) test_pipe <= 2'b00;
        else          test_pipe <= {test_pipe[0], test_en};
    end

    assign test_sync   = test_pipe[1];
    assign test_rise   = test_sync && !test_last;
    assign test_change = test_sync != test_last;

    // cycle counter
    // The counter rests at the last cycle in reset, so the first clock
    // edge after release starts frame 0 at cycle 0.
    logic [5:0] cycle, next_cycle;
    logic       frame_start;

    assign next_cycle  = cycle + 6'd1;
    assign frame_start = next_cycle == 6'd0;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) cycle <= 6'(LAST_CYCLE);
        else          cycle <= next_cycle;
    end

    // frame state
    logic                     test_mode, next_test_mode;
    logic [3:0]               code, next_code;
    logic                     overrange, next_overrange;
    logic                     after_overrange, next_after_overrange;
    logic [STARTUP_WIDTH-1:0] startup_count, next_startup_count;
    logic                     restart, next_restart;
    logic                     stepping;

    // The mode, the code and the start-up count change only at a frame
    // start, so a frame never mixes the timing of the two modes. A rise of
    // test_sync anywhere in a frame is held in restart until the next frame
    // start, so a low of test_en shorter than a frame still restarts the code
    // at 0. The low must be caught at one clock edge, which a low of one clock
    // period plus the flop's setup and hold always is. A rise in the last
    // cycle of the frame is not in restart yet, so it is taken directly.
    // The overrange frame follows code 15 and holds it, so the step after the
    // overrange frame wraps to code 0.
    assign stepping = test_mode && !restart && !test_rise;

    always_comb begin
        next_test_mode     = test_mode;
        next_code          = code;
        next_overrange     = overrange;
        next_after_overrange = after_overrange;
        next_startup_count = startup_count;
        next_restart       = restart || test_rise;
        if (frame_start) begin
            next_test_mode = test_sync;
            next_restart   = 1'b0;
            next_overrange = test_sync && stepping && !overrange && code == 4'd15;
            next_after_overrange = overrange;
            if (test_sync && !next_overrange) next_code = stepping ? code + 4'd1 : 4'd0;
            if (startup_count != STARTUP_DONE) next_startup_count = startup_count + 1'b1;
        end
    end

    // Every register of this group loads a new value only at a frame start or
    // a change of test_sync, so its clock runs at those edges alone. The first
    // edge after reset is a frame start.
    logic frame_clk;

    sequencer_clock_gate frame_gate (
        .clk      (clk),
        .enable   (frame_start || test_change),
        .gated_clk(frame_clk)
    );

    always_ff @(posedge frame_clk or negedge reset_n) begin
        if (!reset_n) begin
            test_last     <= 1'b0;
            test_mode     <= 1'b0;
            code          <= 4'd0;
            overrange     <= 1'b0;
            after_overrange <= 1'b0;
            startup_count <= '0;
            restart       <= 1'b0;
            row           <= 1'b0;
            startup       <= 1'b1;
            precharge     <= PRECHARGE_FRAMES > 0;
        end else begin
            test_last     <= test_sync;
            test_mode     <= next_test_mode;
            code          <= next_code;
            overrange     <= next_overrange;
            after_overrange <= next_after_overrange;
            startup_count <= next_startup_count;
            restart       <= next_restart;
            row           <= 1'b1;
            startup       <= (next_startup_count <= STARTUP_WIDTH'(STARTUP_FRAMES));
            precharge     <= (next_startup_count <= STARTUP_WIDTH'(PRECHARGE_FRAMES));
        end
    end

    // phase decode for the coming cycle
    // The overrange frame keeps the CTIA out of reset and injects full code
    // from the end of the code-15 frame's sample, so the CTIA saturates before
    // the strobe at every corner. Its reset starts at cycle 51, after its
    // strobe. The column is still rising from saturation when the next
    // frame starts, so that frame clamps from cycle 0 and X follows the column
    // at the clamp level instead of overshooting it.
    logic in_reset_window, in_clamp_window, in_inject_window;
    logic in_sample_window, in_frame_window, in_strobe_window;
    logic late_inject;

    assign late_inject = next_test_mode && next_code == 4'd15 && !next_overrange && next_cycle >= 6'd54;

    // The strobe comes at cycle 40 in both modes, before a code-15 frame has
    // its whole move, so a valid test frame stays clear of VOVR at the slow,
    // low-supply corners with low passives.
    always_comb begin
        in_clamp_window  = (next_cycle >= 6'd8 || next_after_overrange) && next_cycle <= 6'd14;
        in_strobe_window = next_cycle >= 6'd40;
        if (next_test_mode) begin
            in_reset_window  = next_overrange ? next_cycle >= 6'd51 : next_cycle <= 6'd9;
            in_inject_window = next_cycle >= 6'd16 && next_cycle <= 6'd45 || late_inject || next_overrange;
            in_sample_window = next_cycle <= 6'd53;
            in_frame_window  = next_cycle >= 6'd56;
        end else begin
            in_reset_window  = next_cycle <= 6'd9 || next_cycle >= 6'd46;
            in_inject_window = 1'b0;
            in_sample_window = next_cycle <= 6'd44;
            in_frame_window  = next_cycle >= 6'd47;
        end
    end

    // phase outputs
    // Their clock runs only at an edge that changes one of them, about ten
    // edges in a frame.
    logic [5:0] phase, next_phase;
    logic       phase_clk, inject_window;

    assign next_phase = {!in_reset_window, in_clamp_window, in_sample_window, in_inject_window, in_frame_window,
                         in_strobe_window};

    sequencer_clock_gate phase_gate (
        .clk      (clk),
        .enable   (next_phase != phase),
        .gated_clk(phase_clk)
    );

    always_ff @(posedge phase_clk or negedge reset_n) begin
        if (!reset_n) phase <= 6'b000000;
        else          phase <= next_phase;
    end

    assign {ctia_reset_n, clamp, sample, inject_window, frame, strobe} = phase;

    // The code bits of inject are gated by the registered window rather than
    // registered themselves. The code changes only at a frame start. Where the
    // window is low on both sides of that edge, the AND cannot pulse. Where it
    // is high before the edge (code 15 and the overrange frame), the code either
    // holds 15 or falls to 0 as the window falls, and an AND whose inputs only
    // hold or fall cannot pulse either. The window changes elsewhere only while
    // the code is steady, and reset clears both.
    assign inject = {code & {4{inject_window}}, inject_window};

endmodule


// The kit's latch-based clock gate in the flow, and its behaviour in simulation.
module sequencer_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 cell (
        .CLK (clk),
        .GATE(enable),
        .GCLK(gated_clk)
    );
`else
    logic enable_latched;

    always_latch begin
        if (!clk) enable_latched <= enable;
    end

    assign gated_clk = clk && enable_latched;
`endif

endmodule
