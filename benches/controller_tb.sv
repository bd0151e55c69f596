// Controller testbench around an ideal converter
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

    // Ideal analog side: residue of the phase now ending, decided 2 ns after each edge.
    // The offset DAC adds 1 mV a step at the front, and the Ref2 trim moves VR2 by 0.15% a step.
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
        return VR2 * (1.0 + REF_STEP * (int'(ref_x ^ 6'd32) - 32));
    endfunction

    function automatic int rsd_digit(real value);
        return (value > 0.2) - (value < -0.2);
    endfunction

    task automatic decide();
        int flash_digit, digit;
        real volts;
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
            for (int i = 0; i < 6; i++) flash[i] = volts > (-0.5 + 0.2 * i);
            flash_digit = $countones(flash) - 3;
            residue = 4 * (volts + OFFSET_STEP * (int'(offset_x ^ 6'd32) - 32)) - flash_digit * vr2_now();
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

    // Fail CAL_DONE while the automatic search is not built
    always @(posedge cal_done) begin
        failures++;
        $display("FAIL CAL_DONE rose at %0t", $time);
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
        logic [28:0] state;
        outputs = {code, fine, done, cal_done, offset_x, ref_x, sel_in_n, sel_mid, sel_gain,
                   c0p, c1p, c0n, ra_amp1, rb_smp1, ra_smpr2, rb_amp2, amp_r, run_p};
        state = {dut.frozen, dut.final_read, dut.cal_held, dut.cal_sel_held, dut.offset_held,
                 dut.ref_held, dut.offset_loaded, dut.ref_loaded};
        for (int i = 0; i < 39; i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown_outputs++;
                $display("UNKNOWN output bit %0d %s", i, when);
            end
        end
        for (int i = 0; i < 29; i++) begin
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
        int first_new;

        $timeformat(-9, 0, " ns", 0);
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

        $display("controller_tb: %0d checks", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
