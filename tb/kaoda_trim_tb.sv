// Trim of one modulator sample: kaoda_digital calibrates kaoda_model, then converts DC inputs

`timescale 1ns / 1fs

module kaoda_trim_tb;

    localparam real PERIOD = 976.5625;
    localparam real FULL_SCALE = 2097152.0;
    localparam int CALIBRATION_LIMIT = 60000;
    localparam int SETTLE_OUTPUTS = 8;
    localparam int AVERAGED_OUTPUTS = 128;
    localparam int RAW_CYCLES = 65536;
    localparam int LEVELS = 3;
    localparam real LEVEL [LEVELS] = '{0.0, 0.3, -0.3};

    logic clk = 1'b0;

    initial forever begin
        #(PERIOD / 2.0);
        clk = 1'b1;
        #(PERIOD / 2.0);
        clk = 1'b0;
    end

    logic rst_n = 1'b0;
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

    kaoda_model model (.clock(clk), .x, .test, .tdata, .y);

    kaoda_digital dut (.*);

    task automatic wait_outputs(int count);
        repeat (count) @(posedge clk iff dout_valid);
    endtask

    // mean of the corrected output over AVERAGED_OUTPUTS, in units of full scale
    task automatic average_output(output real mean);
        real sum;
        sum = 0.0;
        for (int n = 0; n < AVERAGED_OUTPUTS; n++) begin
            @(posedge clk iff dout_valid);
            #1 sum += real'(dout);
        end
        mean = sum / AVERAGED_OUTPUTS / FULL_SCALE;
    endtask

    int cycles = 0;
    int ones = 0;
    real mean;

    initial begin

        // reset, then ready
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        ready = 1'b1;

        while (!cal_done && cycles < CALIBRATION_LIMIT) begin
            @(negedge clk);
            cycles++;
        end
        if (!cal_done) begin
            $display("failed: no cal_done within %0d cycles of ready", CALIBRATION_LIMIT);
            $fatal(1);
        end
        $display("calibration_cycles = %0d", cycles);
        $display("cal_error = %0d", cal_error);
        $display("offset_word = %0d", offset_word);
        $display("gain_word = %0d", gain_word);

        // A rejected run gives no valid output, so stop here rather than wait
        // for one forever.
        if (cal_error) begin
            $display("failed: the calibration ended with cal_error");
            $fatal(1);
        end

        // corrected output at each level
        for (int level = 0; level < LEVELS; level++) begin
            @(negedge clk);
            x = LEVEL[level];
            wait_outputs(SETTLE_OUTPUTS);
            average_output(mean);
            $display("output_%0d = %.9f", level, mean);
        end

        // the bitstream's own mean at zero input, before any correction
        @(negedge clk);
        x = 0.0;
        wait_outputs(SETTLE_OUTPUTS);
        for (int n = 0; n < RAW_CYCLES; n++) begin
            @(negedge clk);
            ones += int'(y);
        end
        $display("raw_ones = %0d", ones);
        $display("raw_cycles = %0d", RAW_CYCLES);
        $finish;
    end

endmodule
