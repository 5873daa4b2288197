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
    // The largest bit alone is forced while rst_n is still low, so that code hold's latches are open and pass it to
    // the trim lines. It goes on the side that the offset before trim calls for, and its trip point is found after
    // a 0, to 0.25 mV, from 4 to 36 mV beyond the offset before trim on that side. The bit moves it 11 mV at ss_cold
    // and 31 mV at ff_hot, and the model's unit step for this sample is its 16th.
    // After calibration the trip points after a 0 and after a 1 are searched together: each read is a trial of the
    // search that the previous decision belongs to, so a read is spent on conditioning only once one search has
    // ended. Each trip point is held within 1 mV of the other, five times the hysteresis that the design allows, and
    // an end that this moves is tried before its search ends.
    localparam logic signed [11:0] CONDITION = 12'sd1536;
    localparam logic signed [12:0] RANGE_BEFORE = 13'sd512;
    localparam logic signed [12:0] RANGE_AFTER = 13'sd128;
    localparam logic signed [12:0] RANGE_HYSTERESIS = 13'sd16;
    localparam logic signed [12:0] MSB_NEAR = 13'sd64;
    localparam logic signed [12:0] MSB_FAR = 13'sd576;
    localparam logic signed [12:0] WIDTH_MSB = 13'sd4;

    localparam logic [2:0] BEFORE_ZERO = 3'd0;
    localparam logic [2:0] LARGEST_BIT = 3'd1;
    localparam logic [2:0] CALIBRATE = 3'd2;
    localparam logic [2:0] AFTER = 3'd3;
    localparam logic [2:0] DONE = 3'd4;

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

    // after calibration, one bracket after a 0 and one after a 1, with the ends that a trial has set
    logic signed [12:0] low_zero, high_zero, low_one, high_one;
    logic               tried_low_zero, tried_high_zero, tried_low_one, tried_high_one;
    logic signed [12:0] tried;

    logic signed [12:0] low_zero_next, high_zero_next, low_one_next, high_one_next;
    logic               tried_low_zero_next, tried_high_zero_next, tried_low_one_next, tried_high_one_next;
    logic               open_zero, open_one, broken;
    logic signed [12:0] probe_zero, probe_one;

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
        low_zero = -RANGE_AFTER;
        high_zero = RANGE_AFTER;
        low_one = -RANGE_AFTER;
        high_one = RANGE_AFTER;
        tried_low_zero = 1'b0;
        tried_high_zero = 1'b0;
        tried_low_one = 1'b0;
        tried_high_one = 1'b0;
        tried = '0;
    end

    assign searching = stage == BEFORE_ZERO || stage == LARGEST_BIT;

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

    // both brackets after calibration, after the decision that dout holds now
    always_comb begin
        low_zero_next = low_zero;
        high_zero_next = high_zero;
        low_one_next = low_one;
        high_one_next = high_one;
        tried_low_zero_next = tried_low_zero;
        tried_high_zero_next = tried_high_zero;
        tried_low_one_next = tried_low_one;
        tried_high_one_next = tried_high_one;

        if (trial && stage == AFTER) begin
            case ({side, dout})
                2'b00: begin low_zero_next = tried; tried_low_zero_next = 1'b1; end
                2'b01: begin high_zero_next = tried; tried_high_zero_next = 1'b1; end
                2'b10: begin low_one_next = tried; tried_low_one_next = 1'b1; end
                default: begin high_one_next = tried; tried_high_one_next = 1'b1; end
            endcase
        end

        // each trip point within RANGE_HYSTERESIS of the other
        if (low_zero_next - RANGE_HYSTERESIS > low_one_next) begin
            low_one_next = low_zero_next - RANGE_HYSTERESIS;
            tried_low_one_next = 1'b0;
        end
        if (high_zero_next + RANGE_HYSTERESIS < high_one_next) begin
            high_one_next = high_zero_next + RANGE_HYSTERESIS;
            tried_high_one_next = 1'b0;
        end
        if (low_one_next - RANGE_HYSTERESIS > low_zero_next) begin
            low_zero_next = low_one_next - RANGE_HYSTERESIS;
            tried_low_zero_next = 1'b0;
        end
        if (high_one_next + RANGE_HYSTERESIS < high_zero_next) begin
            high_zero_next = high_one_next + RANGE_HYSTERESIS;
            tried_high_zero_next = 1'b0;
        end

        // a search is open while wider than one step or with an end that no trial has set
        open_zero = high_zero_next - low_zero_next > 13'sd1 || !tried_low_zero_next || !tried_high_zero_next;
        open_one = high_one_next - low_one_next > 13'sd1 || !tried_low_one_next || !tried_high_one_next;
        broken = high_zero_next <= low_zero_next || high_one_next <= low_one_next;

        if (high_zero_next - low_zero_next > 13'sd1)
            probe_zero = (low_zero_next + high_zero_next) >>> 1;
        else if (!tried_low_zero_next)
            probe_zero = low_zero_next;
        else
            probe_zero = high_zero_next;
        if (high_one_next - low_one_next > 13'sd1)
            probe_one = (low_one_next + high_one_next) >>> 1;
        else if (!tried_low_one_next)
            probe_one = low_one_next;
        else
            probe_one = high_one_next;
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
                if (stage == BEFORE_ZERO) begin
                    // a positive offset is trimmed on the p side; zero goes there too, as the logic's does
                    stage <= LARGEST_BIT;
                    positive <= middle_next >= 0;
                    low <= middle_next >= 0 ? middle_next - MSB_FAR : middle_next + MSB_NEAR;
                    high <= middle_next >= 0 ? middle_next - MSB_NEAR : middle_next + MSB_FAR;
                    split <= -CONDITION;
                end else begin
                    stage <= CALIBRATE;
                    primed <= 1'b0;
                    split <= '0;
                end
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
        end else if (stage == AFTER) begin
            low_zero <= low_zero_next;
            high_zero <= high_zero_next;
            low_one <= low_one_next;
            high_one <= high_one_next;
            tried_low_zero <= tried_low_zero_next;
            tried_high_zero <= tried_high_zero_next;
            tried_low_one <= tried_low_one_next;
            tried_high_one <= tried_high_one_next;
            if (broken || (!open_zero && !open_one)) begin
                // a contradicted end leaves both its decisions in the record, which the bench reports
                stage <= DONE;
                trial <= 1'b0;
                split <= '0;
                finished <= 1'b1;
            end else if (dout ? open_one : open_zero) begin
                trial <= 1'b1;
                side <= dout;
                tried <= dout ? probe_one : probe_zero;
                split <= dout ? probe_one[11:0] : probe_zero[11:0];
            end else begin
                trial <= 1'b0;
                side <= !dout;
                split <= dout ? -CONDITION : CONDITION;
            end
        end else if (stage == CALIBRATE && rst_n && en) begin
            // the first read after calibration is a conditioning cycle
            stage <= AFTER;
            trial <= 1'b0;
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
