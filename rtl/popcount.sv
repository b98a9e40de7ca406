// ============================================================================
// popcount.sv   Pipelined ones counter of two or three stages
// ============================================================================

module popcount #(
    parameter int WIDTH = 128,
    parameter int GROUP = 16,
    parameter int BLOCK = 0
) (
    input  logic                     clk,
    input  logic                     rst_n,
    input  logic [WIDTH-1:0]         bits,
    output logic [$clog2(WIDTH+1)-1:0] count
);

    localparam int GROUPS      = WIDTH / GROUP;
    localparam int GROUP_WIDTH = $clog2(GROUP + 1);
    localparam int COUNT_WIDTH = $clog2(WIDTH + 1);

    logic [GROUP_WIDTH-1:0] partial [GROUPS];

    // group counts
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int g = 0; g < GROUPS; g++) partial[g] <= '0;
        end else begin
            for (int g = 0; g < GROUPS; g++) begin
                logic [GROUP_WIDTH-1:0] sum;
                sum = '0;
                for (int b = 0; b < GROUP; b++)
                    sum = sum + GROUP_WIDTH'(bits[g*GROUP + b]);
                partial[g] <= sum;
            end
        end
    end

    if (BLOCK == 0) begin : two_stages

        // group sum
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                count <= '0;
            end else begin
                logic [COUNT_WIDTH-1:0] total;
                total = '0;
                for (int g = 0; g < GROUPS; g++)
                    total = total + COUNT_WIDTH'(partial[g]);
                count <= total;
            end
        end

    end else begin : three_stages

        localparam int BLOCKS = GROUPS / BLOCK;

        logic [COUNT_WIDTH-1:0] block_sum [BLOCKS];

        // block sums
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                for (int k = 0; k < BLOCKS; k++) block_sum[k] <= '0;
            end else begin
                for (int k = 0; k < BLOCKS; k++) begin
                    logic [COUNT_WIDTH-1:0] sum;
                    sum = '0;
                    for (int g = 0; g < BLOCK; g++)
                        sum = sum + COUNT_WIDTH'(partial[k*BLOCK + g]);
                    block_sum[k] <= sum;
                end
            end
        end

        // total
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                count <= '0;
            end else begin
                logic [COUNT_WIDTH-1:0] total;
                total = '0;
                for (int k = 0; k < BLOCKS; k++)
                    total = total + block_sum[k];
                count <= total;
            end
        end

    end

endmodule
