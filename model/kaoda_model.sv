// kaoda_model is a fully settled real-number model of the modulator, with noise.
// On each rising clock edge both integrators take one step of their difference
// equations in differential volts, and y takes the sign of int2's new output.
// The parameters are read once at time zero from the file named by
// +model_parameters=FILE, and without that file the model is ideal and silent.

`timescale 1ns / 1fs

module kaoda_model
    import kaoda_model_pkg::*;
(
    input  logic clock,
    input  real  x,
    input  logic test,
    input  logic tdata,
    output logic y
);

    localparam real RATE = 1.024e6;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real ZERO_CELSIUS = 273.15;
    localparam real PI = 3.141592653589793;

    // flicker sections, three a decade from 0.1 Hz to 464 kHz
    localparam int FLICKER_SECTIONS = 21;
    localparam int FLICKER_PER_DECADE = 3;
    localparam real FLICKER_LOWEST = 0.1;

    // points of each integrator's compression table, evenly over -clip to +clip
    localparam int LEVELS = 33;

    // noise sources, each with its own random stream
    localparam int INT1_CS = 0;
    localparam int INT1_CR = 1;
    localparam int INT1_SUM = 2;
    localparam int INT1_OTA = 3;
    localparam int INT2_CS = 4;
    localparam int INT2_CR = 5;
    localparam int INT2_SUM = 6;
    localparam int INT2_OTA = 7;
    localparam int REFERENCE = 8;
    localparam int INT1_FLICKER = 9;
    localparam int INT2_FLICKER = INT1_FLICKER + FLICKER_SECTIONS;
    localparam int SOURCES = INT2_FLICKER + FLICKER_SECTIONS;

    // parameters
    real reference;
    real reference_noise;
    real temperature;
    real ktc_noise;
    real seed;
    real comp_offset;
    real int1_leakage;
    real int1_input_gain;
    real int1_test_gain;
    real int1_dac_gain;
    real int1_offset;
    real int1_test_offset;
    real int1_clip;
    real int1_cs;
    real int1_cr;
    real int1_ota_noise;
    real int1_flicker;
    real int1_feedback_share;
    real int1_total_share;
    real int1_compression [LEVELS];
    bit int1_compressed;
    real int2_leakage;
    real int2_input_gain;
    real int2_dac_gain;
    real int2_offset;
    real int2_clip;
    real int2_cs;
    real int2_cr;
    real int2_ota_noise;
    real int2_flicker;
    real int2_feedback_share;
    real int2_total_share;
    real int2_compression [LEVELS];
    bit int2_compressed;

    // state
    real int1;
    real int2;
    real int1_flicker_noise;
    real int2_flicker_noise;
    real section [2][FLICKER_SECTIONS];

    // noise generators
    longint unsigned stream [SOURCES];
    real amplitude [SOURCES];
    real section_pole [FLICKER_SECTIONS];

    // Parameter settings
    //
    // Every name that the file may set is a key here, with its ideal value.
    real settings [string];

    function automatic string compression_name(string integrator, int k);
        return $sformatf("%s_compression_%0d", integrator, k);
    endfunction

    function automatic void set_defaults();
        settings["reference"] = 0.6;
        settings["reference_noise"] = 0.0;
        settings["temperature"] = 27.0;
        settings["ktc_noise"] = 0.0;
        settings["seed"] = 1.0;
        settings["comp_offset"] = 0.0;
        settings["int1_leakage"] = 0.0;
        settings["int1_input_gain"] = 0.25;
        settings["int1_test_gain"] = 0.25;
        settings["int1_dac_gain"] = 0.25;
        settings["int1_offset"] = 0.0;
        settings["int1_test_offset"] = 0.0;
        settings["int1_clip"] = 1.0e9;
        settings["int1_cs"] = 2.0e-12;
        settings["int1_cr"] = 2.0e-12;
        settings["int1_ota_noise"] = 0.0;
        settings["int1_flicker"] = 0.0;
        settings["int1_feedback_share"] = 1.0;
        settings["int1_total_share"] = 1.5;
        settings["int2_leakage"] = 0.0;
        settings["int2_input_gain"] = 0.5;
        settings["int2_dac_gain"] = 0.25;
        settings["int2_offset"] = 0.0;
        settings["int2_clip"] = 1.0e9;
        settings["int2_cs"] = 0.5e-12;
        settings["int2_cr"] = 0.25e-12;
        settings["int2_ota_noise"] = 0.0;
        settings["int2_flicker"] = 0.0;
        settings["int2_feedback_share"] = 1.0;
        settings["int2_total_share"] = 1.75;
        for (int k = 0; k < LEVELS; k++) begin
            settings[compression_name("int1", k)] = 0.0;
            settings[compression_name("int2", k)] = 0.0;
        end
    endfunction

    function automatic void read_file(string path);
        int file;
        int number = 0;
        string line;
        string words[$];
        bit seen [string];
        real value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "kaoda_model: cannot open the parameter file %s", path);
        while ($fgets(line, file) > 0) begin
            number++;
            split(line, words);
            if (words.size() == 0) continue;
            if (words.size() != 2 || !parse_real(words[1], value))
                $fatal(1, "kaoda_model: %s line %0d is not a name and a number: %s", path, number, line);
            if (!settings.exists(words[0]))
                $fatal(1, "kaoda_model: %s line %0d sets an unknown parameter %s", path, number, words[0]);
            if (seen.exists(words[0]))
                $fatal(1, "kaoda_model: %s line %0d sets %s a second time", path, number, words[0]);
            seen[words[0]] = 1;
            settings[words[0]] = value;
        end
        $fclose(file);
    endfunction

    function automatic void require(bit condition, string name, string rule);
        if (!condition) $fatal(1, "kaoda_model: %s = %g, but it must be %s", name, settings[name], rule);
    endfunction

    function automatic bit may_be_negative(string name);
        return name inside {"temperature", "comp_offset", "int1_offset", "int1_test_offset", "int2_offset"}
            || name.substr(4, 16) == "_compression_";
    endfunction

    // A compression table must keep the level plus its share of the excess
    // rising, or a step would have no single solution.
    function automatic void require_rising(string integrator);
        real spacing = 2.0 * settings[{integrator, "_clip"}] / (LEVELS - 1);
        real total = settings[{integrator, "_total_share"}];
        for (int k = 0; k + 1 < LEVELS; k++)
            if (spacing + total * (settings[compression_name(integrator, k + 1)]
                                   - settings[compression_name(integrator, k)]) <= 0.0)
                $fatal(1, "kaoda_model: %s's compression table falls between points %0d and %0d",
                       integrator, k, k + 1);
    endfunction

    function automatic void check_settings();
        foreach (settings[name])
            if (!may_be_negative(name)) require(settings[name] >= 0.0, name, "0 or more");
        foreach (settings[name])
            if (name inside {"reference", "int1_clip", "int2_clip", "int1_cs", "int1_cr", "int2_cs", "int2_cr"})
                require(settings[name] > 0.0, name, "above 0");
        require(settings["int1_leakage"] < 1.0, "int1_leakage", "under 1");
        require(settings["int2_leakage"] < 1.0, "int2_leakage", "under 1");
        require(settings["ktc_noise"] == 0.0 || settings["ktc_noise"] == 1.0, "ktc_noise", "0 or 1");
        require(settings["seed"] == $floor(settings["seed"]) && settings["seed"] < 2.0 ** 53,
                "seed", "a whole number under 2**53");
        require_rising("int1");
        require_rising("int2");
    endfunction

    function automatic void take_settings();
        reference = settings["reference"];
        reference_noise = settings["reference_noise"];
        temperature = settings["temperature"];
        ktc_noise = settings["ktc_noise"];
        seed = settings["seed"];
        comp_offset = settings["comp_offset"];
        int1_leakage = settings["int1_leakage"];
        int1_input_gain = settings["int1_input_gain"];
        int1_test_gain = settings["int1_test_gain"];
        int1_dac_gain = settings["int1_dac_gain"];
        int1_offset = settings["int1_offset"];
        int1_test_offset = settings["int1_test_offset"];
        int1_clip = settings["int1_clip"];
        int1_cs = settings["int1_cs"];
        int1_cr = settings["int1_cr"];
        int1_ota_noise = settings["int1_ota_noise"];
        int1_flicker = settings["int1_flicker"];
        int2_leakage = settings["int2_leakage"];
        int2_input_gain = settings["int2_input_gain"];
        int2_dac_gain = settings["int2_dac_gain"];
        int2_offset = settings["int2_offset"];
        int2_clip = settings["int2_clip"];
        int2_cs = settings["int2_cs"];
        int2_cr = settings["int2_cr"];
        int2_ota_noise = settings["int2_ota_noise"];
        int2_flicker = settings["int2_flicker"];
        int1_feedback_share = settings["int1_feedback_share"];
        int1_total_share = settings["int1_total_share"];
        int2_feedback_share = settings["int2_feedback_share"];
        int2_total_share = settings["int2_total_share"];
        int1_compressed = 0;
        int2_compressed = 0;
        for (int k = 0; k < LEVELS; k++) begin
            int1_compression[k] = settings[compression_name("int1", k)];
            int2_compression[k] = settings[compression_name("int2", k)];
            if (int1_compression[k] != 0.0) int1_compressed = 1;
            if (int2_compression[k] != 0.0) int2_compressed = 1;
        end
    endfunction

    // Random streams
    //
    // Each source runs its own splitmix64 stream from a start that mixes the
    // seed with the source's number, so a source's sequence does not change
    // when another source is switched on or off.
    function automatic longint unsigned mix(longint unsigned z);
        z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
        z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
        return z ^ (z >> 31);
    endfunction

    /* verilator lint_off UNUSEDSIGNAL */
    function automatic real uniform(int source);
        stream[source] += 64'h9e3779b97f4a7c15;
        return 2.0 * real'(mix(stream[source]) >> 11) / 2.0 ** 53 - 1.0;
    endfunction
    /* verilator lint_on UNUSEDSIGNAL */

    // a uniform sequence of power P, sqrt(3 P) R(n)
    function automatic real noise(int source);
        return amplitude[source] * uniform(source);
    endfunction

    function automatic real ktc_power(real capacitance);
        return ktc_noise * 2.0 * BOLTZMANN * (temperature + ZERO_CELSIUS) / capacitance;
    endfunction

    // Flicker noise
    //
    // Section k is a first-order low-pass with its corner at f_k and a DC gain
    // of 1, driven by white noise of density A_k = (2/pi) ln(10)/3 / f_k per
    // unit of the 1 Hz density. Spaced three a decade, their sum is 1/f within
    // 0.2 dB from 1 Hz to 4 kHz. Each section starts at a random value of its
    // own stationary spread, so a short record sees slow drift from the start.
    function automatic void start_flicker();
        real spacing = $ln(10.0) / FLICKER_PER_DECADE;
        real corner;
        real density;
        real drive;
        real spread;
        real densities [2];
        densities[0] = int1_flicker;
        densities[1] = int2_flicker;
        for (int k = 0; k < FLICKER_SECTIONS; k++) begin
            corner = FLICKER_LOWEST * 10.0 ** (real'(k) / FLICKER_PER_DECADE);
            section_pole[k] = $exp(-2.0 * PI * corner / RATE);
            density = 2.0 / PI * spacing / corner;
            drive = (1.0 - section_pole[k]) * $sqrt(3.0 * density * RATE / 2.0);
            spread = drive / $sqrt(1.0 - section_pole[k] ** 2);
            for (int ota = 0; ota < 2; ota++) begin
                amplitude[INT1_FLICKER + ota * FLICKER_SECTIONS + k] = $sqrt(densities[ota]) * drive;
                section[ota][k] = $sqrt(densities[ota]) * spread * uniform(INT1_FLICKER + ota * FLICKER_SECTIONS + k);
            end
        end
    endfunction

    function automatic real flicker(int ota);
        real sum = 0.0;
        for (int k = 0; k < FLICKER_SECTIONS; k++) begin
            section[ota][k] = section_pole[k] * section[ota][k] + noise(INT1_FLICKER + ota * FLICKER_SECTIONS + k);
            sum += section[ota][k];
        end
        return sum;
    endfunction

    function automatic real limit(real value, real clip);
        if (value > clip) return clip;
        if (value < -clip) return -clip;
        return value;
    endfunction

    // Compression
    //
    // The OTA's input error at output level v is v/A0 + h(v). The linear
    // coefficients hold the gain A0 at zero, and h(v), tabulated over +-clip
    // from a DC sweep, is the rest. The charge balance of one step is then
    //
    //     v' + total_share h(v') = linear(v) + feedback_share h(v)
    //
    // with feedback_share = Cf/D and total_share = (Cf + Cs + Cr)/D, so h
    // acts as a leakage that grows with the level. The left side is piecewise
    // linear and rising on the table, and v' is read off it. Beyond +-clip the
    // OTA has stopped and v' is clipped.
    function automatic real excess(real level, real points [LEVELS], real clip);
        real spacing = 2.0 * clip / (LEVELS - 1);
        real position;
        int k;
        if (level <= -clip) return points[0];
        if (level >= clip) return points[LEVELS - 1];
        position = (level + clip) / spacing;
        k = int'($floor(position));
        if (k > LEVELS - 2) k = LEVELS - 2;
        return points[k] + (position - k) * (points[k + 1] - points[k]);
    endfunction

    function automatic real settle(real target, real points [LEVELS], real clip, real total_share);
        real spacing = 2.0 * clip / (LEVELS - 1);
        real low;
        real high;
        if (target <= -clip + total_share * points[0]) return -clip;
        if (target >= clip + total_share * points[LEVELS - 1]) return clip;
        for (int k = 0; k + 1 < LEVELS; k++) begin
            low = (-clip + k * spacing) + total_share * points[k];
            high = (-clip + (k + 1) * spacing) + total_share * points[k + 1];
            if (target <= high) return (-clip + k * spacing) + (target - low) / (high - low) * spacing;
        end
        return clip;
    endfunction

    // parameters, noise amplitudes and the starting state
    initial begin
        string path;

        set_defaults();
        if ($value$plusargs("model_parameters=%s", path)) read_file(path);
        check_settings();
        take_settings();
        foreach (settings[name]) $display("kaoda_model: %s %.17g", name, settings[name]);

        for (int source = 0; source < SOURCES; source++)
            stream[source] = mix(longint'(seed) * SOURCES + longint'(source));
        amplitude[INT1_CS] = $sqrt(3.0 * ktc_power(int1_cs));
        amplitude[INT1_CR] = $sqrt(3.0 * ktc_power(int1_cr));
        amplitude[INT1_SUM] = $sqrt(3.0 * ktc_power(int1_cs + int1_cr));
        amplitude[INT1_OTA] = $sqrt(3.0 * int1_ota_noise);
        amplitude[INT2_CS] = $sqrt(3.0 * ktc_power(int2_cs));
        amplitude[INT2_CR] = $sqrt(3.0 * ktc_power(int2_cr));
        amplitude[INT2_SUM] = $sqrt(3.0 * ktc_power(int2_cs + int2_cr));
        amplitude[INT2_OTA] = $sqrt(3.0 * int2_ota_noise);
        amplitude[REFERENCE] = $sqrt(3.0 * reference_noise);
        start_flicker();
        int1_flicker_noise = flicker(0);
        int2_flicker_noise = flicker(1);

        int1 = 0.0;
        int2 = 0.0;
        y = int2 + comp_offset >= 0.0;
    end

    // One clock cycle
    //
    // Cs samples the input (in the test mode +reference or -reference by
    // tdata) and Cr the reference by y, each with its own kT/C noise. The
    // charge moves into Cf with the kT/C noise of Cs and Cr together and the
    // OTA's noise. int2 takes int1's output from before this step.
    always @(posedge clock) begin
        real feedback;
        real reference_now;
        real int1_gain;
        real int1_sample;
        real int1_next;
        real int2_next;

        reference_now = reference + noise(REFERENCE);
        feedback = y ? 1.0 : -1.0;

        // int1 input branch
        if (test) begin
            int1_gain = int1_test_gain;
            int1_sample = (tdata ? reference_now : -reference_now) + int1_test_offset;
        end else begin
            int1_gain = int1_input_gain;
            int1_sample = x + int1_offset;
        end

        // integrator steps
        int1_next = (1.0 - int1_leakage) * int1
                  + int1_gain * (int1_sample + noise(INT1_CS))
                  - int1_dac_gain * (feedback * reference_now + noise(INT1_CR))
                  + (int1_gain + int1_dac_gain) * (noise(INT1_SUM) + noise(INT1_OTA) + int1_flicker_noise);
        int2_next = (1.0 - int2_leakage) * int2
                  + int2_input_gain * (int1 + int2_offset + noise(INT2_CS))
                  - int2_dac_gain * (feedback * reference_now + noise(INT2_CR))
                  + (int2_input_gain + int2_dac_gain) * (noise(INT2_SUM) + noise(INT2_OTA) + int2_flicker_noise);
        if (int1_compressed)
            int1_next = settle(int1_next + int1_feedback_share * excess(int1, int1_compression, int1_clip),
                               int1_compression, int1_clip, int1_total_share);
        else
            int1_next = limit(int1_next, int1_clip);
        if (int2_compressed)
            int2_next = settle(int2_next + int2_feedback_share * excess(int2, int2_compression, int2_clip),
                               int2_compression, int2_clip, int2_total_share);
        else
            int2_next = limit(int2_next, int2_clip);

        // new state, flicker for the next cycle, and the comparator
        int1 <= int1_next;
        int2 <= int2_next;
        int1_flicker_noise <= flicker(0);
        int2_flicker_noise <= flicker(1);
        y <= int2_next + comp_offset >= 0.0;
    end

endmodule
