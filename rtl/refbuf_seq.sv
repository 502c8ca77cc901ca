// Wake-up sequencer that drives the kicker and flags the buffer ready.
module refbuf_seq #(
    parameter int N_KICK = 4,
    parameter int N_WAIT = 6
) (
    input  logic clk,
    input  logic pd,    // active high, the only reset
    output logic kick,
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
    logic clk_run;

    assign clk_run = clk & ~pd;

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

    always_ff @(posedge clk_run or posedge pd) begin
        if (pd) begin
            count <= '0;
            kick  <= 1'b1;
            ready <= 1'b0;
        end else begin
            count <= count_next;
            kick  <= count_next < KICK_END;
            ready <= count_next == WAIT_END;
        end
    end

endmodule
