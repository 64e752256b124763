`timescale 1ns / 1ps

module activity_tb;

    localparam real CLOCK_PERIOD   = 100.0;
    localparam int  FRAME_CYCLES   = 64;
    localparam int  STARTUP_FRAMES = 32;
    localparam int  SETTLE_FRAMES  = 2;
    localparam int  WINDOW_FRAMES  = 17;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_en = 1'b1;
    logic       ctia_reset_n, clamp, sample, row, startup, precharge, frame, strobe;
    logic [4:0] inject;

    sequencer dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .test_en     (test_en),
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

    always #(CLOCK_PERIOD / 2) clk = !clk;

    task automatic next_frame_start;
        @(negedge frame);
        @(negedge clk);
    endtask

    string mode, vcd;
    int    frames, injections, resets, strobes;

    always @(negedge frame) frames++;
    always @(posedge inject[0]) injections++;
    always @(negedge ctia_reset_n) resets++;
    always @(posedge strobe) strobes++;

    initial begin
        if (!$value$plusargs("mode=%s", mode) || !(mode == "test" || mode == "detector")) begin
            $display("activity_tb: +mode=test or +mode=detector is required");
            $fatal(1);
        end
        if (!$value$plusargs("vcd=%s", vcd)) begin
            $display("activity_tb: +vcd=FILE is required");
            $fatal(1);
        end

        // release between clock edges
        #(CLOCK_PERIOD * 3.25) rst_n = 1'b1;

        repeat (STARTUP_FRAMES + SETTLE_FRAMES) next_frame_start();
        if (startup !== 1'b0 || precharge !== 1'b0) begin
            $display("activity_tb: start-up has not ended (startup %b, precharge %b)", startup, precharge);
            $fatal(1);
        end

        // TEST_EN falls mid-frame and the mode changes at the next frame start
        if (mode == "detector") begin
            repeat (FRAME_CYCLES / 2) @(negedge clk);
            test_en = 1'b0;
            repeat (SETTLE_FRAMES) next_frame_start();
        end

        // OpenSTA takes the span of the file from its first to its last time stamp, so the dump
        // starts and ends on a falling clock edge to make the span exactly the window of frames.
        // In test mode the window is one whole code order: codes 0 to 15, with two injections in
        // the code-15 frame, and the overrange frame, which has no reset.
        $dumpfile(vcd);
        $dumpvars(0, dut);
        frames = 0;
        injections = 0;
        resets = 0;
        strobes = 0;
        repeat (WINDOW_FRAMES * FRAME_CYCLES) @(negedge clk);

        if (frames != WINDOW_FRAMES || strobes != WINDOW_FRAMES
            || injections != (mode == "test" ? WINDOW_FRAMES : 0)
            || resets != (mode == "test" ? WINDOW_FRAMES - 1 : WINDOW_FRAMES)) begin
            $display("activity_tb: %0d frames, %0d strobes, %0d injections and %0d resets in the %s window",
                     frames, strobes, injections, resets, mode);
            $fatal(1);
        end
        $timeformat(-6, 1, " us", 0);
        $display("activity_tb: %0d %s frames from %0t to %0t", frames, mode,
                 $realtime - WINDOW_FRAMES * FRAME_CYCLES * CLOCK_PERIOD, $realtime);
        $finish;
    end

endmodule
