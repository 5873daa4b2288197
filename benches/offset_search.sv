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
    // 100 samples, and +-8 mV after it, twice the offset_after limit. The trip point after a 1 is searched within
    // 1 mV of the one after a 0, five times the hysteresis that the design allows. An offset outside fails the
    // bench.
    // Before trim the trip point is approached after a 0 only: the offset before trim is reported, and the
    // amplifier's memory shows in the two searches after calibration.
    // The largest bit alone is forced while rst_n is still low, so that code hold's latches are open and pass it to
    // the trim lines. It goes on the side that the offset before trim calls for, and its trip point is found after
    // a 0, to 0.25 mV within 40 mV of the offset before trim on that side, which holds the bit at ff_hot: the
    // model's unit step for this sample is its 16th.
    localparam logic signed [11:0] CONDITION = 12'sd1536;
    localparam logic signed [12:0] RANGE_BEFORE = 13'sd512;
    localparam logic signed [12:0] RANGE_AFTER = 13'sd128;
    localparam logic signed [12:0] RANGE_HYSTERESIS = 13'sd16;
    localparam logic signed [12:0] RANGE_MSB = 13'sd640;
    localparam logic signed [12:0] WIDTH_MSB = 13'sd4;

    localparam logic [2:0] BEFORE_ZERO = 3'd0;
    localparam logic [2:0] LARGEST_BIT = 3'd1;
    localparam logic [2:0] CALIBRATE = 3'd2;
    localparam logic [2:0] AFTER_ZERO = 3'd3;
    localparam logic [2:0] AFTER_ONE = 3'd4;
    localparam logic [2:0] DONE = 3'd5;

    logic [2:0]         stage;
    logic signed [12:0] low;
    logic signed [12:0] high;
    logic               primed;
    logic               busy_seen;
    logic               positive;
    logic signed [12:0] width;

    logic signed [12:0] low_next;
    logic signed [12:0] high_next;
    logic signed [12:0] middle_next;
    logic               searching;
    logic               forcing;
    logic               ready;

    // a bench model with no reset, so it starts from initial values
    initial begin
        stage = BEFORE_ZERO;
        low = -RANGE_BEFORE;
        high = RANGE_BEFORE;
        primed = 1'b0;
        busy_seen = 1'b0;
        positive = 1'b0;
        split = '0;
        rst_n = 1'b0;
        en = 1'b1;
        trial = 1'b0;
        side = 1'b0;
        finished = 1'b0;
    end

    assign searching = stage == BEFORE_ZERO || stage == LARGEST_BIT || stage == AFTER_ZERO || stage == AFTER_ONE;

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

    // the force ends with the release of rst_n, on a falling edge
    assign forcing = stage == LARGEST_BIT || (stage == CALIBRATE && !rst_n);
    assign force_p = forcing && positive;
    assign force_n = forcing && !positive;

    // a trial needs a previous decision of this search that equals side
    assign ready = primed && dout == side;

    always_ff @(posedge clk) begin
        if (searching) begin
            if (high_next - low_next <= width) begin
                trial <= 1'b0;
                case (stage)
                    BEFORE_ZERO: begin
                        // a positive offset is trimmed on the p side; zero goes there too, as the logic's does
                        stage <= LARGEST_BIT;
                        positive <= middle_next >= 0;
                        low <= middle_next >= 0 ? middle_next - RANGE_MSB : middle_next;
                        high <= middle_next >= 0 ? middle_next : middle_next + RANGE_MSB;
                        split <= -CONDITION;
                    end
                    LARGEST_BIT: begin
                        stage <= CALIBRATE;
                        primed <= 1'b0;
                        split <= '0;
                    end
                    AFTER_ZERO: begin
                        stage <= AFTER_ONE;
                        side <= 1'b1;
                        low <= middle_next - RANGE_HYSTERESIS;
                        high <= middle_next + RANGE_HYSTERESIS;
                        split <= CONDITION;
                    end
                    default: begin
                        stage <= DONE;
                        split <= '0;
                        finished <= 1'b1;
                    end
                endcase
            end else begin
                low <= low_next;
                high <= high_next;
                primed <= 1'b1;
                if (ready) begin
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
