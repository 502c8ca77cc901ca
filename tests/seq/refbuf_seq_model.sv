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

    assign kick  = !pd && edges < RELEASE_EDGE + N_KICK;
    assign ready = !pd && edges >= RELEASE_EDGE + N_KICK + N_WAIT;

    // LEVEL

    // Levels in eighths of REFIN. The new level replaces the old one at a
    // rising edge once the release is over.
    int level;

    always @(posedge clk_run or posedge pd) begin
        if (pd) begin
            level <= FULL;
        end else if (edges >= RELEASE_EDGE && hg) begin
            level <= 7 - gsel;
        end else begin
            level <= FULL;
        end
    end

    function automatic logic [4:0] select_of(input int eighths);
        return 5'b00001 << (FULL - eighths);
    endfunction

    assign level_select  = select_of(pd ? FULL : level);
    assign string_enable = !pd && level != FULL;

endmodule
