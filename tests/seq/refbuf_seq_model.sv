// Edge-count reference model of the power-up sequencer.
module refbuf_seq_model #(
    parameter int N_KICK = 2,
    parameter int N_WAIT = 2
) (
    input  logic clk,
    input  logic pd,
    output logic kick,
    output logic ready
);

    localparam int RELEASE_EDGE = 2;

    // Same gate as the design, so an edge at PD fall with the clock high counts
    wire clk_run = clk & ~pd;

    int edges;  // gated clock edges since PD fell, never wraps in a bench run

    always @(posedge clk_run or posedge pd) begin
        if (pd) begin
            edges <= 0;
        end else begin
            edges <= edges + 1;
        end
    end

    assign kick  = !pd && edges < RELEASE_EDGE + N_KICK;
    assign ready = !pd && edges >= RELEASE_EDGE + N_KICK + N_WAIT;

endmodule
