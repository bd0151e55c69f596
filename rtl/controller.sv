// kunpipe controller
`timescale 1ns/1ps

module controller (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       start,
    input  logic       cal,
    input  logic [1:0] cal_sel,
    input  logic [5:0] trim_offset,
    input  logic [5:0] trim_ref,
    input  logic       trim_load,
    input  logic [5:0] flash,
    input  logic       rsd_hi,
    input  logic       rsd_lo,
    input  logic       final_q,
    output logic [9:0] code,
    output logic [2:0] fine,
    output logic       done,
    output logic       cal_done,
    output logic [5:0] offset_x,
    output logic [5:0] ref_x,
    output logic       sel_in_n,
    output logic       sel_mid,
    output logic       sel_gain,
    output logic       c0p,
    output logic       c1p,
    output logic       c0n,
    output logic       ra_amp1,
    output logic       rb_smp1,
    output logic       ra_smpr2,
    output logic       rb_amp2,
    output logic       amp_r,
    output logic       run_p
);

    // Every output is 0 in reset, which is also what the simulator holds before
    // the first event, so the operating point is the idle state. Trim codes are
    // therefore stored exclusive-or 32 and mid-scale is all zeros.

    logic       busy, test;
    logic [3:0] cycle;
    logic       stop_n;

    logic       frozen, final_read, holding;
    logic       cal_held;
    logic [1:0] cal_sel_held;
    logic [5:0] offset_loaded, ref_loaded, offset_held, ref_held;
    logic       cal_in_use;
    logic [1:0] cal_sel_in_use;
    logic [5:0] offset_requested, ref_requested;
    logic [1:0] cal_sel_requested;

    logic signed [2:0] df;
    logic signed [1:0] d1, d2, d3, d4, d5, d6, d7, d8, d9, d10;
    logic              bit_normal, bit_test;

    // Sequence conversions of 10 cycles
    logic       busy_next;
    logic [3:0] cycle_next;
    logic       test_next;
    logic       launch;
    logic       search_launch, start_allowed;

    always_comb begin
        busy_next  = busy;
        cycle_next = cycle;
        test_next  = test;
        launch     = 1'b0;
        if (busy && cycle != 4'd9) begin
            cycle_next = cycle + 4'd1;
        end else if (start_allowed || search_launch) begin
            busy_next  = 1'b1;
            cycle_next = 4'd0;
            test_next  = cal;
            launch     = 1'b1;
        end else begin
            busy_next  = 1'b0;
        end
    end

    function automatic logic in_cycles(input logic on, input logic [3:0] at, input logic [3:0] first, input logic [3:0] last);
        return on && at >= first && at <= last;
    endfunction

    function automatic logic signed [1:0] rsd_digit(input logic hi, input logic lo);
        return $signed({1'b0, hi}) + $signed({1'b0, lo}) - 2'sd1;
    endfunction

    function automatic logic signed [2:0] flash_digit(input logic [5:0] levels);
        logic signed [3:0] ones;
        ones = '0;
        for (int i = 0; i < 6; i++) ones += $signed({3'b000, levels[i]});
        return 3'(ones - 4'sd3);
    endfunction

    // Weight the digits in eighths of an LSB
    logic signed [15:0] sum8;
    always_comb begin
        sum8 = 16'sd1024 * df + 16'sd512 * d1 + 16'sd256 * d2 + 16'sd128 * d3
             + 16'sd64 * d4 + 16'sd32 * d5 + 16'sd16 * d6 + 16'sd8 * d7;
        if (test) sum8 += 16'sd4 * d8 + 16'sd2 * d9 + 16'sd1 * d10;
    end

    logic signed [15:0] code8;
    always_comb begin
        if (test) code8 = 16'sd4095 + sum8 + 16'($unsigned(bit_test));
        else      code8 = 16'sd4088 + sum8 + 16'(8 * $unsigned(bit_normal));
        if (code8 < 0)          code8 = 16'sd0;
        else if (code8 > 8191)  code8 = 16'sd8191;
    end

    // Rising edge: P1 windows, captures of P1-ended decisions
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            busy       <= 1'b0;
            cycle      <= 4'd0;
            test       <= 1'b0;
            c0p        <= 1'b0;
            c1p        <= 1'b0;
            ra_amp1    <= 1'b0;
            rb_smp1    <= 1'b0;
            run_p      <= 1'b0;
            frozen     <= 1'b0;
            df         <= '0;
            d2   <= '0;
            d4   <= '0;
            d6   <= '0;
            d8   <= '0;
            d10  <= '0;
            bit_normal <= 1'b0;
            code       <= '0;
            fine       <= '0;
            done       <= 1'b0;
        end else begin
            busy    <= busy_next;
            cycle   <= cycle_next;
            test    <= test_next;
            c0p     <= in_cycles(busy_next, cycle_next, 4'd0, 4'd0);
            c1p     <= in_cycles(busy_next, cycle_next, 4'd1, 4'd1);
            ra_amp1 <= in_cycles(busy_next, cycle_next, 4'd1, test_next ? 4'd5 : 4'd4);
            rb_smp1 <= in_cycles(busy_next, cycle_next, 4'd1, test_next ? 4'd5 : 4'd3);
            run_p   <= in_cycles(busy_next, cycle_next, 4'd1, test_next ? 4'd6 : 4'd5);
            frozen  <= in_cycles(busy_next, cycle_next, 4'd0, test_next ? 4'd6 : 4'd4);

            // Each decision is read at the second edge after it, when its latch has held for a whole phase
            if (busy_next) begin
                case (cycle_next)
                    4'd1: df <= flash_digit(flash);
                    4'd2: d2 <= rsd_digit(rsd_hi, rsd_lo);
                    4'd3: d4 <= rsd_digit(rsd_hi, rsd_lo);
                    4'd4: d6 <= rsd_digit(rsd_hi, rsd_lo);
                    4'd5: begin
                        d8   <= rsd_digit(rsd_hi, rsd_lo);
                        bit_normal <= final_q;
                    end
                    4'd6: d10 <= rsd_digit(rsd_hi, rsd_lo);
                    default: ;
                endcase
            end

            // Publish the code one cycle after its last decision
            done <= 1'b0;
            if (busy && ((!test && cycle == 4'd5) || (test && cycle == 4'd6))) begin
                code <= code8[12:3];
                fine <= test ? code8[2:0] : 3'd0;
                done <= 1'b1;
            end
        end
    end

    // Falling edge: P2 windows, captures of P2-ended decisions
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            c0n      <= 1'b0;
            ra_smpr2 <= 1'b0;
            rb_amp2  <= 1'b0;
            stop_n   <= 1'b0;
            final_read <= 1'b0;
            d1 <= '0;
            d3 <= '0;
            d5 <= '0;
            d7 <= '0;
            d9 <= '0;
            bit_test <= 1'b0;
        end else begin
            c0n      <= in_cycles(busy, cycle, 4'd0, 4'd0);
            ra_smpr2 <= in_cycles(busy, cycle, 4'd1, test ? 4'd4 : 4'd3);
            rb_amp2  <= in_cycles(busy, cycle, 4'd1, test ? 4'd5 : 4'd3);
            stop_n   <= busy && cycle == (test ? 4'd6 : 4'd5);
            final_read <= busy && test && cycle == 4'd6;
            if (busy) begin
                case (cycle)
                    4'd1: d1 <= rsd_digit(rsd_hi, rsd_lo);
                    4'd2: d3 <= rsd_digit(rsd_hi, rsd_lo);
                    4'd3: d5 <= rsd_digit(rsd_hi, rsd_lo);
                    4'd4: d7 <= rsd_digit(rsd_hi, rsd_lo);
                    4'd5: d9 <= rsd_digit(rsd_hi, rsd_lo);
                    4'd6: bit_test <= final_q;
                    default: ;
                endcase
            end
        end
    end

    // The RSD amplifier runs from c1 P1 until half a cycle after its last phase
    assign amp_r = run_p && !stop_n;

    // Trim search
    // Each step's conversion is launched on the second rising edge after the step moves the inputs
    // or a trim code, so the taps and VR2 get 2 us at the 1 MHz clock before the front samples.
    localparam logic [1:0] SEARCH_IDLE = 2'd0, SEARCH_SETTLE = 2'd1, SEARCH_CONVERT = 2'd2, SEARCH_FINISHED = 2'd3;
    localparam logic [1:0] SETTLE_EDGES = 2'd2;
    localparam int         TOP_BIT = 5;

    logic [1:0]  request_sync;
    logic        request, armed, search_running;
    logic [1:0]  search_state;
    logic [1:0]  settle_count;
    logic        gain_phase, zero_step, accepted_any, rejected_any;
    logic [2:0]  search_bit;
    logic [5:0]  search_base, search_offset, search_ref;
    logic [12:0] reading_low, reading_high, mid_reading;
    logic        search_owns, load_mark, load_toggle, use_search;

    // x = (reading + 1/2) / 8 LSB, so the offset miss is counted in sixteenths and the span's halves cancel
    function automatic logic signed [15:0] miss(input logic gain, input logic [12:0] reading, input logic [12:0] mid);
        if (gain) return $signed({3'b000, reading}) - $signed({3'b000, mid}) - 16'sd3072;
        return 16'sd2 * $signed({3'b000, reading}) + 16'sd1 - 16'sd8192;
    endfunction

    function automatic logic [15:0] magnitude(input logic signed [15:0] value);
        return value < 0 ? 16'(-value) : 16'(value);
    endfunction

    // Take CAL high with CAL_SEL 0 through two stages, reset high so that a level held through reset starts nothing
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) request_sync <= 2'b11;
        else          request_sync <= {request_sync[0], cal && cal_sel == 2'd0};
    end
    assign request = request_sync[1];

    // Launch no step once CAL has fallen, although the request takes two more edges to follow it
    assign search_running = search_state == SEARCH_SETTLE || search_state == SEARCH_CONVERT;
    assign search_launch  = request && cal && cal_sel == 2'd0
                         && search_state == SEARCH_SETTLE && settle_count == SETTLE_EDGES - 2'd1;
    assign start_allowed  = start && !(request && (armed || search_running));

    // Decide one step
    logic [12:0] reading;
    logic        accept;
    assign reading = {code, fine};

    // The offset search keeps a trial whose x is still short of 512, the gain search one whose span still reaches 384
    always_comb begin
        if (gain_phase) accept = miss(1'b1, reading, mid_reading) >= 0;
        else            accept = miss(1'b0, reading, mid_reading) < 0;
    end

    logic [1:0]  search_state_next, settle_count_next;
    logic        gain_phase_next, zero_step_next, accepted_any_next, rejected_any_next, armed_next;
    logic        search_owns_next, cal_done_next, keep_high, moving, finishing;
    logic [2:0]  search_bit_next;
    logic [5:0]  search_base_next, search_offset_next, search_ref_next, trial, kept;
    logic [12:0] reading_low_next, reading_high_next, mid_reading_next;

    always_comb begin
        search_state_next  = search_state;
        settle_count_next  = settle_count;
        gain_phase_next    = gain_phase;
        zero_step_next     = zero_step;
        accepted_any_next  = accepted_any;
        rejected_any_next  = rejected_any;
        search_bit_next    = search_bit;
        search_base_next   = search_base;
        search_offset_next = search_offset;
        search_ref_next    = search_ref;
        reading_low_next   = reading_low;
        reading_high_next  = reading_high;
        mid_reading_next   = mid_reading;
        search_owns_next   = search_owns;
        cal_done_next      = cal_done;
        armed_next         = armed || !request;
        trial              = '0;
        kept               = '0;
        keep_high          = 1'b0;
        moving             = 1'b0;
        finishing          = 1'b0;

        if (!request) begin
            // CAL low or CAL_SEL moved: stop and keep the codes in use
            search_state_next = SEARCH_IDLE;
            gain_phase_next   = 1'b0;
            cal_done_next     = 1'b0;
        end else begin
            case (search_state)
                SEARCH_IDLE: begin
                    if (armed && !busy) begin
                        // Start the offset search at its MSB, Ref2 at mid code
                        armed_next         = 1'b0;
                        search_owns_next   = 1'b1;
                        gain_phase_next    = 1'b0;
                        zero_step_next     = 1'b0;
                        accepted_any_next  = 1'b0;
                        rejected_any_next  = 1'b0;
                        search_bit_next    = 3'(TOP_BIT);
                        search_base_next   = '0;
                        search_offset_next = 6'd32 ^ 6'd32;
                        search_ref_next    = 6'd32 ^ 6'd32;
                        search_state_next  = SEARCH_SETTLE;
                        settle_count_next  = '0;
                    end
                end

                SEARCH_SETTLE: begin
                    if (settle_count != SETTLE_EDGES - 2'd1) settle_count_next = settle_count + 2'd1;
                    else if (search_launch && launch)      search_state_next = SEARCH_CONVERT;
                end

                SEARCH_CONVERT: begin
                    if (done) begin
                        // Keep the readings of the latest kept and the latest refused trial,
                        // which at the end are those of the final code and the code above it
                        if (zero_step) begin
                            reading_low_next = reading;
                            finishing = 1'b1;
                        end else begin
                            if (accept) begin
                                search_base_next  = search_base | 6'(1 << search_bit);
                                reading_low_next  = reading;
                                accepted_any_next = 1'b1;
                            end else begin
                                reading_high_next = reading;
                                rejected_any_next = 1'b1;
                            end

                            if (search_bit != 3'd0) begin
                                search_bit_next = search_bit - 3'd1;
                                trial  = search_base_next | 6'(1 << search_bit_next);
                                moving = 1'b1;
                            end else if (!accepted_any_next) begin
                                // Every trial was refused, so code 0 has no reading yet
                                zero_step_next = 1'b1;
                                trial  = '0;
                                moving = 1'b1;
                            end else begin
                                finishing = 1'b1;
                            end
                        end

                        // Move to the next trial
                        if (moving) begin
                            if (gain_phase) search_ref_next = trial ^ 6'd32;
                            else            search_offset_next = trial ^ 6'd32;
                            search_state_next = SEARCH_SETTLE;
                            settle_count_next = '0;
                        end

                        // Keep the nearer of the final pair, the lower one on a tie
                        if (finishing) begin
                            keep_high = rejected_any_next
                                && magnitude(miss(gain_phase, reading_high_next, mid_reading))
                                   < magnitude(miss(gain_phase, reading_low_next, mid_reading));
                            kept = search_base_next + 6'(keep_high);
                            if (!gain_phase) begin
                                // Start the gain search with the offset code found and that code's x(T8)
                                search_offset_next = kept ^ 6'd32;
                                mid_reading_next   = keep_high ? reading_high_next : reading_low_next;
                                gain_phase_next    = 1'b1;
                                zero_step_next     = 1'b0;
                                accepted_any_next  = 1'b0;
                                rejected_any_next  = 1'b0;
                                search_bit_next    = 3'(TOP_BIT);
                                search_base_next   = '0;
                                search_ref_next    = 6'd32 ^ 6'd32;
                                search_state_next  = SEARCH_SETTLE;
                                settle_count_next  = '0;
                            end else begin
                                search_ref_next   = kept ^ 6'd32;
                                gain_phase_next   = 1'b0;
                                cal_done_next     = 1'b1;
                                search_state_next = SEARCH_FINISHED;
                            end
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            search_state  <= SEARCH_IDLE;
            settle_count  <= '0;
            armed         <= 1'b0;
            gain_phase    <= 1'b0;
            zero_step     <= 1'b0;
            accepted_any  <= 1'b0;
            rejected_any  <= 1'b0;
            search_bit    <= '0;
            search_base   <= '0;
            search_offset <= '0;
            search_ref    <= '0;
            reading_low   <= '0;
            reading_high  <= '0;
            mid_reading   <= '0;
            search_owns   <= 1'b0;
            load_mark     <= 1'b0;
            cal_done      <= 1'b0;
        end else begin
            search_state  <= search_state_next;
            settle_count  <= settle_count_next;
            armed         <= armed_next;
            gain_phase    <= gain_phase_next;
            zero_step     <= zero_step_next;
            accepted_any  <= accepted_any_next;
            rejected_any  <= rejected_any_next;
            search_bit    <= search_bit_next;
            search_base   <= search_base_next;
            search_offset <= search_offset_next;
            search_ref    <= search_ref_next;
            reading_low   <= reading_low_next;
            reading_high  <= reading_high_next;
            mid_reading   <= mid_reading_next;
            search_owns   <= search_owns_next;
            cal_done      <= cal_done_next;
            if (search_running) load_mark <= load_toggle;
        end
    end

    // Use the search's codes from its start until the next TRIM_LOAD edge after it ends
    // TRIM_LOAD is ignored while the search runs. Its edges are counted in a toggle, which the
    // search copies on every cycle, so a load after the search ends takes effect at once.
    assign use_search        = search_running || (search_owns && load_mark == load_toggle);
    assign offset_requested  = use_search ? search_offset : offset_loaded;
    assign ref_requested     = use_search ? search_ref : ref_loaded;
    assign cal_sel_requested = gain_phase ? 2'd2 : cal_sel;

    // Capture trim codes from the pins in any mode
    always_ff @(posedge trim_load or negedge reset_n) begin
        if (!reset_n) begin
            offset_loaded <= '0;
            ref_loaded    <= '0;
            load_toggle   <= 1'b0;
        end else begin
            offset_loaded <= trim_offset ^ 6'd32;
            ref_loaded    <= trim_ref ^ 6'd32;
            load_toggle   <= !load_toggle;
        end
    end

    // Hold the settings from the launch edge until the last decision is read
    // on the rising edge into c5 (normal) or the falling edge in c6 (test).
    // The launch edge takes the pins and the TRIM_LOAD codes without a synchroniser. A change
    // close enough to upset it falls within the 2 us that the taps need, so only a conversion
    // that must be discarded anyway can read a mixed value, and the next one reads the pins again.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cal_held     <= 1'b0;
            cal_sel_held <= '0;
            offset_held  <= '0;
            ref_held     <= '0;
        end else if (launch) begin
            cal_held     <= cal;
            cal_sel_held <= cal_sel_requested;
            offset_held  <= offset_requested;
            ref_held     <= ref_requested;
        end
    end

    assign holding = frozen && !final_read;

    // Pass changes through at once outside that window, and select the input in reset
    assign offset_x       = holding ? offset_held : offset_requested;
    assign ref_x          = holding ? ref_held : ref_requested;
    assign cal_in_use     = holding ? cal_held : cal && reset_n;
    assign cal_sel_in_use = holding ? cal_sel_held : cal_sel_requested;

    // Select the converter input
    assign sel_in_n = cal_in_use && cal_sel_in_use != 2'd3;
    assign sel_mid  = cal_in_use && (cal_sel_in_use == 2'd0 || cal_sel_in_use == 2'd1);
    assign sel_gain = cal_in_use && cal_sel_in_use == 2'd2;

endmodule
