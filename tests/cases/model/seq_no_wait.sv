module refbuf_seq #(
    parameter int N_KICK = 3
) ();
endmodule
