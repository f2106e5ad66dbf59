// kaoda_digital trims the modulator's offset and gain and then converts its bitstream.
// After reset and 256 cycles of ready it puts int1 in its test mode, drives tdata
// with the levels 0, +1/2 and -1/2 in turn and counts the ones of y over 16384
// cycles of each, which gives offset_word and gain_word. A sinc3 decimator by 128
// filters y, and each output has the offset removed and is scaled by 8192/gain_word
// through a reciprocal that a sequential divider works out once a run. A run whose
// words fall outside their windows (a dead loop reads N0 of 0 or 16384) loads the
// reset words instead and raises cal_error, and no output is valid until a run passes.

module kaoda_digital (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               ready,
    input  logic               y,
    input  logic               test_ext,
    input  logic               tdata_ext,
    input  logic               cal_start,
    output logic               test,
    output logic               tdata,
    output logic signed [14:0] offset_word,
    output logic signed [15:0] gain_word,
    output logic               cal_done,
    output logic               cal_error,
    output logic signed [23:0] dout,
    output logic               dout_valid
);

    localparam int READY_CYCLES = 256;
    localparam int SETTLE_CYCLES = 64;
    localparam int COUNT_CYCLES = 16384;
    localparam int HALF_COUNT = 8192;
    localparam int GAIN_LOWEST = 4096;
    localparam int GAIN_HIGHEST = 16383;
    localparam int OFFSET_LIMIT = 1024;
    localparam logic [15:0] UNITY_RECIPROCAL = 16'd16384;

    // The decimator's impulse response is 382 samples long. Ten more cover the
    // six cycles from test through the modulator and the y flop into the
    // integrators, and give the loop a few cycles to leave the test mode.
    localparam int FLUSH_CYCLES = 392;

    localparam logic signed [3:0] LEVEL_ZERO = 4'sd0;
    localparam logic signed [3:0] LEVEL_PLUS = 4'sd2;
    localparam logic signed [3:0] LEVEL_MINUS = -4'sd2;
    localparam logic signed [3:0] FEEDBACK = 4'sd4;

    typedef enum logic [3:0] {
        WAIT_READY,
        SETTLE_ZERO,
        COUNT_ZERO,
        SETTLE_PLUS,
        COUNT_PLUS,
        SETTLE_MINUS,
        COUNT_MINUS,
        DIVIDE,
        DONE
    } state_t;

    // reset release
    logic [1:0] reset_sync;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // input synchronizers
    logic [1:0] ready_sync;
    logic [2:0] start_sync;
    logic y_sample;
    logic ready_held;
    logic start_rise;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            ready_sync <= 2'b00;
            start_sync <= 3'b000;
            y_sample <= 1'b0;
        end else begin
            ready_sync <= {ready_sync[0], ready};
            start_sync <= {start_sync[1:0], cal_start};
            y_sample <= y;
        end

    assign ready_held = ready_sync[1];
    assign start_rise = start_sync[1] & ~start_sync[2];

    // sequence
    state_t state;
    state_t next_state;
    logic [13:0] cycle_count;
    logic last_cycle;
    logic divider_done;

    always_comb begin
        case (state)
            WAIT_READY: last_cycle = cycle_count == 14'(READY_CYCLES - 1);
            SETTLE_ZERO, SETTLE_PLUS, SETTLE_MINUS: last_cycle = cycle_count == 14'(SETTLE_CYCLES - 1);
            default: last_cycle = cycle_count == 14'(COUNT_CYCLES - 1);
        endcase
    end

    always_comb begin
        next_state = state;
        if (!ready_held) begin
            next_state = WAIT_READY;
        end else begin
            case (state)
                WAIT_READY: if (last_cycle) next_state = SETTLE_ZERO;
                SETTLE_ZERO: if (last_cycle) next_state = COUNT_ZERO;
                COUNT_ZERO: if (last_cycle) next_state = SETTLE_PLUS;
                SETTLE_PLUS: if (last_cycle) next_state = COUNT_PLUS;
                COUNT_PLUS: if (last_cycle) next_state = SETTLE_MINUS;
                SETTLE_MINUS: if (last_cycle) next_state = COUNT_MINUS;
                COUNT_MINUS: if (last_cycle) next_state = DIVIDE;
                DIVIDE: if (divider_done) next_state = DONE;
                DONE: if (start_rise) next_state = SETTLE_ZERO;
                default: next_state = WAIT_READY;
            endcase
        end
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= WAIT_READY;
            cycle_count <= '0;
        end else begin
            state <= next_state;
            if (!ready_held || next_state != state || next_state == DIVIDE || next_state == DONE) cycle_count <= '0;
            else cycle_count <= cycle_count + 14'd1;
        end

    logic calibrating;
    logic entering_level;
    logic released;

    always_comb begin
        calibrating = next_state != WAIT_READY && next_state != DIVIDE && next_state != DONE;
        entering_level = next_state != state
                         && (next_state == SETTLE_ZERO || next_state == SETTLE_PLUS || next_state == SETTLE_MINUS);
        released = next_state == DIVIDE || next_state == DONE;
    end

    // test bitstream
    logic signed [3:0] accumulator;
    logic signed [3:0] accumulator_now;
    logic signed [3:0] level;
    logic test_bit;

    always_comb begin
        case (next_state)
            SETTLE_PLUS, COUNT_PLUS: level = LEVEL_PLUS;
            SETTLE_MINUS, COUNT_MINUS: level = LEVEL_MINUS;
            default: level = LEVEL_ZERO;
        endcase
        accumulator_now = entering_level ? 4'sd0 : accumulator;
        test_bit = accumulator_now >= 0;
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            accumulator <= '0;
            test <= 1'b0;
            tdata <= 1'b0;
        end else begin
            accumulator <= calibrating ? accumulator_now + level - (test_bit ? FEEDBACK : -FEEDBACK) : 4'sd0;
            test <= calibrating | (released & test_ext);
            tdata <= calibrating ? test_bit : released & tdata_ext;
        end

    // Ones counters of 15 bits, because y stuck at 1 gives 16384.
    logic [14:0] ones_zero;
    logic [14:0] ones_plus;
    logic [14:0] ones_minus;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            ones_zero <= '0;
            ones_plus <= '0;
            ones_minus <= '0;
        end else if (state == WAIT_READY || (state == DONE && next_state == SETTLE_ZERO)) begin
            ones_zero <= '0;
            ones_plus <= '0;
            ones_minus <= '0;
        end else if (y_sample) begin
            if (state == COUNT_ZERO) ones_zero <= ones_zero + 15'd1;
            if (state == COUNT_PLUS) ones_plus <= ones_plus + 15'd1;
            if (state == COUNT_MINUS) ones_minus <= ones_minus + 15'd1;
        end

    // words of this run
    logic signed [14:0] offset_count;
    logic signed [15:0] gain_count;
    logic gain_accepted;
    logic offset_accepted;
    logic run_accepted;

    always_comb begin
        offset_count = $signed(ones_zero - 15'(HALF_COUNT));
        gain_count = $signed({1'b0, ones_plus}) - $signed({1'b0, ones_minus});
        gain_accepted = gain_count >= 16'(GAIN_LOWEST) && gain_count <= 16'(GAIN_HIGHEST);
        offset_accepted = offset_count >= 15'(-OFFSET_LIMIT) && offset_count <= 15'(OFFSET_LIMIT);
        run_accepted = gain_accepted && offset_accepted;
    end

    // The divider starts on the first cycle of DIVIDE, because the edge that
    // leaves COUNT_MINUS still adds the window's last sample to ones_minus.
    logic [15:0] quotient;
    logic divider_start;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) divider_start <= 1'b0;
        else divider_start <= state == COUNT_MINUS && next_state == DIVIDE;

    kaoda_reciprocal reciprocal_divider (
        .clk,
        .reset_n,
        .start(divider_start),
        .divisor(gain_count[13:0]),
        .quotient,
        .done(divider_done)
    );

    // The words, the reciprocal and the flags load together, so a rerun never
    // pairs a new offset with an old gain. A rejected run loads the reset words,
    // because a dead loop's offset would cancel its own output to exactly 0.
    logic [15:0] reciprocal;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            offset_word <= '0;
            gain_word <= 16'(HALF_COUNT);
            reciprocal <= UNITY_RECIPROCAL;
            cal_error <= 1'b0;
            cal_done <= 1'b0;
        end else begin
            if (state == DIVIDE && next_state == DONE) begin
                if (run_accepted) begin
                    offset_word <= offset_count;
                    gain_word <= gain_count;
                    reciprocal <= quotient;
                end else begin
                    offset_word <= '0;
                    gain_word <= 16'(HALF_COUNT);
                    reciprocal <= UNITY_RECIPROCAL;
                end
                cal_error <= !run_accepted;
            end
            cal_done <= next_state == DONE;
        end

    // decimator
    logic signed [22:0] decimated;
    logic decimated_ready;

    kaoda_sinc3 decimator (
        .clk,
        .reset_n,
        .sample(y_sample),
        .value(decimated),
        .strobe(decimated_ready)
    );

    // flush after the release
    logic [8:0] flush_count;
    logic flushed;

    assign flushed = flush_count == 9'(FLUSH_CYCLES);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) flush_count <= '0;
        else if (!released) flush_count <= '0;
        else if (!flushed) flush_count <= flush_count + 9'd1;

    // correction
    logic signed [23:0] difference;
    logic signed [39:0] product;
    logic signed [25:0] scaled;
    logic signed [23:0] corrected;

    always_comb begin
        difference = 24'(decimated) - (24'(offset_word) <<< 8);
        product = difference * $signed({1'b0, reciprocal});
        scaled = 26'(product >>> 14);
        if (scaled > 26'sd8388607) corrected = 24'sd8388607;
        else if (scaled < -26'sd8388608) corrected = -24'sd8388608;
        else corrected = 24'(scaled);
    end

    // cal_error loads on the first edge of DONE, long before flushed, so
    // dout_valid always sees the current run's flag.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            dout <= '0;
            dout_valid <= 1'b0;
        end else begin
            if (decimated_ready) dout <= corrected;
            dout_valid <= decimated_ready && next_state == DONE && flushed && !cal_error;
        end

endmodule
