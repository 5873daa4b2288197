`timescale 1ns/1ps

package letvo_bench;

    // $isunknown of a concatenation is always 1 in Icarus 13, so reduce instead
    function automatic logic unknown(input logic [15:0] bits);
        return (^bits) === 1'bx;
    endfunction

    // sign-magnitude code as text, or both sides when the code is not legal
    function automatic string code_text(input logic [4:0] p, input logic [4:0] n);
        string text;
        if (unknown({p, n}))
            text = $sformatf("p%b n%b", p, n);
        else if (p != 0 && n != 0)
            text = $sformatf("p%0d n%0d", p, n);
        else if (n != 0)
            text = $sformatf("-%0d", n);
        else if (p != 0)
            text = $sformatf("+%0d", p);
        else
            text = "0";
        return text;
    endfunction

    // a ternary of two strings gives an empty string in Icarus 13
    function automatic string signed_text(input integer code);
        string text;
        if (code > 0)
            text = $sformatf("+%0d", code);
        else
            text = $sformatf("%0d", code);
        return text;
    endfunction

    // signed code of a legal output, positive on the p side
    function automatic integer signed_code(input logic [4:0] p, input logic [4:0] n);
        return n != 0 ? -integer'(n) : integer'(p);
    endfunction

endpackage

// Behavioural sense amplifier. Offsets, weights and noise are in mV, and a
// positive offset is trimmed on the p side. dout = 1 when the offset at the
// present code plus noise is below zero.
module letvo_amp (
    input  logic       clk,
    input  logic [4:0] trim_p,
    input  logic [4:0] trim_n,
    output logic       dout
);

    real    offset_zero;
    real    sigma;
    real    weight_p [0:4];
    real    weight_n [0:4];
    integer seed;

    initial begin
        offset_zero = 0.0;
        sigma = 0.0;
        seed = 1;
        dout = 1'b0;
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            weight_p[bit_index] = 2.0 ** bit_index;
            weight_n[bit_index] = 2.0 ** bit_index;
        end
    end

    // both banks add up, so a code with two non-zero sides still gives an offset
    function automatic real offset(input logic [4:0] p, input logic [4:0] n);
        real value;
        value = offset_zero;
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            if (p[bit_index] === 1'b1)
                value = value - weight_p[bit_index];
            if (n[bit_index] === 1'b1)
                value = value + weight_n[bit_index];
        end
        return value;
    endfunction

    // noise-free search, as a signed code (positive on the p side)
    function automatic integer ideal_code();
        logic       sign;
        logic       decision;
        logic [4:0] magnitude;
        sign = offset(5'd0, 5'd0) < 0.0;
        magnitude = 5'd0;
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            magnitude[bit_index] = 1'b1;
            decision = sign ? offset(5'd0, magnitude) < 0.0 : offset(magnitude, 5'd0) < 0.0;
            if (decision != sign)
                magnitude[bit_index] = 1'b0;
        end
        return sign ? -integer'(magnitude) : integer'(magnitude);
    endfunction

    // decide at the falling edge, half a cycle before the logic samples
    always @(negedge clk) begin
        real noise;
        noise = 0.0;
        if (sigma > 0.0)
            noise = sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
        dout <= offset(trim_p, trim_n) + noise < 0.0;
    end

endmodule

// Reference search. It counts the rising edges of clk after rst_n is
// released and takes the decisions from edge 3 on, after the two edges of the
// synchroniser, so it sees exactly the decisions that the logic samples. Each
// step ends on the vote that brings either count to 8.
module letvo_search_model (
    input logic clk,
    input logic rst_n,
    input logic dout
);

    localparam integer FIRST_EDGE = 3;
    localparam integer VOTES = 15;
    localparam integer STEPS = 6;
    localparam integer MAJORITY = 8;

    integer     edges;
    integer     ones;
    integer     zeros;
    integer     step;
    integer     end_edge;
    logic       sign;
    logic [4:0] magnitude;
    logic       done;
    logic       decision;
    integer     ones_count [0:VOTES];
    integer     votes_count [0:VOTES];

    initial begin
        for (int count = 0; count <= VOTES; count++) begin
            ones_count[count] = 0;
            votes_count[count] = 0;
        end
    end

    function automatic integer code();
        return sign ? -integer'(magnitude) : integer'(magnitude);
    endfunction

    // blocking, so that edges is up to date before any output of the logic moves
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges = 0;
            ones = 0;
            zeros = 0;
            step = 0;
            end_edge = -1;
            sign = 1'b0;
            magnitude = 5'd0;
            done = 1'b0;
        end else begin
            edges = edges + 1;
            if (!done && edges >= FIRST_EDGE) begin
                if (dout === 1'b1)
                    ones = ones + 1;
                else
                    zeros = zeros + 1;
                if (ones == MAJORITY || zeros == MAJORITY) begin
                    decision = ones == MAJORITY;
                    votes_count[ones + zeros] = votes_count[ones + zeros] + 1;
                    // ones of the steps that split 7 to 7 before their last vote
                    if (ones + zeros == VOTES)
                        ones_count[ones] = ones_count[ones] + 1;
                    if (step == 0)
                        sign = decision;
                    else if (decision != sign)
                        magnitude[STEPS - 1 - step] = 1'b0;
                    if (step < STEPS - 1)
                        magnitude[STEPS - 2 - step] = 1'b1;
                    step = step + 1;
                    done = step == STEPS;
                    if (done)
                        end_edge = edges;
                    ones = 0;
                    zeros = 0;
                end
            end
        end
    end

endmodule
