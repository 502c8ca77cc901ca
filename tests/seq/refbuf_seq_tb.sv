`timescale 1ns / 1ps
// Self-checking bench of refbuf_seq against its reference model.
module refbuf_seq_tb;

    localparam realtime PERIOD = 100.0;     // 10 MHz
    localparam realtime HALF = PERIOD / 2;
    localparam realtime GUARD = 2.0;        // PD edges stay this far from clock edges
    localparam int EPISODES = 400;
    localparam int REPORT_LIMIT = 20;

    // Without a late level change, ready rises 4.5 to 5.5 periods after PD
    // falls, depending on the clock phase. Kick falls 2 periods earlier. With the clock high at PD fall
    // the gated clock rises at once, which gives the earlier half.
    localparam realtime READY_MIN = 4.5 * PERIOD;
    localparam realtime READY_MAX = 5.5 * PERIOD;
    localparam realtime KICK_MIN = READY_MIN - 2.0 * PERIOD;
    localparam realtime KICK_MAX = READY_MAX - 2.0 * PERIOD;

    // HG and GSEL change this long after a rising clock edge, like the
    // outputs of a flop on CLK.
    localparam realtime LEVEL_DELAY = 20.0;
    localparam logic [4:0] DIRECT = 5'b00001;

    logic clk = 1'b0;
    logic pd;
    logic hg;
    logic [1:0] gsel;
    logic kick;
    logic ready;
    logic [4:0] level_select;
    logic string_enable;
    logic model_kick;
    logic model_ready;
    logic [4:0] model_level_select;
    logic model_string_enable;

    integer seed = 7211;
    integer level_seed = 3517;   // own stream, so the PD pulse lengths are unchanged
    bit random_levels = 1'b0;
    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    int wakes = 0;
    realtime pd_fall_time = -1.0;
    realtime ready_delay_min = 1.0e9;
    realtime ready_delay_max = 0.0;
    realtime pd_rise_time = -1.0;
    realtime clock_rise_time = -1.0;

    // Level coverage
    int code_selected[4];
    int hg_rises = 0;
    int hg_falls = 0;
    int gsel_changes_high = 0;
    int pd_rises_high = 0;
    int pd_falls_high = 0;
    int directed_steps = 0;

    // READY against the level changes of its wake
    int ready_early = 0;
    int held_wakes = 0;      // READY held back by a late level change
    int late_changes = 0;    // directed
    realtime level_change_time = -1.0;

    // DESIGN AND MODEL

    refbuf_seq dut (
        .clk          (clk),
        .pd           (pd),
        .hg           (hg),
        .gsel         (gsel),
        .kick         (kick),
        .ready        (ready),
        .level_select (level_select),
        .string_enable(string_enable)
    );

    refbuf_seq_model model (
        .clk          (clk),
        .pd           (pd),
        .hg           (hg),
        .gsel         (gsel),
        .kick         (model_kick),
        .ready        (model_ready),
        .level_select (model_level_select),
        .string_enable(model_string_enable)
    );

    always #(HALF) clk = ~clk;

    // CHECKS

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT_LIMIT) begin
            $display("FAIL %0.3f ns: %s (pd %b hg %b gsel %b kick %b ready %b select %b foot %b, model kick %b ready %b select %b foot %b)",
                     $realtime, message, pd, hg, gsel, kick, ready, level_select, string_enable,
                     model_kick, model_ready, model_level_select, model_string_enable);
        end
    endtask

    task automatic check(input string where);
        checks++;
        if ($isunknown(kick)) unknown_outputs++;
        if ($isunknown(ready)) unknown_outputs++;
        if (kick !== model_kick) fail({"kick differs from model at ", where});
        if (ready !== model_ready) fail({"ready differs from model at ", where});
        if (ready !== 1'b0 && kick !== 1'b0) fail({"kick high with ready high at ", where});

        if ($isunknown(level_select)) unknown_outputs++;
        if ($isunknown(string_enable)) unknown_outputs++;
        if (level_select !== model_level_select) fail({"level_select differs from model at ", where});
        if (string_enable !== model_string_enable) fail({"string_enable differs from model at ", where});
        if (string_enable !== (|level_select[4:1] && pd === 1'b0)) begin
            fail({"string_enable is not a tap selected with PD low at ", where});
        end
        if (pd !== 1'b0 && level_select !== DIRECT) fail({"direct path not forced in power-down at ", where});
        if ($countones(level_select) != 1) fail({"not exactly one path selected at ", where});
    endtask

    always @(negedge clk) check("clock fall");

    // Just after and just before each clock edge
    always @(clk) begin
        #1 check(clk ? "clock rise + 1 ns" : "clock fall + 1 ns");
        #(HALF - 2.0) check(clk ? "clock fall - 1 ns" : "clock rise - 1 ns");
    end

    // LEVEL EDGES

    // Judged on every change, independent of the model. The selects are
    // one-hot at every instant, so the old select falls in the same event
    // as the new one rises. While awake that event is a rising clock edge,
    // and PD rising forces the direct path at once.
    always @(posedge clk) clock_rise_time = $realtime;

    logic [4:0] select_last = 'x;
    realtime select_change_time = -1.0;

    always @(level_select) begin
        select_change_time = $realtime;
        for (int index = 0; index < 5; index++) begin
            if (select_last[index] === 1'b0 && level_select[index] === 1'b1) begin
                if (index > 0) code_selected[index - 1]++;
                if (index > 0 && select_last[0] === 1'b1) hg_rises++;
                if (index > 0 && |select_last[4:1]) gsel_changes_high++;
                if (index == 0 && |select_last[4:1] && pd === 1'b0) hg_falls++;
            end
            if (select_last[index] !== level_select[index] && select_last[index] !== 1'bx &&
                $realtime != clock_rise_time && $realtime != pd_rise_time) begin
                fail($sformatf("select bit %0d moved off a rising clock edge", index));
            end
        end
        if ($isunknown(level_select)) begin
            if ($realtime > 0.0) fail("select unknown");
        end else if ($countones(level_select) != 1) begin
            fail("not exactly one path selected");
        end
        select_last = level_select;
    end

    // KICK AND READY

    // Neither moves on a level change: kick only rises with PD and ready
    // only falls with it.
    always @(posedge kick) begin
        if (pd !== 1'b0 || $realtime != pd_fall_time) fail("kick rose other than at PD fall");
    end

    always @(negedge ready) begin
        if (pd === 1'b0) fail("ready fell while awake");
    end

    // Wake timing against absolute limits, independent of the model
    always @(negedge kick) begin
        if (pd_fall_time >= 0.0 && ($realtime - pd_fall_time < KICK_MIN ||
                                    $realtime - pd_fall_time > KICK_MAX)) begin
            fail($sformatf("kick fell %0.3f ns after PD", $realtime - pd_fall_time));
        end
    end

    // READY rises 4.5 to 5.5 periods after PD falls, or two periods after
    // the last level change of its wake where that is later. A level change
    // takes more than one clock period to settle, so READY must never rise
    // sooner than two periods after one. The check waits half a nanosecond
    // after READY rises, so that a change on the same edge has been seen
    // whatever the order of the processes.
    always @(level_select) begin
        if (pd === 1'b0 && pd_fall_time >= 0.0) level_change_time = $realtime;
    end

    always @(posedge ready) begin
        realtime rise;
        realtime wake_start;
        realtime delay;
        realtime latest;
        rise = $realtime;
        wake_start = pd_fall_time;
        #0.5;
        if (wake_start < 0.0) begin
            fail("ready rose without a PD fall");
        end else begin
            delay = rise - wake_start;
            latest = READY_MAX;
            wakes++;
            if (delay < ready_delay_min) ready_delay_min = delay;
            if (delay > ready_delay_max) ready_delay_max = delay;
            if (level_change_time > wake_start && level_change_time <= rise) begin
                if (rise - level_change_time < 2.0 * PERIOD) begin
                    ready_early++;
                    if (ready_early <= REPORT_LIMIT) begin
                        $display("EARLY %0.3f ns: ready rose %0.3f ns after a level change", rise,
                                 rise - level_change_time);
                    end
                end
                if (level_change_time - wake_start + 2.0 * PERIOD > READY_MAX) begin
                    latest = level_change_time - wake_start + 2.0 * PERIOD;
                    held_wakes++;
                end
            end
            if (delay < READY_MIN || delay > latest + 0.001) begin
                fail($sformatf("ready rose %0.3f ns after PD", delay));
            end
        end
    end

    // STIMULUS

    function automatic int random_range(input int low, input int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    // Move PD edges off both clock edges. A PD edge on a clock edge is a race
    // in RTL simulation and a recovery violation in silicon.
    task automatic wait_ns(input realtime duration);
        realtime phase;
        #(duration);
        phase = $realtime - HALF * $floor($realtime / HALF);
        if (phase < GUARD || phase > HALF - GUARD) #(2.5 * GUARD);
    endtask

    task automatic set_pd(input logic value);
        if (value) begin
            pd_fall_time = -1.0;
            pd_rise_time = $realtime;
            if (|level_select[4:1]) pd_rises_high++;
        end else begin
            pd_fall_time = $realtime;
            if (hg) pd_falls_high++;
        end
        pd = value;
        #1 check(value ? "PD rise" : "PD fall");
    endtask

    function automatic logic [4:0] expected_select(input logic high, input logic [1:0] code);
        int eighths;
        eighths = high ? 7 - code : 8;
        return DIRECT << (8 - eighths);
    endfunction

    // One level change while awake and past the release. The old select
    // must hold until the next rising edge, and at that edge the new one
    // must replace it in a single change, with nothing left for the falling
    // edge after it.
    task automatic step_level(input logic high, input logic [1:0] code);
        logic [4:0] old_select;
        logic [4:0] new_select;
        @(posedge clk);
        #(LEVEL_DELAY);
        old_select = level_select;
        new_select = expected_select(high, code);
        if (new_select === old_select) fail("directed step does not change the level");
        hg = high;
        gsel = code;
        #(PERIOD - LEVEL_DELAY - 1.0);
        checks++;
        if (level_select !== old_select) fail($sformatf("select %b before the applying edge, expected %b", level_select, old_select));
        @(posedge clk);
        #0.1;
        checks++;
        if (level_select !== new_select) fail($sformatf("select %b after the applying edge, expected %b", level_select, new_select));
        if (select_change_time != clock_rise_time) fail("select did not change at the applying edge");
        @(negedge clk);
        #0.1;
        checks++;
        if (level_select !== new_select) fail($sformatf("select %b after the falling edge, expected %b", level_select, new_select));
        if (select_change_time != clock_rise_time) fail("select moved again after the applying edge");
        directed_steps++;
        wait_ns(3 * PERIOD);
    endtask

    // Random HG and GSEL during the random pulses, asleep and awake
    always @(posedge clk) begin
        if (random_levels) begin
            #(LEVEL_DELAY);
            if ($unsigned($random(level_seed)) % 8 == 0) hg = ~hg;
            if ($unsigned($random(level_seed)) % 32 == 0) gsel = 2'($unsigned($random(level_seed)));
        end
    end

    function automatic realtime awake_time();
        case (random_range(0, 9))
            0, 1, 2, 3: return random_range(1000, 1_500_000) / 1000.0;
            4, 5, 6:    return random_range(1_200_000, 4_000_000) / 1000.0;
            default:    return random_range(10_000, 300_000) * 1.0;
        endcase
    endfunction

    function automatic realtime asleep_time();
        case (random_range(0, 9))
            0, 1, 2, 3, 4: return random_range(3000, 95_000) / 1000.0;
            5, 6, 7:       return random_range(100, 1000) * 1.0;
            default:       return random_range(1000, 20_000) * 1.0;
        endcase
    endfunction

    initial begin
        // RESET FROM TIME ZERO
        // Drive PD after every process has started so that its rise is seen.
        // HG and GSEL stay unknown in power-down to show that no output
        // depends on them there.
        hg = 1'bx;
        gsel = 2'bxx;
        pd <= 1'b1;
        #1 check("reset");
        wait_ns(5 * PERIOD);
        check("reset hold");
        hg = 1'b0;
        gsel = 2'b00;

        // DIRECTED WAKES
        @(negedge clk);
        #20 set_pd(1'b0);   // clock low
        wait_ns(30 * PERIOD);
        set_pd(1'b1);
        @(posedge clk);
        #20 set_pd(1'b0);   // clock high
        wait_ns(30 * PERIOD);

        // DIRECTED LATE LEVEL CHANGES
        // HG rises so that its change lands on the edge that would raise
        // READY, and on the edge before. READY must follow two periods after
        // the change, on the edge and not before it.
        for (int early = 0; early < 2; early++) begin
            set_pd(1'b1);
            wait_ns(10 * PERIOD);
            hg = 1'b0;
            @(negedge clk);
            #20 set_pd(1'b0);   // clock low, so the next rise is the first edge
            repeat (5 - early) @(posedge clk);
            #(LEVEL_DELAY) hg = 1'b1;
            @(posedge clk);
            #(2.0 * PERIOD - 1.0);
            checks++;
            if (ready !== 1'b0) fail("ready high sooner than two periods after a late level change");
            #2.0;
            checks++;
            if (ready !== 1'b1) fail("ready low two periods after a late level change");
            late_changes++;
            wait_ns(10 * PERIOD);
            step_level(1'b0, 2'b00);
        end

        // DIRECTED LEVEL CHANGES
        // HG each way at every code
        for (int code = 0; code < 4; code++) begin
            step_level(1'b1, 2'(code));
            step_level(1'b0, 2'(code));
        end

        // GSEL while HG is high, through every code and back to 00
        step_level(1'b1, 2'b00);
        for (int code = 1; code < 4; code++) step_level(1'b1, 2'(code));
        step_level(1'b1, 2'b00);
        step_level(1'b1, 2'b10);

        // PD each way while HG is high, with the clock low and high at PD fall
        set_pd(1'b1);
        wait_ns(10 * PERIOD);
        @(negedge clk);
        #20 set_pd(1'b0);
        wait_ns(10 * PERIOD);
        checks++;
        if (level_select !== 5'b01000) fail("5/8 not selected after a wake with HG high");
        set_pd(1'b1);
        wait_ns(10 * PERIOD);
        @(posedge clk);
        #20 set_pd(1'b0);
        wait_ns(10 * PERIOD);
        checks++;
        if (level_select !== 5'b01000) fail("5/8 not selected after a wake with HG high");
        step_level(1'b0, 2'b10);

        // RANDOM PD PULSES
        random_levels = 1'b1;
        repeat (EPISODES) begin
            set_pd(1'b1);
            wait_ns(asleep_time());
            set_pd(1'b0);
            wait_ns(awake_time());
        end
        set_pd(1'b1);
        wait_ns(3 * PERIOD);

        // A level case that never came up is a failure, not a pass
        for (int code = 0; code < 4; code++) begin
            if (code_selected[code] == 0) fail($sformatf("code %0d was never selected", code));
        end
        if (hg_rises == 0 || hg_falls == 0 || gsel_changes_high == 0 ||
            pd_rises_high == 0 || pd_falls_high == 0 || held_wakes == 0 || late_changes != 2) begin
            fail("a kind of level change was never exercised");
        end

        $display("checks = %0d", checks);
        $display("wakes = %0d", wakes);
        $display("ready_delay_min_ns = %0.3f", ready_delay_min);
        $display("ready_delay_max_ns = %0.3f", ready_delay_max);
        $display("directed_level_steps = %0d", directed_steps);
        $display("hg_rises = %0d", hg_rises);
        $display("hg_falls = %0d", hg_falls);
        $display("gsel_changes_with_hg_high = %0d", gsel_changes_high);
        $display("pd_rises_with_a_tap = %0d", pd_rises_high);
        $display("pd_falls_with_hg_high = %0d", pd_falls_high);
        $display("codes_selected = %0d %0d %0d %0d",
                 code_selected[0], code_selected[1], code_selected[2], code_selected[3]);
        $display("late_level_changes = %0d", late_changes);
        $display("wakes_held_by_a_level_change = %0d", held_wakes);
        $display("ready_early = %0d", ready_early);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
