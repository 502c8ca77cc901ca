// Single-vector wrapper of the sequencer for d_cosim in ngspice.
module refbuf_seq_cosim (
    // One vector each way, because vlnggen does not keep the port order
    input  logic [4:0] din,   // {gsel, hg, pd, clk}
    output logic [7:0] dout   // {string_enable, level_select, ready, kick}
);

    refbuf_seq sequencer (
        .clk          (din[0]),
        .pd           (din[1]),
        .hg           (din[2]),
        .gsel         (din[4:3]),
        .kick         (dout[0]),
        .ready        (dout[1]),
        .level_select (dout[6:2]),
        .string_enable(dout[7])
    );

endmodule
