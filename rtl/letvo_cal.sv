`timescale 1ns/1ps

module letvo_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dout,
    output logic       cal_busy,
    output logic [4:0] trim_p,
    output logic [4:0] trim_n
);

    localparam logic [3:0] MAJORITY = 4'd8;
    localparam logic [4:0] TOP_BIT = 5'b10000;

    logic       stopped;
    (* keep *) logic clock_n;
    logic       gated_clk;
    (* keep *) logic gated_clk_n;
    logic [1:0] release_sync;
    logic [2:0] ones;
    logic [2:0] zeros;
    logic [4:0] trial;
    logic       sign;
    logic       done;

    logic       running;
    logic [3:0] ones_total;
    logic [3:0] zeros_total;
    logic       majority;
    logic       step_end;
    logic [4:0] magnitude;
    logic [4:0] magnitude_next;
    logic [4:0] trial_next;
    logic       sign_next;
    logic       done_next;

    // clock gate
    // stopped is taken at the falling edge, with clk low, so the gate closes without a runt pulse and nothing but
    // the gate sees clk after calibration; a latch on clk drew more than the rest of the gated logic. The inverted
    // clocks are kept as nets of their own, so that the registers' clock comes straight from the gate and not from
    // an inverter, which the flow's clock repair would clone next to each register.
    always_ff @(posedge gated_clk_n or negedge rst_n) begin
        if (!rst_n)
            stopped <= 1'b0;
        else
            stopped <= done;
    end

    assign clock_n = !clk;
    assign gated_clk_n = clock_n | stopped;
    assign gated_clk = !gated_clk_n;

    // reset release
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign running = release_sync[1] & !done;

    // vote count
    // A step ends on the vote that brings either count to 8, because the votes left of its 15 can no longer turn
    // the majority. That vote is the majority.
    assign ones_total = {1'b0, ones} + {3'b000, dout};
    assign zeros_total = {1'b0, zeros} + {3'b000, !dout};
    assign majority = dout;
    assign step_end = running && (ones_total == MAJORITY || zeros_total == MAJORITY);

    // search
    assign magnitude = trim_p | trim_n;

    always_comb begin
        sign_next = sign;
        trial_next = trial;
        magnitude_next = magnitude;
        done_next = done;

        if (step_end) begin
            if (trial == 5'b00000) begin
                sign_next = majority;
                trial_next = TOP_BIT;
                magnitude_next = TOP_BIT;
            end else begin
                if (majority != sign)
                    magnitude_next = magnitude & ~trial;
                trial_next = trial >> 1;
                magnitude_next = magnitude_next | trial_next;
                done_next = trial == 5'b00001;
            end
        end
    end

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            ones <= '0;
            zeros <= '0;
            trial <= '0;
            sign <= 1'b0;
            done <= 1'b0;
            cal_busy <= 1'b1;
            trim_p <= '0;
            trim_n <= '0;
        end else begin
            cal_busy <= !done_next;

            if (running) begin
                ones <= step_end ? 3'd0 : ones_total[2:0];
                zeros <= step_end ? 3'd0 : zeros_total[2:0];
            end

            sign <= sign_next;
            trial <= trial_next;
            done <= done_next;

            // a majority of ones trims the n side
            trim_p <= sign_next ? 5'b00000 : magnitude_next;
            trim_n <= sign_next ? magnitude_next : 5'b00000;
        end
    end

endmodule
