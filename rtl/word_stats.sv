// ============================================================================
// word_stats.sv   PRBS7 checker and ones counts of each word
// ============================================================================

module word_stats (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         word_valid,
    input  logic [127:0] word_msb,
    input  logic [127:0] word_lsb,
    input  logic [15:0]  word_mon,

    output logic         stats_valid,
    output logic [7:0]   msb_ones,
    output logic [7:0]   lsb_ones,
    output logic [7:0]   upper_hits,
    output logic [7:0]   lower_hits,
    output logic [4:0]   mon_ones,
    output logic [8:0]   errors,
    output logic         transitions
);

    logic [255:0] stream;
    logic [6:0]   history;
    logic [262:0] extended;
    logic [255:0] error_bits;
    logic [255:0] change_bits;
    logic         valid_delayed;
    logic         any_change;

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

    // counts
    popcount #(.WIDTH(128)) count_msb   (.clk, .rst_n, .bits(word_msb),             .count(msb_ones));
    popcount #(.WIDTH(128)) count_lsb   (.clk, .rst_n, .bits(word_lsb),             .count(lsb_ones));
    popcount #(.WIDTH(128)) count_upper (.clk, .rst_n, .bits(word_msb & ~word_lsb), .count(upper_hits));
    popcount #(.WIDTH(128)) count_lower (.clk, .rst_n, .bits(~word_msb & ~word_lsb), .count(lower_hits));
    popcount #(.WIDTH(16))  count_mon   (.clk, .rst_n, .bits(word_mon),             .count(mon_ones));
    popcount #(.WIDTH(256)) count_error (.clk, .rst_n, .bits(error_bits),           .count(errors));

    // pipeline match
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            valid_delayed <= 1'b0;
            stats_valid   <= 1'b0;
            any_change    <= 1'b0;
            transitions   <= 1'b0;
        end else begin
            valid_delayed <= word_valid;
            stats_valid   <= valid_delayed;
            any_change    <= |change_bits;
            transitions   <= any_change;
        end
    end

endmodule
