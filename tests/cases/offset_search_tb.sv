`timescale 1ns/1ps

// the offset search around an amplifier with a trip point in 1/16 mV units that depends on the previous decision
module offset_search_tb;

    logic clk = 1'b0;
    logic dout = 1'b0;
    logic cal_busy = 1'b1;
    logic signed [11:0] split;
    logic rst_n, en, trial, side, force_p, force_n, finished;

    real before_zero, before_one, largest_bit, after_zero, after_one;
    integer calibration_cycles, cycle, busy_cycles;

    offset_search search (.*);

    always #5 clk = !clk;

    initial begin
        if (!$value$plusargs("before_zero=%f", before_zero)) $fatal(1, "no before_zero");
        if (!$value$plusargs("before_one=%f", before_one)) $fatal(1, "no before_one");
        if (!$value$plusargs("largest_bit=%f", largest_bit)) $fatal(1, "no largest_bit");
        if (!$value$plusargs("after_zero=%f", after_zero)) $fatal(1, "no after_zero");
        if (!$value$plusargs("after_one=%f", after_one)) $fatal(1, "no after_one");
        calibration_cycles = 54;
        cycle = 0;
        busy_cycles = 0;
    end

    // code hold keeps cal_busy high in reset, and the logic lowers it at the end of calibration
    always @(posedge clk) begin
        if (rst_n)
            busy_cycles <= busy_cycles + 1;
        cal_busy <= !rst_n || busy_cycles < calibration_cycles;
    end

    // decision in the sense phase, against the trip point of the code on the trim lines
    always @(negedge clk) begin
        real trip;
        if (cal_busy && rst_n)
            trip = 0.0;
        else if (!cal_busy)
            trip = dout ? after_one : after_zero;
        else if (force_p)
            trip = (dout ? before_one : before_zero) - largest_bit;
        else if (force_n)
            trip = (dout ? before_one : before_zero) + largest_bit;
        else
            trip = dout ? before_one : before_zero;
        dout <= $itor(split) > trip;
        #1 $display("read %0d %0d %0d %0d %0d %0d %0d %0d %0d", cycle, rst_n, en, cal_busy, force_p || force_n,
                    trial, side, split, dout);
        cycle <= cycle + 1;
        if (finished || cycle > 400) $finish;
    end

endmodule
