// Single-vector wrapper of the phase sequencer for the ngspice d_cosim model.

module poira_seq_cosim (
    input  logic [2:0]  in,     // clk, rst_n, pd from bit 0
    output logic [31:0] out
);

    poira_seq sequencer (
        .clk   (in[0]),
        .rst_n (in[1]),
        .pd    (in[2]),
        .phase (out)
    );

endmodule
