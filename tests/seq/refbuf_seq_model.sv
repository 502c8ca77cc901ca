// Edge-count reference model of the power-up sequencer.
module refbuf_seq_model #(
    parameter int N_KICK = 2,
    parameter int N_WAIT = 2
) (
    input  logic       clk,
    input  logic       pd,
    input  logic       hg,
    input  logic [1:0] gsel,
    output logic       kick,
    output logic       ready,
    output logic [4:0] level_select,
    output logic       string_enable
);

    localparam int RELEASE_EDGE = 2;
    localparam int FULL = 8;  // REFIN itself, in eighths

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

    // LEVEL

    // Levels in eighths of REFIN. The new level replaces the old one at a
    // rising edge once the release is over. READY comes N_WAIT edges after
    // the last level change that lands before it, and never before the
    // fixed count.
    int level;
    int level_next;
    int change_edge;  // edge of the wake on which the level last changed before READY

    always_comb level_next = (edges >= RELEASE_EDGE && hg) ? 7 - gsel : FULL;

    always @(posedge clk_run or posedge pd) begin
        if (pd) begin
            level <= FULL;
            change_edge <= 0;
        end else begin
            level <= level_next;
            if (level_next != level && !ready) change_edge <= edges + 1;
        end
    end

    assign kick  = !pd && edges < RELEASE_EDGE + N_KICK;
    assign ready = !pd && edges >= RELEASE_EDGE + N_KICK + N_WAIT && edges >= change_edge + N_WAIT;

    function automatic logic [4:0] select_of(input int eighths);
        return 5'b00001 << (FULL - eighths);
    endfunction

    assign level_select  = select_of(pd ? FULL : level);
    assign string_enable = !pd && level != FULL;

endmodule
