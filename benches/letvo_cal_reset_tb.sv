`timescale 1ns/1ps

// One logic with its own clock, which starts high or low at power-up, and
// its own sequence of resets.
module letvo_cal_reset_lane #(
    parameter logic   START_HIGH = 1'b0,
    parameter integer SEED = 1
);

    import letvo_bench::*;

    // the amplifier is noise-free, so every vote of a step agrees and a step takes 8
    localparam integer CAL_CYCLES = 50;
    localparam integer TIMEOUT_CYCLES = 200;
    localparam integer LISTED_UNKNOWN = 20;
    localparam integer INTERRUPTS = 10;
    localparam real    RANGE_STEPS = 40.0;

    // release points
    localparam integer AFTER_FALL = 0;
    localparam integer BEFORE_RISE = 1;
    localparam integer AFTER_RISE = 2;
    localparam integer BEFORE_FALL = 3;
    localparam integer JUST_AFTER_FALL = 4;
    localparam integer CLOCK_HIGH = 5;
    localparam integer NOW = 6;

    logic       clk = START_HIGH;
    logic       rst_n = 1'b1;
    logic       dout;
    logic       cal_busy;
    logic [4:0] trim_p;
    logic [4:0] trim_n;

    integer seed = SEED;
    logic   armed = 1'b0;
    logic   cycle_unknown = 1'b0;
    logic   finished = 1'b0;
    integer unknown_cycles = 0;
    integer checked_cycles = 0;
    integer releases = 0;
    integer calibrations = 0;
    integer interrupted = 0;
    integer wrong_codes = 0;
    integer wrong_cycles = 0;
    integer busy_falls;
    integer fall_edge;

    letvo_cal dut (.clk, .rst_n, .dout, .cal_busy, .trim_p, .trim_n);
    letvo_amp amp (.clk, .trim_p, .trim_n, .dout);
    letvo_search_model search (.clk, .rst_n, .dout);

    always #5 clk = !clk;

    // outputs 1 ns after each edge, counted once a cycle
    always @(clk or posedge armed) begin
        if (armed) begin
            #1;
            if (unknown({cal_busy, trim_p, trim_n}))
                cycle_unknown = 1'b1;
        end
    end

    always @(posedge clk) begin
        if (armed) begin
            checked_cycles = checked_cycles + 1;
            if (cycle_unknown) begin
                unknown_cycles = unknown_cycles + 1;
                if (unknown_cycles <= LISTED_UNKNOWN)
                    $display("fail lane %0d, cycle %0d: unknown output in the cycle up to %0.2f ns, cal_busy %b, trim_p %b, trim_n %b",
                             START_HIGH, checked_cycles, $realtime, cal_busy, trim_p, trim_n);
            end
            cycle_unknown = 1'b0;
        end
    end

    always @(cal_busy) begin
        if (rst_n === 1'b1 && cal_busy === 1'b0) begin
            busy_falls = busy_falls + 1;
            fall_edge = search.edges;
        end
    end

    // rising edges after release: synchroniser, sign step and its end, then one a magnitude bit and the last decision
    function automatic integer interrupt_cycle(input integer index);
        case (index)
            0: return 1;
            1: return 2;
            2: return 6;
            3: return 10;
            4: return 14;
            5: return 22;
            6: return 30;
            7: return 38;
            8: return 46;
            default: return 49;
        endcase
    endfunction

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * $dist_uniform(seed, 0, 1000000) / 1.0e6;
    endfunction

    // noise-free amplifier of the next calibration
    task automatic new_amplifier();
        real unit;
        unit = uniform(0.75, 2.1);
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            amp.weight_p[bit_index] = (2.0 ** bit_index) * unit * uniform(0.97, 1.03);
            amp.weight_n[bit_index] = (2.0 ** bit_index) * unit * uniform(0.97, 1.03);
        end
        amp.offset_zero = uniform(-RANGE_STEPS, RANGE_STEPS) * unit;
        amp.sigma = 0.0;
    endtask

    task automatic assert_reset();
        rst_n = 1'b0;
        armed = 1'b1;
    endtask

    task automatic release_reset(input integer point);
        case (point)
            AFTER_FALL:      @(negedge clk) #1;
            BEFORE_RISE:     @(negedge clk) #4.95;
            AFTER_RISE:      @(posedge clk) #0.05;
            BEFORE_FALL:     @(posedge clk) #4.95;
            JUST_AFTER_FALL: @(negedge clk) #0.05;
            CLOCK_HIGH:      @(posedge clk) #2;
            default:         ;
        endcase
        new_amplifier();
        busy_falls = 0;
        fall_edge = -1;
        rst_n = 1'b1;
        releases = releases + 1;
    endtask

    // reset after a number of rising edges, while clk is high or low
    task automatic interrupt(input integer cycles, input logic high);
        repeat (cycles) @(posedge clk);
        if (high)
            #2;
        else
            @(negedge clk) #2;
        assert_reset();
        interrupted = interrupted + 1;
    endtask

    // wait for cal_busy to fall, then check the cycle count and the code
    task automatic finish_calibration(input string what);
        integer waited;
        integer expected;
        integer ideal;
        integer final_code;
        waited = 0;
        while (cal_busy !== 1'b0 && waited < TIMEOUT_CYCLES) begin
            @(posedge clk);
            #1;
            waited = waited + 1;
        end
        calibrations = calibrations + 1;

        expected = search.code();
        ideal = amp.ideal_code();
        final_code = unknown({trim_p, trim_n}) || (trim_p != 0 && trim_n != 0) ? 999
                   : signed_code(trim_p, trim_n);
        if (final_code != expected || final_code != ideal)
            wrong_codes = wrong_codes + 1;
        if (busy_falls != 1 || fall_edge != CAL_CYCLES)
            wrong_cycles = wrong_cycles + 1;
        if (final_code != expected || final_code != ideal || busy_falls != 1 || fall_edge != CAL_CYCLES)
            $display("fail lane %0d, calibration %0d after %s: o0 %0.3f mV, expected %s, ideal %s, final %s, cal_busy falls %0d, last at cycle %0d",
                     START_HIGH, calibrations, what, amp.offset_zero, signed_text(expected),
                     signed_text(ideal), code_text(trim_p, trim_n), busy_falls, fall_edge);
    endtask

    initial begin
        amp.seed = SEED + 1;

        // power-up, with clk still at its level from time zero
        #1 assert_reset();
        repeat (3) @(posedge clk);
        release_reset(AFTER_FALL);
        finish_calibration("power-up");

        // right after the end, 1 ns after the edge that ends it
        assert_reset();
        repeat (2) @(posedge clk);
        release_reset(BEFORE_RISE);
        finish_calibration("a reset right after the end");

        // during the synchroniser and in every step of the search
        for (int index = 0; index < INTERRUPTS; index++) begin
            repeat (index * 7) @(posedge clk);
            @(negedge clk) #2 assert_reset();
            release_reset(index % 2 ? AFTER_RISE : AFTER_FALL);
            interrupt(interrupt_cycle(index), index % 2 == 0);
            repeat (index % 3) @(posedge clk);
            release_reset(index % 6);
            finish_calibration($sformatf("a reset at cycle %0d", interrupt_cycle(index)));
        end

        // long after, with the clock gated off
        repeat (300) @(posedge clk);
        @(negedge clk) #2 assert_reset();
        repeat (2) @(posedge clk);
        release_reset(AFTER_RISE);
        finish_calibration("a reset long after the end");

        // pulses shorter than a phase
        repeat (20) @(posedge clk);
        #1 assert_reset();
        #2 release_reset(NOW);
        finish_calibration("a short pulse while clk is high");
        repeat (20) @(posedge clk);
        @(negedge clk) #1 assert_reset();
        #3.9 release_reset(NOW);
        finish_calibration("a short pulse while clk is low");

        repeat (10) @(posedge clk);
        finished = 1'b1;
    end

endmodule

module letvo_cal_reset_tb;

    letvo_cal_reset_lane #(.START_HIGH(1'b0), .SEED(7019)) low ();
    letvo_cal_reset_lane #(.START_HIGH(1'b1), .SEED(9041)) high ();

    initial begin
        wait (low.finished && high.finished);
        $display("unknown_outputs = %0d", low.unknown_cycles + high.unknown_cycles);
        $display("checked_cycles = %0d", low.checked_cycles + high.checked_cycles);
        $display("releases = %0d", low.releases + high.releases);
        $display("calibrations = %0d", low.calibrations + high.calibrations);
        $display("interrupted = %0d", low.interrupted + high.interrupted);
        $display("wrong_codes = %0d", low.wrong_codes + high.wrong_codes);
        $display("wrong_cycles = %0d", low.wrong_cycles + high.wrong_cycles);
        $finish;
    end

endmodule
