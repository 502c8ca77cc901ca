// Wake-up sequencer that drives the kicker and flags the buffer ready.
module refbuf_seq #(
    parameter int N_KICK = 2,
    parameter int N_WAIT = 2
) (
    input  logic clk,
    input  logic pd,    // active high, the only reset
    output logic kick,  // low while pd is high
    output logic ready
);

    localparam int COUNT_END = N_KICK + N_WAIT;
    localparam int COUNT_BITS = $clog2(COUNT_END + 1);
    localparam logic [COUNT_BITS-1:0] KICK_END = COUNT_BITS'(N_KICK);
    localparam logic [COUNT_BITS-1:0] WAIT_END = COUNT_BITS'(COUNT_END);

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

    // COUNTER

    // The count stops at WAIT_END so that kick cannot return while ready
    // is high.
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_next;

    assign count_next = (sync[1] && count != WAIT_END) ? count + 1'b1 : count;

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

endmodule
