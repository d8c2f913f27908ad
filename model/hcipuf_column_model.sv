// PUF column real-number model

module hcipuf_column_model #(
    parameter int    N        = 16,
    parameter int    PRESCALE = 4,       // bench time acceleration is 2^(30 - PRESCALE)
    parameter real   CLOCK_NS = 10.0,
    parameter int    MAX_DEVICES = 512
) (
    input  logic         clk,
    input  logic         saen,
    input  logic         capture,
    input  logic         isolate,
    input  logic         stress,
    input  logic         rail_on,
    input  real          vdd,            // V, one of 1.6 1.8 1.95 or between
    input  real          temp,           // C, one of -20 25 85 or between
    output logic [N-1:0] out
);

    // Aging law
    // The stress age grows by one clock period times the time acceleration
    // times F(Vds)^(1/0.45) in every cycle that the selected side sees the
    // rail. Vds is the selected device's, read from the transistor stress
    // cycle at the fitted corner.
    localparam real STRESS_STEP_S   = CLOCK_NS * 1.0e-9 * (2.0 ** (30 - PRESCALE));
    localparam real DESIGN_SHIFT_MV = 150.0;
    localparam real DESIGN_AGE_S    = 125.0;
    localparam real AGING_EXPONENT  = 0.45;
    localparam real DESIGN_VDS_V    = 2.65;
    localparam real CUTOFF_VDS_V    = 1.0;
    localparam real TWO_PI          = 6.283185307179586;

    // Fitted parameters
    real         vdd_point [3];
    real         temp_point [3];
    real         systematic_mv [9];
    real         noise_sigma_mv;
    real         stress_vds_v;
    real         stress_f;
    int          captured_side;
    int          format_version;
    longint      noise_seed;
    int          device_count;
    string       device_type [MAX_DEVICES];
    real         device_w [MAX_DEVICES];
    real         device_l [MAX_DEVICES];
    real         device_mult [MAX_DEVICES];
    int          device_side [MAX_DEVICES];
    longint      device_seed [MAX_DEVICES];
    real         sensitivity [MAX_DEVICES][9];

    // Element state
    real         fresh_mv [N][9];
    real         side_sensitivity [2][9];
    real         age_s [N][2];
    real         stress_time_s [N];
    logic        polarity [N];
    longint unsigned noise_state [N];

    // Last decision of each element, without its noise draw
    real         decided_offset_mv [N];

    // Replayed threshold shifts, mV
    real         replay_shift_mv [N][MAX_DEVICES];

    // Draw from a seeded generator
    // splitmix64 keeps each stream independent of the simulator's own
    // random functions, so the draws repeat in any simulator. The draws are
    // pure functions of a state that the caller advances, because Verilator
    // 5.046 dropped the write-back of an inout argument on an array element.
    localparam longint unsigned GOLDEN = 64'h9E3779B97F4A7C15;

    function automatic longint unsigned mix(input longint unsigned value);
        longint unsigned z;
        z = value + GOLDEN;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        return z ^ (z >> 31);
    endfunction

    // Keep 53 bits and shift off zero, so that ln() stays finite
    function automatic real uniform_at(input longint unsigned state);
        return (real'(mix(state) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // Take one normal draw from the next two states
    function automatic real gaussian_at(input longint unsigned state);
        return $sqrt(-2.0 * $ln(uniform_at(state + GOLDEN))) * $cos(TWO_PI * uniform_at(state + 2 * GOLDEN));
    endfunction

    // Mismatch sigma of one device
    // Each kit device draws one threshold term from its Pelgrom coefficient
    // over sqrt(W L mult). nf does not enter it. The regular nfet_01v8 also
    // scales its term by the same size factor as its corner shift.
    function automatic real pelgrom_sigma_mv(input string kind, input real w, input real l,
                                             input real mult);
        real coefficient, factor;
        factor = 1.0;
        case (kind)
            "nfet_01v8": begin
                coefficient = 3.356;
                factor = (0.008 * 8.0 / l + 0.992) * (0.035 * 7.0 / w + 0.965) *
                         (0.001 * 56.0 / (w * l) + 0.999);
            end
            "nfet_01v8_lvt":  coefficient = 5.456;
            "pfet_01v8":      coefficient = 5.856;
            "pfet_01v8_lvt":  coefficient = 10.89;
            "pfet_01v8_hvt":  coefficient = 5.5;
            "nfet_g5v0d10v5": coefficient = 8.2;
            "pfet_g5v0d10v5": coefficient = 12.0;
            default: $fatal(1, "hcipuf_column_model: no mismatch coefficient for device type %s", kind);
        endcase
        return coefficient * factor / $sqrt(w * l * mult);
    endfunction

    // Interpolate a nine-point table at vdd and temp
    // Points are stored supply-major: (vdd 0, temp 0), (vdd 0, temp 1), ...
    function automatic real interpolate(input real values [9], input real at_vdd, input real at_temp);
        int  i, j;
        real u, t, low, high;
        i = (at_vdd > vdd_point[1]) ? 1 : 0;
        j = (at_temp > temp_point[1]) ? 1 : 0;
        u = (at_vdd - vdd_point[i]) / (vdd_point[i + 1] - vdd_point[i]);
        t = (at_temp - temp_point[j]) / (temp_point[j + 1] - temp_point[j]);
        low  = values[3 * i + j] * (1.0 - t) + values[3 * i + j + 1] * t;
        high = values[3 * (i + 1) + j] * (1.0 - t) + values[3 * (i + 1) + j + 1] * t;
        return low * (1.0 - u) + high * u;
    endfunction

    // Stress drive of a selected device
    // F(2.65 V) = 1, and F falls linearly to zero at 1 V.
    function automatic real stress_factor(input real vds);
        if (vds <= CUTOFF_VDS_V) return 0.0;
        return (vds - CUTOFF_VDS_V) / (DESIGN_VDS_V - CUTOFF_VDS_V);
    endfunction

    function automatic real aging_shift_mv(input real age);
        if (age <= 0.0) return 0.0;
        return DESIGN_SHIFT_MV * ((age / DESIGN_AGE_S) ** AGING_EXPONENT);
    endfunction

    // Split a line into words
    function automatic void split_words(input string line, output string words [$]);
        string word;
        words = {};
        word = "";
        for (int i = 0; i < line.len(); i++) begin
            byte character;
            character = line[i];
            if (character == " " || character == "\t" || character == "\n" || character == "\r") begin
                if (word.len() > 0) words.push_back(word);
                word = "";
            end else begin
                word = {word, string'(character)};
            end
        end
        if (word.len() > 0) words.push_back(word);
    endfunction

    // Convert one word strictly
    // $sscanf stops quietly at the first stray character, so every character
    // is checked before the conversion.
    function automatic bit is_number(input string word, input bit whole);
        bit digits;
        digits = 0;
        for (int i = 0; i < word.len(); i++) begin
            byte character;
            character = word[i];
            if (character >= "0" && character <= "9") digits = 1;
            else if ((character == "-" || character == "+") &&
                     (i == 0 || word[i - 1] == "e" || word[i - 1] == "E")) continue;
            else if (!whole && (character == "." || character == "e" || character == "E")) continue;
            else return 0;
        end
        return digits;
    endfunction

    function automatic real number(input string word, input string path, input int line_number);
        real value;
        if (!is_number(word, 0) || $sscanf(word, "%f", value) != 1)
            $fatal(1, "hcipuf_column_model: %s line %0d: %s is not a number", path, line_number, word);
        return value;
    endfunction

    function automatic longint whole_number(input string word, input string path, input int line_number);
        longint value;
        if (!is_number(word, 1) || $sscanf(word, "%d", value) != 1)
            $fatal(1, "hcipuf_column_model: %s line %0d: %s is not an integer", path, line_number, word);
        return value;
    endfunction

    function automatic void expect_words(input string words [$], input int count, input string path,
                                         input int line_number);
        if (words.size() != count)
            $fatal(1, "hcipuf_column_model: %s line %0d: %s takes %0d values, not %0d",
                   path, line_number, words[0], count - 1, words.size() - 1);
    endfunction

    // Read the parameter file
    // Every line is checked, so a missing, short or garbled file stops the
    // run instead of leaving a default in place.
    function automatic void read_parameters(input string path);
        int    handle, line_number, devices_read;
        string line, words [$];
        bit    have_version, have_vdd, have_temp, have_systematic, have_noise, have_side, have_seed, have_end;
        bit    have_vds;

        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "hcipuf_column_model: cannot open parameter file %s", path);
        line_number = 0;
        device_count = -1;
        devices_read = 0;
        {have_version, have_vdd, have_temp, have_systematic, have_noise, have_side, have_seed, have_end} = '0;
        have_vds = 0;

        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0) break;
            line_number++;
            split_words(line, words);
            if (words.size() == 0 || words[0].substr(0, 0) == "#") continue;
            if (have_end) $fatal(1, "hcipuf_column_model: %s line %0d: text after end", path, line_number);
            if (!have_version && words[0] != "hcipuf_column_model")
                $fatal(1, "hcipuf_column_model: %s does not begin with its version line", path);
            case (words[0])
                "hcipuf_column_model": begin
                    expect_words(words, 2, path, line_number);
                    if (have_version)
                        $fatal(1, "hcipuf_column_model: %s line %0d: a second version line", path, line_number);
                    format_version = int'(whole_number(words[1], path, line_number));
                    if (format_version != 1 && format_version != 2)
                        $fatal(1, "hcipuf_column_model: %s: not a version 1 or 2 parameter file", path);
                    have_version = 1;
                end
                "stress_vds_v": begin
                    expect_words(words, 2, path, line_number);
                    if (format_version < 2)
                        $fatal(1, "hcipuf_column_model: %s line %0d: stress_vds_v needs a version 2 file", path, line_number);
                    stress_vds_v = number(words[1], path, line_number);
                    if (stress_vds_v <= CUTOFF_VDS_V || stress_vds_v > 5.0)
                        $fatal(1, "hcipuf_column_model: %s line %0d: stress_vds_v must be above %.1f V and at most 5 V",
                               path, line_number, CUTOFF_VDS_V);
                    have_vds = 1;
                end
                "vdd_points": begin
                    expect_words(words, 4, path, line_number);
                    for (int i = 0; i < 3; i++) vdd_point[i] = number(words[i + 1], path, line_number);
                    if (!(vdd_point[0] < vdd_point[1] && vdd_point[1] < vdd_point[2]))
                        $fatal(1, "hcipuf_column_model: %s line %0d: vdd_points must rise", path, line_number);
                    have_vdd = 1;
                end
                "temp_points": begin
                    expect_words(words, 4, path, line_number);
                    for (int i = 0; i < 3; i++) temp_point[i] = number(words[i + 1], path, line_number);
                    if (!(temp_point[0] < temp_point[1] && temp_point[1] < temp_point[2]))
                        $fatal(1, "hcipuf_column_model: %s line %0d: temp_points must rise", path, line_number);
                    have_temp = 1;
                end
                "systematic_mv": begin
                    expect_words(words, 10, path, line_number);
                    for (int p = 0; p < 9; p++) systematic_mv[p] = number(words[p + 1], path, line_number);
                    have_systematic = 1;
                end
                "noise_sigma_mv": begin
                    expect_words(words, 2, path, line_number);
                    noise_sigma_mv = number(words[1], path, line_number);
                    if (noise_sigma_mv < 0.0)
                        $fatal(1, "hcipuf_column_model: %s line %0d: noise_sigma_mv is negative", path, line_number);
                    have_noise = 1;
                end
                "captured_side": begin
                    expect_words(words, 2, path, line_number);
                    captured_side = int'(whole_number(words[1], path, line_number));
                    if (captured_side != 1 && captured_side != 2)
                        $fatal(1, "hcipuf_column_model: %s line %0d: captured_side must be 1 or 2", path, line_number);
                    have_side = 1;
                end
                "noise_seed": begin
                    expect_words(words, 2, path, line_number);
                    noise_seed = whole_number(words[1], path, line_number);
                    have_seed = 1;
                end
                "devices": begin
                    expect_words(words, 2, path, line_number);
                    if (device_count >= 0)
                        $fatal(1, "hcipuf_column_model: %s line %0d: a second devices line", path, line_number);
                    device_count = int'(whole_number(words[1], path, line_number));
                    if (device_count < 2 || device_count > MAX_DEVICES)
                        $fatal(1, "hcipuf_column_model: %s line %0d: devices must be 2 to %0d", path, line_number, MAX_DEVICES);
                end
                "device": begin
                    expect_words(words, 17, path, line_number);
                    if (device_count < 0 || devices_read >= device_count)
                        $fatal(1, "hcipuf_column_model: %s line %0d: device line outside the declared count", path, line_number);
                    device_type[devices_read] = words[2];
                    device_w[devices_read]    = number(words[3], path, line_number);
                    device_l[devices_read]    = number(words[4], path, line_number);
                    device_mult[devices_read] = number(words[5], path, line_number);
                    if (device_w[devices_read] <= 0.0 || device_l[devices_read] <= 0.0 || device_mult[devices_read] <= 0.0)
                        $fatal(1, "hcipuf_column_model: %s line %0d: W, L and mult must be positive", path, line_number);
                    case (words[6])
                        "in1": device_side[devices_read] = 1;
                        "in2": device_side[devices_read] = 2;
                        "-":   device_side[devices_read] = 0;
                        default: $fatal(1, "hcipuf_column_model: %s line %0d: device side must be in1, in2 or -", path, line_number);
                    endcase
                    device_seed[devices_read] = whole_number(words[7], path, line_number);
                    for (int p = 0; p < 9; p++) sensitivity[devices_read][p] = number(words[p + 8], path, line_number);
                    void'(pelgrom_sigma_mv(device_type[devices_read], device_w[devices_read],
                                           device_l[devices_read], device_mult[devices_read]));
                    devices_read++;
                end
                "end": begin
                    expect_words(words, 1, path, line_number);
                    have_end = 1;
                end
                default:
                    $fatal(1, "hcipuf_column_model: %s line %0d: unknown entry %s", path, line_number, words[0]);
            endcase
        end
        $fclose(handle);

        // Refuse a short file
        if (!(have_vdd && have_temp && have_systematic && have_noise && have_side && have_seed))
            $fatal(1, "hcipuf_column_model: %s lacks one of vdd_points, temp_points, systematic_mv, noise_sigma_mv, captured_side, noise_seed",
                   path);
        if (device_count < 0 || devices_read != device_count)
            $fatal(1, "hcipuf_column_model: %s holds %0d device lines, not the declared %0d", path, devices_read, device_count);
        if (!have_end)
            $fatal(1, "hcipuf_column_model: %s is cut short before its end line", path);

        // Take the stress drive
        // A version 1 file predates the Vds entry and stands for the design
        // Vds, so F = 1. A version 2 file must give it.
        if (format_version == 1) begin
            stress_vds_v = DESIGN_VDS_V;
        end else if (!have_vds) begin
            $fatal(1, "hcipuf_column_model: %s lacks stress_vds_v", path);
        end
        stress_f = stress_factor(stress_vds_v);
    endfunction

    // Read explicit threshold shifts in place of the draws
    // The file holds N times the device count values in mV, one element a
    // line, so that transistor mismatch instances can be replayed.
    function automatic void read_thresholds(input string path);
        int    handle, line_number;
        string line, words [$];
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "hcipuf_column_model: cannot open threshold file %s", path);
        line_number = 0;
        for (int e = 0; e < N; e++) begin
            line = "";
            if ($fgets(line, handle) == 0)
                $fatal(1, "hcipuf_column_model: %s ends before element %0d", path, e);
            line_number++;
            split_words(line, words);
            if (words.size() != device_count)
                $fatal(1, "hcipuf_column_model: %s line %0d holds %0d values, not %0d", path, line_number,
                       words.size(), device_count);
            for (int k = 0; k < device_count; k++)
                replay_shift_mv[e][k] = number(words[k], path, line_number);
        end
        while ($fgets(line, handle) != 0) begin
            line_number++;
            split_words(line, words);
            if (words.size() > 0) $fatal(1, "hcipuf_column_model: %s holds more than %0d elements", path, N);
        end
        $fclose(handle);
    endfunction

    // Build every element's fresh offset at the nine points
    initial begin : setup
        string  parameter_path, threshold_path;
        bit     replay;
        int     sides [2];
        longint seed_base;

        if (!$value$plusargs("model_params=%s", parameter_path))
            $fatal(1, "hcipuf_column_model: no parameter file given (+model_params=FILE)");
        read_parameters(parameter_path);
        replay = $value$plusargs("model_thresholds=%s", threshold_path);
        if (replay) read_thresholds(threshold_path);

        // Offset every seed for another chip
        // Chip 0 (no seed base) keeps the file's own seeds.
        if (!$value$plusargs("seed_base=%d", seed_base)) seed_base = 0;
        if (seed_base < 0) $fatal(1, "hcipuf_column_model: seed_base must not be negative");

        // Sum the sensitivities of each input side
        sides = '{0, 0};
        for (int p = 0; p < 9; p++) begin
            side_sensitivity[0][p] = 0.0;
            side_sensitivity[1][p] = 0.0;
        end
        for (int k = 0; k < device_count; k++) begin
            if (device_side[k] == 0) continue;
            sides[device_side[k] - 1]++;
            for (int p = 0; p < 9; p++)
                side_sensitivity[device_side[k] - 1][p] += sensitivity[k][p];
        end
        if (sides[0] == 0 || sides[1] == 0)
            $fatal(1, "hcipuf_column_model: %s names no input device on in1 or on in2", parameter_path);

        // Draw each device's threshold and sum its offset
        for (int e = 0; e < N; e++) begin
            for (int p = 0; p < 9; p++) fresh_mv[e][p] = systematic_mv[p];
            for (int k = 0; k < device_count; k++) begin
                real dvth;
                if (replay) begin
                    dvth = replay_shift_mv[e][k];
                end else begin
                    dvth = pelgrom_sigma_mv(device_type[k], device_w[k], device_l[k], device_mult[k]) *
                           gaussian_at(mix(mix(64'(device_seed[k] + seed_base)) ^ 64'(e)));
                end
                for (int p = 0; p < 9; p++) fresh_mv[e][p] += sensitivity[k][p] * dvth;
            end
            noise_state[e] = mix(mix(64'(noise_seed + seed_base)) ^ 64'(e));
            age_s[e][0] = 0.0;
            age_s[e][1] = 0.0;
            stress_time_s[e] = 0.0;
            polarity[e] = 1'b0;
            decided_offset_mv[e] = 0.0;
        end
        out = '0;
    end

    // Decide at the rising saen, reset while it is low
    always @(saen) begin
        if (saen) begin
            if (vdd < vdd_point[0] || vdd > vdd_point[2] || temp < temp_point[0] || temp > temp_point[2])
                $fatal(1, "hcipuf_column_model: decision at %.3f V and %.1f C, outside the fitted points", vdd, temp);
            for (int e = 0; e < N; e++) begin
                real offset;
                offset = interpolate(fresh_mv[e], vdd, temp) +
                         interpolate(side_sensitivity[0], vdd, temp) * aging_shift_mv(age_s[e][0]) +
                         interpolate(side_sensitivity[1], vdd, temp) * aging_shift_mv(age_s[e][1]);
                decided_offset_mv[e] = offset;
                out[e] = (offset + noise_sigma_mv * gaussian_at(noise_state[e]) > 0.0);
                noise_state[e] = noise_state[e] + 2 * GOLDEN;
            end
        end else begin
            out = '0;
        end
    end

    // Copy the outputs into the polarity latch while capture is high
    always_latch begin
        if (capture) begin
            for (int e = 0; e < N; e++) polarity[e] = out[e];
        end
    end

    // Age the captured side's input device
    // A latch holding 1 selects the side named by captured_side, and a latch
    // holding 0 the other one.
    always @(posedge clk) begin
        if (isolate && stress && rail_on) begin
            for (int e = 0; e < N; e++) begin
                int side;
                side = polarity[e] ? captured_side - 1 : 2 - captured_side;
                age_s[e][side] <= age_s[e][side] + STRESS_STEP_S * (stress_f ** (1.0 / AGING_EXPONENT));
                stress_time_s[e] <= stress_time_s[e] + STRESS_STEP_S;
            end
        end
    end

endmodule
