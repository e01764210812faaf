`timescale 1ns / 1ps

module cal_ctrl_tb;

    localparam real CLOCK_HZ = 50.0e6;
    localparam real TARGET_HZ = 12.5e6;
    localparam int  SETTLE_CLOCKS = 8;
    localparam int  COUNT_CLOCKS = 64;
    localparam int  STEP_CLOCKS = SETTLE_CLOCKS + COUNT_CLOCKS;
    localparam int  SYNC_CLOCKS = 2;
    localparam int  SEARCH_CLOCKS = 362;
    localparam int  TARGET_COUNT = 256;
    localparam int  ROUNDING = 2;
    localparam int  FIRST_MIN = 180;
    localparam int  FIRST_MAX = 340;
    localparam int  WATCH_CLOCKS = 64;
    localparam int  CLOCK_LIMIT = 200000;

    // drawn vco at typical: 9.26 mhz at code 0, 15.7 mhz at code 31
    localparam real TYPICAL_STEP_HZ = (15.7e6 - 9.26e6) / 31.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [7:0] f;
    logic [4:0] cb;
    logic       loop_en, cal_done, cal_error;

    always #10 clk = ~clk;

    vco_model #(.CLOCK_HZ(CLOCK_HZ)) ring (
        .clk    (clk),
        .enable (rst_n),
        .cb     (cb),
        .f      (f)
    );

    cal_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .f         (f),
        .cb        (cb),
        .loop_en   (loop_en),
        .cal_done  (cal_done),
        .cal_error (cal_error)
    );

    int failures = 0;
    int checks = 0;
    int clocks = 0;
    int seed = 7;

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("note: %s", what);
        end
    endtask

    // cycle limit
    always @(posedge clk) begin
        clocks++;
        if (clocks >= CLOCK_LIMIT)
            $fatal(1, "cycle limit of %0d clocks reached", CLOCK_LIMIT);
    end

    // clock edges since the reset release, the first one counted as 1
    int edges;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) edges <= 0;
        else        edges <= edges + 1;
    end

    // output monitor, sampled mid-cycle
    int         done_edge, loop_edge, error_edge;
    bit         done_fell, loop_fell, error_fell, cb_moved;
    logic [4:0] cb_at_done;

    always @(negedge rst_n) begin
        done_edge = 0;
        loop_edge = 0;
        error_edge = 0;
        done_fell = 1'b0;
        loop_fell = 1'b0;
        error_fell = 1'b0;
        cb_moved = 1'b0;
    end

    always @(negedge clk) begin
        if (rst_n) begin
            if (cal_done === 1'b1 && done_edge == 0) begin
                done_edge = edges;
                cb_at_done = cb;
            end
            if (loop_en === 1'b1 && loop_edge == 0) loop_edge = edges;
            if (cal_error === 1'b1 && error_edge == 0) error_edge = edges;
            if (done_edge != 0 && cal_done !== 1'b1) done_fell = 1'b1;
            if (loop_edge != 0 && loop_en !== 1'b1) loop_fell = 1'b1;
            if (error_edge != 0 && cal_error !== 1'b1) error_fell = 1'b1;
            if (done_edge != 0 && cb !== cb_at_done) cb_moved = 1'b1;
        end
    end

    // reference search on the model's own phase and word functions. f reaches cal_ctrl one
    // clock after the ring moved, as through the samplers and the xor
    logic [4:0] expected_code;
    bit         expected_error;
    int         expected_edge;

    task automatic replay();
        longint     phase, next;
        logic [7:0] word, sampled, seen_one, seen_zero;
        logic [4:0] code, trial;
        int         count, position, step;
        bit         finished;

        phase = ring.start_phase;
        word = ring.stuck_value & ring.stuck_mask;
        code = 5'b10000;
        trial = 5'b10000;
        count = 0;
        seen_one = '0;
        seen_zero = '0;
        expected_error = 1'b0;
        expected_edge = 0;
        finished = 1'b0;

        for (int clock = 1; clock <= SEARCH_CLOCKS && !finished; clock++) begin
            sampled = word;
            next = phase + ring.advance(code);
            word = ring.word(phase, next);
            phase = next;
            if (clock > SYNC_CLOCKS) begin
                position = (clock - SYNC_CLOCKS - 1) % STEP_CLOCKS;
                step = (clock - SYNC_CLOCKS - 1) / STEP_CLOCKS;
                if (position >= SETTLE_CLOCKS) begin
                    count += $countones(sampled);
                    seen_one |= sampled;
                    seen_zero |= ~sampled;
                end
                if (position == STEP_CLOCKS - 1) begin
                    if (count == 0 || (seen_one & seen_zero) != 8'hff ||
                        (step == 0 && (count < FIRST_MIN || count > FIRST_MAX))) begin
                        expected_error = 1'b1;
                        finished = 1'b1;
                    end else begin
                        if (count > TARGET_COUNT + ROUNDING) code = code & ~trial;
                        if (trial == 5'b00001) finished = 1'b1;
                    end
                    if (finished) begin
                        expected_edge = clock;
                        expected_code = code;
                    end else begin
                        trial = trial >> 1;
                        code = code | trial;
                        count = 0;
                        seen_one = '0;
                        seen_zero = '0;
                    end
                end
            end
        end
    endtask

    // ring set-up, with reset held
    task automatic set_ring(input real free_running_hz, input real step_hz,
                            input int stop_below = 0,
                            input logic [7:0] stuck_mask = 8'h00,
                            input logic [7:0] stuck_value = 8'h00);
        ring.free_running_hz = free_running_hz;
        ring.step_hz = step_hz;
        ring.stop_below = stop_below;
        ring.stuck_mask = stuck_mask;
        ring.stuck_value = stuck_value;
        ring.start_phase = longint'($unsigned($random(seed)) % (32'd1 << 28));
    endtask

    // release a quarter clock after a rising edge, away from both edges
    task automatic release_reset();
        @(posedge clk);
        #5 rst_n = 1'b1;
    endtask

    // asynchronous reset in mid-cycle, outputs back at once
    task automatic interrupt(input string name);
        #3 rst_n = 1'b0;
        #1 check(cb === 5'b10000 && loop_en === 1'b0 && cal_done === 1'b0 && cal_error === 1'b0,
                 $sformatf("%s: outputs cb %b, loop_en %b, cal_done %b, cal_error %b 1 ns after rst_n fell",
                           name, cb, loop_en, cal_done, cal_error));
        repeat (4) @(posedge clk);
    endtask

    function automatic real ideal_count(input int code);
        return ring.frequency(code) * COUNT_CLOCKS * 16.0 / CLOCK_HZ;
    endfunction

    // code whose frequency is nearest 12.5 mhz, by the ideal count of the model
    function automatic int nearest_code();
        int best;
        best = 0;
        for (int code = 1; code < 32; code++)
            if ((ideal_count(code) - TARGET_COUNT) ** 2 < (ideal_count(best) - TARGET_COUNT) ** 2)
                best = code;
        return best;
    endfunction

    // a measured count lies within one count of the ideal one whatever the starting phase,
    // so no search on one count per code can tell two neighbours apart when the midpoint of
    // their ideal counts lies within one count of 256. either code then passes
    function automatic bit near_enough(input logic [4:0] code, input int nearest);
        real midpoint;
        if ($isunknown(code)) return 1'b0;
        if (code == nearest) return 1'b1;
        if (code != nearest + 1 && code + 1 != nearest) return 1'b0;
        midpoint = (ideal_count(code) + ideal_count(nearest)) / 2.0;
        return midpoint > TARGET_COUNT - 1.0 && midpoint < TARGET_COUNT + 1.0;
    endfunction

    // a full search from the release, with reset low on entry
    task automatic search(input string name, input bit judge_nearest = 1'b1);
        int nearest;

        replay();
        release_reset();
        while (edges < SEARCH_CLOCKS + WATCH_CLOCKS) @(negedge clk);

        if (expected_error) begin
            check(error_edge != 0 && done_edge == 0 && loop_edge == 0,
                  $sformatf("%s: expected cal_error alone, saw cal_error at %0d, cal_done at %0d, loop_en at %0d",
                            name, error_edge, done_edge, loop_edge));
            check(error_edge == expected_edge,
                  $sformatf("%s: cal_error rose at clock %0d, expected %0d", name, error_edge, expected_edge));
            check(!error_fell, $sformatf("%s: cal_error fell without a reset", name));
        end else begin
            check(done_edge != 0 && error_edge == 0,
                  $sformatf("%s: expected cal_done, saw cal_done at %0d, cal_error at %0d",
                            name, done_edge, error_edge));
            check(done_edge == SEARCH_CLOCKS,
                  $sformatf("%s: cal_done rose %0d clocks after the release, expected %0d",
                            name, done_edge, SEARCH_CLOCKS));
            check(loop_edge == done_edge,
                  $sformatf("%s: loop_en rose at clock %0d, cal_done at %0d", name, loop_edge, done_edge));
            check(!done_fell && !loop_fell,
                  $sformatf("%s: cal_done or loop_en fell without a reset", name));
            check(!cb_moved, $sformatf("%s: cb changed after cal_done", name));
            check(cb === expected_code,
                  $sformatf("%s: code %0d, the rule on the model's counts gives %0d", name, cb, expected_code));

            if (judge_nearest) begin
                nearest = nearest_code();
                check(near_enough(cb, nearest),
                      $sformatf("%s: code %0d at %.3f MHz, nearest 12.5 MHz is code %0d at %.3f MHz",
                                name, cb, ring.frequency(cb) / 1.0e6, nearest,
                                ring.frequency(nearest) / 1.0e6));
            end
        end

        rst_n = 1'b0;
        repeat (2) @(posedge clk);
    endtask

    int    restart_edge;
    string name, spread_name;
    real   step_hz, low_hz, high_hz, free_running_hz;
    int    points;

    initial begin
        repeat (3) @(posedge clk);

        // free-running sweep at three coarse steps, the span moved by -10% and +10% at
        // the slow and fast points, with the first count inside 180 to 340
        for (int spread = 0; spread < 3; spread++) begin
            step_hz = TYPICAL_STEP_HZ * (spread == 0 ? 1.0 : spread == 1 ? 0.9 : 1.1);
            spread_name = spread == 0 ? "typical" : spread == 1 ? "slow" : "fast";
            low_hz = TARGET_HZ - 16.5 * step_hz;
            high_hz = TARGET_HZ + 16.5 * step_hz;
            if (low_hz < 8.95e6) low_hz = 8.95e6;
            if (high_hz > 16.45e6) high_hz = 16.45e6;
            points = 36;
            for (int point = 0; point < points; point++) begin
                free_running_hz = low_hz + (high_hz - low_hz) * point / (points - 1);
                name = $sformatf("%s step, %.3f MHz at code 16", spread_name, free_running_hz / 1.0e6);
                set_ring(free_running_hz, step_hz);
                search(name);
            end
        end

        // first-count window
        set_ring(176.0 * CLOCK_HZ / 1024.0, TYPICAL_STEP_HZ);
        search("first count 176", 1'b0);
        check(expected_error, "first count 176: the rule does not reject it");
        set_ring(344.0 * CLOCK_HZ / 1024.0, TYPICAL_STEP_HZ);
        search("first count 344", 1'b0);
        check(expected_error, "first count 344: the rule does not reject it");

        // frozen ring
        set_ring(12.5e6, TYPICAL_STEP_HZ, 32);
        search("frozen ring", 1'b0);
        check(expected_error && expected_edge == SYNC_CLOCKS + STEP_CLOCKS,
              "frozen ring: the rule does not end in cal_error after the first step");

        // ring that stops below code 12, met at the second step
        set_ring(14.5e6, TYPICAL_STEP_HZ, 12);
        search("ring stopped below code 12", 1'b0);
        check(expected_error && expected_edge == SYNC_CLOCKS + 2 * STEP_CLOCKS,
              "ring stopped below code 12: the rule does not end in cal_error after the second step");

        // stuck sampler bits
        // a bit held at 0 makes every count 7/8 of the ring's and one held at 1 makes it 7/8
        // plus 64, so near typical speed both pass the first-count window. the bit that never
        // changes over the first count must end the search in cal_error there
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
            for (int value = 0; value < 2; value++) begin
                set_ring(TARGET_HZ - 0.5 * TYPICAL_STEP_HZ, TYPICAL_STEP_HZ, 0,
                         8'h01 << bit_index, value ? 8'hff : 8'h00);
                name = $sformatf("f[%0d] held at %0d", bit_index, value);
                search(name, 1'b0);
                check(expected_error && expected_edge == SYNC_CLOCKS + STEP_CLOCKS,
                      $sformatf("%s: the rule does not end in cal_error after the first step", name));
            end
        end
        set_ring(9.5e6, TYPICAL_STEP_HZ, 0, 8'h08, 8'h00);
        search("f[3] held at 0, 9.5 MHz at code 16", 1'b0);
        check(expected_error, "f[3] held at 0, 9.5 MHz at code 16: the first count is not rejected");
        set_ring(16.2e6, TYPICAL_STEP_HZ, 0, 8'h08, 8'hff);
        search("f[3] held at 1, 16.2 MHz at code 16", 1'b0);
        check(expected_error, "f[3] held at 1, 16.2 MHz at code 16: the first count is not rejected");

        // reset in the middle of a search, and after each end
        for (int index = 0; index < 4; index++) begin
            set_ring(12.2e6 + 0.05e6 * index, TYPICAL_STEP_HZ);
            release_reset();
            restart_edge = index == 0 ? 40 : index == 1 ? 150 : index == 2 ? 300 : SEARCH_CLOCKS - 1;
            wait (edges == restart_edge);
            interrupt($sformatf("reset at clock %0d", restart_edge));
            search($sformatf("restart after a reset at clock %0d", restart_edge));
        end

        set_ring(12.3e6, TYPICAL_STEP_HZ);
        release_reset();
        wait (edges == SEARCH_CLOCKS + 20);
        interrupt("reset after cal_done");
        search("restart after cal_done");

        set_ring(12.3e6, TYPICAL_STEP_HZ, 32);
        release_reset();
        wait (edges == SYNC_CLOCKS + STEP_CLOCKS + 20);
        interrupt("reset after cal_error");
        set_ring(12.3e6, TYPICAL_STEP_HZ);
        search("restart after cal_error");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
