// Single-vector wrapper of the sequencer for d_cosim in ngspice.
module refbuf_seq_cosim (
    // One vector each way, because vlnggen does not keep the port order
    input  logic [1:0] din,   // {pd, clk}
    output logic [1:0] dout   // {ready, kick}
);

    refbuf_seq sequencer (
        .clk  (din[0]),
        .pd   (din[1]),
        .kick (dout[0]),
        .ready(dout[1])
    );

endmodule
