`timescale 1ns/1ps

// Sequencer with one input and one output vector for d_cosim
module artrise_cosim (
    input  logic [4:0] in,
    output logic [5:0] out
);

    artrise_fsm sequencer (
        .clk      (in[4]),
        .rst_n    (in[3]),
        .wake     (in[2]),
        .ms_start (in[1]),
        .ms_end   (in[0]),
        .det_en   (out[5]),
        .nl_on    (out[4]),
        .arm      (out[3]),
        .post_on  (out[2]),
        .ready    (out[1]),
        .timeout  (out[0])
    );

endmodule
