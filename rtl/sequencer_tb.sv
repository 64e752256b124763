`timescale 1ns / 1ps

package sequencer_bench;

    localparam real CLOCK_PERIOD = 100.0;
    localparam int  CYCLES       = 64;

    // same bit order as the d_cosim wrapper's output vector
    typedef struct packed {
        logic       ctia_reset_n;
        logic       clamp;
        logic       sample;
        logic       row;
        logic       startup;
        logic       precharge;
        logic [4:0] inject;
        logic       frame;
        logic       strobe;
    } outputs_t;

    function automatic outputs_t reset_value(int precharge_frames);
        outputs_t value;
        value              = '0;
        value.startup      = 1'b1;
        value.precharge    = precharge_frames > 0;
        return value;
    endfunction

    function automatic bit in_window(int cycle, int first, int last);
        return cycle >= first && cycle <= last;
    endfunction

    // frame timing of both modes and of the overrange frame, cycle by cycle
    function automatic outputs_t expected(bit test, bit overrange, bit after_overrange, int cycle, int code, int frame_index,
                                          int startup_frames, int precharge_frames);
        outputs_t value;
        value.row   = 1'b1;
        value.clamp = in_window(cycle, after_overrange ? 0 : 8, 14);
        if (test && overrange) begin
            value.ctia_reset_n = !in_window(cycle, 51, 63);
            value.sample       = in_window(cycle, 0, 53);
            value.inject       = 5'b11111;
            value.frame        = in_window(cycle, 56, 63);
            value.strobe       = in_window(cycle, 40, 63);
        end else if (test) begin
            value.ctia_reset_n = !in_window(cycle, 0, 9);
            value.sample       = in_window(cycle, 0, 53);
            value.inject       = in_window(cycle, 16, 45) || code == 15 && in_window(cycle, 54, 63)
                                 ? {4'(code), 1'b1} : 5'd0;
            value.frame        = in_window(cycle, 56, 63);
            value.strobe       = in_window(cycle, 40, 63);
        end else begin
            value.ctia_reset_n = !(in_window(cycle, 0, 9) || in_window(cycle, 46, 63));
            value.sample       = in_window(cycle, 0, 44);
            value.inject       = 5'd0;
            value.frame        = in_window(cycle, 47, 63);
            value.strobe       = in_window(cycle, 40, 63);
        end
        value.startup   = frame_index < startup_frames;
        value.precharge = frame_index < precharge_frames;
        return value;
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic int unknown_bits(outputs_t value);
        int count;
        count = 0;
        for (int k = 0; k < $bits(outputs_t); k++)
            if (value[k] === 1'bx || value[k] === 1'bz) count++;
        return count;
    endfunction

    function automatic string differences(outputs_t actual, outputs_t wanted);
        string text;
        text = "";
        if (actual.ctia_reset_n !== wanted.ctia_reset_n) text = {text, $sformatf(" ctia_reset_n %b", actual.ctia_reset_n)};
        if (actual.clamp        !== wanted.clamp)        text = {text, $sformatf(" clamp %b", actual.clamp)};
        if (actual.sample       !== wanted.sample)       text = {text, $sformatf(" sample %b", actual.sample)};
        if (actual.row          !== wanted.row)          text = {text, $sformatf(" row %b", actual.row)};
        if (actual.startup      !== wanted.startup)      text = {text, $sformatf(" startup %b", actual.startup)};
        if (actual.precharge    !== wanted.precharge)    text = {text, $sformatf(" precharge %b", actual.precharge)};
        if (actual.inject       !== wanted.inject)       text = {text, $sformatf(" inject %b (expected %b)", actual.inject, wanted.inject)};
        if (actual.frame        !== wanted.frame)        text = {text, $sformatf(" frame %b", actual.frame)};
        if (actual.strobe       !== wanted.strobe)       text = {text, $sformatf(" strobe %b", actual.strobe)};
        return text;
    endfunction

endpackage


// the default build, and the build that the channel bench runs in d_cosim
module sequencer_builds #(
    parameter int BENCH_STARTUP_FRAMES   = 1,
    parameter int BENCH_PRECHARGE_FRAMES = 0
) (
    input  logic                       clk,
    input  logic                       rst_n,
    input  logic                       test_en,
    output sequencer_bench::outputs_t  full,
    output sequencer_bench::outputs_t  short
);

    sequencer dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .test_en     (test_en),
        .ctia_reset_n(full.ctia_reset_n),
        .clamp       (full.clamp),
        .sample      (full.sample),
        .row         (full.row),
        .startup     (full.startup),
        .precharge   (full.precharge),
        .inject      (full.inject),
        .frame       (full.frame),
        .strobe      (full.strobe)
    );

    sequencer_cosim #(
        .STARTUP_FRAMES  (BENCH_STARTUP_FRAMES),
        .PRECHARGE_FRAMES(BENCH_PRECHARGE_FRAMES)
    ) bench_dut (
        .inputs ({clk, rst_n, test_en}),
        .outputs(short)
    );

endmodule


module sequencer_tb;

    import sequencer_bench::*;

    localparam int MAX_FRAMES = 224;
    localparam int LAST_FRAME = 200;
    localparam int CODES      = 16;

    // start-up lengths of the two builds under test
    localparam int STARTUP_FRAMES         = 32;
    localparam int PRECHARGE_FRAMES       = 12;
    localparam int BENCH_STARTUP_FRAMES   = 1;
    localparam int BENCH_PRECHARGE_FRAMES = 0;

    // nominal staircase and its limits
    localparam real UNIT_CURRENT        = 2.0e-9;
    localparam real INTEGRATION_TIME    = 30 * CLOCK_PERIOD * 1.0e-9;
    localparam real CINT                = 200.0e-15;
    localparam real SLOPE_TOLERANCE     = 0.01;
    localparam real LEVEL_TOLERANCE_LSB = 0.1;
    localparam real INL_LIMIT_LSB       = 0.5;

    logic clk     = 1'b0;
    logic rst_n   = 1'bx;
    logic test_en = 1'b1;

    always #(CLOCK_PERIOD / 2) clk = !clk;

    // default build, and the build that the channel bench runs in d_cosim
    outputs_t   full, short;
    real        out_level;
    logic       frame_flag;
    logic       ovr_flag;

    sequencer_builds #(
        .BENCH_STARTUP_FRAMES  (BENCH_STARTUP_FRAMES),
        .BENCH_PRECHARGE_FRAMES(BENCH_PRECHARGE_FRAMES)
    ) builds (
        .clk    (clk),
        .rst_n  (rst_n),
        .test_en(test_en),
        .full   (full),
        .short  (short)
    );

    channel_model channel (
        .ctia_reset_n(full.ctia_reset_n),
        .clamp       (full.clamp),
        .sample      (full.sample),
        .row         (full.row),
        .inject      (full.inject),
        .frame_in    (full.frame),
        .photocurrent(0.0),
        .ctia_out    (),
        .out         (out_level),
        .frame       (frame_flag),
        .strobe      (full.strobe),
        .ovr         (ovr_flag)
    );

    // failure log
    int failures = 0;

    task automatic fail(string message);
        failures++;
        if (failures <= 50) $display("error: %.1f ns: %s", $realtime, message);
    endtask

    // release and edge bookkeeping
    realtime release_time, edge_time;
    bit      released = 1'b0;
    int      edges_since_release;
    logic    test_en_at_edge;

    always @(posedge rst_n) begin
        release_time        = $realtime;
        released            = 1'b1;
        edges_since_release = 0;
    end

    always @(posedge clk) begin
        test_en_at_edge = test_en;
        edge_time       = $realtime;
        if (released) edges_since_release++;
    end

    // reading of the frame timing
    bit anchored = 1'b0;
    int frame_index, cycle_index;
    bit test_now, test_next, restart_next, low_seen, wrap_now, overrange_now, after_overrange_now;
    int code_now;

    int      observed_code     [MAX_FRAMES];
    bit      frame_is_test     [MAX_FRAMES];
    bit      frame_is_overrange[MAX_FRAMES];
    bit      frame_checked     [MAX_FRAMES];
    bit      startup_at_start  [MAX_FRAMES];
    bit      precharge_at_start[MAX_FRAMES];
    real     held_level        [MAX_FRAMES];
    realtime frame_start_time  [MAX_FRAMES];

    int  frames_checked    = 0;
    int  overrange_checked = 0;
    int  wraps_checked     = 0;
    int  flag_cycles;
    real level;

    event cycle_done;

    // The bench keeps its own copy of the synchroniser: the mode of a frame is
    // TEST_EN at the clock edge that starts cycle 62 of the frame before, and a
    // low at any edge since the previous mode sample restarts the code at 0.
    // A detector frame's own mode sample is such a low, and so is the cleared
    // synchroniser after reset. Unless restarted, code 15 is followed by the
    // overrange frame and the overrange frame by code 0.
    task automatic advance();
        cycle_index++;
        if (cycle_index == CYCLES) begin
            cycle_index = 0;
            frame_index++;
            after_overrange_now = test_now && overrange_now;
            test_now = test_next;
            wrap_now = 1'b0;
            if (!test_now) begin
                overrange_now = 1'b0;
            end else if (restart_next) begin
                code_now      = 0;
                overrange_now = 1'b0;
            end else if (overrange_now) begin
                code_now      = 0;
                overrange_now = 1'b0;
                wrap_now      = 1'b1;
            end else if (code_now == CODES - 1) begin
                overrange_now = 1'b1;
            end else begin
                code_now++;
            end
        end
        if (cycle_index == 62) begin
            test_next    = test_en_at_edge;
            restart_next = low_seen;
            low_seen     = !test_en_at_edge;
        end else begin
            low_seen = low_seen || !test_en_at_edge;
        end
    endtask

    function automatic real nominal_lsb();
        return -channel.CHAIN_GAIN * UNIT_CURRENT * INTEGRATION_TIME / CINT;
    endfunction

    function automatic outputs_t wanted(int startup_frames, int precharge_frames);
        return expected(test_now, overrange_now, after_overrange_now, cycle_index, code_now, frame_index, startup_frames, precharge_frames);
    endfunction

    task automatic check_frame();
        string where, kind;
        where = $sformatf("frame %0d cycle %0d", frame_index, cycle_index);
        if (!test_now)          kind = "detector mode";
        else if (overrange_now) kind = "overrange frame";
        else                    kind = $sformatf("test mode, code %0d", code_now);

        if (cycle_index == 0) begin
            frame_start_time[frame_index]   = edge_time;
            frame_is_test[frame_index]      = test_now;
            frame_is_overrange[frame_index] = test_now && overrange_now;
            observed_code[frame_index]      = -1;
            startup_at_start[frame_index]   = full.startup;
            precharge_at_start[frame_index] = full.precharge;
            flag_cycles                     = 0;
        end

        if (full !== wanted(STARTUP_FRAMES, PRECHARGE_FRAMES))
            fail($sformatf("%s, %s:%s", where, kind, differences(full, wanted(STARTUP_FRAMES, PRECHARGE_FRAMES))));
        if (short !== wanted(BENCH_STARTUP_FRAMES, BENCH_PRECHARGE_FRAMES))
            fail($sformatf("%s, %s, bench build:%s", where, kind,
                 differences(short, wanted(BENCH_STARTUP_FRAMES, BENCH_PRECHARGE_FRAMES))));

        if (cycle_index == 16 && full.inject[0] === 1'b1) observed_code[frame_index] = full.inject[4:1];

        // held OUT and OVR, read while the flag is high
        if (test_now && frame_flag === 1'b1) begin
            if (ovr_flag !== overrange_now)
                fail($sformatf("%s: OVR %b in %s", where, ovr_flag, overrange_now ? "an overrange frame" : "a code frame"));
            if (flag_cycles == 0) level = out_level;
            else if (out_level != level) fail($sformatf("%s: held OUT moved from %.6f to %.6f V", where, level, out_level));
            flag_cycles++;
        end

        // The overrange frame holds the model's forced level.
        if (cycle_index == CYCLES - 1 && test_now) begin
            if (flag_cycles == 0) begin
                fail($sformatf("frame %0d: the flag never rose in a test frame", frame_index));
            end else if (overrange_now) begin
                if (level != channel.FORCED_LEVEL)
                    fail($sformatf("frame %0d, overrange frame: held OUT %.6f V, expected the forced %.6f V", frame_index,
                                   level, channel.FORCED_LEVEL));
                overrange_checked++;
            end else begin
                real level_wanted;
                level_wanted = channel.CHAIN_OFFSET + (code_now + 1) * nominal_lsb();
                if (magnitude((level - level_wanted) / nominal_lsb()) > LEVEL_TOLERANCE_LSB)
                    fail($sformatf("frame %0d, code %0d: held OUT %.6f V, expected %.6f V", frame_index, code_now, level,
                                   level_wanted));
                held_level[frame_index]    = level;
                frame_checked[frame_index] = 1'b1;
                frames_checked++;
                if (wrap_now) wraps_checked++;
            end
        end
    endtask

    always @(negedge clk) begin
        if (released && !anchored) begin
            if (full.row === 1'b1) begin
                // frame 0 starts at the third edge: two for the reset synchroniser, one to leave cycle 63
                if (edges_since_release != 3)
                    fail($sformatf("frame 0 started %0d clock edges after the release, expected 3", edges_since_release));
                anchored      = 1'b1;
                frame_index   = 0;
                cycle_index   = 0;
                test_now      = 1'b0;
                test_next     = 1'b0;
                restart_next  = 1'b1;
                low_seen      = 1'b1;
                wrap_now      = 1'b0;
                overrange_now = 1'b0;
                after_overrange_now = 1'b0;
                code_now      = 0;
                check_frame();
            end else begin
                if (full !== reset_value(PRECHARGE_FRAMES) || short !== reset_value(BENCH_PRECHARGE_FRAMES))
                    fail("outputs left their reset values before frame 0");
                if (edges_since_release > 3) begin
                    fail("row never rose after the release, so no frame was checked");
                    finish_run();
                end
            end
        end else if (anchored) begin
            advance();
            check_frame();
        end else if (rst_n === 1'b0) begin
            if (full !== reset_value(PRECHARGE_FRAMES) || short !== reset_value(BENCH_PRECHARGE_FRAMES))
                fail("outputs are not at their reset values while rst_n is low");
        end
        -> cycle_done;
    end

    // stimulus helpers
    task automatic wait_for(int frame_wanted, int cycle_wanted);
        while (!(anchored && frame_index == frame_wanted && cycle_index == cycle_wanted)) @(cycle_done);
    endtask

    task automatic expect_code(int frame_wanted, int code_wanted);
        if (!frame_is_test[frame_wanted])
            fail($sformatf("frame %0d is a detector frame, expected a test frame with code %0d", frame_wanted, code_wanted));
        else if (frame_is_overrange[frame_wanted])
            fail($sformatf("frame %0d is an overrange frame, expected code %0d", frame_wanted, code_wanted));
        else if (observed_code[frame_wanted] != code_wanted)
            fail($sformatf("frame %0d has code %0d, expected %0d", frame_wanted, observed_code[frame_wanted], code_wanted));
    endtask

    task automatic expect_overrange(int frame_wanted);
        if (!frame_is_test[frame_wanted])
            fail($sformatf("frame %0d is a detector frame, expected the overrange frame", frame_wanted));
        else if (!frame_is_overrange[frame_wanted])
            fail($sformatf("frame %0d has code %0d, expected the overrange frame", frame_wanted, observed_code[frame_wanted]));
    endtask

    task automatic expect_detector(int frame_wanted);
        if (frame_is_test[frame_wanted]) fail($sformatf("frame %0d is a test frame, expected detector mode", frame_wanted));
    endtask

    // short low of TEST_EN across the edge that starts the given cycle
    task automatic pulse_across(int frame_wanted, int cycle_wanted, realtime width);
        wait_for(frame_wanted, cycle_wanted - 1);
        #(CLOCK_PERIOD / 2 - width / 2) test_en = 1'b0;
        #(width) test_en = 1'b1;
    endtask

    // staircase fit and figures
    task automatic finish_run();
        int  first;
        real lsb, worst, error, slope_error;
        realtime first_valid, first_zero;

        first = -1;
        for (int start = 0; start + CODES <= LAST_FRAME && first < 0; start++) begin
            bit fits;
            fits = 1'b1;
            for (int code = 0; code < CODES; code++)
                fits &= frame_checked[start + code] && !frame_is_overrange[start + code]
                        && observed_code[start + code] == code
                        && !startup_at_start[start + code] && !precharge_at_start[start + code];
            if (fits) first = start;
        end

        if (first < 0) begin
            fail("no 16 test frames with codes 0 to 15 after start-up, so the staircase was not fitted");
        end else begin
            lsb   = (held_level[first + CODES - 1] - held_level[first]) / (CODES - 1);
            worst = 0.0;
            for (int code = 0; code < CODES; code++) begin
                error = magnitude((held_level[first + code] - held_level[first] - code * lsb) / lsb);
                if (error > worst) worst = error;
            end
            slope_error = lsb / nominal_lsb() - 1.0;
            $display("staircase of channel_model at its default parameters, frames %0d to %0d, end-point fit:", first, first + CODES - 1);
            $display("  code 0 at %.6f V, code 15 at %.6f V, nominal slope %.4f mV per LSB (I*Tint/Cint times chain gain %.3f)",
                     held_level[first], held_level[first + CODES - 1], nominal_lsb() * 1.0e3, channel.CHAIN_GAIN);
            if (worst > INL_LIMIT_LSB) fail($sformatf("staircase INL %.4f LSB, limit %.1f LSB", worst, INL_LIMIT_LSB));
            if (magnitude(slope_error) > SLOPE_TOLERANCE)
                fail($sformatf("staircase slope %.4f mV per LSB is %.2f%% off nominal", lsb * 1.0e3, slope_error * 100.0));
            $display("slope_mv_per_lsb = %.4f", lsb * 1.0e3);
            $display("transimpedance_mohm = %.4f", lsb / UNIT_CURRENT * 1.0e-6);
            $display("inl_lsb = %.4f", worst);
        end

        // start-up as measured, with TEST_EN high from the release
        first_valid = -1;
        first_zero  = -1;
        for (int f = 0; f <= frame_index && f < MAX_FRAMES; f++) begin
            if (frame_checked[f] && !startup_at_start[f] && !precharge_at_start[f]) begin
                if (first_valid < 0) first_valid = frame_start_time[f];
                if (first_zero < 0 && observed_code[f] == 0) first_zero = frame_start_time[f];
            end
        end
        if (first_valid < 0 || first_zero < 0) begin
            fail("no test frame after start-up");
        end else begin
            $display("startup_frames = %0d", count_from_reset(1'b1));
            $display("precharge_frames = %0d", count_from_reset(1'b0));
            $display("first_test_frame_us = %.2f", (first_valid - release_time) / 1000.0);
            $display("first_code_zero_us = %.2f", (first_zero - release_time) / 1000.0);
        end
        // the staircase is read when the code-15 frame ends
        if (first >= 0)
            $display("first_staircase_read_us = %.2f",
                     (frame_start_time[first + CODES - 1] + CYCLES * CLOCK_PERIOD - release_time) / 1000.0);

        if (wraps_checked == 0) fail("no wrap from the overrange frame to code 0 among the checked frames");
        if (overrange_checked == 0) fail("no overrange frame was checked");
        $display("wraps_checked = %0d", wraps_checked);
        $display("overrange_frames_checked = %0d", overrange_checked);
        $display("failures = %0d", failures);
        $display("frames_checked = %0d", frames_checked);
        $finish;
    endtask

    // frames from reset in which STARTUP (or PRECHARGE) was high at the frame start
    function automatic int count_from_reset(bit startup_line);
        int count;
        count = 0;
        while (count < MAX_FRAMES && (startup_line ? startup_at_start[count] : precharge_at_start[count])) count++;
        return count;
    endfunction

    // With TEST_EN held high from reset, frame 0 is a detector frame, frames 1
    // to 16 carry codes 0 to 15, frame 17 is the overrange frame, and the
    // order repeats every 17 frames.
    initial begin
        #10 rst_n = 1'b0;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;

        // code order from reset and through two wraps
        wait_for(52, 20);
        expect_code(1, 0);
        expect_code(16, 15);
        expect_overrange(17);
        expect_code(18, 0);
        expect_code(33, 15);
        expect_overrange(34);
        expect_code(35, 0);
        expect_code(50, 15);
        expect_overrange(51);
        expect_code(52, 0);

        // a short low in the code-7 frame, 3 us from cycle 20
        wait_for(59, 20);
        expect_code(59, 7);
        test_en = 1'b0;
        #3000 test_en = 1'b1;
        wait_for(60, 20);
        expect_code(60, 0);

        // low for one clock period, the least that is always seen
        wait_for(63, 30);
        expect_code(63, 3);
        test_en = 1'b0;
        #(CLOCK_PERIOD) test_en = 1'b1;
        wait_for(64, 20);
        expect_code(64, 0);

        // 20 ns low across one edge is seen
        pulse_across(65, 41, 20);
        wait_for(66, 20);
        expect_code(65, 1);
        expect_code(66, 0);

        // 80 ns low between two edges is never seen
        wait_for(67, 40);
        expect_code(67, 1);
        #(CLOCK_PERIOD / 2 + 10) test_en = 1'b0;
        #80 test_en = 1'b1;
        wait_for(68, 20);
        expect_code(68, 2);

        // detector mode for two frames from a mid-frame fall, back at code 0
        wait_for(68, 30);
        test_en = 1'b0;
        wait_for(70, 30);
        test_en = 1'b1;
        wait_for(71, 20);
        expect_detector(69);
        expect_detector(70);
        expect_code(71, 0);

        // a fall and a rise just before the mode sample at cycle 62
        wait_for(72, 61);
        test_en = 1'b0;
        wait_for(73, 61);
        test_en = 1'b1;
        wait_for(74, 20);
        expect_detector(73);
        expect_code(74, 0);

        // a fall just after the mode sample leaves one more test frame
        wait_for(75, 62);
        test_en = 1'b0;
        wait_for(77, 10);
        test_en = 1'b1;
        wait_for(78, 20);
        expect_code(76, 2);
        expect_detector(77);
        expect_code(78, 0);

        // restart in the code-15 frame, during its injection: no overrange frame
        wait_for(93, 20);
        expect_code(93, 15);
        test_en = 1'b0;
        #(CLOCK_PERIOD) test_en = 1'b1;
        wait_for(94, 20);
        expect_code(94, 0);

        // restart in the code-15 frame, 20 ns across the last edge before the
        // mode sample, during its late injection
        pulse_across(109, 61, 20);
        wait_for(110, 20);
        expect_code(109, 15);
        expect_code(110, 0);

        // restart in the overrange frame: code 0 follows as it would anyway, and
        // the code then steps on
        wait_for(126, 20);
        expect_overrange(126);
        test_en = 1'b0;
        #(CLOCK_PERIOD) test_en = 1'b1;
        wait_for(128, 20);
        expect_code(127, 0);
        expect_code(128, 1);

        // restart in the overrange frame after its mode sample: the code-0 frame
        // that follows is restarted once more
        pulse_across(143, 63, 20);
        wait_for(145, 20);
        expect_code(142, 15);
        expect_overrange(143);
        expect_code(144, 0);
        expect_code(145, 0);

        // TEST_EN falls just after the code-15 frame's mode sample: the
        // overrange frame runs, then detector mode, back at code 0
        wait_for(160, 62);
        expect_code(160, 15);
        test_en = 1'b0;
        wait_for(162, 30);
        test_en = 1'b1;
        wait_for(163, 20);
        expect_overrange(161);
        expect_detector(162);
        expect_code(163, 0);

        // 20 ns low across the code-15 frame's mode sample: one detector frame
        // in place of the overrange frame
        pulse_across(178, 62, 20);
        wait_for(180, 20);
        expect_code(178, 15);
        expect_detector(179);
        expect_code(180, 0);

        // TEST_EN falls in the overrange frame, before its mode sample
        wait_for(196, 30);
        expect_overrange(196);
        test_en = 1'b0;
        wait_for(198, 10);
        test_en = 1'b1;
        wait_for(199, 20);
        expect_detector(197);
        expect_detector(198);
        expect_code(199, 0);

        wait_for(LAST_FRAME, CYCLES - 1);
        @(cycle_done);
        finish_run();
    end

    initial begin
        #(2.0e6);
        $fatal(1, "sequencer_tb: time-out at 2 ms");
    end

endmodule


module sequencer_reset_tb;

    import sequencer_bench::*;

    localparam int PRECHARGE_FRAMES       = 12;
    localparam int BENCH_STARTUP_FRAMES   = 1;
    localparam int BENCH_PRECHARGE_FRAMES = 0;

    logic clk     = 1'b0;
    logic rst_n   = 1'bx;
    logic test_en = 1'b0;

    always #(CLOCK_PERIOD / 2) clk = !clk;

    outputs_t   full, short;

    sequencer_builds #(
        .BENCH_STARTUP_FRAMES  (BENCH_STARTUP_FRAMES),
        .BENCH_PRECHARGE_FRAMES(BENCH_PRECHARGE_FRAMES)
    ) builds (
        .clk    (clk),
        .rst_n  (rst_n),
        .test_en(test_en),
        .full   (full),
        .short  (short)
    );

    int unknowns       = 0;
    int value_failures = 0;
    int resets_checked = 0;

    // Watching starts when rst_n is asserted and stops only while rst_n is
    // itself unknown, because an unknown reset may rightly spread.
    bit watching = 1'b0;
    int edges_since_release = 3;
    int cycle_count = -1;

    event cycle_done;

    task automatic look(string when);
        int count;
        if (!watching) return;
        count = unknown_bits(full) + unknown_bits(short);
        if (count > 0) begin
            unknowns += count;
            if (unknowns <= 50) $display("error: %.1f ns, %s: unknown outputs %b and %b", $realtime, when, full, short);
        end
        if (rst_n === 1'b0 || edges_since_release < 3) begin
            if (full !== reset_value(PRECHARGE_FRAMES) || short !== reset_value(BENCH_PRECHARGE_FRAMES)) begin
                value_failures++;
                if (value_failures <= 50)
                    $display("error: %.1f ns, %s: outputs %b and %b in reset, expected %b and %b", $realtime, when,
                             full, short, reset_value(PRECHARGE_FRAMES), reset_value(BENCH_PRECHARGE_FRAMES));
            end
        end
    endtask

    always @(rst_n) begin
        if (rst_n === 1'b0) begin
            watching = 1'b1;
            resets_checked++;
            edges_since_release = 0;
            #1 look("after assertion");
        end else if (rst_n === 1'b1) begin
            edges_since_release = 0;
            #1 look("after release");
        end else begin
            watching = 1'b0;
        end
    end

    always @(posedge clk) begin
        if (rst_n === 1'b1 && edges_since_release < 3) edges_since_release++;
        #1 look("after a rising edge");
    end

    always @(negedge clk) begin
        look("mid-cycle");
        cycle_count = full.row === 1'b1 ? cycle_count + 1 : -1;
        -> cycle_done;
    end

    task automatic wait_for(int frame_wanted, int cycle_wanted);
        while (cycle_count != frame_wanted * CYCLES + cycle_wanted) @(cycle_done);
    endtask

    task automatic hold_and_release(int cycles);
        repeat (cycles) @(negedge clk);
        rst_n = 1'b1;
    endtask

    initial begin
        // from unknown at power-up, detector mode
        #130 rst_n = 1'b0;
        hold_and_release(5);

        // detector frame, between the reset windows
        wait_for(2, 30);
        rst_n = 1'b0;
        test_en = 1'b1;
        hold_and_release(3);

        // test frame during the injection, through an unknown rst_n
        wait_for(2, 30);
        rst_n = 1'bx;
        #150 rst_n = 1'b0;
        hold_and_release(4);

        // test frame with the flag high
        wait_for(3, 58);
        rst_n = 1'b0;
        test_en = 1'b0;
        hold_and_release(2);

        // a release cut short after one edge
        @(posedge clk);
        #20 rst_n = 1'b0;
        hold_and_release(3);

        // detector frame, CTIA in reset, through an unknown rst_n
        wait_for(1, 50);
        rst_n = 1'bx;
        #230 rst_n = 1'b0;
        hold_and_release(6);

        // code-15 frame during its late injection, strobe high
        test_en = 1'b1;
        wait_for(16, 58);
        rst_n = 1'b0;
        hold_and_release(3);

        // overrange frame, injecting with the CTIA out of reset
        wait_for(17, 20);
        rst_n = 1'b0;
        hold_and_release(2);

        // the whole frame after the last release
        wait_for(2, 0);
        $display("resets_checked = %0d", resets_checked);
        $display("reset_value_failures = %0d", value_failures);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    initial begin
        #(1.0e6);
        $fatal(1, "sequencer_reset_tb: time-out at 1 ms");
    end

endmodule
