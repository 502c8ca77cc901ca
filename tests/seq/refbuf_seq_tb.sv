`timescale 1ns / 1ps
// Self-checking bench of refbuf_seq against its reference model.
module refbuf_seq_tb;

    localparam realtime PERIOD = 100.0;     // 10 MHz
    localparam realtime HALF = PERIOD / 2;
    localparam realtime GUARD = 2.0;        // PD edges stay this far from clock edges
    localparam int EPISODES = 400;
    localparam int REPORT_LIMIT = 20;

    // Ready rises 4.5 to 5.5 periods after PD falls, depending on the clock
    // phase, and kick falls 2 periods earlier. With the clock high at PD fall
    // the gated clock rises at once, which gives the earlier half.
    localparam realtime READY_MIN = 4.5 * PERIOD;
    localparam realtime READY_MAX = 5.5 * PERIOD;
    localparam realtime KICK_MIN = READY_MIN - 2.0 * PERIOD;
    localparam realtime KICK_MAX = READY_MAX - 2.0 * PERIOD;

    logic clk = 1'b0;
    logic pd;
    logic kick;
    logic ready;
    logic model_kick;
    logic model_ready;

    integer seed = 7211;
    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    int wakes = 0;
    realtime pd_fall_time = -1.0;
    realtime ready_delay_min = 1.0e9;
    realtime ready_delay_max = 0.0;

    // DESIGN AND MODEL

    refbuf_seq dut (
        .clk  (clk),
        .pd   (pd),
        .kick (kick),
        .ready(ready)
    );

    refbuf_seq_model model (
        .clk  (clk),
        .pd   (pd),
        .kick (model_kick),
        .ready(model_ready)
    );

    always #(HALF) clk = ~clk;

    // CHECKS

    task automatic fail(input string message);
        failures++;
        if (failures <= REPORT_LIMIT) begin
            $display("FAIL %0.3f ns: %s (pd %b kick %b ready %b, model kick %b ready %b)",
                     $realtime, message, pd, kick, ready, model_kick, model_ready);
        end
    endtask

    task automatic check(input string where);
        checks++;
        if ($isunknown(kick)) unknown_outputs++;
        if ($isunknown(ready)) unknown_outputs++;
        if (kick !== model_kick) fail({"kick differs from model at ", where});
        if (ready !== model_ready) fail({"ready differs from model at ", where});
        if (ready !== 1'b0 && kick !== 1'b0) fail({"kick high with ready high at ", where});
    endtask

    always @(negedge clk) check("clock fall");

    // Wake timing against absolute limits, independent of the model
    always @(negedge kick) begin
        if (pd_fall_time >= 0.0 && ($realtime - pd_fall_time < KICK_MIN ||
                                    $realtime - pd_fall_time > KICK_MAX)) begin
            fail($sformatf("kick fell %0.3f ns after PD", $realtime - pd_fall_time));
        end
    end

    always @(posedge ready) begin
        realtime delay;
        if (pd_fall_time < 0.0) begin
            fail("ready rose without a PD fall");
        end else begin
            delay = $realtime - pd_fall_time;
            wakes++;
            if (delay < ready_delay_min) ready_delay_min = delay;
            if (delay > ready_delay_max) ready_delay_max = delay;
            if (delay < READY_MIN || delay > READY_MAX) begin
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
        pd = value;
        if (value) begin
            pd_fall_time = -1.0;
        end else begin
            pd_fall_time = $realtime;
        end
        #1 check(value ? "PD rise" : "PD fall");
    endtask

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
        pd <= 1'b1;
        #1 check("reset");
        wait_ns(5 * PERIOD);
        check("reset hold");

        // DIRECTED WAKES
        @(negedge clk);
        #20 set_pd(1'b0);   // clock low
        wait_ns(30 * PERIOD);
        set_pd(1'b1);
        @(posedge clk);
        #20 set_pd(1'b0);   // clock high
        wait_ns(30 * PERIOD);

        // RANDOM PD PULSES
        repeat (EPISODES) begin
            set_pd(1'b1);
            wait_ns(asleep_time());
            set_pd(1'b0);
            wait_ns(awake_time());
        end
        set_pd(1'b1);
        wait_ns(3 * PERIOD);

        $display("checks = %0d", checks);
        $display("wakes = %0d", wakes);
        $display("ready_delay_min_ns = %0.3f", ready_delay_min);
        $display("ready_delay_max_ns = %0.3f", ready_delay_max);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
