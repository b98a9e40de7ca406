// ============================================================================
// word_stats.sv   PRBS7 checker and ones counts of each word
// ============================================================================

module word_stats (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         word_valid,
    input  logic [127:0] word_msb,
    input  logic [127:0] word_lsb,
    input  logic [127:0] early_msb,
    input  logic [127:0] early_lsb,
    input  logic [15:0]  word_mon,
    input  logic         level_view,

    output logic         stats_valid,
    output logic [7:0]   msb_ones,
    output logic [7:0]   lsb_ones,
    output logic [4:0]   mon_ones,
    output logic         error_seen,
    output logic [8:0]   errors,
    output logic         transitions
);

    logic [255:0] stream;
    logic [6:0]   history;
    logic [262:0] extended;
    logic [255:0] error_bits;
    logic [255:0] change_bits;
    logic [127:0] msb_bits, lsb_bits;
    logic         valid_delayed;
    logic         any_change, any_error;

    // bit stream, MSB first in each symbol
    always_comb begin
        for (int k = 0; k < 128; k++) begin
            stream[2*k]     = word_msb[k];
            stream[2*k + 1] = word_lsb[k];
        end
    end

    // The history holds the last seven bits of the word before, so it is
    // loaded on the same edge that loads the next word.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)          history <= '0;
        else if (word_valid) history <= stream[255:249];
    end

    // self-synchronising check
    assign extended = {stream, history};

    always_comb begin
        for (int n = 0; n < 256; n++) begin
            error_bits[n]  = extended[n + 7] ^ extended[n + 1] ^ extended[n];
            change_bits[n] = extended[n + 7] ^ extended[n + 6];
        end
    end

    // The level loop needs no ones density, so in LEVEL the two trees count
    // the hits of t3 (MSB high, LSB low) and of t1 (both low) instead.
    // They read the word a clock early, from the registers that load
    // word_msb and word_lsb, and take three stages in the time of two.
    assign msb_bits = level_view ? early_msb & ~early_lsb  : early_msb;
    assign lsb_bits = level_view ? ~early_msb & ~early_lsb : early_lsb;

    // counts
    popcount #(.WIDTH(128), .GROUP(8), .BLOCK(8)) count_msb (.clk, .rst_n, .bits(msb_bits), .count(msb_ones));
    popcount #(.WIDTH(128), .GROUP(8), .BLOCK(8)) count_lsb (.clk, .rst_n, .bits(lsb_bits), .count(lsb_ones));
    popcount #(.WIDTH(16))  count_mon   (.clk, .rst_n, .bits(word_mon),             .count(mon_ones));

    // Only TRACK counts errors, so their count may come a clock after the
    // other counts. LOCK needs just whether a word has any.
    popcount #(.WIDTH(256), .GROUP(8), .BLOCK(8)) count_error (.clk, .rst_n, .bits(error_bits), .count(errors));

    // pipeline match
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            valid_delayed <= 1'b0;
            stats_valid   <= 1'b0;
            any_change    <= 1'b0;
            transitions   <= 1'b0;
            any_error     <= 1'b0;
            error_seen    <= 1'b0;
        end else begin
            valid_delayed <= word_valid;
            stats_valid   <= valid_delayed;
            any_change    <= |change_bits;
            transitions   <= any_change;
            any_error     <= |error_bits;
            error_seen    <= any_error;
        end
    end

endmodule
