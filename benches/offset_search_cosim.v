`timescale 1ns/1ps

module offset_search_cosim (
    input  [2:0]  d_in,
    output [16:0] d_out
);

    offset_search search (
        .clk      (d_in[0]),
        .dout     (d_in[1]),
        .cal_busy (d_in[2]),
        .split    (d_out[16:5]),
        .rst_n    (d_out[4]),
        .en       (d_out[3]),
        .trial    (d_out[2]),
        .side     (d_out[1]),
        .finished (d_out[0])
    );

endmodule
