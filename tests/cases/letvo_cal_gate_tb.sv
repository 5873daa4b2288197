`timescale 1ns/1ps

// Clock gate of the calibration logic: no edge reaches the registers once the
// code is final, and a reset, even one that starts while clk is high, reopens
// the gate and calibrates again, in 78 cycles on the same pseudo-random votes.
module letvo_cal_gate_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       dout = 1'b0;
    logic       cal_busy;
    logic [4:0] trim_p;
    logic [4:0] trim_n;
    logic [15:0] lfsr = 16'hACE1;

    integer cycles = 0;
    integer gated_edges = 0;
    integer busy_cycles;
    integer code_changes;
    logic [9:0] code;

    letvo_cal dut (.clk, .rst_n, .dout, .cal_busy, .trim_p, .trim_n);

    always #5 clk = !clk;
    always @(posedge clk) cycles <= cycles + 1;
    always @(posedge dut.gated_clk) gated_edges <= gated_edges + 1;

    // dout changes 1 ns after the fall, as the latch output of a read does;
    // a fixed pseudo-random sequence, so votes are close
    always @(negedge clk) begin
        #1;
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        dout <= lfsr[0];
    end

    task automatic calibrate(input string name);
        integer start;
        start = cycles;
        busy_cycles = 0;
        while (cal_busy) begin
            @(posedge clk);
            #0.1;
            busy_cycles = busy_cycles + 1;
            if (busy_cycles > 200) begin
                $display("%s_cal_cycles = timeout", name);
                $finish;
            end
        end
        $display("%s_cal_cycles = %0d", name, busy_cycles);
    endtask

    task automatic hold_after_done(input string name);
        integer edges_then;
        edges_then = gated_edges;
        code = {trim_p, trim_n};
        code_changes = 0;
        repeat (50) begin
            @(posedge clk);
            #0.1;
            if ({trim_p, trim_n} != code) code_changes = code_changes + 1;
        end
        $display("%s_gated_edges_after_done = %0d", name, gated_edges - edges_then);
        $display("%s_code_changes_after_done = %0d", name, code_changes);
    endtask

    initial begin
        repeat (3) @(posedge clk);
        @(negedge clk) #1 rst_n = 1'b1;
        calibrate("first");
        // the edge that finished the search has passed; wait for the next fall
        @(negedge clk);
        hold_after_done("first");

        // reset that starts while clk is high
        @(posedge clk) #2 rst_n = 1'b0;
        #0.1;
        $display("reset_busy = %0d", cal_busy);
        $display("reset_code = %0d", {trim_p, trim_n});
        repeat (2) @(posedge clk);
        @(negedge clk) #1 rst_n = 1'b1;
        calibrate("second");
        @(negedge clk);
        hold_after_done("second");
        $finish;
    end

endmodule
