`timescale 1ns/1ps

module offset_search_cosim (
    input  [2:0]  d_in,
    output [18:0] d_out
);

    offset_search search (
        .clk      (d_in[0]),
        .dout     (d_in[1]),
        .cal_busy (d_in[2]),
        .split    (d_out[18:7]),
        .rst_n    (d_out[6]),
        .en       (d_out[5]),
        .trial    (d_out[4]),
        .side     (d_out[3]),
        .force_p  (d_out[2]),
        .force_n  (d_out[1]),
        .finished (d_out[0])
    );

endmodule
