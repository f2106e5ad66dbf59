// Self-checking bench of kaoda_digital with kaoda_model in the loop

`timescale 1ns / 1fs

module kaoda_digital_tb;

    localparam real PERIOD = 976.5625;
    localparam int LEVEL_CYCLES = 64 + 16384;
    localparam int RUN_CYCLES = 3 * LEVEL_CYCLES;
    localparam int READY_TO_TEST = 258;
    localparam int SYNC_CYCLES = 3;
    localparam int DIVIDE_CYCLES = 18;
    localparam int WORD_TOLERANCE = 3;
    localparam int OFFSET_LIMIT = 1024;
    localparam int PHASES = 128;
    localparam longint FULL_SCALE = 64'sd2097152;
    localparam longint HIGHEST_OUT = 64'sd8388607;
    localparam longint LOWEST_OUT = -64'sd8388608;

    // An output seen at cycle c filters y as driven on the edges c - 387 to
    // c - 6, through y_sample and the three integrators.
    localparam int NEWEST_SAMPLE = 6;
    localparam int OLDEST_SAMPLE = NEWEST_SAMPLE + 381;

    // Error allowed on each output of a DC input, in LSB of the 24-bit dout
    // (about 0.05% of full scale). The words' own error is left out because the
    // expected value is worked out from the words that the logic holds.
    localparam real OUTPUT_TOLERANCE = 1000.0;

    // clock, counted on every rising edge
    logic clk = 1'b0;
    int cycle = 0;

    initial forever begin
        #(PERIOD / 2.0);
        cycle = cycle + 1;
        clk = 1'b1;
        #(PERIOD / 2.0);
        clk = 1'b0;
    end

    // logic and model
    logic rst_n = 1'b1;
    logic ready = 1'b0;
    logic cal_start = 1'b0;
    logic test_ext = 1'b0;
    logic tdata_ext = 1'b0;
    logic y;
    logic test;
    logic tdata;
    logic signed [14:0] offset_word;
    logic signed [15:0] gain_word;
    logic cal_done;
    logic cal_error;
    logic signed [23:0] dout;
    logic dout_valid;

    real x = 0.0;
    logic model_y;
    logic model_tdata;
    logic reversed = 1'b0;

    assign model_tdata = tdata ^ reversed;

    kaoda_model model (.clock(clk), .x, .test, .tdata(model_tdata), .y(model_y));

    kaoda_digital dut (.*);

    // source of y
    typedef enum logic [1:0] {FROM_MODEL, FROM_SCRIPT, STUCK_LOW, STUCK_HIGH} source_t;
    source_t source = FROM_MODEL;
    logic script_y;

    always_comb
        case (source)
            FROM_MODEL: y = model_y;
            FROM_SCRIPT: y = script_y;
            STUCK_LOW: y = 1'b0;
            default: y = 1'b1;
        endcase

    // Scripted y
    //
    // A first-order accumulator on density/16384 gives exactly density ones in
    // any 16384 consecutive cycles, whatever its phase, so a count window reads
    // the density itself. In runs mode y alternates between runs of ones and
    // zeros, and the starts and levels of the last two runs are kept.
    int density;
    int density_sum;
    bit runs_mode;
    int run_ones;
    int run_zeros;
    int run_left;
    logic run_high;
    int run_start [2];
    logic run_level [2];
    int run_length [2];

    initial begin
        script_y = 1'b0;
        density = 8192;
        density_sum = 0;
        runs_mode = 1'b0;
        run_ones = 512;
        run_zeros = 513;
        run_left = 0;
        run_high = 1'b0;
        run_length = '{0, 0};
    end

    always @(posedge clk) begin
        if (runs_mode) begin
            if (run_left == 0) begin
                run_high <= !run_high;
                run_left <= (!run_high ? run_ones : run_zeros) - 1;
                script_y <= !run_high;
                run_start[1] <= run_start[0];
                run_level[1] <= run_level[0];
                run_length[1] <= run_length[0];
                run_start[0] <= cycle;
                run_level[0] <= !run_high;
                run_length[0] <= !run_high ? run_ones : run_zeros;
            end else begin
                run_left <= run_left - 1;
            end
        end else if (density_sum + density >= 16384) begin
            script_y <= 1'b1;
            density_sum <= density_sum + density - 16384;
        end else begin
            script_y <= 1'b0;
            density_sum <= density_sum + density;
        end
    end

    // Failures
    int failures = 0;
    int printed = 0;

    function automatic void fail(string message);
        failures++;
        if (printed < 40) $display("FAIL cycle %0d: %s", cycle, message);
        else if (printed == 40) $display("FAIL: further failures are counted and not printed");
        printed++;
    endfunction

    // Injected values
    //
    // Each entry sets the model's test-mode offset and gain, the gap of normal
    // mode from them, an OTA gain (0 leaves the integrators ideal) and the DC
    // input that is converted after the run. The gain is a factor on Cs1/Cf1.
    typedef struct {
        real offset;
        real gain;
        real normal_offset;
        real normal_gain;
        real ota_gain_db;
        real dc;
    } injection_t;

    injection_t injections [12] = '{
        '{0.0, 1.0, 0.0, 0.0, 0.0, 0.15},
        '{2.0e-3, 1.01, 0.0, 0.0, 0.0, -0.15},
        '{-2.0e-3, 0.99, 0.0, 0.0, 0.0, 0.3},
        '{5.0e-3, 1.003, 0.0, 0.0, 0.0, -0.3},
        '{-5.0e-3, 0.997, 0.0, 0.0, 0.0, 0.0},
        '{10.0e-3, 1.05, 0.0, 0.0, 0.0, 0.45},
        '{-10.0e-3, 0.95, 0.0, 0.0, 0.0, -0.45},
        '{0.5e-3, 0.6, 0.0, 0.0, 0.0, 0.2},
        '{-0.5e-3, 1.4, 0.0, 0.0, 0.0, -0.2},
        '{1.0e-3, 1.0, 0.1e-3, 3.0e-4, 0.0, 0.5},
        '{3.0e-3, 1.0, 0.0, 0.0, 55.0, 0.25},
        '{-3.0e-3, 1.02, -0.1e-3, -3.0e-4, 55.0, -0.4}
    };

    // Offsets at the window of 1024 counts (75 mV at a gain of 1), which only
    // the window cases use: 90 mV is rejected either way and 70 mV is taken.
    injection_t window_injections [3] = '{
        '{90.0e-3, 1.0, 0.0, 0.0, 0.0, 0.1},
        '{-90.0e-3, 1.0, 0.0, 0.0, 0.0, -0.1},
        '{70.0e-3, 1.0, 0.0, 0.0, 0.0, -0.2}
    };

    // Leakage and coefficients of an integrator with an OTA of finite gain,
    // the charge balance that kaoda.model.finite_gain uses.
    task automatic finite_gain(input real gain_db, input real cs, input real cr, input real cf,
                               output real leakage, output real input_gain, output real dac_gain);
        real gain;
        real divisor;
        if (gain_db == 0.0) begin
            leakage = 0.0;
            input_gain = cs / cf;
            dac_gain = cr / cf;
        end else begin
            gain = 10.0 ** (gain_db / 20.0);
            divisor = cf + (cf + cr + cs) / gain;
            leakage = 1.0 - (cf + cf / gain) / divisor;
            input_gain = cs / divisor;
            dac_gain = cr / divisor;
        end
    endtask

    int injected = 0;

    task automatic inject(int entry);
        injected = entry;
        apply(injections[entry]);
    endtask

    task automatic inject_window(int entry);
        injected = $size(injections) + entry;
        apply(window_injections[entry]);
    endtask

    task automatic apply(injection_t e);
        real leakage;
        real input_gain;
        real dac_gain;
        finite_gain(e.ota_gain_db, 2.0e-12, 2.0e-12, 8.0e-12, leakage, input_gain, dac_gain);
        model.int1_leakage = leakage;
        model.int1_dac_gain = dac_gain;
        model.int1_test_gain = input_gain * e.gain;
        model.int1_input_gain = input_gain * e.gain * (1.0 + e.normal_gain);
        model.int1_test_offset = e.offset;
        model.int1_offset = e.offset + e.normal_offset;
        finite_gain(e.ota_gain_db, 0.5e-12, 0.25e-12, 1.0e-12, leakage, input_gain, dac_gain);
        model.int2_leakage = leakage;
        model.int2_input_gain = input_gain;
        model.int2_dac_gain = dac_gain;
        x = e.dc;
    endtask

    // The loop's DC gain from an input coefficient. int1's leakage is balanced
    // by int2's input, which adds int1_leakage * int2_dac_gain / int2_input_gain
    // to the DAC's coefficient.
    function automatic real loop_gain(real input_gain);
        return input_gain / (model.int1_dac_gain + model.int1_leakage * model.int2_dac_gain / model.int2_input_gain);
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Expected words
    typedef enum logic {WORDS_MODEL, WORDS_EXACT} words_t;
    words_t expect_words = WORDS_MODEL;
    int target_zero;
    int target_plus;
    int target_minus;
    real word_error = 0.0;
    int model_runs = 0;
    int exact_runs = 0;
    int rejected_runs = 0;

    function automatic bit gain_accepted(longint gain);
        return gain >= 4096 && gain <= 16383;
    endfunction

    function automatic bit accepted(real offset, real gain);
        return offset >= -OFFSET_LIMIT && offset <= OFFSET_LIMIT && gain >= 4096.0 && gain <= 16383.0;
    endfunction

    function automatic longint reciprocal_of(longint gain);
        return gain_accepted(gain) ? (64'sd134217728 / gain) : 64'sd16384;
    endfunction

    // A rejected run must hold the reset words and raise cal_error. What it
    // measured stays inside the logic, so the bench reads offset_count and
    // gain_count there to see that the counters and the reason are right.
    function automatic void check_held(bit expect_accepted, string name);
        if (expect_accepted) begin
            if (offset_word != dut.offset_count || gain_word != dut.gain_count)
                fail($sformatf("%s: words %0d and %0d held for a run that measured %0d and %0d", name, offset_word,
                               gain_word, dut.offset_count, dut.gain_count));
        end else begin
            if (offset_word != 15'sd0 || gain_word != 16'sd8192)
                fail($sformatf("%s: words %0d and %0d held for a rejected run, not the reset words", name,
                               offset_word, gain_word));
            rejected_runs++;
        end
        if (cal_error != !expect_accepted)
            fail($sformatf("%s: cal_error %0d for a run that measured %0d and %0d", name, cal_error,
                           dut.offset_count, dut.gain_count));
    endfunction

    function automatic void check_words();
        real expected_offset;
        real expected_gain;
        real error;
        longint offset;
        longint gain;
        case (expect_words)
            WORDS_MODEL: begin
                expected_gain = 8192.0 * loop_gain(model.int1_test_gain);
                expected_offset = expected_gain * model.int1_test_offset / model.reference;
                if (reversed) expected_gain = -expected_gain;
                error = magnitude(real'(dut.offset_count) - expected_offset);
                if (magnitude(real'(dut.gain_count) - expected_gain) > error)
                    error = magnitude(real'(dut.gain_count) - expected_gain);
                if (error > word_error) word_error = error;
                if (error > WORD_TOLERANCE)
                    fail($sformatf("entry %0d: counts %0d and %0d against %.2f and %.2f", injected,
                                   dut.offset_count, dut.gain_count, expected_offset, expected_gain));
                check_held(accepted(expected_offset, expected_gain), $sformatf("entry %0d", injected));
                model_runs++;
            end
            default: begin
                offset = longint'(target_zero) - 8192;
                gain = longint'(target_plus) - longint'(target_minus);
                if (longint'(dut.offset_count) != offset || longint'(dut.gain_count) != gain)
                    fail($sformatf("counts %0d and %0d against %0d and %0d", dut.offset_count, dut.gain_count,
                                   offset, gain));
                check_held(accepted(real'(offset), real'(gain)), $sformatf("targets %0d and %0d", offset, gain));
                exact_runs++;
            end
        endcase
    endfunction

    // Expected outputs
    //
    // The bench corrects a decimator value itself from the words (the targets in
    // an exact run), with the reciprocal floor(2**27/gain_word) or unity.
    typedef enum logic [1:0] {OUTPUT_NONE, OUTPUT_MODEL, OUTPUT_RUNS} outputs_t;
    outputs_t expect_output = OUTPUT_NONE;
    real output_error = 0.0;
    real first_output_error = 0.0;
    int outputs_checked = 0;
    int exact_outputs = 0;

    function automatic longint correct(longint decimated, longint offset, longint gain);
        longint scaled;
        scaled = ((decimated - 256 * offset) * reciprocal_of(gain)) >>> 14;
        if (scaled > HIGHEST_OUT) return HIGHEST_OUT;
        if (scaled < LOWEST_OUT) return LOWEST_OUT;
        return scaled;
    endfunction

    function automatic longint correct_held(longint decimated);
        if (expect_words == WORDS_EXACT)
            return correct(decimated, longint'(target_zero) - 8192, longint'(target_plus) - longint'(target_minus));
        return correct(decimated, longint'(offset_word), longint'(gain_word));
    endfunction

    function automatic int run_holding(int oldest, int newest);
        for (int i = 0; i < 2; i++)
            if (run_length[i] > 0 && oldest >= run_start[i] && newest < run_start[i] + run_length[i]) return i;
        return -1;
    endfunction

    function automatic void check_output(bit first);
        real expected;
        real error;
        longint value = longint'(dout);
        longint low;
        longint high;
        int run;
        outputs_checked++;
        case (expect_output)
            OUTPUT_MODEL: begin
                expected = FULL_SCALE * loop_gain(model.int1_input_gain) * (x + model.int1_offset) / model.reference;
                expected = (expected - 256.0 * offset_word)
                           * real'(reciprocal_of(longint'(gain_word))) / 16384.0;
                if (expected > HIGHEST_OUT) expected = HIGHEST_OUT;
                if (expected < LOWEST_OUT) expected = LOWEST_OUT;
                error = magnitude(real'(value) - expected);
                if (error > output_error) output_error = error;
                if (first && error > first_output_error) first_output_error = error;
                if (error > OUTPUT_TOLERANCE)
                    fail($sformatf("entry %0d, %s output %0d against %.1f", injected, first ? "first" : "later",
                                   value, expected));
            end
            OUTPUT_RUNS: begin
                low = correct_held(-FULL_SCALE);
                high = correct_held(FULL_SCALE);
                if (low > high) begin
                    high = low;
                    low = correct_held(FULL_SCALE);
                end
                run = run_holding(cycle - OLDEST_SAMPLE, cycle - NEWEST_SAMPLE);
                if (run >= 0) begin
                    exact_outputs++;
                    if (value != correct_held(run_level[run] ? FULL_SCALE : -FULL_SCALE))
                        fail($sformatf("output %0d inside a run of %0d from cycle %0d against %0d", value,
                                       run_level[run], run_start[run],
                                       correct_held(run_level[run] ? FULL_SCALE : -FULL_SCALE)));
                end else if (value < low || value > high) begin
                    fail($sformatf("output %0d outside %0d to %0d", value, low, high));
                end
            end
            default: ;
        endcase
    endfunction

    // Monitor
    //
    // Outputs are read on the falling edge, so cycle is the edge that set them.
    bit pass_through;
    logic last_test;
    logic last_done;
    logic signed [14:0] last_offset;
    logic signed [15:0] last_gain;
    logic last_error;
    int test_rises;
    int test_rise;
    int test_fall;
    int done_fall;
    int release_cycle;
    int done_rises;
    int done_cycle;
    int valid_outputs;
    int last_valid;
    bit waiting_first;
    int first_valid_shortest;
    int first_valid_longest;
    bit phase_seen [PHASES];
    bit record_phases;

    initial begin
        pass_through = 1'b0;
        last_test = 1'b0;
        last_done = 1'b0;
        last_offset = '0;
        last_gain = 16'sd8192;
        last_error = 1'b0;
        test_rises = 0;
        test_rise = 0;
        test_fall = 0;
        done_fall = 0;
        release_cycle = 0;
        done_rises = 0;
        done_cycle = 0;
        valid_outputs = 0;
        last_valid = 0;
        waiting_first = 1'b0;
        first_valid_shortest = 1 << 30;
        first_valid_longest = 0;
        record_phases = 1'b0;
        forever begin
            @(negedge clk);
            if (test && !last_test) begin
                test_rises++;
                test_rise = cycle;
                waiting_first = 1'b0;
                if (cal_done && !pass_through) fail("cal_done still high as test rises");
            end
            if (!test && last_test) test_fall = cycle;
            if (!cal_done && last_done) done_fall = cycle;
            if (!test && last_test && !pass_through) begin
                release_cycle = cycle;
                waiting_first = 1'b1;
                if (record_phases) phase_seen[cycle % PHASES] = 1'b1;
            end
            if (cal_done && !last_done) begin
                done_rises++;
                done_cycle = cycle;
                check_words();
            end
            if ((offset_word != last_offset || gain_word != last_gain || cal_error != last_error)
                    && !(cal_done && !last_done))
                fail("the words or cal_error changed outside the load at the end of a run");
            if (test && cal_done && !pass_through) fail("cal_done high while test is high");
            if (dout_valid && !cal_done) fail("dout_valid high without cal_done");
            if (dout_valid && cal_error) fail($sformatf("dout_valid high after a rejected run, dout %0d", dout));
            if (dout_valid) begin
                if (waiting_first) begin
                    if (cycle < release_cycle + OLDEST_SAMPLE + 1)
                        fail($sformatf("first valid output %0d cycles after the release", cycle - release_cycle));
                    if (cycle - release_cycle < first_valid_shortest) first_valid_shortest = cycle - release_cycle;
                    if (cycle - release_cycle > first_valid_longest) first_valid_longest = cycle - release_cycle;
                end else if (cycle - last_valid != PHASES) begin
                    fail($sformatf("valid outputs %0d cycles apart", cycle - last_valid));
                end
                check_output(waiting_first);
                waiting_first = 1'b0;
                last_valid = cycle;
                valid_outputs++;
            end
            last_test = test;
            last_done = cal_done;
            last_offset = offset_word;
            last_gain = gain_word;
            last_error = cal_error;
        end
    end

    // Stimulus helpers
    //
    // Inputs change on the falling edge after the rising edge that a step
    // names, so the logic first sees them on the next rising edge.
    task automatic to_edge(int at_cycle);
        if (cycle >= at_cycle) fail($sformatf("edge %0d is already past", at_cycle));
        while (cycle < at_cycle) @(posedge clk);
        @(negedge clk);
    endtask

    task automatic next_cycle(int count);
        to_edge(cycle + count);
    endtask

    task automatic pulse_start(int width);
        next_cycle(1);
        cal_start = 1'b1;
        next_cycle(width);
        cal_start = 1'b0;
    endtask

    task automatic wait_done(int limit);
        int start = cycle;
        int rises = done_rises;
        while (done_rises == rises) begin
            @(negedge clk);
            if (cycle - start > limit) begin
                fail($sformatf("no cal_done within %0d cycles", limit));
                return;
            end
        end
    endtask

    task automatic wait_outputs(int count);
        int start = valid_outputs;
        int limit = cycle + 520 + count * PHASES;
        while (valid_outputs < start + count) begin
            @(negedge clk);
            if (cycle > limit) begin
                fail($sformatf("fewer than %0d valid outputs", count));
                return;
            end
        end
    endtask

    // after a rejected run, as long as three outputs would take
    task automatic expect_no_output();
        int start = valid_outputs;
        next_cycle(520 + 3 * PHASES);
        if (valid_outputs != start) fail($sformatf("%0d valid outputs after a rejected run", valid_outputs - start));
    endtask

    task automatic expect_test_rise(int at_cycle, int rises_before);
        to_edge(at_cycle + 2);
        if (test_rises != rises_before + 1 || test_rise != at_cycle)
            fail($sformatf("test rose %0d times, last at %0d, against once at %0d", test_rises - rises_before,
                           test_rise, at_cycle));
    endtask

    // One whole run from a cal_start pulse while converting, checked for its
    // timing: test rises after the synchronizer, the release comes exactly
    // RUN_CYCLES later and the words load DIVIDE_CYCLES after that.
    task automatic rerun();
        int start;
        int rises = test_rises;
        pulse_start(2);
        start = cycle - 2;
        expect_test_rise(start + SYNC_CYCLES, rises);
        wait_done(RUN_CYCLES + 100);
        if (release_cycle != test_rise + RUN_CYCLES) fail($sformatf("run of %0d cycles", release_cycle - test_rise));
        if (done_cycle != release_cycle + DIVIDE_CYCLES)
            fail($sformatf("words loaded %0d cycles after the release", done_cycle - release_cycle));
    endtask

    // Ready
    //
    // While ready is low the modulator is taken as dead, with y at 0. After
    // ready returns, test must rise READY_TO_TEST cycles later and not before.
    int ready_return;
    int rises_at_return;

    task automatic drop_ready(int at_cycle, int low_cycles);
        int dropped;
        int dones = done_rises;
        logic was_testing;
        logic was_done;
        to_edge(at_cycle);
        ready = 1'b0;
        source = STUCK_LOW;
        dropped = cycle;
        was_testing = test;
        was_done = cal_done;
        to_edge(dropped + SYNC_CYCLES + 1);
        if (test || cal_done) fail("test or cal_done still high after ready fell");
        if (was_testing && test_fall != dropped + SYNC_CYCLES)
            fail($sformatf("test fell %0d cycles after ready", test_fall - dropped));
        if (was_done && done_fall != dropped + SYNC_CYCLES)
            fail($sformatf("cal_done fell %0d cycles after ready", done_fall - dropped));
        to_edge(dropped + low_cycles);
        if (done_rises != dones) fail("cal_done rose while ready was low");
        ready = 1'b1;
        source = FROM_MODEL;
        ready_return = cycle;
        rises_at_return = test_rises;
    endtask

    task automatic expect_restart();
        expect_test_rise(ready_return + READY_TO_TEST, rises_at_return);
    endtask

    // DC conversion after a run, against the model
    task automatic convert(int count);
        expect_output = OUTPUT_MODEL;
        wait_outputs(count);
        expect_output = OUTPUT_NONE;
    endtask

    // A scripted run, whose words are exactly the given counts of ones
    task automatic scripted_run(int zero, int plus, int minus, int pairs, int zeros);
        bit will_accept = accepted(real'(zero - 8192), real'(plus - minus));
        target_zero = zero;
        target_plus = plus;
        target_minus = minus;
        expect_output = OUTPUT_NONE;
        expect_words = WORDS_EXACT;
        runs_mode = 1'b0;
        density = zero;
        source = FROM_SCRIPT;
        rerun_scripted(will_accept);
        run_ones = 512;
        run_zeros = zeros;
        run_left = 0;
        run_length[0] = 0;
        run_length[1] = 0;
        runs_mode = 1'b1;
        expect_output = will_accept ? OUTPUT_RUNS : OUTPUT_NONE;
        next_cycle(pairs * (512 + zeros));
    endtask

    task automatic rerun_scripted(bit will_accept);
        int rises = test_rises;
        int start;
        pulse_start(2);
        start = cycle - 2;
        expect_test_rise(start + SYNC_CYCLES, rises);
        to_edge(test_rise + LEVEL_CYCLES + 32);
        density = target_plus;
        to_edge(test_rise + 2 * LEVEL_CYCLES + 32);
        density = target_minus;
        wait_done(RUN_CYCLES + 100);
        if (will_accept) wait_outputs(1);
        else expect_no_output();
    endtask

    // Reciprocal divider on its own, over every accepted gain word
    logic divider_start = 1'b0;
    logic [13:0] divisor = '0;
    logic [15:0] quotient;
    logic divider_done;
    int divider_failures = 0;
    bit divider_checked = 1'b0;

    kaoda_reciprocal divider (
        .clk,
        .reset_n(rst_n),
        .start(divider_start),
        .divisor,
        .quotient,
        .done(divider_done)
    );

    initial begin
        @(posedge rst_n);
        for (int gain = 4096; gain <= 16383; gain++) begin
            @(negedge clk);
            divisor = 14'(gain);
            divider_start = 1'b1;
            @(negedge clk);
            divider_start = 1'b0;
            while (!divider_done) @(negedge clk);
            if (longint'(quotient) != 64'sd134217728 / longint'(gain)) begin
                divider_failures++;
                fail($sformatf("reciprocal of %0d is %0d", gain, quotient));
            end
        end
        divider_checked = 1'b1;
    end

    // Sequence
    initial begin
        int rises;
        int dones;
        int target;
        int phases;

        // reset before the first edge, released after four cycles
        #1 rst_n = 1'b0;
        inject(0);
        next_cycle(4);
        rst_n = 1'b1;

        // late ready, then a glitch of ready
        to_edge(20000);
        if (test_rises != 0 || cal_done || valid_outputs != 0) fail("the logic started before ready");
        ready = 1'b1;
        to_edge(20010);
        ready = 1'b0;
        to_edge(24010);
        ready = 1'b1;
        expect_test_rise(24010 + READY_TO_TEST, 0);
        wait_done(RUN_CYCLES + 100);
        convert(3);

        // ready falling while converting, in the wait for ready, in each count
        // window and in the divide
        inject(1);
        dones = done_rises;
        drop_ready(cycle + 10, 1000);
        drop_ready(cycle + 100, 1000);
        expect_restart();
        drop_ready(test_rise + 64 + 5000, 1000);
        expect_restart();
        drop_ready(test_rise + LEVEL_CYCLES + 64 + 5000, 1000);
        expect_restart();
        drop_ready(test_rise + 2 * LEVEL_CYCLES + 64 + 5000, 1000);
        expect_restart();
        drop_ready(test_rise + RUN_CYCLES + 2, 1000);
        expect_restart();
        if (done_rises != dones) fail("cal_done rose in a run that ready broke off");
        wait_done(RUN_CYCLES + 100);
        convert(3);

        // cal_start in every window of a run is ignored
        inject(2);
        rises = test_rises;
        pulse_start(2);
        expect_test_rise(cycle - 2 + SYNC_CYCLES, rises);
        target = test_rise;
        to_edge(target + 10);
        pulse_start(2);
        to_edge(target + 64 + 100);
        pulse_start(2);
        to_edge(target + LEVEL_CYCLES + 3000);
        pulse_start(2);
        to_edge(target + 2 * LEVEL_CYCLES + 8000);
        pulse_start(2);
        to_edge(target + RUN_CYCLES + 3);
        pulse_start(2);
        wait_done(RUN_CYCLES + 100);
        if (test_rises != rises + 1 || release_cycle != target + RUN_CYCLES)
            fail("a cal_start pulse during a run changed it");
        convert(3);

        // cal_start held high restarts once
        inject(3);
        rises = test_rises;
        next_cycle(1);
        cal_start = 1'b1;
        expect_test_rise(cycle + SYNC_CYCLES, rises);
        wait_done(RUN_CYCLES + 100);
        convert(3);
        next_cycle(60000);
        cal_start = 1'b0;
        if (test_rises != rises + 1) fail($sformatf("cal_start held high started %0d runs", test_rises - rises));

        // a pulse between two edges is not seen
        rises = test_rises;
        @(posedge clk);
        #(PERIOD / 4.0) cal_start = 1'b1;
        #(PERIOD / 4.0) cal_start = 1'b0;
        next_cycle(1000);
        if (test_rises != rises) fail("a pulse between two edges started a run");

        // scripted words: unity, the ends of the accepted gain range, both
        // ends of the offset, a reversed sign and the edges of the offset
        // window, the last one held into the stuck cases
        scripted_run(8192, 12288, 4096, PHASES, 513);
        scripted_run(8292, 10240, 6144, 8, 529);
        scripted_run(8115, 10240, 6145, 8, 529);
        scripted_run(8192, 16383, 0, 8, 529);
        scripted_run(8192, 16384, 0, 8, 529);
        scripted_run(8192, 12288, 4097, 8, 529);
        scripted_run(8192, 12288, 4095, 8, 529);
        scripted_run(0, 10240, 6144, 8, 529);
        scripted_run(16384, 10240, 6144, 8, 529);
        scripted_run(8192, 4096, 12288, 8, 529);
        scripted_run(9216, 10240, 6144, 8, 529);
        scripted_run(9217, 12288, 4096, 8, 529);
        scripted_run(7167, 12288, 4096, 8, 529);
        scripted_run(7168, 10240, 6144, 8, 529);
        expect_output = OUTPUT_NONE;

        // y stuck at 0 and at 1
        expect_words = WORDS_EXACT;
        target_zero = 0;
        target_plus = 0;
        target_minus = 0;
        source = STUCK_LOW;
        rerun();
        expect_no_output();
        if (!cal_error) fail("no cal_error with y stuck at 0");
        target_zero = 16384;
        target_plus = 16384;
        target_minus = 16384;
        source = STUCK_HIGH;
        rerun();
        expect_no_output();
        if (!cal_error) fail("no cal_error with y stuck at 1");

        // reversed tdata at the model
        inject(4);
        expect_words = WORDS_MODEL;
        source = FROM_MODEL;
        reversed = 1'b1;
        rerun();
        expect_no_output();
        if (!cal_error) fail("no cal_error with a reversed tdata");
        reversed = 1'b0;

        // offsets beyond the window and just inside it
        inject_window(0);
        rerun();
        expect_no_output();
        if (!cal_error) fail("no cal_error with a 90 mV offset");
        inject_window(1);
        rerun();
        expect_no_output();
        if (!cal_error) fail("no cal_error with a -90 mV offset");
        inject_window(2);
        rerun();
        convert(3);
        if (cal_error) fail("cal_error with a 70 mV offset");

        // test_ext and tdata_ext pass through after calibration
        inject(0);
        rerun();
        convert(1);
        pass_through = 1'b1;
        for (int i = 0; i < 64; i++) begin
            next_cycle(1);
            if (i > 0 && (test !== ((i - 1) % 16 < 8) || tdata !== ((i - 1) % 3 == 0)))
                fail("test_ext or tdata_ext not passed through");
            test_ext = (i % 16) < 8;
            tdata_ext = (i % 3) == 0;
        end
        next_cycle(1);
        test_ext = 1'b0;
        tdata_ext = 1'b0;
        next_cycle(2);
        pass_through = 1'b0;
        next_cycle(520);
        convert(2);

        // the release through every decimation phase, each run started while
        // converting and checked on its first three outputs
        record_phases = 1'b1;
        for (int i = 0; i < PHASES; i++) begin
            if (i > 0) next_cycle(i);
            rises = test_rises;
            pulse_start(2);
            expect_test_rise(cycle - 2 + SYNC_CYCLES, rises);
            inject(i % $size(injections));
            wait_done(RUN_CYCLES + 100);
            convert(3);
        end
        phases = 0;
        foreach (phase_seen[i]) phases += int'(phase_seen[i]);
        if (phases != PHASES) fail($sformatf("the release met %0d of %0d decimation phases", phases, PHASES));

        while (!divider_checked) @(negedge clk);

        $display("runs = %0d", done_rises);
        $display("model_runs = %0d", model_runs);
        $display("exact_runs = %0d", exact_runs);
        $display("rejected_runs = %0d", rejected_runs);
        $display("release_phases = %0d", phases);
        $display("outputs_checked = %0d", outputs_checked);
        $display("exact_outputs = %0d", exact_outputs);
        $display("output_error_lsb = %.1f", output_error);
        $display("first_output_error_lsb = %.1f", first_output_error);
        $display("first_valid_shortest_cycles = %0d", first_valid_shortest);
        $display("first_valid_longest_cycles = %0d", first_valid_longest);
        $display("divider_failures = %0d", divider_failures);
        $display("cycles = %0d", cycle);
        $display("word_error_counts = %.2f", word_error);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
