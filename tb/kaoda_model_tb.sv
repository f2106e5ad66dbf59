// Testbench that runs kaoda_model on a DC, sine or test-bitstream input and writes y

`timescale 1ns / 1fs

module kaoda_model_tb;
    import kaoda_model_pkg::*;

    localparam real PERIOD = 976.5625;
    localparam real RATE = 1.024e6;
    localparam real PI = 3.141592653589793;

    logic clock;
    real x;
    logic test;
    logic tdata;
    logic y;

    int cycles;
    int cycle;
    real dc = 0.0;
    real amplitude = 0.0;
    real frequency = 0.0;
    int step_start = 0;
    int step_stop = 0;
    real step_dc = 0.0;
    string pattern = "";
    int bits_file = 0;
    int trace_file = 0;

    kaoda_model model (.clock, .x, .test, .tdata, .y);

    initial begin
        clock = 1'b0;
        forever #(PERIOD / 2.0) clock = ~clock;
    end

    // a step of the DC input, such as an overload, from step_start up to step_stop
    function automatic real input_at(int n);
        real level = (n >= step_start && n < step_stop) ? step_dc : dc;
        return level + amplitude * $sin(2.0 * PI * frequency * n / RATE);
    endfunction

    function automatic logic tdata_at(int n);
        return pattern.len() > 0 && pattern[n % pattern.len()] == "1";
    endfunction

    function automatic real real_plusarg(string name, real fallback);
        string text;
        real value;
        if (!$value$plusargs({name, "=%s"}, text)) return fallback;
        if (!parse_real(text, value)) $fatal(1, "kaoda_model_tb: +%s=%s is not a number", name, text);
        return value;
    endfunction

    function automatic int open_output(string name);
        string path;
        int file;
        if (!$value$plusargs({name, "=%s"}, path)) return 0;
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "kaoda_model_tb: cannot write %s", path);
        return file;
    endfunction

    // run settings
    initial begin
        string text;
        real count;

        if (!$value$plusargs("cycles=%s", text) || !parse_real(text, count) || count < 1 || count != $floor(count)
                || count > 2.0 ** 30)
            $fatal(1, "kaoda_model_tb: +cycles=N must give a whole number of cycles");
        cycles = int'(count);
        dc = real_plusarg("dc", 0.0);
        amplitude = real_plusarg("amplitude", 0.0);
        frequency = real_plusarg("frequency", 0.0);
        step_dc = real_plusarg("step_dc", 0.0);
        count = real_plusarg("step_start", 0.0);
        step_start = int'(count);
        if (count < 0 || count != $floor(count) || count > 2.0 ** 30)
            $fatal(1, "kaoda_model_tb: +step_start=N must give a whole number of cycles");
        count = real_plusarg("step_stop", 0.0);
        step_stop = int'(count);
        if (count < 0 || count != $floor(count) || count > 2.0 ** 30)
            $fatal(1, "kaoda_model_tb: +step_stop=N must give a whole number of cycles");

        // A pattern of tdata selects the test mode, and the input is then unused.
        test = 1'b0;
        if ($value$plusargs("tdata=%s", pattern)) begin
            if (pattern.len() == 0) $fatal(1, "kaoda_model_tb: +tdata= is empty");
            for (int i = 0; i < pattern.len(); i++)
                if (pattern[i] != "0" && pattern[i] != "1")
                    $fatal(1, "kaoda_model_tb: +tdata=%s holds more than 0 and 1", pattern);
            test = 1'b1;
        end

        bits_file = open_output("bits");
        if (bits_file == 0) $fatal(1, "kaoda_model_tb: +bits=FILE is missing");
        trace_file = open_output("trace");

        cycle = 0;
        x = input_at(0);
        tdata = tdata_at(0);
    end

    // The model steps on this same edge with nonblocking updates, so here y,
    // int1 and int2 are still the values that the step of this cycle uses.
    always @(posedge clock) begin
        $fwrite(bits_file, "%0d", y);
        if (trace_file != 0)
            $fwrite(trace_file, "%.17g %.17g %.17g %0d %.17g %.17g\n", x, model.int1, model.int2, y,
                    model.int1_flicker_noise, model.int2_flicker_noise);

        if (cycle + 1 == cycles) begin
            $fwrite(bits_file, "\n");
            $fclose(bits_file);
            if (trace_file != 0) $fclose(trace_file);
            $finish;
        end
        cycle <= cycle + 1;
        x <= input_at(cycle + 1);
        tdata <= tdata_at(cycle + 1);
    end

endmodule
