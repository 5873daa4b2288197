`timescale 1ns/1ps

module offset_search (
    input  logic               clk,
    input  logic               dout,
    input  logic               cal_busy,
    output logic signed [11:0] split,
    output logic               rst_n,
    output logic               en,
    output logic               trial,
    output logic               side,
    output logic               force_p,
    output logic               force_n,
    output logic               finished
);

    // split in steps of 1/16 mV; the window before trim is +-32 mV, above the largest offset before trim of the
    // 100 samples, and +-8 mV after it, twice the offset_after limit. An offset outside fails the bench.
    // Before trim the trip point is approached after a 0 only: the offset before trim is reported, and the
    // amplifier's memory shows in the two searches after calibration.
    // Last, the largest bit alone is forced on the side that the offset before trim calls for, between the logic's
    // code and its output bridges, and its trip point is found after a 0, to 0.25 mV within 40 mV of the offset
    // before trim on that side, which holds the bit at ff_hot: the model's unit step for this sample is its 16th.
    localparam logic signed [11:0] CONDITION = 12'sd1536;
    localparam logic signed [12:0] RANGE_BEFORE = 13'sd512;
    localparam logic signed [12:0] RANGE_AFTER = 13'sd128;
    localparam logic signed [12:0] RANGE_MSB = 13'sd640;
    localparam logic signed [12:0] WIDTH_MSB = 13'sd4;

    localparam logic [2:0] BEFORE_ZERO = 3'd0;
    localparam logic [2:0] CALIBRATE = 3'd2;
    localparam logic [2:0] AFTER_ZERO = 3'd3;
    localparam logic [2:0] AFTER_ONE = 3'd4;
    localparam logic [2:0] LARGEST_BIT = 3'd5;
    localparam logic [2:0] DONE = 3'd6;

    logic [2:0]         stage;
    logic signed [12:0] low;
    logic signed [12:0] high;
    logic               primed;
    logic               busy_seen;
    logic               before_positive;
    logic signed [12:0] before_center;
    logic signed [12:0] width;

    logic signed [12:0] low_next;
    logic signed [12:0] high_next;
    logic signed [12:0] middle_next;
    logic               searching;
    logic               forced;

    // a bench model with no reset, so it starts from initial values
    initial begin
        stage = BEFORE_ZERO;
        low = -RANGE_BEFORE;
        high = RANGE_BEFORE;
        primed = 1'b0;
        busy_seen = 1'b0;
        before_positive = 1'b0;
        before_center = '0;
        split = '0;
        rst_n = 1'b0;
        en = 1'b1;
        trial = 1'b0;
        side = 1'b0;
        force_p = 1'b0;
        force_n = 1'b0;
        finished = 1'b0;
    end

    assign searching = stage == BEFORE_ZERO
                    || stage == AFTER_ZERO || stage == AFTER_ONE || stage == LARGEST_BIT;

    // bracket after the decision that dout holds now
    always_comb begin
        low_next = low;
        high_next = high;
        if (trial) begin
            if (dout)
                high_next = (low + high) >>> 1;
            else
                low_next = (low + high) >>> 1;
        end
        middle_next = (low_next + high_next) >>> 1;
    end

    assign width = stage == LARGEST_BIT ? WIDTH_MSB : 13'sd1;

    // a trial needs a previous decision of this search that equals side
    assign forced = primed && dout == side;

    always_ff @(posedge clk) begin
        if (searching) begin
            if (high_next - low_next <= width) begin
                trial <= 1'b0;
                split <= '0;
                case (stage)
                    BEFORE_ZERO: begin
                        stage <= CALIBRATE;
                        primed <= 1'b0;
                        // a positive offset is trimmed on the p side; zero goes there too, as the logic's does
                        before_positive <= low_next + high_next >= 0;
                        before_center <= (low_next + high_next) >>> 1;
                    end
                    AFTER_ZERO: begin
                        stage <= AFTER_ONE;
                        side <= 1'b1;
                        low <= -RANGE_AFTER;
                        high <= RANGE_AFTER;
                        split <= CONDITION;
                    end
                    AFTER_ONE: begin
                        stage <= LARGEST_BIT;
                        side <= 1'b0;
                        low <= before_positive ? before_center - RANGE_MSB : before_center;
                        high <= before_positive ? before_center : before_center + RANGE_MSB;
                        split <= -CONDITION;
                        force_p <= before_positive;
                        force_n <= !before_positive;
                    end
                    default: begin
                        stage <= DONE;
                        finished <= 1'b1;
                    end
                endcase
            end else begin
                low <= low_next;
                high <= high_next;
                primed <= 1'b1;
                if (forced) begin
                    trial <= 1'b1;
                    split <= middle_next[11:0];
                end else begin
                    trial <= 1'b0;
                    split <= side ? CONDITION : -CONDITION;
                end
            end
        end else if (stage == CALIBRATE && rst_n && en) begin
            // the first read after calibration is a conditioning cycle
            stage <= AFTER_ZERO;
            side <= 1'b0;
            low <= -RANGE_AFTER;
            high <= RANGE_AFTER;
            primed <= 1'b1;
            split <= -CONDITION;
        end
    end

    // rst_n and en change while clk is low, as the column's inputs do
    always_ff @(negedge clk) begin
        if (stage == CALIBRATE && !rst_n) begin
            rst_n <= 1'b1;
            en <= 1'b0;
        end else if (stage == CALIBRATE && !en) begin
            if (cal_busy)
                busy_seen <= 1'b1;
            else if (busy_seen)
                en <= 1'b1;
        end
    end

endmodule
