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
    output logic       frame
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
    logic [1:0] test_pipe;
    logic       test_sync, test_rise;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) test_pipe <= 2'b00;
        else          test_pipe <= {test_pipe[0], test_en};
    end

    assign test_sync = test_pipe[1];
    assign test_rise = test_pipe[0] && !test_pipe[1];

    // frame state
    logic [5:0]               cycle, next_cycle;
    logic                     test_mode, next_test_mode;
    logic [3:0]               code, next_code;
    logic [STARTUP_WIDTH-1:0] startup_count, next_startup_count;
    logic                     restart, next_restart;
    logic                     frame_start;

    assign next_cycle  = cycle + 6'd1;
    assign frame_start = next_cycle == 6'd0;

    // The mode, the code and the start-up count change only at a frame
    // start, so a frame never mixes the timing of the two modes. A rise of
    // test_sync anywhere in a frame is held in restart until the next frame
    // start, so a low of test_en shorter than a frame still restarts the code
    // at 0. The low must be caught at one clock edge, which a low of one clock
    // period plus the flop's setup and hold always is.
    always_comb begin
        next_test_mode     = test_mode;
        next_code          = code;
        next_startup_count = startup_count;
        next_restart       = restart || test_rise;
        if (frame_start) begin
            next_test_mode = test_sync;
            next_restart   = 1'b0;
            if (test_sync) next_code = test_mode && !restart ? code + 4'd1 : 4'd0;
            if (startup_count != STARTUP_DONE) next_startup_count = startup_count + 1'b1;
        end
    end

    // The counter rests at the last cycle in reset, so the first clock
    // edge after release starts frame 0 at cycle 0.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cycle         <= 6'(LAST_CYCLE);
            test_mode     <= 1'b0;
            code          <= 4'd0;
            startup_count <= '0;
            restart       <= 1'b0;
        end else begin
            cycle         <= next_cycle;
            test_mode     <= next_test_mode;
            code          <= next_code;
            startup_count <= next_startup_count;
            restart       <= next_restart;
        end
    end

    // phase decode for the coming cycle
    logic in_reset_window, in_clamp_window, in_inject_window;
    logic in_sample_window, in_frame_window;

    always_comb begin
        in_clamp_window = next_cycle >= 6'd8 && next_cycle <= 6'd14;
        if (next_test_mode) begin
            in_reset_window  = next_cycle <= 6'd9;
            in_inject_window = next_cycle >= 6'd16 && next_cycle <= 6'd45;
            in_sample_window = next_cycle <= 6'd53;
            in_frame_window  = next_cycle >= 6'd56;
        end else begin
            in_reset_window  = next_cycle <= 6'd9 || next_cycle >= 6'd46;
            in_inject_window = 1'b0;
            in_sample_window = next_cycle <= 6'd44;
            in_frame_window  = next_cycle >= 6'd47;
        end
    end

    // output registers
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            ctia_reset_n <= 1'b0;
            clamp        <= 1'b0;
            sample       <= 1'b0;
            row          <= 1'b0;
            startup      <= 1'b1;
            precharge    <= PRECHARGE_FRAMES > 0;
            inject       <= 5'd0;
            frame        <= 1'b0;
        end else begin
            ctia_reset_n <= !in_reset_window;
            clamp        <= in_clamp_window;
            sample       <= in_sample_window;
            row          <= 1'b1;
            startup      <= (next_startup_count <= STARTUP_WIDTH'(STARTUP_FRAMES));
            precharge    <= (next_startup_count <= STARTUP_WIDTH'(PRECHARGE_FRAMES));
            inject       <= in_inject_window ? {next_code, 1'b1} : 5'd0;
            frame        <= in_frame_window;
        end
    end

endmodule
