// Wake-up sequencer that drives the kicker, flags the buffer ready and selects the reference level.
module refbuf_seq #(
    parameter int N_KICK = 2,
    parameter int N_WAIT = 2
) (
    input  logic       clk,
    input  logic       pd,             // active high, the only reset
    input  logic       hg,             // high for the second level
    input  logic [1:0] gsel,           // second level is REFIN x (7 - gsel)/8
    output logic       kick,           // low while pd is high
    output logic       ready,
    output logic [4:0] level_select,   // bit 8 - k passes k/8 of REFIN
    output logic       string_enable
);

    localparam int COUNT_END = N_KICK + N_WAIT;
    localparam int COUNT_BITS = $clog2(COUNT_END + 1);
    localparam logic [COUNT_BITS-1:0] KICK_END = COUNT_BITS'(N_KICK);
    localparam logic [COUNT_BITS-1:0] WAIT_END = COUNT_BITS'(COUNT_END);
    localparam logic [4:0] DIRECT = 5'b00001;

    // CLOCK GATE

    // A plain AND stops the clock in power-down. If pd falls while clk is
    // high, clk_run rises as the reset is released. Only sync[0] can change
    // on that edge, because every other flop loads its reset value there.
    // The gate is placed by hand in synthesis: left to itself, the mapper
    // picks a NOR whose own inverter on clk keeps switching in power-down.
    logic clk_run;

`ifdef SYNTHESIS
    sky130_fd_sc_hd__and2b_1 clock_gate (
        .A_N(pd),
        .B  (clk),
        .X  (clk_run)
    );
`else
    assign clk_run = clk & ~pd;
`endif

    // RESET RELEASE

    logic [1:0] sync;

    always_ff @(posedge clk_run or posedge pd) begin
        if (pd) begin
            sync <= 2'b00;
        end else begin
            sync <= {sync[0], 1'b1};
        end
    end

    // LEVEL DECODE

    logic [4:0] level_code;

    always_comb begin
        if (!hg) begin
            level_code = DIRECT;
        end else begin
            case (gsel)
                2'b00:   level_code = 5'b00010;  // 7/8
                2'b01:   level_code = 5'b00100;  // 6/8
                2'b10:   level_code = 5'b01000;  // 5/8
                default: level_code = 5'b10000;  // 4/8
            endcase
        end
    end

    // LEVEL SELECT

    // A level change moves the old and the new select together on one rising
    // edge. The level block's switch drivers close a switch in under 1 ns and
    // open one 1.6 to 2.6 ns after its select falls, so the new path is made
    // before the old one breaks. A half-period overlap here cost about 46 ns of
    // the 150 ns that a level change may take. The register loads DIRECT until
    // sync[1] is high, like the counter, so that the release edge still moves
    // sync[0] alone.
    logic [4:0] level_run;

    always_ff @(posedge clk_run or posedge pd) begin
        if (pd) begin
            level_run <= DIRECT;
        end else begin
            level_run <= sync[1] ? level_code : DIRECT;
        end
    end

    // COUNTER

    // The count stops at WAIT_END so that kick cannot return while ready
    // is high. A level change that lands after the kick and before ready
    // sends the count back to KICK_END, so that ready waits N_WAIT more
    // edges, because a level change takes longer than a clock period to settle.
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_next;
    logic level_moves;
    logic wait_restart;

    // Both codes are one-hot, so they differ exactly when no bit is set in both.
    assign level_moves  = sync[1] && !(|(level_code & level_run));
    assign wait_restart = level_moves && count >= KICK_END && count != WAIT_END;
    assign count_next = wait_restart ? KICK_END :
                        (sync[1] && count != WAIT_END) ? count + 1'b1 : count;

    // OUTPUTS

    // The kick flop leaves reset high, so the kick starts as pd falls. It is
    // gated by pd, so kick stays low in power-down.
    logic kick_run;

    always_ff @(posedge clk_run or posedge pd) begin
        if (pd) begin
            count    <= '0;
            kick_run <= 1'b1;
            ready    <= 1'b0;
        end else begin
            count    <= count_next;
            kick_run <= count_next < KICK_END;
            ready    <= count_next == WAIT_END;
        end
    end

    assign kick = kick_run & ~pd;

    // Power-down also forces the direct path at the outputs, so that it does
    // not rest on the resets of the flops alone.
    assign level_select  = (level_run | {4'b0000, pd}) & ~{{4{pd}}, 1'b0};
    assign string_enable = |level_select[4:1] & ~pd;

endmodule
