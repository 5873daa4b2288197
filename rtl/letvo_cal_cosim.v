`timescale 1ns/1ps

module letvo_cal_cosim (
    input  [2:0]  d_in,
    output [10:0] d_out
);

    letvo_cal cal (
        .clk      (d_in[0]),
        .rst_n    (d_in[1]),
        .dout     (d_in[2]),
        .cal_busy (d_out[10]),
        .trim_p   (d_out[4:0]),
        .trim_n   (d_out[9:5])
    );

endmodule
