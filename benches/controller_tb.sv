// Controller testbench around an ideal converter
`timescale 1ns/1ps

module controller_tb;

    localparam real LSB = 1.6 / 1024;
    localparam real VR2 = 0.8;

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

    always #500 clk = ~clk;

    // Ideal analog side: residue of the phase now ending, decided 2 ns after each edge
    real vin = 0.0;
    real residue = 0.0;
    int  half = -1;

    function automatic int rsd_digit(real value);
        return (value > 0.2) - (value < -0.2);
    endfunction

    task automatic decide();
        int flash_digit, digit;
        if (half == 0) begin
            for (int i = 0; i < 6; i++) flash[i] = vin > (-0.5 + 0.2 * i);
            flash_digit = $countones(flash) - 3;
            residue = 4 * vin - flash_digit * VR2;
        end else if (half >= 1) begin
            rsd_hi = residue > 0.2;
            rsd_lo = residue > -0.2;
            final_q = residue > 0;
            digit = rsd_digit(residue);
            residue = 2 * residue - digit * VR2;
        end
    endtask

    // Decide at each of the twelve phase ends after c0 begins
    task automatic run_phases();
        for (half = 0; half < 12; half++) begin
            @(clk);
            #2 decide();
        end
    endtask

    // Start one conversion at the next rising edge and wait for DONE
    task automatic convert(input real volts, input logic test);
        vin = volts;
        cal = test;
        cal_sel = 2'd3;
        @(negedge clk);
        start = 1;
        @(posedge clk);
        fork
            run_phases();
        join_none
        #1 start = 0;
        @(posedge done);
        repeat (5) @(posedge clk);
    endtask

    task automatic expect_code(input real volts);
        int ideal;
        ideal = $floor(volts / LSB + 512);
        if (ideal < 0) ideal = 0;
        if (ideal > 1023) ideal = 1023;
        convert(volts, 0);
        checks++;
        if (code !== ideal[9:0]) begin
            failures++;
            $display("FAIL normal %f V: code %0d, expected %0d", volts, code, ideal);
        end
    endtask

    task automatic expect_fine(input real volts);
        int ideal;
        ideal = $floor(8 * (volts / LSB + 512));
        convert(volts, 1);
        checks++;
        if ({code, fine} !== ideal[12:0]) begin
            failures++;
            $display("FAIL test %f V: code %0d fine %0d, expected %0d", volts, code, fine, ideal);
        end
    endtask

    task automatic count_unknown(input string when);
        logic [38:0] outputs;
        outputs = {code, fine, done, cal_done, offset_x, ref_x, sel_in_n, sel_mid, sel_gain,
                   c0p, c1p, c0n, ra_amp1, rb_smp1, ra_smpr2, rb_amp2, amp_r, run_p};
        for (int i = 0; i < 39; i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown_outputs++;
                $display("UNKNOWN output bit %0d %s", i, when);
            end
        end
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
        $display("controller_tb: reset");
        #3 reset_n = 0;
        #20 count_unknown("in reset");
        reset_n = 1;
        @(posedge clk);
        count_unknown("after reset");

        $display("controller_tb: trim registers");
        trim_offset = 6'd11;
        trim_ref = 6'd50;
        #5 trim_load = 1;
        #5 trim_load = 0;
        checks++;
        if ((offset_x ^ 6'd32) !== 6'd11 || (ref_x ^ 6'd32) !== 6'd50) begin
            failures++;
            $display("FAIL trim registers %0d %0d", offset_x ^ 6'd32, ref_x ^ 6'd32);
        end

        $display("controller_tb: normal conversions");
        foreach (volts_list[i]) expect_code(volts_list[i]);
        for (int step = -40; step <= 40; step++) expect_code(step * 0.0193 + 0.00011);

        $display("controller_tb: test-mode conversions");
        foreach (volts_list[i]) expect_fine(volts_list[i]);

        $display("controller_tb: %0d checks", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
