module refbuf_seq #(
    parameter int N_KICK = 3,
    parameter int N_WAIT = 5
) ();
endmodule
