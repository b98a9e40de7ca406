// ============================================================================
// popcount.sv   Two-stage pipelined ones counter
// ============================================================================

module popcount #(
    parameter int WIDTH = 128,
    parameter int GROUP = 16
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

endmodule
