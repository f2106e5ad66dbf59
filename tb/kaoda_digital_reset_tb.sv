// Reset test of kaoda_digital for Icarus, which keeps unknown values

`timescale 1ns / 1ps

module kaoda_digital_reset_tb;

    localparam real PERIOD = 976.5625;
    localparam int RUN_CYCLES = 3 * (64 + 16384);

    logic clk = 1'b0;
    bit clock_on = 1'b0;
    int cycle = 0;

    initial forever begin
        #(PERIOD / 2.0);
        if (clock_on) begin
            cycle = cycle + 1;
            clk = 1'b1;
        end
        #(PERIOD / 2.0);
        clk = 1'b0;
    end

    logic rst_n;
    logic ready = 1'b0;
    logic cal_start = 1'b0;
    logic test_ext = 1'b0;
    logic tdata_ext = 1'b0;
    logic y = 1'b0;
    logic test;
    logic tdata;
    logic signed [14:0] offset_word;
    logic signed [15:0] gain_word;
    logic cal_done;
    logic cal_error;
    logic signed [23:0] dout;
    logic dout_valid;

    kaoda_digital dut (.*);

    // Checks
    //
    // unknown_outputs counts the output bits seen unknown, summed over every
    // check after rst_n was first asserted.
    int unknown_outputs = 0;
    int failures = 0;
    int checks = 0;
    bit checking = 1'b0;

    function automatic int unknown_bits();
        logic [72:0] outputs;
        int count = 0;
        outputs = {test, tdata, offset_word, gain_word, cal_done, cal_error, dout, dout_valid};
        if (!$isunknown(outputs)) return 0;
        for (int i = 0; i < $bits(outputs); i++)
            if ($isunknown(outputs[i])) count++;
        return count;
    endfunction

    function automatic void check_known(string moment);
        int count = unknown_bits();
        checks++;
        if (count > 0) begin
            if (unknown_outputs < 10)
                $display("FAIL %s, cycle %0d: %0d unknown output bits (test %b tdata %b offset %b gain %b",
                         moment, cycle, count, test, tdata, offset_word, gain_word,
                         " done %b error %b dout %b valid %b)", cal_done, cal_error, dout, dout_valid);
            unknown_outputs += count;
        end
    endfunction

    function automatic void fail(string message);
        failures++;
        $display("FAIL cycle %0d: %s", cycle, message);
    endfunction

    function automatic void check_reset_values(string moment);
        if (test !== 1'b0 || tdata !== 1'b0 || offset_word !== 15'sd0 || gain_word !== 16'sd8192 || cal_done !== 1'b0
                || cal_error !== 1'b0 || dout !== 24'sd0 || dout_valid !== 1'b0)
            fail({moment, ": the outputs are not at their reset values"});
    endfunction

    int valid_outputs = 0;

    always @(negedge clk)
        if (checking) begin
            check_known("running");
            if (dout_valid === 1'b1) valid_outputs++;
        end

    // A first-order loop stands in for the modulator. It follows tdata in the
    // test mode and converts a quarter of full scale otherwise. OFFSET adds a
    // quarter of full scale in the test mode too, 2048 counts against the
    // window of 1024.
    typedef enum logic [1:0] {LOOP, OFFSET, STUCK_LOW, STUCK_HIGH} source_t;
    source_t source = LOOP;
    int loop_sum = 0;

    always @(posedge clk) begin
        int level;
        level = test ? (tdata ? 4 : -4) + int'(source == OFFSET) : 1;
        case (source)
            STUCK_LOW: y <= 1'b0;
            STUCK_HIGH: y <= 1'b1;
            default: begin
                y <= loop_sum + level >= 0;
                loop_sum <= loop_sum + level - (loop_sum + level >= 0 ? 4 : -4);
            end
        endcase
    end

    task automatic next_cycle(int count);
        repeat (count) @(posedge clk);
        @(negedge clk);
    endtask

    task automatic run(source_t from, bit expect_error, string name);
        int start;
        int outputs_before;
        source = from;
        next_cycle(1);
        cal_start = 1'b1;
        next_cycle(2);
        cal_start = 1'b0;
        start = cycle;
        while (test !== 1'b1 && cycle < start + 10) next_cycle(1);
        if (test !== 1'b1) fail({name, ": cal_start did not start a run"});
        while (cal_done !== 1'b1 && cycle < start + RUN_CYCLES + 100) next_cycle(1);
        if (!cal_done) fail({name, ": no cal_done"});
        else if (cal_error !== expect_error) fail($sformatf("%s: cal_error %b", name, cal_error));
        if (expect_error && (offset_word !== 15'sd0 || gain_word !== 16'sd8192))
            fail($sformatf("%s: words %0d and %0d, not the reset words", name, offset_word, gain_word));
        outputs_before = valid_outputs;
        next_cycle(700);
        if (expect_error && valid_outputs != outputs_before)
            fail($sformatf("%s: %0d valid outputs after cal_error", name, valid_outputs - outputs_before));
        if (!expect_error && valid_outputs < outputs_before + 2) fail({name, ": fewer than two valid outputs"});
    endtask

    initial begin
        int outputs_at_reset;
        int reset_release;

        // rst_n unknown from time 0, as at power-up, and asserted with the
        // clock stopped
        #1 rst_n = 1'b0;
        #1;
        check_known("rst_n asserted, clock stopped");
        check_reset_values("rst_n asserted");
        #(100 * PERIOD);
        check_known("rst_n asserted, clock stopped for 100 periods");

        // release, then the first run once ready is up
        clock_on = 1'b1;
        checking = 1'b1;
        next_cycle(3);
        rst_n = 1'b1;
        next_cycle(100);
        ready = 1'b1;
        while (!cal_done && cycle < 100 + 258 + RUN_CYCLES + 100) next_cycle(1);
        if (!cal_done || cal_error !== 1'b0) fail("the first run did not end without cal_error");
        next_cycle(700);

        // y stuck at 0 and at 1, an offset beyond the window, then a good run
        // again and a failed one that only the reset below clears
        run(STUCK_LOW, 1'b1, "y stuck at 0");
        run(STUCK_HIGH, 1'b1, "y stuck at 1");
        run(OFFSET, 1'b1, "the offset of 2048 counts");
        run(LOOP, 1'b0, "the loop");
        run(STUCK_LOW, 1'b1, "y stuck at 0 again");

        // reset asserted between edges with the clock stopped
        source = LOOP;
        outputs_at_reset = valid_outputs;
        clock_on = 1'b0;
        checking = 1'b0;
        #(PERIOD / 4.0) rst_n = 1'b0;
        #1;
        check_known("rst_n asserted again, clock stopped");
        check_reset_values("rst_n asserted again");
        #(10 * PERIOD);
        check_known("rst_n held, clock stopped");
        clock_on = 1'b1;
        checking = 1'b1;
        next_cycle(5);
        rst_n = 1'b1;
        reset_release = cycle;
        next_cycle(2000);
        if (cal_error !== 1'b0 || valid_outputs != outputs_at_reset)
            fail("cal_error or a valid output before the run after reset");

        // ready stayed high, so the logic calibrates again on its own
        while (cal_done !== 1'b1 && cycle < reset_release + 258 + RUN_CYCLES + 100) next_cycle(1);
        if (cal_done !== 1'b1 || cal_error !== 1'b0) fail("the run after reset did not end without cal_error");
        next_cycle(700);
        if (valid_outputs < outputs_at_reset + 2) fail("fewer than two valid outputs after the run after reset");

        $display("checks = %0d", checks);
        $display("valid_outputs = %0d", valid_outputs);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
