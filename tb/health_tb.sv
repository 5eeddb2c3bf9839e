// Health test testbench
`timescale 1ns / 1ps

module health_tb;

    localparam real Period = 500.0;
    localparam int RepeatCutoff = 41;
    localparam int WindowSize = 1024;
    localparam int ProportionCutoff = 796;
    localparam int AlarmHold = 16;
    localparam int LagCount = 16;
    localparam int LagCutoff = 788;
    localparam int MinimumModelBits = 20000;
    localparam int MaxBits = 65536;
    localparam int ShownMismatches = 5;

    logic clk = 1'b0;
    logic pd_n = 1'b0;
    logic let_go = 1'b0;
    logic raw = 1'b0;
    logic ref_alarm = 1'b0;
    logic valid;
    logic health_fail;

    health dut (
        .clk(clk),
        .pd_n(pd_n),
        .let_go(let_go),
        .raw(raw),
        .ref_alarm(ref_alarm),
        .valid(valid),
        .health_fail(health_fail)
    );

    always #(Period / 2) clk = ~clk;

    // Stop a hung run
    initial begin
        #(400000 * Period);
        $fatal(1, "health_tb: time-out");
    end

    // Bench state
    string phase = "power-up";
    int failures = 0;
    int phase_mismatches = 0;
    bit model_bits [0:MaxBits-1];
    int model_length = 0;
    bit stream [0:MaxBits-1];
    bit alarm_stream [0:MaxBits-1];
    int first_valid_sample = 0;

    // Reference state, reset with the pins
    int settle = 0;
    int samples = 0;
    bit expect_valid = 1'b0;
    bit expect_fail = 1'b0;
    bit run_value;
    int run_length;
    bit window_reference;
    int window_matches;
    bit [1:0] alarm_delay;
    int alarm_length;
    bit lag_history [1:LagCount];
    int lag_matches [1:LagCount];

    // Outputs seen since the last reset, in samples registered
    bit valid_seen = 1'b0;
    int valid_sample = 0;
    bit fail_seen = 1'b0;
    int fail_sample = 0;

    task automatic reference_reset();
        settle = 0;
        samples = 0;
        expect_valid = 1'b0;
        expect_fail = 1'b0;
        alarm_delay = 2'b00;
        alarm_length = 0;
        valid_seen = 1'b0;
        valid_sample = 0;
        fail_seen = 1'b0;
        fail_sample = 0;
    endtask

    // Apply one sample to both tests as the standard words them, and the REF alarm after its
    // two synchroniser flops
    task automatic reference_sample(input bit value, input bit alarm);
        if (samples == 0 || value != run_value) begin
            run_value = value;
            run_length = 1;
        end else begin
            run_length = run_length + 1;
        end
        if (run_length >= RepeatCutoff)
            expect_fail = 1'b1;

        if (samples % WindowSize == 0) begin
            window_reference = value;
            window_matches = 1;
        end else if (value == window_reference) begin
            window_matches = window_matches + 1;
        end
        if (window_matches >= ProportionCutoff)
            expect_fail = 1'b1;

        alarm_length = alarm_delay[1] ? alarm_length + 1 : 0;
        alarm_delay = {alarm_delay[0], alarm};
        if (alarm_length >= AlarmHold)
            expect_fail = 1'b1;

        // Lag test: from the window's sample LagCount on, matches with each of the last LagCount
        for (int lag = 1; lag <= LagCount; lag++) begin
            if (samples % WindowSize == 0)
                lag_matches[lag] = 0;
            else if (samples % WindowSize >= LagCount && value == lag_history[lag])
                lag_matches[lag] = lag_matches[lag] + 1;
            if (lag_matches[lag] >= LagCutoff)
                expect_fail = 1'b1;
        end
        for (int lag = LagCount; lag > 1; lag--)
            lag_history[lag] = lag_history[lag - 1];
        lag_history[1] = value;

        samples = samples + 1;
        expect_valid = !expect_fail && samples >= WindowSize;
    endtask

    // Count one falling edge: two to leave reset, then a sample each
    always @(negedge clk) begin
        if (!(pd_n && let_go))
            reference_reset();
        else if (settle < 2)
            settle = settle + 1;
        else
            reference_sample(raw, ref_alarm);
    end

    always @(negedge pd_n or negedge let_go)
        reference_reset();

    task automatic fail_check(input string what);
        failures = failures + 1;
        $display("FAIL %s: %s", phase, what);
    endtask

    task automatic expect_true(input bit condition, input string what);
        if (!condition)
            fail_check(what);
    endtask

    // HEALTH_FAIL must rise on exactly the sample that reaches a cutoff
    task automatic expect_fail_at(input int sample, input string cause);
        if (!fail_seen)
            fail_check($sformatf("HEALTH_FAIL never rose, expected after sample %0d (%s)", sample, cause));
        else if (fail_sample != sample)
            fail_check($sformatf("HEALTH_FAIL rose after sample %0d, expected after sample %0d (%s)",
                                 fail_sample, sample, cause));
    endtask

    task automatic compare(input string moment);
        if (valid !== expect_valid || health_fail !== expect_fail) begin
            failures = failures + 1;
            phase_mismatches = phase_mismatches + 1;
            if (phase_mismatches <= ShownMismatches)
                $display("FAIL %s: %s after sample %0d: valid %b health_fail %b, reference %b %b",
                         phase, moment, samples, valid, health_fail, expect_valid, expect_fail);
        end
        if (valid === 1'b1 && !valid_seen) begin
            valid_seen = 1'b1;
            valid_sample = samples;
        end
        if (health_fail === 1'b1 && !fail_seen) begin
            fail_seen = 1'b1;
            fail_sample = samples;
        end
    endtask

    // Compare every sample, half way to the rising edge
    always @(negedge clk) begin
        #(Period / 4);
        compare("clock");
    end

    // Outputs must clear as soon as either pin falls
    always @(negedge pd_n or negedge let_go) begin
        #1;
        compare("pin low");
    end

    task automatic begin_phase(input string name);
        if (phase_mismatches > ShownMismatches)
            $display("FAIL %s: %0d comparisons differ from the reference in all", phase, phase_mismatches);
        phase = name;
        phase_mismatches = 0;
        $display("phase: %s", name);
    endtask

    // Drive RAW and the REF alarm after a rising edge, for the next falling edge
    task automatic drive(input bit value, input bit alarm);
        @(posedge clk);
        #(Period / 8);
        raw = value;
        ref_alarm = alarm;
    endtask

    task automatic play(input int first, input int count);
        for (int index = first; index < first + count; index++)
            drive(stream[index], alarm_stream[index]);
    endtask

    // Release both pins, then wait out the synchroniser so that the next drive is sample 0
    task automatic release_pins();
        @(posedge clk);
        #(Period / 8);
        pd_n = 1'b1;
        let_go = 1'b1;
        repeat (2) @(negedge clk);
    endtask

    // Power down for three clocks and start over
    task automatic restart(input string name);
        @(posedge clk);
        #(Period / 8);
        pd_n = 1'b0;
        let_go = 1'b0;
        begin_phase(name);
        for (int index = 0; index < MaxBits; index++)
            alarm_stream[index] = 1'b0;
        #1;
        expect_true(valid === 1'b0 && health_fail === 1'b0, "outputs did not clear at once in power-down");
        repeat (3) @(posedge clk);
        release_pins();
    endtask

    // Pull one pin low for three clocks in the middle of a stream
    task automatic pulse(input bit power_down);
        @(posedge clk);
        #(Period / 8);
        if (power_down)
            pd_n = 1'b0;
        else
            let_go = 1'b0;
        #1;
        expect_true(valid === 1'b0 && health_fail === 1'b0,
                    power_down ? "outputs did not clear at once with pd_n low"
                               : "outputs did not clear at once with let_go low");
        repeat (3) @(posedge clk);
        release_pins();
    endtask

    // Stream builders
    task automatic fill_constant(input int first, input int count, input bit value);
        for (int index = 0; index < count; index++)
            stream[first + index] = value;
    endtask

    task automatic copy_model(input int first, input int count, input int from);
        for (int index = 0; index < count; index++)
            stream[first + index] = model_bits[from + index];
    endtask

    // Run of exactly LENGTH bits, with the opposite value on both sides
    task automatic put_run(input int first, input int length, input bit value);
        stream[first - 1] = !value;
        fill_constant(first, length, value);
        stream[first + length] = !value;
    endtask

    // Window whose first sample is VALUE and which holds exactly MATCHING samples equal to it,
    // the others at places drawn from the fixed-seed generator. Evenly spread, they would repeat
    // at some lag and fail the lag test; drawn, no run comes near the repetition cutoff.
    task automatic put_window(input int first, input int matching, input bit value);
        int others;
        int place;
        others = WindowSize - matching;
        fill_constant(first, WindowSize, value);
        while (others > 0) begin
            place = 1 + random_below(WindowSize - 1);
            if (stream[first + place] == value) begin
                stream[first + place] = !value;
                others = others - 1;
            end
        end
    endtask

    // Window at FIRST whose samples from LagCount on equal the sample LAG before at exactly
    // MATCHING places drawn from the generator, the first LagCount samples drawn as well
    task automatic put_lag_window(input int first, input int lag, input int matching);
        bit flip [0:WindowSize-1];
        int others;
        int place;
        others = WindowSize - LagCount - matching;
        for (int index = 0; index < WindowSize; index++)
            flip[index] = 1'b0;
        while (others > 0) begin
            place = LagCount + random_below(WindowSize - LagCount);
            if (!flip[place]) begin
                flip[place] = 1'b1;
                others = others - 1;
            end
        end
        for (int index = 0; index < WindowSize; index++)
            stream[first + index] = index < LagCount ? biased_bit(50) : stream[first + index - lag] ^ flip[index];
    endtask

    // Window at FIRST that repeats with PERIOD samples, its first period drawn
    task automatic put_period_window(input int first, input int period);
        for (int index = 0; index < WindowSize; index++)
            stream[first + index] = index < period ? biased_bit(50) : stream[first + index - period];
    endtask

    // Longest run of the window at FIRST
    function automatic int window_longest_run(input int first);
        int longest;
        int length;
        longest = 1;
        length = 1;
        for (int index = 1; index < WindowSize; index++) begin
            length = stream[first + index] == stream[first + index - 1] ? length + 1 : 1;
            if (length > longest)
                longest = length;
        end
        return longest;
    endfunction

    // Samples registered when the first lag of the window at FIRST reaches the lag cutoff, or -1
    function automatic int window_lag_sample(input int first);
        int earliest;
        int sample;
        earliest = -1;
        for (int lag = 1; lag <= LagCount; lag++) begin
            sample = lag_sample(first, lag, LagCutoff);
            if (sample >= 0 && (earliest < 0 || sample < earliest))
                earliest = sample;
        end
        return earliest;
    endfunction

    // The window at FIRST must reach neither the repetition nor the proportion cutoff
    function automatic bit window_passes_both(input int first);
        return window_longest_run(first) < RepeatCutoff && match_sample(first, ProportionCutoff) < 0;
    endfunction

    // Samples registered when the window at FIRST reaches COUNT matches at LAG
    function automatic int lag_sample(input int first, input int lag, input int count);
        int matching;
        matching = 0;
        for (int index = LagCount; index < WindowSize; index++) begin
            matching = matching + (stream[first + index] == stream[first + index - lag]);
            if (matching == count)
                return first + index + 1;
        end
        return -1;
    endfunction

    // Samples registered when a window reaches COUNT matches of its first
    function automatic int match_sample(input int first, input int count);
        int matching;
        matching = 0;
        for (int index = 0; index < WindowSize; index++) begin
            if (stream[first + index] == stream[first])
                matching = matching + 1;
            if (matching == count)
                return first + index + 1;
        end
        return -1;
    endfunction

    // Fixed-seed generator for the biased stream (xorshift32)
    bit [31:0] random_state = 32'h2545_f491;

    function automatic bit biased_bit(input int percent_ones);
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return (random_state % 100) < percent_ones;
    endfunction

    function automatic int random_below(input int limit);
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state % limit;
    endfunction

    task automatic load_model();
        string path;
        int file;
        int character;
        if (!$value$plusargs("bits=%s", path))
            $fatal(1, "health_tb: give the model bits as +bits=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "health_tb: cannot open %s", path);
        character = $fgetc(file);
        while (character != -1) begin
            if (character == "0" || character == "1") begin
                if (model_length == MaxBits)
                    $fatal(1, "health_tb: %s holds more than %0d bits", path, MaxBits);
                model_bits[model_length] = (character == "1");
                model_length = model_length + 1;
            end else if (character != "\n" && character != "\r") begin
                $fatal(1, "health_tb: %s holds a character other than 0 and 1", path);
            end
            character = $fgetc(file);
        end
        $fclose(file);
        $display("read %0d model bits from %s", model_length, path);
    endtask

    // Run of LENGTH at sample FIRST, in the start-up window or after VALID
    task automatic run_case(input int length, input int first, input string name);
        restart(name);
        copy_model(0, 6144, 0);
        put_run(first, length, 1'b1);
        play(0, 6144);
        expect_outcome(length >= RepeatCutoff, first + length, "the run's last bit", first, "a run");
    endtask

    // Check the outputs after a case that fails at FAIL_SAMPLE, or passes
    task automatic expect_outcome(input bit failing, input int fail_sample, input string what, input int first,
                                  input string kind);
        if (!failing) begin
            expect_true(!fail_seen, {"HEALTH_FAIL rose on ", kind, " below the cutoff"});
            expect_true(valid_seen && valid_sample == WindowSize, "VALID did not assert after 1024 samples");
            expect_true(valid === 1'b1, "VALID did not stay asserted");
        end else begin
            expect_fail_at(fail_sample, what);
            if (first >= WindowSize)
                expect_true(valid_seen && valid_sample == WindowSize, "VALID was not asserted before the failure");
            else
                expect_true(!valid_seen, "VALID asserted after a failure in the start-up window");
            expect_true(valid === 1'b0 && health_fail === 1'b1, "the failure was not held to the end");
        end
    endtask

    // Window with MATCHING samples equal to its first, at sample FIRST
    task automatic window_case(input int matching, input int first, input string name);
        restart(name);
        copy_model(0, 6144, 0);
        put_window(first, matching, 1'b1);
        expect_true(window_lag_sample(first) < 0 && window_longest_run(first) < RepeatCutoff,
                    "the drawn window reaches the lag or repetition cutoff");

        // A window one sample too long would count the next bit as well
        stream[first + WindowSize] = 1'b1;
        play(0, 6144);
        if (matching < ProportionCutoff)
            expect_outcome(1'b0, 0, "", first, "a window");
        else
            expect_outcome(1'b1, match_sample(first, ProportionCutoff), "the 796th match", first, "a window");
    endtask

    // REF alarm high for LENGTH samples from sample FIRST, on model bits
    task automatic alarm_case(input int length, input int first, input string name);
        restart(name);
        copy_model(0, 6144, 20000 - 6144);
        for (int index = first; index < first + length; index++)
            alarm_stream[index] = 1'b1;
        play(0, 6144);
        expect_outcome(length >= AlarmHold, first + AlarmHold + 2, "the alarm's 16th sample", first,
                       "a REF alarm");
    endtask

    // REF alarm toggling every 8 samples must not add up
    task automatic alarm_chatter_case(input string name);
        restart(name);
        copy_model(0, 6144, 20000 - 6144);
        for (int index = 0; index < 6144; index++)
            alarm_stream[index] = index[3];
        play(0, 6144);
        expect_outcome(1'b0, 0, "", 0, "a chattering REF alarm");
    endtask

    // Window with MATCHING samples equal to the one LAG before, at sample FIRST
    task automatic lag_case(input int lag, input int matching, input int first, input string name);
        restart(name);
        copy_model(0, 6144, 0);
        put_lag_window(first, lag, matching);
        expect_true(window_passes_both(first), "the drawn window reaches the repetition or proportion cutoff");
        expect_true(window_lag_sample(first) == (matching >= LagCutoff ? lag_sample(first, lag, LagCutoff) : -1),
                    "another lag of the drawn window reaches the lag cutoff");
        play(0, 6144);
        expect_outcome(matching >= LagCutoff, lag_sample(first, lag, LagCutoff), "the lag's cutoff match", first,
                       "a lag");
    endtask

    // Window that repeats with PERIOD samples at sample FIRST, caught only within LagCount
    task automatic period_case(input int period, input int first, input string name);
        restart(name);
        copy_model(0, 6144, 0);

        // Draw the first period again until only the period's own lag, if any, reaches the cutoff
        for (int draw = 0; draw < 64; draw++) begin
            put_period_window(first, period);
            if (window_passes_both(first)
                && window_lag_sample(first) == (period <= LagCount ? lag_sample(first, period, LagCutoff) : -1))
                break;
        end
        expect_true(window_passes_both(first), "the drawn window reaches the repetition or proportion cutoff");
        expect_true(window_lag_sample(first) == (period <= LagCount ? lag_sample(first, period, LagCutoff) : -1),
                    "another lag of the drawn window reaches the lag cutoff");
        play(0, 6144);
        expect_outcome(period <= LagCount, lag_sample(first, period, LagCutoff), "the period's cutoff match", first,
                       "a period");
    endtask

    initial begin
        int ones;
        bit [31:0] phase_accumulator;

        load_model();
        expect_true(model_length >= MinimumModelBits,
                    $sformatf("only %0d model bits, at least %0d needed", model_length, MinimumModelBits));

        // Model bits, once through
        repeat (4) @(posedge clk);
        restart("model bits");
        copy_model(0, model_length, 0);
        play(0, model_length);
        expect_true(!fail_seen, $sformatf("HEALTH_FAIL rose after sample %0d", fail_sample));
        expect_true(valid_seen, "VALID never asserted");
        first_valid_sample = valid_seen ? valid_sample : 0;

        // Model bits with pd_n, then let_go alone, pulled low in the middle
        restart("pd_n and let_go pulses");
        copy_model(0, 9000, 0);
        play(0, 3000);
        expect_true(valid === 1'b1, "VALID not asserted before the pd_n pulse");
        pulse(1'b1);
        play(3000, 3000);
        expect_true(valid_seen && valid_sample == WindowSize,
                    $sformatf("VALID came back after %0d samples from the pd_n pulse", valid_sample));
        pulse(1'b0);
        play(6000, 3000);
        expect_true(valid_seen && valid_sample == WindowSize,
                    $sformatf("VALID came back after %0d samples from the let_go pulse", valid_sample));
        expect_true(!fail_seen, "HEALTH_FAIL rose on model bits");

        // Stuck inputs
        for (int value = 0; value < 2; value++) begin
            restart($sformatf("stuck at %0d", value));
            fill_constant(0, 2048, value[0]);
            play(0, 2048);
            expect_true(fail_seen && fail_sample <= RepeatCutoff,
                        $sformatf("HEALTH_FAIL not up by sample %0d", RepeatCutoff));
            expect_true(!valid_seen, "VALID asserted");
        end

        // A held failure cleared by let_go alone
        begin_phase("failure cleared by let_go");
        pulse(1'b0);
        copy_model(0, 1500, 10000);
        play(0, 1500);
        expect_true(!fail_seen && valid_seen && valid_sample == WindowSize,
                    "the test did not start over after let_go");

        // Biased stream
        restart("85% ones");
        ones = 0;
        for (int index = 0; index < 2048; index++) begin
            stream[index] = biased_bit(85);
            ones = ones + stream[index];
        end
        $display("  %0d ones in 2048 samples", ones);
        play(0, 2048);
        expect_true(fail_seen && fail_sample <= WindowSize, "HEALTH_FAIL not up within the first window");
        expect_true(!valid_seen, "VALID asserted");

        // Repetition count edges
        run_case(RepeatCutoff - 1, 300, "run of 40 in the start-up window");
        run_case(RepeatCutoff, 300, "run of 41 in the start-up window");
        run_case(RepeatCutoff - 1, 2500, "run of 40 after VALID");
        run_case(RepeatCutoff, 2500, "run of 41 after VALID");

        // Adaptive proportion edges
        window_case(ProportionCutoff - 1, 0, "795 matches in the start-up window");
        window_case(ProportionCutoff, 0, "796 matches in the start-up window");
        window_case(ProportionCutoff - 1, 2 * WindowSize, "795 matches in the third window");
        window_case(ProportionCutoff, 2 * WindowSize, "796 matches in the third window");

        // REF alarm edges, each pulse seen two samples late through the synchroniser
        alarm_case(AlarmHold - 1, 300, "REF alarm for 15 samples in the start-up window");
        alarm_case(AlarmHold, 300, "REF alarm for 16 samples in the start-up window");
        alarm_case(AlarmHold - 1, 2500, "REF alarm for 15 samples after VALID");
        alarm_case(AlarmHold, 2500, "REF alarm for 16 samples after VALID");
        alarm_chatter_case("REF alarm chattering every 8 samples");

        // Lag test edges at the shortest and the longest lag, and periods just inside and outside
        lag_case(1, LagCutoff - 1, 0, $sformatf("%0d matches at lag 1 in the start-up window", LagCutoff - 1));
        lag_case(1, LagCutoff, 0, $sformatf("%0d matches at lag 1 in the start-up window", LagCutoff));
        lag_case(LagCount, LagCutoff - 1, 2 * WindowSize,
                 $sformatf("%0d matches at lag 16 in the third window", LagCutoff - 1));
        lag_case(LagCount, LagCutoff, 2 * WindowSize,
                 $sformatf("%0d matches at lag 16 in the third window", LagCutoff));
        period_case(LagCount, 2 * WindowSize, "period of 16 samples in the third window");
        period_case(LagCount + 1, 2 * WindowSize, "period of 17 samples in the third window");

        // A square wave sampled at the golden ratio of its period, the hardest rotation to repeat,
        // passes the repetition and proportion tests and must fail the lag test
        restart("square wave at the golden ratio");
        phase_accumulator = 32'd0;
        for (int index = 0; index < 2048; index++) begin
            stream[index] = phase_accumulator[31];
            phase_accumulator = phase_accumulator + 32'd2654435769;
        end
        expect_true(window_passes_both(0), "the square wave reaches the repetition or proportion cutoff");
        play(0, 2048);
        expect_true(fail_seen && fail_sample <= WindowSize, "HEALTH_FAIL not up within the first window");
        expect_true(!valid_seen, "VALID asserted");

        begin_phase("end");
        $display("failures = %0d", failures);
        $display("first_valid_sample = %0d", first_valid_sample);
        $finish;
    end

endmodule
