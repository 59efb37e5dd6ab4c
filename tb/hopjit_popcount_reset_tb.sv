// Population counter reset test
`timescale 1ns/1ps

module hopjit_popcount_reset_tb;

    localparam real PERIOD = 10.0;

    // Counter with every input unknown
    logic        unknown_clk = 1'bx;
    logic        unknown_rst_n = 1'bx;
    logic [62:0] unknown_q = 'x;
    logic [5:0]  unknown_code;

    hopjit_popcount unknown_dut (
        .clk_cnt(unknown_clk), .rst_n(unknown_rst_n), .q(unknown_q), .code(unknown_code)
    );

    // Counter with every input driven
    logic        driven_clk = 1'b1;
    logic        driven_rst_n = 1'b1;
    logic [62:0] driven_q = '0;
    logic [5:0]  driven_code;

    hopjit_popcount driven_dut (
        .clk_cnt(driven_clk), .rst_n(driven_rst_n), .q(driven_q), .code(driven_code)
    );

    always #(PERIOD / 2) driven_clk = ~driven_clk;

    int seed = 7211;

    always @(posedge driven_clk)
        #1 driven_q = {$random(seed), $random(seed)};

    logic [5:0] unknown_bits = '0;
    logic [5:0] driven_bits = '0;

    function automatic logic [5:0] undefined(input logic [5:0] code);
        logic [5:0] bits;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            bits[bit_index] = code[bit_index] === 1'bx || code[bit_index] === 1'bz;
        return bits;
    endfunction

    // Assert reset before the first clock edge, so both counters start from unknown registers
    initial begin
        #2 unknown_rst_n = 1'b0;
        driven_rst_n = 1'b0;

        // Check just after reset and with the clock running
        #1 unknown_bits |= undefined(unknown_code);
        driven_bits |= undefined(driven_code);
        #(PERIOD * 3) unknown_bits |= undefined(unknown_code);
        driven_bits |= undefined(driven_code);

        $display("inputs unknown: code %b after reset", unknown_code);
        $display("inputs driven: code %b after reset", driven_code);
        $display("unknown_outputs = %0d", $countones(unknown_bits) + $countones(driven_bits));
        $finish;
    end

endmodule
