// ============================================================================
// reset_test.sv   rx_core outputs after reset from random states
// ============================================================================
`timescale 1ns/1ps

module reset_test;

    localparam int COPIES      = 9;
    localparam int OUTPUT_BITS = 1 + 1 + 2 + 4 + 4*9 + 2*128 + 1 + 16 + 3 + 4;

    logic         wordclk = 1'b0;
    logic         rst_n   = 1'b1;
    logic         vddd_good = 1'b1;
    logic         cm_ok     = 1'b1;
    logic         term_cmp  = 1'b0;
    logic [63:0]  msb = '0, lsb = '0;
    logic [7:0]   mon = '0;
    logic [5:0]   addr  = '0;
    logic [15:0]  wdata = '0;
    logic         we    = 1'b0;

    logic [OUTPUT_BITS-1:0] outputs [COPIES];
    logic [OUTPUT_BITS-1:0] unknown [COPIES];

    always #2 wordclk = ~wordclk;

    // copy 0 starts with every flop unknown, copies 1 to 8 from the random
    // flop values of their seeds
    `define RX_CORE_COPY(MODULE, INDEX)                                          \
        MODULE copy_``INDEX (                                                     \
            .wordclk, .rst_n, .vddd_good, .msb, .lsb, .mon, .cm_ok, .term_cmp,    \
            .en(outputs[INDEX][0]), .cal(outputs[INDEX][1]),                      \
            .pk(outputs[INDEX][3:2]), .term_gray(outputs[INDEX][7:4]),            \
            .code_u(outputs[INDEX][16:8]), .code_m(outputs[INDEX][25:17]),        \
            .code_l(outputs[INDEX][34:26]), .code_x(outputs[INDEX][43:35]),       \
            .word_msb(outputs[INDEX][171:44]), .word_lsb(outputs[INDEX][299:172]),\
            .word_valid(outputs[INDEX][300]),                                     \
            .addr, .wdata, .we, .rdata(outputs[INDEX][316:301]),                  \
            .state(outputs[INDEX][319:317]), .fail_cause(outputs[INDEX][323:320]));

    `RX_CORE_COPY(rx_core, 0)
    `RX_CORE_COPY(rx_core_seed1, 1)
    `RX_CORE_COPY(rx_core_seed2, 2)
    `RX_CORE_COPY(rx_core_seed3, 3)
    `RX_CORE_COPY(rx_core_seed4, 4)
    `RX_CORE_COPY(rx_core_seed5, 5)
    `RX_CORE_COPY(rx_core_seed6, 6)
    `RX_CORE_COPY(rx_core_seed7, 7)
    `RX_CORE_COPY(rx_core_seed8, 8)

    // stimulus
    integer seed = 1;
    logic   checking = 1'b0;

    always @(negedge wordclk) begin
        msb      <= {$random(seed), $random(seed)};
        lsb      <= {$random(seed), $random(seed)};
        mon      <= 8'($random(seed));
        term_cmp <= 1'($random(seed));
        addr     <= addr + 6'(checking);
    end

    always @(negedge wordclk) begin
        if (checking) begin
            for (int c = 0; c < COPIES; c++)
                for (int b = 0; b < OUTPUT_BITS; b++)
                    if (outputs[c][b] !== 1'b0 && outputs[c][b] !== 1'b1) unknown[c][b] = 1'b1;
        end
    end

    // sequence
    initial begin
        int total;
        for (int c = 0; c < COPIES; c++) unknown[c] = '0;

        repeat (20) @(posedge wordclk);
        #1.3 rst_n = 1'b0;
        repeat (5) @(posedge wordclk);
        #0.7 rst_n = 1'b1;
        checking = 1'b1;
        repeat (400) @(posedge wordclk);
        checking = 1'b0;

        total = 0;
        for (int c = 0; c < COPIES; c++)
            for (int b = 0; b < OUTPUT_BITS; b++)
                total += unknown[c][b];
        for (int c = 0; c < COPIES; c++)
            if (unknown[c] != '0) $display("copy %0d unknown bits %h", c, unknown[c]);
        $display("reset_unknown_outputs = %0d", total);
        $finish;
    end

endmodule
