// Controller testbench around a converter model
`timescale 1ns/1ps

module controller_tb;

    localparam real VR2 = 0.8;
    localparam real GAIN_TAPS = 0.6;
    localparam real OFFSET_STEP = 0.001;
    localparam real REF_STEP = 0.0015;

    // Times from the launch edge
    localparam time NORMAL_LAST = 5000;
    localparam time TEST_LAST = 6500;
    localparam time PERIOD = 10000;

    logic       clk = 0, reset_n = 1, start = 0, cal = 0, trim_load = 0;
    logic [1:0] cal_sel = 2'd3;
    logic [5:0] trim_offset = 6'd0, trim_ref = 6'd0;
    logic [5:0] flash = '0;
    logic       rsd_hi = 0, rsd_lo = 0, final_q = 0;

    logic [9:0] code;
    logic [2:0] fine;
    logic       done, cal_done, sel_in_n, sel_mid, sel_gain;
    logic [5:0] offset_x, ref_x;
    logic       c0p, c1p, c0n, ra_amp1, rb_smp1, ra_smpr2, rb_amp2, amp_r, run_p;

    controller dut (.*);

    real volts_list[8] = '{-0.7499, -0.42, -0.21, -0.04, 0.0501, 0.23, 0.44, 0.7499};
    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;

    // Trim codes loaded from the pins
    int offset_code = 32;
    int ref_code = 32;

    always #500 clk = ~clk;

    // Analog side: residue of the phase now ending, decided 2 ns after each edge.
    // The offset DAC adds 1 mV a step at the front, and the Ref2 trim moves VR2 by 0.15% a step.
    // The trim searches add an offset at the input_mux outputs and errors of VR2 and the front gain,
    // which are 0 elsewhere. tests/cases/controller_search.py holds the same model in Python.
    real model_offset = 0.0;
    real model_vr2 = 0.0;
    real model_gain = 0.0;
    real input_volts = 0.0;
    real residue = 0.0;
    int  half = 12;
    time launch_time = 0;
    time window_end = 0;
    time settings_changed_at = 0;
    logic [14:0] sampled_settings;

    function automatic logic [2:0] selects_for(input logic cal_pin, input logic [1:0] cal_sel_pin);
        if (!cal_pin || cal_sel_pin == 2'd3) return 3'b000;
        if (cal_sel_pin == 2'd2) return 3'b101;
        return 3'b110;
    endfunction

    function automatic logic [14:0] settings_for(input logic cal_pin, input logic [1:0] cal_sel_pin,
                                                 input int offset, input int reference);
        return {selects_for(cal_pin, cal_sel_pin), 6'(offset) ^ 6'd32, 6'(reference) ^ 6'd32};
    endfunction

    function automatic logic [14:0] settings();
        return {sel_in_n, sel_mid, sel_gain, offset_x, ref_x};
    endfunction

    function automatic real vr2_now();
        return VR2 * (1.0 + model_vr2 + REF_STEP * (int'(ref_x ^ 6'd32) - 32));
    endfunction

    function automatic int rsd_digit(real value);
        return (value > 0.2) - (value < -0.2);
    endfunction

    task automatic decide();
        int flash_digit, digit;
        real volts, sensed;
        if (half == 0) begin
            sampled_settings = settings();
            case ({sel_in_n, sel_mid, sel_gain})
                3'b000: volts = input_volts;
                3'b110: volts = 0.0;
                3'b101: volts = GAIN_TAPS;
                default: begin
                    volts = 0.0;
                    failures++;
                    $display("FAIL selects %b at %0t", {sel_in_n, sel_mid, sel_gain}, $time);
                end
            endcase
            sensed = volts + model_offset;
            for (int i = 0; i < 6; i++) flash[i] = sensed > (-0.5 + 0.2 * i);
            flash_digit = $countones(flash) - 3;
            residue = 4 * (1.0 + model_gain) * (sensed + OFFSET_STEP * (int'(offset_x ^ 6'd32) - 32))
                    - flash_digit * vr2_now();
        end else begin
            rsd_hi = residue > 0.2;
            rsd_lo = residue > -0.2;
            final_q = residue > 0;
            digit = rsd_digit(residue);
            residue = 2 * residue - digit * vr2_now();
        end
    endtask

    // Start the phases at each launch edge
    always @(posedge c0p) begin
        launch_time = $time;
        half = 0;
        #1 window_end = launch_time + (dut.test ? TEST_LAST : NORMAL_LAST);
    end

    // Decide at each of the twelve phase ends after c0 begins
    always @(clk) begin
        if (half < 12 && $time > launch_time) begin
            #2 decide();
            half++;
        end
    end

    // Stop the phases in reset
    always @(negedge reset_n) begin
        half = 12;
        window_end = $time;
    end

    // Fail a change of input selection or trim code before the last decision is read
    always @(sel_in_n, sel_mid, sel_gain, offset_x, ref_x) begin
        settings_changed_at = $time;
        if ($time > launch_time && $time < window_end) begin
            failures++;
            $display("FAIL settings %b changed at %0t inside the conversion launched at %0t",
                     settings(), $time, launch_time);
        end
    end


    function automatic int ideal_eighths(input real volts, input int offset, input int reference);
        real vr2;
        vr2 = VR2 * (1.0 + REF_STEP * (reference - 32));
        return $floor(8 * (512 + 512 * (volts + OFFSET_STEP * (offset - 32)) / vr2));
    endfunction

    function automatic logic code_matches(input real volts, input logic test, input int offset, input int reference);
        int ideal;
        ideal = ideal_eighths(volts, offset, reference);
        if (test) begin
            if (ideal < 0) ideal = 0;
            if (ideal > 8191) ideal = 8191;
            return {code, fine} === ideal[12:0];
        end
        ideal = $floor(ideal / 8.0);
        if (ideal < 0) ideal = 0;
        if (ideal > 1023) ideal = 1023;
        return code === ideal[9:0] && fine === 3'd0;
    endfunction

    task automatic check_code(input string label, input real volts, input logic test, input int offset, input int reference);
        checks++;
        if (!code_matches(volts, test, offset, reference)) begin
            failures++;
            $display("FAIL %s %f V, %s mode, trim %0d %0d: code %0d fine %0d, expected %0d eighths",
                     label, volts, test ? "test" : "normal", offset, reference, code, fine,
                     ideal_eighths(volts, offset, reference));
        end
    endtask

    task automatic expect_selects(input string label, input logic [2:0] expected);
        checks++;
        if ({sel_in_n, sel_mid, sel_gain} !== expected) begin
            failures++;
            $display("FAIL selects %s at %0t: %b, expected %b", label, $time, {sel_in_n, sel_mid, sel_gain}, expected);
        end
    endtask

    task automatic expect_trim(input string label, input int offset, input int reference);
        checks++;
        if ((offset_x ^ 6'd32) !== 6'(offset) || (ref_x ^ 6'd32) !== 6'(reference)) begin
            failures++;
            $display("FAIL trim codes %s at %0t: %0d %0d, expected %0d %0d",
                     label, $time, offset_x ^ 6'd32, ref_x ^ 6'd32, offset, reference);
        end
    endtask

    task automatic expect_cal_done_low(input int cycles, input string when);
        repeat (cycles) begin
            @(posedge clk);
            #1 checks++;
            if (cal_done !== 1'b0) begin
                failures++;
                $display("FAIL CAL_DONE high at %0t %s", $time, when);
            end
        end
    endtask

    task automatic wait_until(input time at);
        if (at > $time) #(at - $time);
    endtask

    task automatic pulse_trim_load();
        #2 trim_load = 1;
        #8 trim_load = 0;
    endtask

    // Load trim codes while idle
    task automatic load_trim(input int offset, input int reference);
        trim_offset = 6'(offset);
        trim_ref = 6'(reference);
        pulse_trim_load();
        offset_code = offset;
        ref_code = reference;
        expect_trim("loaded while idle", offset, reference);
    endtask

    // Launch one conversion at the next rising edge
    task automatic launch(output time at);
        @(negedge clk);
        start = 1;
        @(posedge clk);
        at = $time;
        #1 start = 0;
    endtask

    // Wait for DONE, then until the controller is idle
    task automatic finish_conversion(input string label, input real volts, input logic test, input int offset, input int reference);
        @(posedge done);
        check_code(label, volts, test, offset, reference);
        repeat (5) @(posedge clk);
    endtask

    task automatic convert(input real volts, input logic test);
        time at;
        input_volts = volts;
        cal = test;
        cal_sel = 2'd3;
        launch(at);
        finish_conversion("input", volts, test, offset_code, ref_code);
    endtask

    task automatic count_unknown(input string when);
        logic [38:0] outputs;
        logic [102:0] state;
        outputs = {code, fine, done, cal_done, offset_x, ref_x, sel_in_n, sel_mid, sel_gain,
                   c0p, c1p, c0n, ra_amp1, rb_smp1, ra_smpr2, rb_amp2, amp_r, run_p};
        state = {dut.frozen, dut.final_read, dut.cal_held, dut.cal_sel_held, dut.offset_held,
                 dut.ref_held, dut.offset_loaded, dut.ref_loaded,
                 dut.request_sync, dut.armed, dut.search_state, dut.settle_count, dut.gain_phase,
                 dut.zero_step, dut.accepted_any, dut.rejected_any, dut.search_bit, dut.search_base,
                 dut.search_offset, dut.search_ref, dut.reading_low, dut.reading_high, dut.mid_reading,
                 dut.search_owns, dut.load_mark, dut.load_toggle};
        for (int i = 0; i < 39; i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown_outputs++;
                $display("UNKNOWN output bit %0d %s", i, when);
            end
        end
        for (int i = 0; i < $bits(state); i++) begin
            if (state[i] === 1'bx || state[i] === 1'bz) begin
                unknown_outputs++;
                $display("UNKNOWN state bit %0d %s", i, when);
            end
        end
    endtask

    task automatic expect_zero_outputs(input string when);
        logic [38:0] outputs;
        outputs = {code, fine, done, cal_done, offset_x, ref_x, sel_in_n, sel_mid, sel_gain,
                   c0p, c1p, c0n, ra_amp1, rb_smp1, ra_smpr2, rb_amp2, amp_r, run_p};
        checks++;
        if (outputs !== '0) begin
            failures++;
            $display("FAIL outputs %s: %b, expected all 0", when, outputs);
        end
    endtask

    // Change a setting inside a conversion and check it lands at the last decision
    task automatic select_in_mid_conversion(input logic test);
        time at, last;
        logic [1:0] select_before, select_after;
        last = test ? TEST_LAST : NORMAL_LAST;
        select_before = test ? 2'd1 : 2'd3;
        select_after = test ? 2'd2 : 2'd1;
        input_volts = 0.23;
        cal = test;
        cal_sel = select_before;
        #1 expect_selects("before the launch", selects_for(test, select_before));
        launch(at);

        // Move CAL_SEL in test mode and raise CAL in normal mode, both in c1
        wait_until(at + 1300);
        if (test) cal_sel = select_after;
        else begin
            cal_sel = select_after;
            cal = 1;
        end
        wait_until(at + last - 1);
        expect_selects("just before the last decision", selects_for(test, select_before));
        wait_until(at + last + 1);
        expect_selects("just after the last decision", selects_for(1, select_after));
        @(posedge done);
        check_code("straddled selection", test ? 0.0 : 0.23, test, offset_code, ref_code);
        repeat (5) @(posedge clk);

        // Convert once more on the new selection, in test mode
        launch(at);
        finish_conversion("new selection", select_after == 2'd2 ? GAIN_TAPS : 0.0, 1, offset_code, ref_code);
    endtask

    task automatic trim_in_mid_conversion(input logic test);
        time at, last;
        real volts;
        last = test ? TEST_LAST : NORMAL_LAST;
        volts = test ? 0.0 : -0.21;
        input_volts = -0.21;
        cal = test;
        cal_sel = test ? 2'd1 : 2'd3;
        launch(at);

        // Load in c0 P2 while the front amplifies, then move the pins on
        wait_until(at + 700);
        trim_offset = 6'd45;
        trim_ref = 6'd7;
        pulse_trim_load();
        trim_offset = 6'd0;
        trim_ref = 6'd63;
        wait_until(at + last - 1);
        expect_trim("just before the last decision", offset_code, ref_code);
        wait_until(at + last + 1);
        expect_trim("just after the last decision", 45, 7);
        @(posedge done);
        check_code("straddled trim load", volts, test, offset_code, ref_code);
        if (sampled_settings !== settings_for(test, test ? 2'd1 : 2'd3, offset_code, ref_code)) begin
            failures++;
            $display("FAIL the straddled conversion sampled %b", sampled_settings);
        end
        repeat (5) @(posedge clk);

        // Convert with the loaded codes, then restore the earlier ones
        launch(at);
        finish_conversion("loaded trim", volts, test, 45, 7);
        load_trim(offset_code, ref_code);
    endtask

    // Hold START high and check every code and the spacing of the launches
    task automatic continuous_codes(input logic test);
        time previous;
        cal = test;
        cal_sel = 2'd3;
        input_volts = volts_list[0];
        @(negedge clk);
        start = 1;
        foreach (volts_list[k]) begin
            @(posedge c0p);
            checks++;
            if (k > 0 && $time - previous != PERIOD) begin
                failures++;
                $display("FAIL continuous launch %0d came %0t after the previous one", k, $time - previous);
            end
            previous = $time;
            @(posedge done);
            check_code("continuous", volts_list[k], test, offset_code, ref_code);
            if (k == 7) start = 0;
            else input_volts = volts_list[k + 1];
        end
        repeat (6) @(posedge clk);
    endtask

    // Give new settings in mid-conversion with START held high and find the first DONE that carries them
    task automatic continuous_change(input logic test, output int first_new);
        time at, last;
        real volts_before, volts_after;
        logic [1:0] select_after;
        logic new_code, old_code, new_sample, old_sample;
        last = test ? TEST_LAST : NORMAL_LAST;
        select_after = test ? 2'd2 : 2'd3;
        volts_before = test ? 0.0 : 0.05;
        volts_after = test ? GAIN_TAPS : 0.05;
        input_volts = 0.05;
        cal = test;
        cal_sel = test ? 2'd1 : 2'd3;
        first_new = 0;
        @(negedge clk);
        start = 1;
        @(posedge c0p);
        at = $time;

        wait_until(at + 1300);
        cal_sel = select_after;
        trim_offset = 6'd33;
        trim_ref = 6'd29;
        pulse_trim_load();
        wait_until(at + last - 1);
        expect_trim("continuous, just before the last decision", offset_code, ref_code);
        expect_selects("continuous, just before the last decision", selects_for(test, test ? 2'd1 : 2'd3));
        wait_until(at + last + 1);
        expect_trim("continuous, just after the last decision", 33, 29);
        expect_selects("continuous, just after the last decision", selects_for(test, select_after));

        for (int count = 1; count <= 3; count++) begin
            @(posedge done);
            checks++;
            new_code = code_matches(volts_after, test, 33, 29);
            old_code = code_matches(volts_before, test, offset_code, ref_code);
            new_sample = sampled_settings === settings_for(test, select_after, 33, 29);
            old_sample = sampled_settings === settings_for(test, test ? 2'd1 : 2'd3, offset_code, ref_code);
            if (!(new_code && new_sample) && !(old_code && old_sample)) begin
                failures++;
                $display("FAIL continuous DONE %0d: code %0d fine %0d from settings %b", count, code, fine, sampled_settings);
            end else if (new_code && new_sample) begin
                if (first_new == 0) begin
                    first_new = count;
                    checks++;
                    if (launch_time - settings_changed_at < 2000) begin
                        failures++;
                        $display("FAIL continuous: the taps settled %0t before the launch", launch_time - settings_changed_at);
                    end
                    $display("controller_tb: %0t from the change to the launch of the first conversion with it",
                             launch_time - settings_changed_at);
                end
            end else if (first_new != 0) begin
                failures++;
                $display("FAIL continuous DONE %0d went back to the earlier settings", count);
            end
            if (count == 3) start = 0;
        end
        repeat (6) @(posedge clk);
        cal_sel = 2'd3;
        load_trim(offset_code, ref_code);
    endtask

    // Expected searches, written by tests/cases/controller_search.py from kunpipe.search on the same model
    // Readings are kept by (case, phase, code), -1 where the Python search uses no reading.
    localparam int MAX_CASES = 32;
    string cases_path = "tests/cases/controller_search.txt";
    int case_count = 0;
    int case_errors[MAX_CASES * 3];
    int case_offset_code[MAX_CASES];
    int case_ref_code[MAX_CASES];
    int case_used[MAX_CASES * 2];
    int case_readings[MAX_CASES * 128];

    // Search conversions seen while a search case runs
    int search_case = -1;
    int search_seen[128];
    int search_launches = 0;

    function automatic int slot(input int index, input int phase, input int code_value);
        return (index * 2 + phase) * 64 + code_value;
    endfunction

    task automatic garbled_cases(input int file, input string what);
        failures++;
        $display("FAIL search cases %s: %s", cases_path, what);
        $fclose(file);
        case_count = 0;
    endtask

    task automatic read_cases();
        int file, count, got, used, code_value, reading, errors[3], codes[2], mid, python_conversions;
        string word, phase_name;
        file = $fopen(cases_path, "r");
        if (file == 0) begin
            failures++;
            $display("FAIL search cases %s: cannot open", cases_path);
            return;
        end
        got = $fscanf(file, "%s %d", word, count);
        if (got != 2 || word != "cases" || count < 1 || count > MAX_CASES) begin
            garbled_cases(file, "no case count");
            return;
        end
        foreach (case_readings[i]) case_readings[i] = -1;
        for (int index = 0; index < count; index++) begin
            got = $fscanf(file, "%s %d %d %d %d %d %d %d", word, errors[0], errors[1], errors[2], codes[0], codes[1],
                          mid, python_conversions);
            if (got != 8 || word != "case" || codes[0] < 0 || codes[0] > 63 || codes[1] < 0 || codes[1] > 63) begin
                garbled_cases(file, $sformatf("case %0d has no valid heading", index));
                return;
            end
            for (int i = 0; i < 3; i++) case_errors[index * 3 + i] = errors[i];
            case_offset_code[index] = codes[0];
            case_ref_code[index] = codes[1];
            for (int phase = 0; phase < 2; phase++) begin
                phase_name = phase == 0 ? "offset" : "gain";
                got = $fscanf(file, "%s %d", word, used);
                if (got != 2 || word != phase_name || used < 1 || used > 64) begin
                    garbled_cases(file, $sformatf("case %0d has no %s count", index, phase_name));
                    return;
                end
                case_used[index * 2 + phase] = used;
                for (int k = 0; k < used; k++) begin
                    got = $fscanf(file, "%d %d", code_value, reading);
                    if (got != 2 || code_value < 0 || code_value > 63 || reading < 0 || reading > 8191) begin
                        garbled_cases(file, $sformatf("case %0d, %s reading %0d", index, phase_name, k));
                        return;
                    end
                    case_readings[slot(index, phase, code_value)] = reading;
                end
            end
        end
        // Icarus reads nothing, then end of file, after a final newline
        got = $fscanf(file, "%s", word);
        if (got > 0 || !$feof(file)) begin
            garbled_cases(file, "more text after the last case");
            return;
        end
        $fclose(file);
        case_count = count;
        $display("controller_tb: %0d search cases from %s", case_count, cases_path);
    endtask

    task automatic set_model(input int index);
        model_offset = case_errors[index * 3] * 1e-6;
        model_vr2 = case_errors[index * 3 + 1] * 1e-6;
        model_gain = case_errors[index * 3 + 2] * 1e-6;
    endtask

    task automatic clear_model();
        model_offset = 0.0;
        model_vr2 = 0.0;
        model_gain = 0.0;
    endtask

    // Check the lead and the mode of every search conversion
    always @(posedge c0p) begin
        if (search_case >= 0) begin
            search_launches++;
            checks++;
            if ($time - settings_changed_at < 2000) begin
                failures++;
                $display("FAIL search conversion launched %0t after its settings moved", $time - settings_changed_at);
            end
            #1 if (dut.test !== 1'b1) begin
                failures++;
                $display("FAIL search conversion at %0t is not in test mode", $time);
            end
        end
    end

    // Check each search reading against the Python search's reading of the same code
    task automatic check_search_reading();
        int phase, code_value, other, expected;
        string name;
        checks++;
        case (sampled_settings[14:12])
            3'b110: begin
                phase = 0;
                code_value = sampled_settings[11:6] ^ 6'd32;
                other = sampled_settings[5:0] ^ 6'd32;
                if (other != 32) begin
                    failures++;
                    $display("FAIL offset search conversion at Ref2 code %0d", other);
                end
            end
            3'b101: begin
                phase = 1;
                code_value = sampled_settings[5:0] ^ 6'd32;
                other = sampled_settings[11:6] ^ 6'd32;
                if (other != case_offset_code[search_case]) begin
                    failures++;
                    $display("FAIL gain search conversion at offset code %0d, expected %0d",
                             other, case_offset_code[search_case]);
                end
            end
            default: begin
                failures++;
                $display("FAIL search conversion on selects %b", sampled_settings[14:12]);
                return;
            end
        endcase
        name = phase ? "gain" : "offset";
        if (search_seen[phase * 64 + code_value] != 0) begin
            failures++;
            $display("FAIL %s search converted code %0d again", name, code_value);
        end
        search_seen[phase * 64 + code_value]++;
        expected = case_readings[slot(search_case, phase, code_value)];
        if (expected < 0) begin
            failures++;
            $display("FAIL %s search converted code %0d, whose reading the Python search does not use",
                     name, code_value);
        end else if ({code, fine} !== 13'(expected)) begin
            failures++;
            $display("FAIL %s search reading at code %0d: %0d eighths, the Python model %0d",
                     name, code_value, {code, fine}, expected);
        end
    endtask

    always @(posedge done) begin
        if (search_case >= 0) #1 check_search_reading();
    end

    function automatic int seen_in(input int phase);
        int total = 0;
        for (int i = 0; i < 64; i++) total += search_seen[phase * 64 + i];
        return total;
    endfunction

    // Take CAL low long enough for the controller to see it, then raise it with CAL_SEL 0
    task automatic begin_search(input int index);
        set_model(index);
        foreach (search_seen[i]) search_seen[i] = 0;
        search_launches = 0;
        search_case = index;
        cal = 0;
        cal_sel = 2'd0;
        repeat (3) @(posedge clk);
        @(negedge clk);
        cal = 1;
    endtask

    // Run one search to CAL_DONE and check its codes, its conversions and its length in cycles
    task automatic run_search(input int index, input logic start_held, input logic load_during, output int cycles);
        int used, expected_cycles, launches;
        begin_search(index);
        cycles = 0;
        while (cycles < 400) begin
            @(posedge clk);
            #1 cycles++;
            if (cal_done) break;

            // Hold START high once the search has begun, which it must ignore
            if (start_held && cycles == 4) start = 1;
            if (load_during && cycles == 50) begin
                trim_offset = 6'd5;
                trim_ref = 6'd58;
                pulse_trim_load();
            end
        end
        start = 0;

        used = case_used[index * 2] + case_used[index * 2 + 1];
        expected_cycles = 3 + 10 * used;
        checks++;
        if (cal_done !== 1'b1) begin
            failures++;
            $display("FAIL search case %0d: no CAL_DONE after %0d cycles", index, cycles);
        end else if (cycles != expected_cycles) begin
            failures++;
            $display("FAIL search case %0d: CAL_DONE %0d cycles after CAL rose, expected %0d", index, cycles,
                     expected_cycles);
        end
        checks++;
        if (seen_in(0) != case_used[index * 2] || seen_in(1) != case_used[index * 2 + 1] || search_launches != used) begin
            failures++;
            $display("FAIL search case %0d: %0d offset and %0d gain readings in %0d launches, expected %0d and %0d",
                     index, seen_in(0), seen_in(1), search_launches, case_used[index * 2], case_used[index * 2 + 1]);
        end
        expect_trim($sformatf("found by search case %0d", index), case_offset_code[index], case_ref_code[index]);
        expect_selects("after the search", 3'b110);

        // Hold the codes and CAL_DONE, and convert nothing more
        launches = search_launches;
        repeat (20) begin
            @(posedge clk);
            #1 checks++;
            if (cal_done !== 1'b1) begin
                failures++;
                $display("FAIL search case %0d: CAL_DONE fell at %0t with CAL high", index, $time);
            end
        end
        checks++;
        if (search_launches != launches) begin
            failures++;
            $display("FAIL search case %0d: %0d conversions after CAL_DONE", index, search_launches - launches);
        end

        // Drop CAL: CAL_DONE falls and the codes stay
        cal = 0;
        repeat (3) @(posedge clk);
        #1 checks++;
        if (cal_done !== 1'b0) begin
            failures++;
            $display("FAIL search case %0d: CAL_DONE still high after CAL fell", index);
        end
        expect_trim($sformatf("after CAL fell at the end of search case %0d", index), case_offset_code[index],
                    case_ref_code[index]);
        expect_selects("after CAL fell", 3'b000);
        search_case = -1;
        clear_model();
        offset_code = case_offset_code[index];
        ref_code = case_ref_code[index];
    endtask

    // End a search by CAL falling (or CAL_SEL moving) a given time after the launch of one of its conversions
    task automatic end_search(input int index, input int conversion, input time after, input logic by_select);
        logic [11:0] codes_at_end;
        int launches;
        string ended_by;
        begin_search(index);
        wait (search_launches >= conversion);
        #(after);
        if (by_select) cal_sel = 2'd1;
        else cal = 0;
        codes_at_end = {offset_x, ref_x};
        launches = search_launches;

        expect_cal_done_low(40, "after the search was ended");
        checks++;
        if (search_launches != launches || {offset_x, ref_x} !== codes_at_end) begin
            failures++;
            $display("FAIL ended search: %0d more conversions, codes %0d %0d, expected %0d %0d",
                     search_launches - launches, offset_x ^ 6'd32, ref_x ^ 6'd32,
                     codes_at_end[11:6] ^ 6'd32, codes_at_end[5:0] ^ 6'd32);
        end
        expect_selects("after the search was ended", by_select ? 3'b110 : 3'b000);
        search_case = -1;
        clear_model();

        // Convert with the codes kept
        offset_code = codes_at_end[11:6] ^ 6'd32;
        ref_code = codes_at_end[5:0] ^ 6'd32;
        convert(0.23, 0);
        convert(-0.42, 1);
        ended_by = by_select ? "CAL_SEL" : "CAL";
        $display("controller_tb: search ended %0t after launch %0d by %s, codes %0d %0d kept",
                 after, conversion, ended_by, offset_code, ref_code);
    endtask

    // Stop after a fixed number of cycles whatever happens
    initial begin
        #(200 * 1000 * 1000);
        failures++;
        $display("FAIL watchdog: the bench did not finish");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        time at;
        int first_new, cycles, launches;

        $timeformat(-9, 0, " ns", 0);
        void'($value$plusargs("cases=%s", cases_path));
        read_cases();

        $display("controller_tb: reset");
        cal = 1;
        cal_sel = 2'd2;
        trim_offset = 6'd9;
        trim_ref = 6'd60;
        #3 reset_n = 0;
        pulse_trim_load();
        #10 count_unknown("in reset");
        expect_zero_outputs("in reset");
        reset_n = 1;
        #1 expect_selects("at the release of reset", 3'b101);
        expect_trim("after a load in reset", 32, 32);
        @(posedge clk);
        count_unknown("after reset");

        $display("controller_tb: changes while idle");
        load_trim(11, 50);
        for (int select = 0; select < 4; select++) begin
            cal_sel = 2'(select);
            #1 expect_selects("with CAL high", selects_for(1, 2'(select)));
            cal = 0;
            #1 expect_selects("with CAL low", 3'b000);
            cal = 1;
            #1;
        end
        cal = 0;
        cal_sel = 2'd3;

        $display("controller_tb: normal conversions");
        foreach (volts_list[i]) convert(volts_list[i], 0);
        for (int step = -40; step <= 40; step++) convert(step * 0.0193 + 0.00011, 0);

        $display("controller_tb: test-mode conversions");
        foreach (volts_list[i]) convert(volts_list[i], 1);

        $display("controller_tb: input selection in mid-conversion");
        select_in_mid_conversion(1);
        select_in_mid_conversion(0);

        $display("controller_tb: trim load in mid-conversion");
        trim_in_mid_conversion(1);
        trim_in_mid_conversion(0);

        $display("controller_tb: changes after the last decision");
        input_volts = 0.44;
        cal = 1;
        cal_sel = 2'd1;
        launch(at);
        wait_until(at + TEST_LAST + 200);
        cal_sel = 2'd2;
        #1 expect_selects("after the last decision", 3'b101);
        trim_offset = 6'd20;
        trim_ref = 6'd40;
        pulse_trim_load();
        #1 expect_trim("after the last decision", 20, 40);
        @(posedge done);
        check_code("changed after the last decision", 0.0, 1, offset_code, ref_code);
        repeat (5) @(posedge clk);
        cal_sel = 2'd3;
        load_trim(offset_code, ref_code);

        $display("controller_tb: continuous conversions");
        continuous_codes(0);
        continuous_codes(1);
        for (int test = 0; test <= 1; test++) begin
            continuous_change(test[0], first_new);
            checks++;
            if (first_new != 2) begin
                failures++;
                $display("FAIL %s mode: the first DONE with new settings is %0d after the change",
                         test ? "test" : "normal", first_new);
            end
            $display("controller_tb: %s mode, DONE %0d after a change in mid-conversion is the first with it",
                     test ? "test" : "normal", first_new);
        end

        $display("controller_tb: trim searches");
        for (int index = 0; index < case_count; index++) begin
            run_search(index, index == 1, index == 2, cycles);
            $display("controller_tb: search case %0d (%0d uV, %0d ppm, %0d ppm): codes %0d %0d, CAL_DONE %0d cycles after CAL rose",
                     index, case_errors[index * 3], case_errors[index * 3 + 1], case_errors[index * 3 + 2],
                     case_offset_code[index], case_ref_code[index], cycles);
        end
        load_trim(20, 40);

        $display("controller_tb: searches ended early");
        if (case_count > 0) begin
            end_search(0, 8, 3000, 0);
            end_search(0, 3, 8100, 0);
            end_search(0, 10, 5000, 1);
        end

        $display("controller_tb: reset restores the trim codes");
        reset_n = 0;
        #1 expect_trim("in reset", 32, 32);
        #20 reset_n = 1;
        #1 expect_trim("after reset", 32, 32);
        load_trim(20, 40);
        input_volts = 0.44;
        cal = 1;
        cal_sel = 2'd3;
        launch(at);
        wait_until(at + 700);
        trim_offset = 6'd5;
        trim_ref = 6'd60;
        pulse_trim_load();
        wait_until(at + 2000);
        reset_n = 0;
        #10 count_unknown("in reset in mid-conversion");
        expect_zero_outputs("in reset in mid-conversion");
        #10 reset_n = 1;
        offset_code = 32;
        ref_code = 32;
        #1 expect_trim("after reset in mid-conversion", 32, 32);
        count_unknown("after reset in mid-conversion");
        wait_until(at + PERIOD);
        expect_trim("after the cancelled load", 32, 32);
        launch(at);
        finish_conversion("after reset", 0.44, 1, 32, 32);
        expect_trim("after a conversion", 32, 32);

        $display("controller_tb: reset in mid-search");
        if (case_count > 0) begin
            begin_search(0);
            wait (search_launches >= 4);
            #3000 reset_n = 0;
            #10 count_unknown("in reset in mid-search");
            expect_zero_outputs("in reset in mid-search");
            #10 reset_n = 1;
            #1 expect_trim("after reset in mid-search", 32, 32);
            count_unknown("after reset in mid-search");

            // CAL stays high with CAL_SEL 0, and no search starts again
            launches = search_launches;
            expect_cal_done_low(40, "after reset in mid-search");
            checks++;
            if (search_launches != launches) begin
                failures++;
                $display("FAIL %0d search conversions after reset with CAL held high", search_launches - launches);
            end
            expect_trim("with CAL held high after reset", 32, 32);
            search_case = -1;
            clear_model();

            // Raise CAL again for a whole search
            run_search(0, 0, 0, cycles);
            $display("controller_tb: search after reset, CAL_DONE %0d cycles after CAL rose", cycles);
        end

        $display("controller_tb: %0d checks", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
