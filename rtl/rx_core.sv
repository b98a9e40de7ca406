// ============================================================================
// rx_core.sv   Receiver slice digital core
// ============================================================================

module rx_core (
    input  logic         wordclk,
    input  logic         rst_n,
    input  logic         vddd_good,

    input  logic [63:0]  msb,
    input  logic [63:0]  lsb,
    input  logic [7:0]   mon,
    input  logic         cm_ok,
    input  logic         term_cmp,

    output logic         en,
    output logic         cal,
    output logic [1:0]   pk,
    output logic [3:0]   term_gray,
    output logic [8:0]   code_u,
    output logic [8:0]   code_m,
    output logic [8:0]   code_l,
    output logic [8:0]   code_x,

    output logic [127:0] word_msb,
    output logic [127:0] word_lsb,
    output logic         word_valid,

    input  logic [5:0]   addr,
    input  logic [15:0]  wdata,
    input  logic         we,
    output logic [15:0]  rdata,

    output logic [2:0]   state,
    output logic [3:0]   fail_cause
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    typedef enum logic [2:0] {
        POWER  = 3'd0,
        TERM   = 3'd1,
        OFFSET = 3'd2,
        LEVEL  = 3'd3,
        LOCK   = 3'd4,
        TRACK  = 3'd5,
        FAIL   = 3'd6
    } state_t;

    typedef enum logic [1:0] {
        PROBE_IDLE = 2'd0,
        PROBE_UP   = 2'd1,
        PROBE_BACK = 2'd2,
        PROBE_DOWN = 2'd3
    } probe_t;

    // budgets in word clocks (4 ns)
    localparam int POWER_BUDGET  = 500;
    localparam int TERM_BUDGET   = 250;
    localparam int OFFSET_BUDGET = 1250;
    localparam int LEVEL_BUDGET  = 5000;
    localparam int LOCK_BUDGET   = 500;

    localparam logic [3:0] CAUSE_NONE             = 4'd0;
    localparam logic [3:0] CAUSE_VDDD             = 4'd1;
    localparam logic [3:0] CAUSE_CM               = 4'd2;
    localparam logic [3:0] CAUSE_TERM_TIMEOUT     = 4'd3;
    localparam logic [3:0] CAUSE_TERM_SIGN        = 4'd4;
    localparam logic [3:0] CAUSE_OFFSET_TIMEOUT   = 4'd5;
    localparam logic [3:0] CAUSE_OFFSET_RANGE     = 4'd6;
    localparam logic [3:0] CAUSE_LEVEL_TIMEOUT    = 4'd7;
    localparam logic [3:0] CAUSE_LEVEL_RANGE      = 4'd8;
    localparam logic [3:0] CAUSE_LEVEL_SPAN       = 4'd9;
    localparam logic [3:0] CAUSE_LEVEL_ORDER      = 4'd10;
    localparam logic [3:0] CAUSE_LOCK_TIMEOUT     = 4'd11;
    localparam logic [3:0] CAUSE_LOCK_DENSITY     = 4'd12;
    localparam logic [3:0] CAUSE_LOCK_TRANSITIONS = 4'd13;
    localparam logic [3:0] CAUSE_CM_LOST          = 4'd14;

    // dwell of the loops in words (8 ns)
    localparam int WAIT_WORDS  = 6;
    localparam int COUNT_WORDS = 16;

    localparam int SETTLE_PAIRS = 12;
    localparam int CM_SETTLE    = 64;
    localparam int CM_LOST      = 16;
    localparam int TERM_WAIT    = 32;
    localparam int TERM_SAMPLES = 16;
    localparam int TERM_PERIOD  = 16384;

    // 100 mV at 1.6 mV per code, and 0.4 and 0.6 of 4096 bits
    localparam int SPAN_MIN = 63;
    localparam int ONES_MIN = 1639;
    localparam int ONES_MAX = 2457;

    localparam logic signed [13:0] CODE_MAX = 14'sd255;
    localparam logic signed [13:0] CODE_MIN = -14'sd256;

    function automatic logic [8:0] saturate(input logic signed [13:0] value);
        if (value > CODE_MAX)      return 9'h0FF;
        else if (value < CODE_MIN) return 9'h100;
        else                       return value[8:0];
    endfunction

    function automatic logic at_end(input logic signed [13:0] value);
        return (value >= CODE_MAX) || (value <= CODE_MIN);
    endfunction

    // A coarse step of X moves a median by up to 112 codes when every
    // decision falls on one side, so in the coarse gear a code may lie that
    // far beyond its end before the level counts as out of range.
    localparam logic signed [13:0] COARSE_REACH = 14'sd112;

    function automatic logic beyond_reach(input logic signed [13:0] value);
        return (value > CODE_MAX + COARSE_REACH) || (value < CODE_MIN - COARSE_REACH);
    endfunction

    // offset binary of the search to two's complement
    function automatic logic [8:0] to_code(input logic [8:0] search);
        return search ^ 9'h100;
    endfunction

    // th_dac reads d8 as the sign and gives -(magnitude + 1) steps with d8
    // high, so its port carries code[7:0] xor {8{code[8]}}. The mapping is
    // its own inverse and turns the port back into two's complement.
    function automatic logic [8:0] dac_port(input logic [8:0] code);
        return {code[8], code[7:0] ^ {8{code[8]}}};
    endfunction

    // Sums of up to 20 bits that must settle in one word clock split at bit
    // 8 and add the upper part for both carries, to shorten the carry chain.
    function automatic logic [19:0] quick_add(input logic [19:0] a, input logic [19:0] b);
        logic [8:0]  low;
        logic [11:0] high, high_up;
        low     = 9'(a[7:0]) + 9'(b[7:0]);
        high    = a[19:8] + b[19:8];
        high_up = a[19:8] + b[19:8] + 12'd1;
        return {low[8] ? high_up : high, low[7:0]};
    endfunction

    // ------------------------------------------------------------------------
    // Reset and input synchronisers
    // ------------------------------------------------------------------------

    logic [1:0] reset_pipe;
    logic       core_rst_n;

    always_ff @(posedge wordclk or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign core_rst_n = reset_pipe[1];

    logic [1:0] vddd_pipe, cm_pipe, cmp_pipe;
    logic       vddd_s, cm_s, cmp_s;

    always_ff @(posedge wordclk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            vddd_pipe <= 2'b00;
            cm_pipe   <= 2'b00;
            cmp_pipe  <= 2'b00;
        end else begin
            vddd_pipe <= {vddd_pipe[0], vddd_good};
            cm_pipe   <= {cm_pipe[0], cm_ok};
            cmp_pipe  <= {cmp_pipe[0], term_cmp};
        end
    end

    assign vddd_s = vddd_pipe[1];
    assign cm_s   = cm_pipe[1];
    assign cmp_s  = cmp_pipe[1];

    // ------------------------------------------------------------------------
    // Word capture and final 1:2
    // ------------------------------------------------------------------------

    logic [63:0]  msb_in, lsb_in, msb_early, lsb_early;
    logic [7:0]   mon_in, mon_early;
    logic [15:0]  word_mon;
    logic         second_half;

    always_ff @(posedge wordclk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            msb_in      <= '0;
            lsb_in      <= '0;
            mon_in      <= '0;
            msb_early   <= '0;
            lsb_early   <= '0;
            mon_early   <= '0;
            second_half <= 1'b0;
            word_msb    <= '0;
            word_lsb    <= '0;
            word_mon    <= '0;
            word_valid  <= 1'b0;
        end else begin
            msb_in      <= msb;
            lsb_in      <= lsb;
            mon_in      <= mon;
            second_half <= ~second_half;
            word_valid  <= second_half;

            if (second_half) begin
                word_msb <= {msb_in, msb_early};
                word_lsb <= {lsb_in, lsb_early};
                word_mon <= {mon_in, mon_early};
            end else begin
                msb_early <= msb_in;
                lsb_early <= lsb_in;
                mon_early <= mon_in;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Word statistics
    // ------------------------------------------------------------------------

    logic       stats_valid, transitions, level_view;
    logic [7:0] msb_ones, lsb_ones;
    logic [4:0] mon_ones;
    logic [8:0] errors;
    logic       error_seen;

    word_stats stats (
        .clk         (wordclk),
        .rst_n       (core_rst_n),
        .word_valid  (word_valid),
        .word_msb    (word_msb),
        .word_lsb    (word_lsb),
        .early_msb   ({msb_in, msb_early}),
        .early_lsb   ({lsb_in, lsb_early}),
        .word_mon    (word_mon),
        .level_view  (level_view),
        .stats_valid (stats_valid),
        .msb_ones    (msb_ones),
        .lsb_ones    (lsb_ones),
        .mon_ones    (mon_ones),
        .error_seen  (error_seen),
        .errors      (errors),
        .transitions (transitions)
    );

    // ------------------------------------------------------------------------
    // Register writes
    // ------------------------------------------------------------------------

    logic       run, restart, snapshot, clear_counters;
    logic       unused_wdata;
    logic [1:0] peaking;
    logic [4:0] force_enable;
    logic [8:0] force_u, force_m, force_l, force_x;
    logic [3:0] force_term;

    assign unused_wdata = ^wdata[15:9];

    always_ff @(posedge wordclk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            run            <= 1'b1;
            restart        <= 1'b0;
            snapshot       <= 1'b0;
            clear_counters <= 1'b0;
            peaking        <= 2'd0;
            force_enable   <= '0;
            force_u        <= '0;
            force_m        <= '0;
            force_l        <= '0;
            force_x        <= '0;
            force_term     <= 4'd8;
        end else begin
            restart        <= 1'b0;
            snapshot       <= 1'b0;
            clear_counters <= 1'b0;

            if (we) begin
                case (addr)
                    6'h00: begin
                        run            <= wdata[0];
                        restart        <= wdata[1];
                        snapshot       <= wdata[2];
                        clear_counters <= wdata[3];
                    end
                    6'h01: peaking      <= wdata[1:0];
                    6'h02: force_enable <= wdata[4:0];
                    6'h03: force_u      <= wdata[8:0];
                    6'h04: force_m      <= wdata[8:0];
                    6'h05: force_l      <= wdata[8:0];
                    6'h06: force_x      <= wdata[8:0];
                    6'h07: force_term   <= wdata[3:0];
                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Dwell windows
    // ------------------------------------------------------------------------
    // Every code change is followed by WAIT_WORDS words that are not counted,
    // because the slicer, deserialiser and word pipeline still carry symbols
    // decided under the old code.

    state_t      seq_state, previous_state;
    logic        state_entry;
    logic [4:0]  dwell_count;
    logic        window_done;
    logic [11:0] sum_msb, sum_lsb;
    logic [8:0]  sum_mon;
    logic        sum_errors;
    logic        sum_changes;

    assign state_entry = (seq_state != previous_state);

    // The view follows the state a clock late, which the uncounted words
    // after every state change cover.
    always_ff @(posedge wordclk or negedge core_rst_n) begin
        if (!core_rst_n) level_view <= 1'b0;
        else             level_view <= (seq_state == LEVEL);
    end

    always_ff @(posedge wordclk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            dwell_count <= '0;
            window_done <= 1'b0;
            sum_msb     <= '0;
            sum_lsb     <= '0;
            sum_mon     <= '0;
            sum_errors  <= 1'b0;
            sum_changes <= 1'b0;
        end else begin
            window_done <= 1'b0;

            if (state_entry) begin
                dwell_count <= '0;
            end else if (stats_valid) begin
                if (dwell_count < 5'(WAIT_WORDS)) begin
                    dwell_count <= dwell_count + 5'd1;
                    sum_msb     <= '0;
                    sum_lsb     <= '0;
                    sum_mon     <= '0;
                    sum_errors  <= 1'b0;
                    sum_changes <= 1'b0;
                end else begin
                    sum_msb     <= sum_msb + 12'(msb_ones);
                    sum_lsb     <= sum_lsb + 12'(lsb_ones);
                    sum_mon     <= sum_mon + 9'(mon_ones);
                    sum_errors  <= sum_errors | error_seen;
                    sum_changes <= sum_changes | transitions;

                    if (dwell_count == 5'(WAIT_WORDS + COUNT_WORDS - 1)) begin
                        dwell_count <= '0;
                        window_done <= 1'b1;
                    end else begin
                        dwell_count <= dwell_count + 5'd1;
                    end
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Level loop arithmetic
    // ------------------------------------------------------------------------
    // X's medians carry 3 fraction bits, U's and L's own medians 6, because
    // they see eight times as many decisions in a window. All are relative to
    // the slicer's trim. The coarse gear multiplies X's steps by 4 and U's
    // and L's by 2, as X updates each median only every second window.

    logic signed [8:0]  trim_u, trim_m, trim_l, trim_x;
    logic signed [15:0] top_x, bottom_x;
    logic signed [17:0] top_u, bottom_l;
    logic               level_side;

    logic signed [13:0] top_x_int, bottom_x_int, top_u_int, bottom_l_int;

    assign top_x_int    = 14'(top_x >>> 3);
    assign bottom_x_int = 14'(bottom_x >>> 3);
    assign top_u_int    = 14'(top_u >>> 6);
    assign bottom_l_int = 14'(bottom_l >>> 6);

    // Sums that step with X's medians hold X's codes and M's code, so both
    // reach their ports one clock after a step, as the medians do.
    logic signed [17:0] top_code8, bottom_code8;       // 8 trim_x + median
    logic signed [16:0] level_sum;                     // top_x + bottom_x
    logic signed [18:0] mid_code16;                    // 16 trim_m + level_sum + 8
    logic signed [16:0] upper_eighths, lower_eighths;  // outer medians in eighths

    // outer thresholds at two thirds from mid, 683/2048 standing for 1/3
    // The code trim + ((2 outer + mid) 683 + 8192) / 16384 is reduced to two
    // carry-save rows in one clock and added in the next, the upper half for
    // both values of the lower half's carry. U and L thus reach their ports
    // three clocks after a step, which the six words left uncounted after a
    // code change cover. In LEVEL the outer median is U's (L's) own.
    localparam int SCALED = 28;

    function automatic logic [2*SCALED-1:0] compress(input logic [SCALED-1:0] a, b, c);
        return {(a & b | a & c | b & c) << 1, a ^ b ^ c};
    endfunction

    function automatic logic [2*SCALED-1:0] scaled_rows(input logic signed [16:0] outer,
                                                        input logic signed [16:0] mid,
                                                        input logic signed [8:0]  trim);
        logic [SCALED-1:0]   terms [13];
        logic [SCALED-1:0]   first [9];
        logic [SCALED-1:0]   second [6];
        logic [SCALED-1:0]   third [4];
        logic [SCALED-1:0]   fourth [3];
        logic [2*SCALED-1:0] rows;

        // 1366 outer + 683 mid + 16384 trim + 8192
        terms[0]  = SCALED'(outer) << 1;
        terms[1]  = SCALED'(outer) << 2;
        terms[2]  = SCALED'(outer) << 4;
        terms[3]  = SCALED'(outer) << 6;
        terms[4]  = SCALED'(outer) << 8;
        terms[5]  = SCALED'(outer) << 10;
        terms[6]  = SCALED'(mid);
        terms[7]  = SCALED'(mid) << 1;
        terms[8]  = SCALED'(mid) << 3;
        terms[9]  = SCALED'(mid) << 5;
        terms[10] = SCALED'(mid) << 7;
        terms[11] = SCALED'(mid) << 9;
        terms[12] = {14'(trim), 14'd8192};

        // carry-save tree, 13 rows to 2
        for (int i = 0; i < 4; i++) begin
            rows = compress(terms[3*i], terms[3*i + 1], terms[3*i + 2]);
            first[2*i]     = rows[SCALED-1:0];
            first[2*i + 1] = rows[2*SCALED-1:SCALED];
        end
        first[8] = terms[12];
        for (int i = 0; i < 3; i++) begin
            rows = compress(first[3*i], first[3*i + 1], first[3*i + 2]);
            second[2*i]     = rows[SCALED-1:0];
            second[2*i + 1] = rows[2*SCALED-1:SCALED];
        end
        for (int i = 0; i < 2; i++) begin
            rows = compress(second[3*i], second[3*i + 1], second[3*i + 2]);
            third[2*i]     = rows[SCALED-1:0];
            third[2*i + 1] = rows[2*SCALED-1:SCALED];
        end
        rows = compress(third[0], third[1], third[2]);
        fourth[0] = rows[SCALED-1:0];
        fourth[1] = rows[2*SCALED-1:SCALED];
        fourth[2] = third[3];
        return compress(fourth[0], fourth[1], fourth[2]);
    endfunction

    logic [SCALED-1:0]  upper_sum, upper_carry, lower_sum, lower_carry;
    logic [13:0]        upper_high, upper_high_up, lower_high, lower_high_up;
    logic               upper_low_carry, lower_low_carry;
    logic signed [13:0] upper_code, lower_code;

    always_ff @(posedge wordclk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            upper_sum       <= '0;
            upper_carry     <= '0;
            lower_sum       <= '0;
            lower_carry     <= '0;
            upper_high      <= '0;
            upper_high_up   <= '0;
            lower_high      <= '0;
            lower_high_up   <= '0;
            upper_low_carry <= 1'b0;
            lower_low_carry <= 1'b0;
        end else begin
            {upper_carry, upper_sum} <= scaled_rows(upper_eighths, level_sum >>> 1, trim_u);
            {lower_carry, lower_sum} <= scaled_rows(lower_eighths, level_sum >>> 1, trim_l);

            upper_high      <= upper_sum[27:14] + upper_carry[27:14];
            upper_high_up   <= upper_sum[27:14] + upper_carry[27:14] + 14'd1;
            lower_high      <= lower_sum[27:14] + lower_carry[27:14];
            lower_high_up   <= lower_sum[27:14] + lower_carry[27:14] + 14'd1;
            upper_low_carry <= 1'((15'(upper_sum[13:0]) + 15'(upper_carry[13:0])) >> 14);
            lower_low_carry <= 1'((15'(lower_sum[13:0]) + 15'(lower_carry[13:0])) >> 14);
        end
    end

    assign upper_code = $signed(upper_low_carry ? upper_high_up : upper_high);
    assign lower_code = $signed(lower_low_carry ? lower_high_up : lower_high);

    // window of 1/8 of X's median plus 8 codes, against about 3 % DAC mismatch
    // The bounds follow top_x by two clocks and top_x follows the step by
    // one, so the clamp a clock after a step still sees the window of the
    // median before it.
    logic signed [17:0] top_wide, bottom_wide, top_window, bottom_window;
    logic signed [17:0] upper_low, upper_high_bound, lower_low, lower_high_bound;

    assign top_wide    = 18'(top_x) <<< 3;
    assign bottom_wide = 18'(bottom_x) <<< 3;

    always_ff @(posedge wordclk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            top_window       <= '0;
            bottom_window    <= '0;
            upper_low        <= '0;
            upper_high_bound <= '0;
            lower_low        <= '0;
            lower_high_bound <= '0;
        end else begin
            top_window       <= 18'(top_x < 0 ? -17'(top_x) : 17'(top_x)) + 18'sd512;
            bottom_window    <= 18'(bottom_x < 0 ? -17'(bottom_x) : 17'(bottom_x)) + 18'sd512;
            upper_low        <= top_wide - top_window;
            upper_high_bound <= top_wide + top_window;
            lower_low        <= bottom_wide - bottom_window;
            lower_high_bound <= bottom_wide + bottom_window;
        end
    end

    // ------------------------------------------------------------------------
    // Code targets
    // ------------------------------------------------------------------------

    logic [8:0]         search_u, search_m, search_l, search_x;
    logic               offset_phase;
    logic signed [13:0] base_u, base_l;
    logic signed [13:0] target_u, target_m, target_l, target_x;
    logic signed [13:0] x_top_code, x_bottom_code, mid_int, mid_upper, mid_lower;
    logic               range_end, range_far, span_short, order_wrong;
    logic [4:0]         code_ends, code_far;

    assign x_top_code    = 14'(top_code8 >>> 3);
    assign x_bottom_code = 14'(bottom_code8 >>> 3);

    // U and L outside LOCK and TRACK, one clock behind their sources
    always_ff @(posedge wordclk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            base_u <= '0;
            base_l <= '0;
        end else begin
            case (seq_state)
                OFFSET: begin
                    base_u <= offset_phase ? CODE_MAX : 14'($signed(to_code(search_u)));
                    base_l <= offset_phase ? 14'($signed(to_code(search_l))) : CODE_MIN;
                end
                LEVEL: begin
                    base_u <= 14'(trim_u) + top_u_int;
                    base_l <= 14'(trim_l) + bottom_l_int;
                end
                default: begin
                    base_u <= '0;
                    base_l <= '0;
                end
            endcase
        end
    end

    always_comb begin
        target_m = '0;
        target_x = '0;
        case (seq_state)
            OFFSET: begin
                target_m = offset_phase ? 14'(trim_m) : 14'($signed(to_code(search_m)));
                target_x = offset_phase ? 14'($signed(to_code(search_x))) : 14'd0;
            end
            LEVEL, LOCK, TRACK, FAIL: begin
                target_m = 14'(mid_code16 >>> 4);
                target_x = level_side ? x_bottom_code : x_top_code;
            end
            default: ;
        endcase
    end

    assign target_u = (seq_state == LOCK || seq_state == TRACK || seq_state == FAIL) ? upper_code : base_u;
    assign target_l = (seq_state == LOCK || seq_state == TRACK || seq_state == FAIL) ? lower_code : base_l;

    // The checks of LEVEL and TRACK read these flags once per window, long
    // after the last step has passed through the pipeline. The order of the
    // outer thresholds and mid is compared on each outer slicer's own trim.
    always_ff @(posedge wordclk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            code_ends   <= '0;
            code_far    <= '0;
            range_end   <= 1'b0;
            range_far   <= 1'b0;
            span_short  <= 1'b0;
            mid_int     <= '0;
            mid_upper   <= '0;
            mid_lower   <= '0;
            order_wrong <= 1'b0;
        end else begin
            code_ends   <= {at_end(x_top_code), at_end(x_bottom_code),
                            at_end(target_u), at_end(target_l), at_end(target_m)};
            code_far    <= {beyond_reach(x_top_code), beyond_reach(x_bottom_code),
                            beyond_reach(target_u), beyond_reach(target_l), beyond_reach(target_m)};
            range_end   <= |code_ends;
            range_far   <= |code_far;
            span_short  <= x_top_code - x_bottom_code < 14'(SPAN_MIN);
            mid_int     <= 14'((level_sum + 17'sd8) >>> 4);
            mid_upper   <= 14'(trim_u) + mid_int;
            mid_lower   <= 14'(trim_l) + mid_int;
            order_wrong <= upper_code <= mid_upper || mid_lower <= lower_code;
        end
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    logic [12:0] state_timer;
    logic [12:0] state_budget;
    logic        timed_out;
    logic [3:0]  cause;
    logic [6:0]  good_count;
    logic [3:0]  cm_low_count;

    logic [3:0]  term_code, term_live;
    logic [1:0]  term_bit;
    logic [5:0]  term_clock;
    logic [4:0]  term_ones, term_ones_next;
    logic        term_saw_rise, term_saw_fall;
    logic        term_rise_vote, term_fall_vote, term_sample_done;

    logic [3:0]  search_bit;
    logic        high_u, high_m, high_l, high_x;

    logic        level_coarse;
    logic [3:0]  settle_pairs;
    logic        extreme_top;
    logic        falling_top, falling_bottom, falling_u, falling_l;
    logic [1:0]  turns_top, turns_bottom, turns_u, turns_l;
    logic        turned_enough;
    logic signed [11:0] x_step, top_step, bottom_step;
    logic signed [12:0] u_step, l_step;
    logic        timer_full;

    logic [12:0] lock_ones;

    probe_t      probe;
    logic [13:0] probe_timer;

    always_comb begin
        case (seq_state)
            POWER:   state_budget = 13'(POWER_BUDGET);
            TERM:    state_budget = 13'(TERM_BUDGET);
            OFFSET:  state_budget = 13'(OFFSET_BUDGET);
            LEVEL:   state_budget = 13'(LEVEL_BUDGET);
            LOCK:    state_budget = 13'(LOCK_BUDGET);
            default: state_budget = '1;
        endcase
    end

    // The time-out is compared a clock ahead. A state that changes in that
    // clock masks it through state_entry, so the budget of the old state is
    // the right one.
    always_ff @(posedge wordclk or negedge core_rst_n) begin
        if (!core_rst_n) timer_full <= 1'b0;
        else             timer_full <= !state_entry && (seq_state != TRACK) && (seq_state != FAIL)
                                    && (state_timer >= state_budget - 13'd2);
    end

    assign timed_out = !state_entry && timer_full;

    // comparator votes over TERM_SAMPLES word clocks
    assign term_ones_next   = term_ones + 5'(cmp_s);
    assign term_sample_done = (term_clock == 6'(TERM_WAIT + TERM_SAMPLES - 1));
    assign term_rise_vote   = term_ones_next > 5'(TERM_SAMPLES / 2);
    assign term_fall_vote   = term_ones_next < 5'(TERM_SAMPLES / 2);

    // Steps and OFFSET decisions are taken with the last word of a window,
    // from the sums as they will stand, so that the loops use them in the
    // next clock. X's step is kept once for each median and once for both.
    logic [8:0]  mon_total;
    logic [11:0] msb_total, lsb_total;

    assign mon_total = sum_mon + 9'(mon_ones);
    assign msb_total = sum_msb + 12'(msb_ones);
    assign lsb_total = sum_lsb + 12'(lsb_ones);

    always_ff @(posedge wordclk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            x_step      <= '0;
            top_step    <= '0;
            bottom_step <= '0;
            u_step      <= '0;
            l_step      <= '0;
            high_u      <= 1'b0;
            high_m      <= 1'b0;
            high_l      <= 1'b0;
            high_x      <= 1'b0;
        end else if (stats_valid) begin
            logic signed [11:0] x_next;
            logic signed [12:0] u_next, l_next;

            // level steps, +7 per hit and -1 per miss scaled by 1/8
            if (!level_side) x_next = 12'(mon_total) - 12'sd32;
            else             x_next = 12'(mon_total) - 12'sd224;
            u_next = 13'(msb_total) - 13'sd256;
            l_next = 13'sd256 - 13'(lsb_total);
            if (level_coarse) begin
                x_next = x_next <<< 2;
                u_next = u_next <<< 1;
                l_next = l_next <<< 1;
            end
            x_step      <= x_next;
            top_step    <= level_side ? 12'sd0 : x_next;
            bottom_step <= level_side ? x_next : 12'sd0;
            u_step      <= u_next;
            l_step      <= l_next;

            // OFFSET decisions, true when the threshold is still below zero input
            high_m <= msb_total > 12'd1024;
            high_u <= lsb_total < 12'd1024;
            high_l <= lsb_total > 12'd1024;
            high_x <= mon_total > 9'd128;
        end
    end

    function automatic logic [1:0] count_turn(input logic [1:0] turns, input logic was_falling,
                                              input logic signed [16:0] step);
        if ((step < 0) != was_falling && turns != 2'd3) return turns + 2'd1;
        else                                            return turns;
    endfunction

    // U's and L's medians move a clock after X's. The sum is registered and
    // held to its window in the next clock, against the window of X's median
    // before its step.
    logic signed [17:0] upper_next, lower_next, upper_held, lower_held;
    logic               upper_below, upper_above, lower_below, lower_above;
    logic               upper_outside, lower_outside, outer_pending;

    always_ff @(posedge wordclk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            upper_next <= '0;
            lower_next <= '0;
        end else begin
            upper_next <= 18'(quick_add(20'(top_u), 20'(u_step)));
            lower_next <= 18'(quick_add(20'(bottom_l), 20'(l_step)));
        end
    end

    assign upper_below   = upper_next < upper_low;
    assign upper_above   = upper_next > upper_high_bound;
    assign lower_below   = lower_next < lower_low;
    assign lower_above   = lower_next > lower_high_bound;
    assign upper_outside = upper_below || upper_above;
    assign lower_outside = lower_below || lower_above;
    assign upper_held    = upper_below ? upper_low : upper_above ? upper_high_bound : upper_next;
    assign lower_held    = lower_below ? lower_low : lower_above ? lower_high_bound : lower_next;

    assign turned_enough = turns_top >= 2'd2 && turns_bottom >= 2'd2
                        && turns_u >= 2'd2 && turns_l >= 2'd2;

    // LOCK's ones density is compared without an adder in the decision.
    // Words come every second clock, so the sums without a window's last
    // word stand a clock before it, and are held against the limits while
    // the last word's ones are added up.
    logic [12:0]        pair_partial, lock_sum;
    logic [8:0]         pair_last;
    logic signed [13:0] ones_low_gap, ones_high_gap;
    logic               density_wrong;

    always_ff @(posedge wordclk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            pair_partial  <= '0;
            pair_last     <= '0;
            ones_low_gap  <= '0;
            ones_high_gap <= '0;
        end else begin
            pair_partial  <= 13'(sum_msb) + 13'(sum_lsb);
            pair_last     <= 9'(msb_ones) + 9'(lsb_ones);
            ones_low_gap  <= 14'(ONES_MIN) - 14'(pair_partial);
            ones_high_gap <= 14'(ONES_MAX) - 14'(pair_partial);
        end
    end

    assign density_wrong = $signed(14'(pair_last)) < ones_low_gap || $signed(14'(pair_last)) > ones_high_gap;
    assign lock_sum      = pair_partial + 13'(pair_last);

    always_ff @(posedge wordclk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            seq_state      <= POWER;
            previous_state <= POWER;
            cause          <= CAUSE_NONE;
            state_timer    <= '0;
            good_count     <= '0;
            cm_low_count   <= '0;
            term_code      <= 4'd8;
            term_live      <= 4'd8;
            term_bit       <= 2'd3;
            term_clock     <= '0;
            term_ones      <= '0;
            term_saw_rise  <= 1'b0;
            term_saw_fall  <= 1'b0;
            offset_phase   <= 1'b0;
            search_bit     <= 4'd8;
            search_u       <= 9'h100;
            search_m       <= 9'h100;
            search_l       <= 9'h100;
            search_x       <= 9'h100;
            trim_u         <= '0;
            trim_m         <= '0;
            trim_l         <= '0;
            trim_x         <= '0;
            top_u          <= '0;
            bottom_l       <= '0;
            level_side     <= 1'b0;
            level_coarse   <= 1'b1;
            settle_pairs   <= '0;
            extreme_top       <= 1'b0;
            falling_top    <= 1'b0;
            falling_bottom <= 1'b0;
            falling_u      <= 1'b0;
            falling_l      <= 1'b0;
            turns_top      <= '0;
            turns_bottom   <= '0;
            turns_u        <= '0;
            turns_l        <= '0;
            lock_ones      <= '0;
            outer_pending  <= 1'b0;
            probe          <= PROBE_IDLE;
            probe_timer    <= '0;
        end else begin
            previous_state <= seq_state;
            state_timer    <= state_entry ? 13'd0 : state_timer + 13'd1;

            // U's own view of t3 holds only while the thresholds are in
            // order, so its median is held within a window around X's; L
            // mirrored. A held loop counts as turned.
            outer_pending <= 1'b0;
            if (outer_pending) begin
                top_u     <= upper_held;
                bottom_l  <= lower_held;
                turns_u   <= upper_outside ? 2'd3 : count_turn(turns_u, falling_u, 17'(u_step));
                turns_l   <= lower_outside ? 2'd3 : count_turn(turns_l, falling_l, 17'(l_step));
                falling_u <= u_step < 0;
                falling_l <= l_step < 0;
            end

            if (restart || !run) begin
                seq_state      <= POWER;
                previous_state <= FAIL;
                cause          <= CAUSE_NONE;
                good_count     <= '0;
                state_timer    <= '0;
            end else begin
                case (seq_state)

                    // bias up, wait for a steady cm_ok
                    POWER: begin
                        if (vddd_s && cm_s) good_count <= good_count + 7'd1;
                        else                good_count <= '0;

                        if (good_count == 7'(CM_SETTLE - 1)) begin
                            seq_state     <= TERM;
                            term_live     <= 4'd8;
                            term_bit      <= 2'd3;
                            term_clock    <= '0;
                            term_ones     <= '0;
                            term_saw_rise <= 1'b0;
                            term_saw_fall <= 1'b0;
                        end else if (timed_out) begin
                            seq_state <= FAIL;
                            cause     <= vddd_s ? CAUSE_CM : CAUSE_VDDD;
                        end
                    end

                    // four-step search on term_cmp
                    TERM: begin
                        term_clock <= term_clock + 6'd1;
                        if (term_clock >= 6'(TERM_WAIT)) term_ones <= term_ones_next;

                        if (timed_out) begin
                            seq_state <= FAIL;
                            cause     <= CAUSE_TERM_TIMEOUT;
                        end else if (term_sample_done) begin
                            logic [3:0] kept;
                            kept = term_live;
                            if (term_rise_vote) begin
                                term_saw_rise <= 1'b1;
                            end else begin
                                term_saw_fall <= 1'b1;
                                kept[term_bit] = 1'b0;
                            end
                            term_clock <= '0;
                            term_ones  <= '0;

                            if (term_bit != 2'd0) begin
                                kept[term_bit - 2'd1] = 1'b1;
                                term_bit <= term_bit - 2'd1;
                                term_live <= kept;
                            end else begin
                                term_live <= kept;
                                term_code <= kept;
                                if ((term_saw_rise || term_rise_vote) && (term_saw_fall || !term_rise_vote)) begin
                                    seq_state    <= OFFSET;
                                    offset_phase <= 1'b0;
                                    search_bit   <= 4'd8;
                                    search_u     <= 9'h100;
                                    search_m     <= 9'h100;
                                    search_l     <= 9'h100;
                                    search_x     <= 9'h100;
                                end else begin
                                    seq_state <= FAIL;
                                    cause     <= CAUSE_TERM_SIGN;
                                end
                            end
                        end
                    end

                    // nine-step trims, U and M first, then L and X
                    OFFSET: begin
                        if (timed_out) begin
                            seq_state <= FAIL;
                            cause     <= CAUSE_OFFSET_TIMEOUT;
                        end else if (window_done) begin
                            logic [8:0] next_a, next_b;
                            next_a = offset_phase ? search_l : search_u;
                            next_b = offset_phase ? search_x : search_m;
                            if (!(offset_phase ? high_l : high_u)) next_a[search_bit] = 1'b0;
                            if (!(offset_phase ? high_x : high_m)) next_b[search_bit] = 1'b0;

                            if (search_bit != 4'd0) begin
                                next_a[search_bit - 4'd1] = 1'b1;
                                next_b[search_bit - 4'd1] = 1'b1;
                                search_bit <= search_bit - 4'd1;
                            end

                            if (!offset_phase) begin
                                search_u <= next_a;
                                search_m <= next_b;
                            end else begin
                                search_l <= next_a;
                                search_x <= next_b;
                            end

                            if (search_bit == 4'd0 && !offset_phase) begin
                                trim_u       <= $signed(to_code(next_a));
                                trim_m       <= $signed(to_code(next_b));
                                offset_phase <= 1'b1;
                                search_bit   <= 4'd8;
                            end else if (search_bit == 4'd0) begin
                                trim_l <= $signed(to_code(next_a));
                                trim_x <= $signed(to_code(next_b));

                                // LEVEL's start values are loaded whether or
                                // not LEVEL follows, to keep the range check
                                // off their enables.
                                top_u          <= '0;
                                bottom_l       <= '0;
                                level_side     <= 1'b0;
                                level_coarse   <= 1'b1;
                                settle_pairs   <= '0;
                                extreme_top       <= 1'b0;
                                falling_top    <= 1'b0;
                                falling_bottom <= 1'b1;
                                falling_u      <= 1'b0;
                                falling_l      <= 1'b1;
                                turns_top      <= '0;
                                turns_bottom   <= '0;
                                turns_u        <= '0;
                                turns_l        <= '0;

                                if (at_end(14'(trim_u)) || at_end(14'(trim_m))
                                    || at_end(14'($signed(to_code(next_a))))
                                    || at_end(14'($signed(to_code(next_b))))) begin
                                    seq_state <= FAIL;
                                    cause     <= CAUSE_OFFSET_RANGE;
                                end else begin
                                    seq_state <= LEVEL;
                                end
                            end
                        end
                    end

                    // two-sided level loop, U and L on their own slicers
                    LEVEL: begin
                        if (timed_out) begin
                            seq_state <= FAIL;
                            cause     <= CAUSE_LEVEL_TIMEOUT;
                        end else if (window_done) begin
                            // Codes past their ends by a coarse step's reach at
                            // most are an overshoot of the coarse gear.
                            if (level_coarse ? range_far : range_end) begin
                                seq_state <= FAIL;
                                cause     <= CAUSE_LEVEL_RANGE;
                            end else begin
                                if (!level_side) begin
                                    turns_top   <= count_turn(turns_top, falling_top, 17'(x_step));
                                    falling_top <= x_step < 0;
                                end else begin
                                    turns_bottom   <= count_turn(turns_bottom, falling_bottom, 17'(x_step));
                                    falling_bottom <= x_step < 0;
                                end
                                outer_pending <= 1'b1;
                                level_side    <= ~level_side;

                                // A fine window whose X decisions all fell on
                                // one side (a step of -32 or +224 at the top,
                                // -224 or +32 at the bottom) has found no level,
                                // as when X sees one level only. A median that
                                // settles slowly still turns too seldom to judge.
                                if (!level_coarse && !level_side)
                                    extreme_top <= x_step == -12'sd32 || x_step == 12'sd224;

                                // The coarse gear ends once every loop has
                                // turned twice, then a fixed number of pairs
                                // settles the fine gear.
                                if (level_coarse && turned_enough) begin
                                    level_coarse <= 1'b0;
                                end else if (!level_coarse && level_side) begin
                                    settle_pairs <= settle_pairs + 4'd1;
                                    if (settle_pairs == 4'(SETTLE_PAIRS - 1)) begin
                                        if (span_short || extreme_top || x_step == -12'sd224 || x_step == 12'sd32) begin
                                            seq_state <= FAIL;
                                            cause     <= CAUSE_LEVEL_SPAN;
                                        end else if (order_wrong) begin
                                            seq_state <= FAIL;
                                            cause     <= CAUSE_LEVEL_ORDER;
                                        end else begin
                                            seq_state <= LOCK;
                                        end
                                    end
                                end
                            end
                        end
                    end

                    // one clean and plausible window
                    LOCK: begin
                        if (timed_out) begin
                            seq_state <= FAIL;
                            cause     <= CAUSE_LOCK_TIMEOUT;
                        end else if (window_done) begin
                            level_side <= ~level_side;
                            lock_ones  <= lock_sum;

                            if (!sum_changes) begin
                                seq_state <= FAIL;
                                cause     <= CAUSE_LOCK_TRANSITIONS;
                            end else if (density_wrong) begin
                                seq_state <= FAIL;
                                cause     <= CAUSE_LOCK_DENSITY;
                            end else if (!sum_errors) begin
                                seq_state   <= TRACK;
                                probe       <= PROBE_IDLE;
                                probe_timer <= '0;
                            end
                        end
                    end

                    // background loops and termination tracking
                    TRACK: begin
                        if (window_done) begin
                            if (range_end) begin
                                seq_state <= FAIL;
                                cause     <= CAUSE_LEVEL_RANGE;
                            end else begin
                                level_side <= ~level_side;
                            end
                        end

                        // The code moves only when the comparator still asks
                        // for the same direction one step beyond it, which
                        // makes the dead band two steps wide. Every probe is
                        // a single-step change of the Gray code.
                        case (probe)
                            PROBE_IDLE: begin
                                probe_timer <= probe_timer + 14'd1;
                                term_clock  <= '0;
                                term_ones   <= '0;
                                if (probe_timer == 14'(TERM_PERIOD - 1)) begin
                                    if (term_code != 4'd15) begin
                                        probe     <= PROBE_UP;
                                        term_live <= term_code + 4'd1;
                                    end else if (term_code != 4'd0) begin
                                        probe     <= PROBE_DOWN;
                                        term_live <= term_code - 4'd1;
                                    end
                                end
                            end
                            PROBE_UP: begin
                                term_clock <= term_clock + 6'd1;
                                if (term_clock >= 6'(TERM_WAIT)) term_ones <= term_ones_next;
                                if (term_sample_done) begin
                                    term_clock <= '0;
                                    term_ones  <= '0;
                                    if (term_rise_vote) begin
                                        term_code <= term_live;
                                        probe     <= PROBE_IDLE;
                                    end else begin
                                        term_live <= term_code;
                                        if (term_code != 4'd0) probe <= PROBE_BACK;
                                        else                   probe <= PROBE_IDLE;
                                    end
                                end
                            end
                            PROBE_BACK: begin
                                term_clock <= term_clock + 6'd1;
                                if (term_sample_done) begin
                                    term_clock <= '0;
                                    term_live  <= term_code - 4'd1;
                                    probe      <= PROBE_DOWN;
                                end
                            end
                            PROBE_DOWN: begin
                                term_clock <= term_clock + 6'd1;
                                if (term_clock >= 6'(TERM_WAIT)) term_ones <= term_ones_next;
                                if (term_sample_done) begin
                                    term_clock <= '0;
                                    term_ones  <= '0;
                                    probe      <= PROBE_IDLE;
                                    if (term_fall_vote) term_code <= term_live;
                                    else                term_live <= term_code;
                                end
                            end
                        endcase
                    end

                    default: ;
                endcase

                // supply and common mode after POWER
                if (seq_state != POWER && seq_state != FAIL) begin
                    cm_low_count <= cm_s ? 4'd0 : cm_low_count + 4'd1;
                    if (!vddd_s) begin
                        seq_state <= FAIL;
                        cause     <= CAUSE_VDDD;
                    end else if (cm_low_count == 4'(CM_LOST - 1)) begin
                        seq_state <= FAIL;
                        cause     <= CAUSE_CM_LOST;
                    end
                end else begin
                    cm_low_count <= '0;
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // X's medians
    // ------------------------------------------------------------------------
    // X's codes and the sums that step with them take the sequencer's
    // decisions as two enables, so their adders see no state decoding. The
    // medians themselves follow a clock later, for the window of U and L
    // and for the registers.

    logic       level_start, level_step;
    logic [8:0] search_x_final;

    assign search_x_final = {search_x[8:1], search_x[0] & high_x};

    // A RESTART in the same clock may still step them, as LEVEL reloads
    // them before they are used again.
    assign level_start = window_done && seq_state == OFFSET && !timed_out
                      && offset_phase && search_bit == 4'd0;
    assign level_step  = window_done
                      && ((seq_state == LEVEL && !timed_out && !(level_coarse ? range_far : range_end))
                          || (seq_state == LOCK && !timed_out)
                          || (seq_state == TRACK && !range_end));

    always_ff @(posedge wordclk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            top_code8     <= '0;
            bottom_code8  <= '0;
            level_sum     <= '0;
            mid_code16    <= '0;
            upper_eighths <= '0;
            lower_eighths <= '0;
        end else if (level_step) begin
            top_code8     <= 18'(quick_add(20'(top_code8), 20'(top_step)));
            bottom_code8  <= 18'(quick_add(20'(bottom_code8), 20'(bottom_step)));
            level_sum     <= 17'(quick_add(20'(level_sum), 20'(x_step)));
            mid_code16    <= 19'(quick_add(20'(mid_code16), 20'(x_step)));
            upper_eighths <= 17'(quick_add(20'(upper_eighths), 20'(top_step)));
            lower_eighths <= 17'(quick_add(20'(lower_eighths), 20'(bottom_step)));
        end else if (level_start) begin
            top_code8     <= 18'($signed(to_code(search_x_final))) <<< 3;
            bottom_code8  <= 18'($signed(to_code(search_x_final))) <<< 3;
            level_sum     <= '0;
            mid_code16    <= (19'(trim_m) <<< 4) + 19'sd8;
            upper_eighths <= '0;
            lower_eighths <= '0;
        end else if (outer_pending && seq_state == LEVEL) begin
            // In LEVEL the outer medians are U's and L's own; from LOCK on
            // they step with X's.
            upper_eighths <= 17'(upper_held >>> 3);
            lower_eighths <= 17'(lower_held >>> 3);
        end
    end

    always_ff @(posedge wordclk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            top_x    <= '0;
            bottom_x <= '0;
        end else begin
            top_x    <= 16'(top_code8 - (18'(trim_x) <<< 3));
            bottom_x <= 16'(bottom_code8 - (18'(trim_x) <<< 3));
        end
    end

    // ------------------------------------------------------------------------
    // Output registers
    // ------------------------------------------------------------------------
    // Outer codes move in TRACK only by two steps or more, so that a live
    // code does not dither across a binary boundary of the DAC. There the
    // target is taken from a register a clock behind it and compared by
    // equality with the applied code and its two neighbours. The code ports
    // carry th_dac's format, and live_u to live_x and applied_u and
    // applied_l are the same codes in two's complement.

    logic [8:0] next_u, next_l, held_u, held_l, applied_u, applied_l;
    logic [8:0] live_u, live_m, live_l, live_x;
    logic signed [9:0] applied_u_up, applied_u_down, applied_l_up, applied_l_down;
    logic       move_u, move_l;

    assign live_u = dac_port(code_u);
    assign live_m = dac_port(code_m);
    assign live_l = dac_port(code_l);
    assign live_x = dac_port(code_x);

    assign next_u = saturate(target_u);
    assign next_l = saturate(target_l);

    // The neighbours lag the applied code by a clock, which at most delays a
    // move by a clock.
    assign move_u = held_u != applied_u && 10'($signed(held_u)) != applied_u_up
                 && 10'($signed(held_u)) != applied_u_down;
    assign move_l = held_l != applied_l && 10'($signed(held_l)) != applied_l_up
                 && 10'($signed(held_l)) != applied_l_down;

    always_ff @(posedge wordclk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            en             <= 1'b0;
            cal            <= 1'b0;
            pk             <= 2'd0;
            term_gray      <= 4'b1100;
            code_u         <= '0;
            code_m         <= '0;
            code_l         <= '0;
            code_x         <= '0;
            held_u         <= '0;
            held_l         <= '0;
            applied_u      <= '0;
            applied_l      <= '0;
            applied_u_up   <= '0;
            applied_u_down <= '0;
            applied_l_up   <= '0;
            applied_l_down <= '0;
            state          <= POWER;
            fail_cause     <= CAUSE_NONE;
        end else begin
            en             <= run;
            cal            <= (seq_state == OFFSET);
            pk             <= peaking;
            state          <= seq_state;
            fail_cause     <= (seq_state == FAIL) ? cause : CAUSE_NONE;
            held_u         <= next_u;
            held_l         <= next_l;
            applied_u_up   <= 10'($signed(applied_u)) + 10'sd1;
            applied_u_down <= 10'($signed(applied_u)) - 10'sd1;
            applied_l_up   <= 10'($signed(applied_l)) + 10'sd1;
            applied_l_down <= 10'($signed(applied_l)) - 10'sd1;

            if (force_enable[4]) term_gray <= force_term ^ (force_term >> 1);
            else                 term_gray <= term_live ^ (term_live >> 1);

            if (force_enable[0]) begin
                code_u    <= dac_port(force_u);
                applied_u <= force_u;
            end else if (seq_state == TRACK) begin
                if (move_u) begin
                    code_u    <= dac_port(held_u);
                    applied_u <= held_u;
                end
            end else if (seq_state != FAIL) begin
                code_u    <= dac_port(next_u);
                applied_u <= next_u;
            end

            if (force_enable[1])           code_m <= dac_port(force_m);
            else if (seq_state != FAIL)    code_m <= dac_port(saturate(target_m));

            if (force_enable[2]) begin
                code_l    <= dac_port(force_l);
                applied_l <= force_l;
            end else if (seq_state == TRACK) begin
                if (move_l) begin
                    code_l    <= dac_port(held_l);
                    applied_l <= held_l;
                end
            end else if (seq_state != FAIL) begin
                code_l    <= dac_port(next_l);
                applied_l <= next_l;
            end

            if (force_enable[3])           code_x <= dac_port(force_x);
            else if (seq_state != FAIL)    code_x <= dac_port(saturate(target_x));
        end
    end

    // ------------------------------------------------------------------------
    // Counters
    // ------------------------------------------------------------------------

    // Errors and symbols come with every second word clock, so the upper
    // half of each count takes the carry of its lower half in the clock
    // between. The error count of a word arrives a clock after its flag.
    logic [11:0] error_low;
    logic [19:0] error_high;
    logic [12:0] error_next;
    logic        error_carry, track_word;
    logic [19:0] symbol_low;
    logic [20:0] symbol_high;
    logic        symbol_carry, symbol_full;
    logic [31:0] error_held;
    logic [47:0] symbol_held;
    logic [15:0] training_time;
    logic        training;

    assign error_next = {1'b0, error_low} + 13'(errors);

    always_ff @(posedge wordclk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            track_word    <= 1'b0;
            error_low     <= '0;
            error_high    <= '0;
            error_carry   <= 1'b0;
            symbol_low    <= '0;
            symbol_high   <= '0;
            symbol_carry  <= 1'b0;
            symbol_full   <= 1'b0;
            error_held    <= '0;
            symbol_held   <= '0;
            training_time <= '0;
            training      <= 1'b1;
        end else begin
            track_word  <= stats_valid && seq_state == TRACK;
            symbol_full <= symbol_high == '1 && symbol_low == '1;

            if (clear_counters || restart) begin
                error_low    <= '0;
                error_high   <= '0;
                error_carry  <= 1'b0;
                symbol_low   <= '0;
                symbol_high  <= '0;
                symbol_carry <= 1'b0;
            end else begin
                error_carry  <= 1'b0;
                symbol_carry <= 1'b0;
                if (error_carry)  error_high  <= error_high + 20'd1;
                if (symbol_carry) symbol_high <= symbol_high + 21'd1;

                // both saturate
                if (track_word) begin
                    if (error_next[12] && error_high == '1) begin
                        error_low <= '1;
                    end else begin
                        error_low   <= error_next[11:0];
                        error_carry <= error_next[12];
                    end
                end
                if (stats_valid && seq_state == TRACK && !symbol_full) begin
                    symbol_low   <= symbol_low + 20'd1;
                    symbol_carry <= symbol_low == '1;
                end
            end

            if (snapshot) begin
                error_held  <= {error_high + 20'(error_carry), error_low};
                symbol_held <= {symbol_high + 21'(symbol_carry), symbol_low, 7'd0};
            end

            if (restart || !run) begin
                training_time <= '0;
                training      <= 1'b1;
            end else if (training) begin
                if (seq_state == TRACK || seq_state == FAIL) training <= 1'b0;
                else if (training_time != '1)                training_time <= training_time + 16'd1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Register reads
    // ------------------------------------------------------------------------

    function automatic logic [15:0] extend(input logic signed [13:0] value);
        return 16'(value);
    endfunction

    always_ff @(posedge wordclk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                6'h00:   rdata <= {15'd0, run};
                6'h01:   rdata <= {14'd0, peaking};
                6'h02:   rdata <= {11'd0, force_enable};
                6'h03:   rdata <= {7'd0, force_u};
                6'h04:   rdata <= {7'd0, force_m};
                6'h05:   rdata <= {7'd0, force_l};
                6'h06:   rdata <= {7'd0, force_x};
                6'h07:   rdata <= {12'd0, force_term};
                6'h08:   rdata <= {4'd0, term_code, cause, 1'b0, seq_state};
                6'h09:   rdata <= extend(14'($signed(live_u)));
                6'h0A:   rdata <= extend(14'($signed(live_m)));
                6'h0B:   rdata <= extend(14'($signed(live_l)));
                6'h0C:   rdata <= extend(14'($signed(live_x)));
                6'h0D:   rdata <= extend(14'(trim_u));
                6'h0E:   rdata <= extend(14'(trim_m));
                6'h0F:   rdata <= extend(14'(trim_l));
                6'h10:   rdata <= extend(14'(trim_x));
                6'h11:   rdata <= extend(top_x_int);
                6'h12:   rdata <= extend(bottom_x_int);
                6'h13:   rdata <= extend(top_u_int);
                6'h14:   rdata <= extend(bottom_l_int);
                6'h15:   rdata <= error_held[15:0];
                6'h16:   rdata <= error_held[31:16];
                6'h17:   rdata <= symbol_held[15:0];
                6'h18:   rdata <= symbol_held[31:16];
                6'h19:   rdata <= symbol_held[47:32];
                6'h1A:   rdata <= training_time;
                6'h1B:   rdata <= {3'd0, lock_ones};
                default: rdata <= '0;
            endcase
        end
    end

endmodule
