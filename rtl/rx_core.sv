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

    logic       stats_valid, transitions;
    logic [7:0] msb_ones, lsb_ones, upper_hits, lower_hits;
    logic [4:0] mon_ones;
    logic [8:0] errors;

    word_stats stats (
        .clk         (wordclk),
        .rst_n       (core_rst_n),
        .word_valid  (word_valid),
        .word_msb    (word_msb),
        .word_lsb    (word_lsb),
        .word_mon    (word_mon),
        .stats_valid (stats_valid),
        .msb_ones    (msb_ones),
        .lsb_ones    (lsb_ones),
        .upper_hits  (upper_hits),
        .lower_hits  (lower_hits),
        .mon_ones    (mon_ones),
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
    logic [11:0] sum_msb, sum_lsb, sum_upper, sum_lower;
    logic [8:0]  sum_mon;
    logic [12:0] sum_errors;
    logic        sum_changes;

    assign state_entry = (seq_state != previous_state);

    always_ff @(posedge wordclk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            dwell_count <= '0;
            window_done <= 1'b0;
            sum_msb     <= '0;
            sum_lsb     <= '0;
            sum_upper   <= '0;
            sum_lower   <= '0;
            sum_mon     <= '0;
            sum_errors  <= '0;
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
                    sum_upper   <= '0;
                    sum_lower   <= '0;
                    sum_mon     <= '0;
                    sum_errors  <= '0;
                    sum_changes <= 1'b0;
                end else begin
                    sum_msb     <= sum_msb + 12'(msb_ones);
                    sum_lsb     <= sum_lsb + 12'(lsb_ones);
                    sum_upper   <= sum_upper + 12'(upper_hits);
                    sum_lower   <= sum_lower + 12'(lower_hits);
                    sum_mon     <= sum_mon + 9'(mon_ones);
                    sum_errors  <= sum_errors + 13'(errors);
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
    logic signed [15:0] delta_u, delta_l;
    logic               level_side;

    logic signed [13:0] top_x_int, bottom_x_int, top_u_int, bottom_l_int, mid_int;
    logic signed [16:0] mid_eighths;
    logic signed [16:0] upper_eighths, lower_eighths;
    logic signed [31:0] upper_scaled, lower_scaled;
    logic signed [13:0] upper_rel, lower_rel;

    assign top_x_int    = 14'(top_x >>> 3);
    assign bottom_x_int = 14'(bottom_x >>> 3);
    assign top_u_int    = 14'(top_u >>> 6);
    assign bottom_l_int = 14'(bottom_l >>> 6);
    assign mid_eighths  = (17'(top_x) + 17'(bottom_x)) >>> 1;
    assign mid_int      = 14'((17'(top_x) + 17'(bottom_x) + 17'sd8) >>> 4);

    // outer thresholds at two thirds from mid, 683/2048 standing for 1/3
    always_comb begin
        if (seq_state == LEVEL) begin
            upper_eighths = 17'(top_u >>> 3);
            lower_eighths = 17'(bottom_l >>> 3);
        end else begin
            upper_eighths = 17'(top_x) + 17'(delta_u);
            lower_eighths = 17'(bottom_x) + 17'(delta_l);
        end
        upper_scaled = (32'(upper_eighths) * 2 + 32'(mid_eighths)) * 683 + 32'sd8192;
        lower_scaled = (32'(lower_eighths) * 2 + 32'(mid_eighths)) * 683 + 32'sd8192;
        upper_rel    = 14'(upper_scaled >>> 14);
        lower_rel    = 14'(lower_scaled >>> 14);
    end

    // ------------------------------------------------------------------------
    // Code targets
    // ------------------------------------------------------------------------

    logic [8:0]         search_u, search_m, search_l, search_x;
    logic               offset_phase;
    logic signed [13:0] target_u, target_m, target_l, target_x;
    logic signed [13:0] x_top_code, x_bottom_code;

    assign x_top_code    = 14'(trim_x) + top_x_int;
    assign x_bottom_code = 14'(trim_x) + bottom_x_int;

    always_comb begin
        target_u = '0;
        target_m = '0;
        target_l = '0;
        target_x = '0;

        case (seq_state)
            OFFSET: begin
                if (!offset_phase) begin
                    target_u = 14'($signed(to_code(search_u)));
                    target_m = 14'($signed(to_code(search_m)));
                    target_l = CODE_MIN;
                end else begin
                    target_u = CODE_MAX;
                    target_m = 14'(trim_m);
                    target_l = 14'($signed(to_code(search_l)));
                    target_x = 14'($signed(to_code(search_x)));
                end
            end
            LEVEL: begin
                target_u = 14'(trim_u) + top_u_int;
                target_m = 14'(trim_m) + mid_int;
                target_l = 14'(trim_l) + bottom_l_int;
                target_x = level_side ? x_bottom_code : x_top_code;
            end
            LOCK, TRACK, FAIL: begin
                target_u = 14'(trim_u) + upper_rel;
                target_m = 14'(trim_m) + mid_int;
                target_l = 14'(trim_l) + lower_rel;
                target_x = level_side ? x_bottom_code : x_top_code;
            end
            default: ;
        endcase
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
    logic        falling_top, falling_bottom, falling_u, falling_l;
    logic [1:0]  turns_top, turns_bottom, turns_u, turns_l;
    logic        turned_enough;
    logic signed [16:0] x_step, u_step, l_step;

    logic [12:0] window_ones;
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

    assign timed_out = !state_entry && (seq_state != TRACK) && (seq_state != FAIL)
                    && (state_timer >= state_budget - 13'd1);

    // comparator votes over TERM_SAMPLES word clocks
    assign term_ones_next   = term_ones + 5'(cmp_s);
    assign term_sample_done = (term_clock == 6'(TERM_WAIT + TERM_SAMPLES - 1));
    assign term_rise_vote   = term_ones_next > 5'(TERM_SAMPLES / 2);
    assign term_fall_vote   = term_ones_next < 5'(TERM_SAMPLES / 2);

    // OFFSET decisions, true when the threshold is still below zero input
    assign high_m = sum_msb > 12'd1024;
    assign high_u = sum_lsb < 12'd1024;
    assign high_l = sum_lsb > 12'd1024;
    assign high_x = sum_mon > 9'd128;

    // level steps, +7 per hit and -1 per miss scaled by 1/8
    always_comb begin
        if (!level_side) x_step = 17'(sum_mon) - 17'sd32;
        else             x_step = 17'(sum_mon) - 17'sd224;
        u_step = 17'(sum_upper) - 17'sd256;
        l_step = 17'sd256 - 17'(sum_lower);
        if (level_coarse) begin
            x_step = x_step <<< 2;
            u_step = u_step <<< 1;
            l_step = l_step <<< 1;
        end
    end

    function automatic logic [1:0] count_turn(input logic [1:0] turns, input logic was_falling,
                                              input logic signed [16:0] step);
        if ((step < 0) != was_falling && turns != 2'd3) return turns + 2'd1;
        else                                            return turns;
    endfunction

    logic signed [17:0] upper_next, lower_next;

    assign upper_next = top_u + 18'(u_step);
    assign lower_next = bottom_l + 18'(l_step);

    // window of 1/8 of X's median plus 8 codes, against about 3 % DAC mismatch
    logic signed [17:0] top_wide, bottom_wide, top_window, bottom_window;
    logic signed [17:0] upper_low, upper_high, lower_low, lower_high;

    assign top_wide      = 18'(top_x) <<< 3;
    assign bottom_wide   = 18'(bottom_x) <<< 3;
    assign top_window    = ((top_wide < 0 ? -top_wide : top_wide) >>> 3) + 18'sd512;
    assign bottom_window = ((bottom_wide < 0 ? -bottom_wide : bottom_wide) >>> 3) + 18'sd512;
    assign upper_low     = top_wide - top_window;
    assign upper_high    = top_wide + top_window;
    assign lower_low     = bottom_wide - bottom_window;
    assign lower_high    = bottom_wide + bottom_window;

    assign turned_enough = turns_top >= 2'd2 && turns_bottom >= 2'd2
                        && turns_u >= 2'd2 && turns_l >= 2'd2;

    assign window_ones = 13'(sum_msb) + 13'(sum_lsb);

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
            top_x          <= '0;
            bottom_x       <= '0;
            top_u          <= '0;
            bottom_l       <= '0;
            delta_u        <= '0;
            delta_l        <= '0;
            level_side     <= 1'b0;
            level_coarse   <= 1'b1;
            settle_pairs   <= '0;
            falling_top    <= 1'b0;
            falling_bottom <= 1'b0;
            falling_u      <= 1'b0;
            falling_l      <= 1'b0;
            turns_top      <= '0;
            turns_bottom   <= '0;
            turns_u        <= '0;
            turns_l        <= '0;
            lock_ones      <= '0;
            probe          <= PROBE_IDLE;
            probe_timer    <= '0;
        end else begin
            previous_state <= seq_state;
            state_timer    <= state_entry ? 13'd0 : state_timer + 13'd1;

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
                                if (at_end(14'(trim_u)) || at_end(14'(trim_m))
                                    || at_end(14'($signed(to_code(next_a))))
                                    || at_end(14'($signed(to_code(next_b))))) begin
                                    seq_state <= FAIL;
                                    cause     <= CAUSE_OFFSET_RANGE;
                                end else begin
                                    seq_state     <= LEVEL;
                                    top_x         <= '0;
                                    bottom_x      <= '0;
                                    top_u         <= '0;
                                    bottom_l      <= '0;
                                    level_side    <= 1'b0;
                                    level_coarse  <= 1'b1;
                                    settle_pairs  <= '0;
                                    falling_top   <= 1'b0;
                                    falling_bottom <= 1'b1;
                                    falling_u     <= 1'b0;
                                    falling_l     <= 1'b1;
                                    turns_top     <= '0;
                                    turns_bottom  <= '0;
                                    turns_u       <= '0;
                                    turns_l       <= '0;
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
                            if (at_end(x_top_code) || at_end(x_bottom_code)
                                || at_end(target_u) || at_end(target_l) || at_end(target_m)) begin
                                seq_state <= FAIL;
                                cause     <= CAUSE_LEVEL_RANGE;
                            end else begin
                                if (!level_side) begin
                                    top_x       <= top_x + 16'(x_step);
                                    turns_top   <= count_turn(turns_top, falling_top, x_step);
                                    falling_top <= x_step < 0;
                                end else begin
                                    bottom_x       <= bottom_x + 16'(x_step);
                                    turns_bottom   <= count_turn(turns_bottom, falling_bottom, x_step);
                                    falling_bottom <= x_step < 0;
                                end
                                // U's own view of t3 holds only while the
                                // thresholds are in order, so its median is
                                // held within a window around X's; L mirrored.
                                // A held loop counts as turned.
                                if (upper_next < upper_low || upper_next > upper_high) begin
                                    top_u   <= (upper_next < upper_low) ? upper_low : upper_high;
                                    turns_u <= 2'd3;
                                end else begin
                                    top_u   <= upper_next;
                                    turns_u <= count_turn(turns_u, falling_u, u_step);
                                end
                                if (lower_next < lower_low || lower_next > lower_high) begin
                                    bottom_l <= (lower_next < lower_low) ? lower_low : lower_high;
                                    turns_l  <= 2'd3;
                                end else begin
                                    bottom_l <= lower_next;
                                    turns_l  <= count_turn(turns_l, falling_l, l_step);
                                end
                                falling_u  <= u_step < 0;
                                falling_l  <= l_step < 0;
                                level_side <= ~level_side;

                                // The coarse gear ends once every loop has
                                // turned twice, then a fixed number of pairs
                                // settles the fine gear.
                                if (level_coarse && turned_enough) begin
                                    level_coarse <= 1'b0;
                                end else if (!level_coarse && level_side) begin
                                    settle_pairs <= settle_pairs + 4'd1;
                                    if (settle_pairs == 4'(SETTLE_PAIRS - 1)) begin
                                        if (top_x_int - bottom_x_int < 14'(SPAN_MIN)) begin
                                            seq_state <= FAIL;
                                            cause     <= CAUSE_LEVEL_SPAN;
                                        end else if (upper_rel <= mid_int || mid_int <= lower_rel) begin
                                            seq_state <= FAIL;
                                            cause     <= CAUSE_LEVEL_ORDER;
                                        end else begin
                                            seq_state <= LOCK;
                                            delta_u   <= 16'(top_u >>> 3) - top_x;
                                            delta_l   <= 16'(bottom_l >>> 3) - bottom_x;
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
                            if (!level_side) top_x    <= top_x + 16'(x_step);
                            else             bottom_x <= bottom_x + 16'(x_step);
                            level_side <= ~level_side;
                            lock_ones  <= window_ones;

                            if (!sum_changes) begin
                                seq_state <= FAIL;
                                cause     <= CAUSE_LOCK_TRANSITIONS;
                            end else if (window_ones < 13'(ONES_MIN) || window_ones > 13'(ONES_MAX)) begin
                                seq_state <= FAIL;
                                cause     <= CAUSE_LOCK_DENSITY;
                            end else if (sum_errors == '0) begin
                                seq_state   <= TRACK;
                                probe       <= PROBE_IDLE;
                                probe_timer <= '0;
                            end
                        end
                    end

                    // background loops and termination tracking
                    TRACK: begin
                        if (window_done) begin
                            if (at_end(x_top_code) || at_end(x_bottom_code)
                                || at_end(target_u) || at_end(target_l) || at_end(target_m)) begin
                                seq_state <= FAIL;
                                cause     <= CAUSE_LEVEL_RANGE;
                            end else begin
                                if (!level_side) top_x    <= top_x + 16'(x_step);
                                else             bottom_x <= bottom_x + 16'(x_step);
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
    // Output registers
    // ------------------------------------------------------------------------
    // Outer codes move in TRACK only by two steps or more, so that a live
    // code does not dither across a binary boundary of the DAC. The code
    // ports carry th_dac's format, and live_u to live_x are the same codes in
    // two's complement.

    logic [8:0] next_u, next_l;
    logic [8:0] live_u, live_m, live_l, live_x;
    logic signed [9:0] move_u, move_l;

    assign live_u = dac_port(code_u);
    assign live_m = dac_port(code_m);
    assign live_l = dac_port(code_l);
    assign live_x = dac_port(code_x);

    assign next_u = saturate(target_u);
    assign next_l = saturate(target_l);
    assign move_u = 10'($signed(next_u)) - 10'($signed(live_u));
    assign move_l = 10'($signed(next_l)) - 10'($signed(live_l));

    always_ff @(posedge wordclk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            en         <= 1'b0;
            cal        <= 1'b0;
            pk         <= 2'd0;
            term_gray  <= 4'b1100;
            code_u     <= '0;
            code_m     <= '0;
            code_l     <= '0;
            code_x     <= '0;
            state      <= POWER;
            fail_cause <= CAUSE_NONE;
        end else begin
            en         <= run;
            cal        <= (seq_state == OFFSET);
            pk         <= peaking;
            state      <= seq_state;
            fail_cause <= (seq_state == FAIL) ? cause : CAUSE_NONE;

            if (force_enable[4]) term_gray <= force_term ^ (force_term >> 1);
            else                 term_gray <= term_live ^ (term_live >> 1);

            if (force_enable[0])
                code_u <= dac_port(force_u);
            else if (seq_state != FAIL
                     && (seq_state != TRACK || move_u >= 10'sd2 || move_u <= -10'sd2))
                code_u <= dac_port(next_u);

            if (force_enable[1])           code_m <= dac_port(force_m);
            else if (seq_state != FAIL)    code_m <= dac_port(saturate(target_m));

            if (force_enable[2])
                code_l <= dac_port(force_l);
            else if (seq_state != FAIL
                     && (seq_state != TRACK || move_l >= 10'sd2 || move_l <= -10'sd2))
                code_l <= dac_port(next_l);

            if (force_enable[3])           code_x <= dac_port(force_x);
            else if (seq_state != FAIL)    code_x <= dac_port(saturate(target_x));
        end
    end

    // ------------------------------------------------------------------------
    // Counters
    // ------------------------------------------------------------------------

    logic [31:0] error_count, error_held;
    logic [47:0] symbol_count, symbol_held;
    logic [15:0] training_time;
    logic        training;

    always_ff @(posedge wordclk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            error_count   <= '0;
            symbol_count  <= '0;
            error_held    <= '0;
            symbol_held   <= '0;
            training_time <= '0;
            training      <= 1'b1;
        end else begin
            if (clear_counters || restart) begin
                error_count  <= '0;
                symbol_count <= '0;
            end else if (stats_valid && seq_state == TRACK) begin
                if (error_count <= 32'hFFFF_FFFF - 32'(errors)) error_count <= error_count + 32'(errors);
                else                                             error_count <= '1;
                if (symbol_count != '1) symbol_count <= symbol_count + 48'd128;
            end

            if (snapshot) begin
                error_held  <= error_count;
                symbol_held <= symbol_count;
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
