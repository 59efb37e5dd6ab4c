// Co-simulation tops
`timescale 1ns/1ps

// ngspice's Icarus shim moves each port as one 32-bit VPI word, so q is
// split in two. The d_cosim node order is unchanged (q62 first, q0 last).

module hopjit_popcount_cosim (
    input  logic         clk_cnt,
    input  logic         rst_n,
    input  logic [62:32] q_high,
    input  logic [31:0]  q_low,
    output logic [5:0]   code
);

    hopjit_popcount counter (
        .clk_cnt (clk_cnt),
        .rst_n   (rst_n),
        .q       ({q_high, q_low}),
        .code    (code)
    );

endmodule

module hopjit_trimsearch_cosim (
    input  logic         clk_cnt,
    input  logic         rst_n,
    input  logic [62:32] q_high,
    input  logic [31:0]  q_low,
    output logic [1:0]   coarse,
    output logic [4:0]   trim,
    output logic         done
);

    hopjit_trimsearch search (
        .clk_cnt (clk_cnt),
        .rst_n   (rst_n),
        .q       ({q_high, q_low}),
        .coarse  (coarse),
        .trim    (trim),
        .done    (done)
    );

endmodule

// Icarus runs once per ngspice process, so a deck that needs both the
// counter and the search loads this top as its only d_cosim instance.

module hopjit_logic_cosim (
    input  logic         clk_cnt,
    input  logic         rst_n,
    input  logic [62:32] q_high,
    input  logic [31:0]  q_low,
    output logic [5:0]   code,
    output logic [1:0]   coarse,
    output logic [4:0]   trim,
    output logic         done
);

    hopjit_popcount counter (
        .clk_cnt (clk_cnt),
        .rst_n   (rst_n),
        .q       ({q_high, q_low}),
        .code    (code)
    );

    hopjit_trimsearch search (
        .clk_cnt (clk_cnt),
        .rst_n   (rst_n),
        .q       ({q_high, q_low}),
        .coarse  (coarse),
        .trim    (trim),
        .done    (done)
    );

endmodule
