// Population counter
`timescale 1ns/1ps

module hopjit_popcount (
    input  logic        clk_cnt,
    input  logic        rst_n,
    input  logic [62:0] q,
    output logic [5:0]  code
);

    logic [62:0] decision;
    logic [63:0] leaves;
    wire  [31:0][1:0] sum2;
    wire  [15:0][2:0] sum4;
    wire  [7:0][3:0]  sum8;
    wire  [3:0][4:0]  sum16;
    wire  [1:0][5:0]  sum32;
    wire  [5:0]       count;

    // Capture decisions
    always_ff @(negedge clk_cnt or negedge rst_n) begin
        if (!rst_n)
            decision <= '0;
        else
            decision <= q;
    end

    // Add in a balanced tree
    assign leaves = {1'b0, decision};

    for (genvar i = 0; i < 32; i++) begin : level1
        assign sum2[i] = 2'(leaves[2*i]) + 2'(leaves[2*i+1]);
    end

    for (genvar i = 0; i < 16; i++) begin : level2
        assign sum4[i] = 3'(sum2[2*i]) + 3'(sum2[2*i+1]);
    end

    for (genvar i = 0; i < 8; i++) begin : level3
        assign sum8[i] = 4'(sum4[2*i]) + 4'(sum4[2*i+1]);
    end

    for (genvar i = 0; i < 4; i++) begin : level4
        assign sum16[i] = 5'(sum8[2*i]) + 5'(sum8[2*i+1]);
    end

    for (genvar i = 0; i < 2; i++) begin : level5
        assign sum32[i] = 6'(sum16[2*i]) + 6'(sum16[2*i+1]);
    end

    // The padded top leaf keeps sum32[1] at 31 or less, so six bits hold the total.
    assign count = sum32[0] + sum32[1];

    // Register the code
    always_ff @(negedge clk_cnt or negedge rst_n) begin
        if (!rst_n)
            code <= '0;
        else
            code <= count;
    end

endmodule
