`timescale 1ns/1ps

module letvo_cal_tb;

    import letvo_bench::*;

    localparam integer NOISE_FREE_CASES = 1000;
    localparam integer NOISY_CASES = 3000;
    // the code is final 2 + 6 x 8 cycles after release when every vote agrees, 2 + 6 x 15 at the most
    localparam integer AGREEING_CYCLES = 50;
    localparam integer LONGEST_CYCLES = 92;
    localparam integer WINDOW_CYCLES = LONGEST_CYCLES + 8;
    localparam real    UNIT_LOW_MV = 0.75;
    localparam real    UNIT_HIGH_MV = 2.1;
    localparam real    RANGE_STEPS = 1.5 * 31;
    localparam real    WEIGHT_ERROR = 0.02;
    localparam real    SIGMA_LOW_STEPS = 0.2;
    localparam real    SIGMA_HIGH_STEPS = 1.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       dout;
    logic       cal_busy;
    logic [4:0] trim_p;
    logic [4:0] trim_n;

    integer seed = 20260;
    integer failures = 0;
    integer noise_free = 0;
    integer noisy = 0;
    integer saturated = 0;
    integer code_misses = 0;
    integer ideal_misses = 0;
    integer busy_misses = 0;
    integer both_side_cases = 0;

    integer busy_falls;
    integer busy_rises;
    integer fall_edge;
    integer both_sides;

    letvo_cal dut (.clk, .rst_n, .dout, .cal_busy, .trim_p, .trim_n);
    letvo_amp amp (.clk, .trim_p, .trim_n, .dout);
    letvo_search_model search (.clk, .rst_n, .dout);

    always #5 clk = !clk;

    // cal_busy and the two sides, while out of reset
    always @(cal_busy) begin
        if (rst_n === 1'b1) begin
            if (cal_busy === 1'b0) begin
                busy_falls = busy_falls + 1;
                fall_edge = search.edges;
            end else begin
                busy_rises = busy_rises + 1;
            end
        end
    end

    always @(trim_p or trim_n) begin
        if ((|trim_p) === 1'b1 && (|trim_n) === 1'b1)
            both_sides = both_sides + 1;
    end

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * $dist_uniform(seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    task automatic calibrate(input integer index, input logic with_noise);
        real    unit;
        integer expected;
        integer ideal;
        integer final_code;
        logic   missed;
        string  ideal_text;

        // amplifier of this case
        unit = uniform(UNIT_LOW_MV, UNIT_HIGH_MV);
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            amp.weight_p[bit_index] = (2.0 ** bit_index) * unit * (1.0 + WEIGHT_ERROR * normal());
            amp.weight_n[bit_index] = (2.0 ** bit_index) * unit * (1.0 + WEIGHT_ERROR * normal());
        end
        amp.offset_zero = uniform(-RANGE_STEPS, RANGE_STEPS) * unit;
        amp.sigma = with_noise ? uniform(SIGMA_LOW_STEPS, SIGMA_HIGH_STEPS) * unit : 0.0;

        // reset while clk is low, release 1 ns after a falling edge
        @(negedge clk) #2 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        @(negedge clk) #1;
        busy_falls = 0;
        busy_rises = 0;
        fall_edge = -1;
        both_sides = 0;
        rst_n = 1'b1;
        repeat (WINDOW_CYCLES) @(posedge clk);
        #1;

        // checks
        expected = search.code();
        ideal = amp.ideal_code();
        final_code = unknown({trim_p, trim_n}) || (trim_p != 0 && trim_n != 0) ? 999
                   : signed_code(trim_p, trim_n);
        missed = 1'b0;
        if (!search.done || final_code != expected) begin
            code_misses = code_misses + 1;
            missed = 1'b1;
        end
        if (!with_noise && final_code != ideal) begin
            ideal_misses = ideal_misses + 1;
            missed = 1'b1;
        end
        if (busy_falls != 1 || busy_rises != 0 || fall_edge != search.end_edge || cal_busy !== 1'b0
                || (!with_noise && fall_edge != AGREEING_CYCLES)) begin
            busy_misses = busy_misses + 1;
            missed = 1'b1;
        end
        if (both_sides != 0) begin
            both_side_cases = both_side_cases + 1;
            missed = 1'b1;
        end
        if (expected == 31 || expected == -31)
            saturated = saturated + 1;

        if (missed) begin
            ideal_text = "none";
            if (!with_noise)
                ideal_text = signed_text(ideal);
            failures = failures + 1;
            $display("fail case %0d: o0 %0.3f mV, unit %0.3f mV, sigma %0.3f mV, expected %s, ideal %s, final %s, cal_busy falls %0d, last at cycle %0d, both sides set %0d times",
                     index, amp.offset_zero, unit, amp.sigma, signed_text(expected),
                     ideal_text, code_text(trim_p, trim_n),
                     busy_falls, fall_edge, both_sides);
        end
    endtask

    initial begin
        amp.seed = 4051;
        for (int index = 0; index < NOISE_FREE_CASES + NOISY_CASES; index++) begin
            if (index < NOISE_FREE_CASES) begin
                calibrate(index, 1'b0);
                noise_free = noise_free + 1;
            end else begin
                calibrate(index, 1'b1);
                noisy = noisy + 1;
            end
        end

        $display("failures = %0d", failures);
        $display("cases = %0d", noise_free + noisy);
        $display("noise_free_cases = %0d", noise_free);
        $display("noisy_cases = %0d", noisy);
        $display("saturated_cases = %0d", saturated);
        $display("steps_with_7_ones = %0d", search.ones_count[7]);
        $display("steps_with_8_ones = %0d", search.ones_count[8]);
        $display("steps_of_8_votes = %0d", search.votes_count[8]);
        $display("steps_of_15_votes = %0d", search.votes_count[15]);
        $display("code_misses = %0d", code_misses);
        $display("ideal_misses = %0d", ideal_misses);
        $display("busy_misses = %0d", busy_misses);
        $display("both_side_cases = %0d", both_side_cases);
        $finish;
    end

endmodule
