// Trim search testbench
`timescale 1ns/1ps

module trimsearch_tb;

    logic        clk_cnt = 1'b1;
    logic        rst_n = 1'b0;
    logic [62:0] q = '0;
    logic [1:0]  coarse;
    logic [4:0]  trim;
    logic        done;

    int offset;
    int slope;
    int coarse_step;
    int failures = 0;
    int cases = 0;

    hopjit_trimsearch search (.clk_cnt, .rst_n, .q, .coarse, .trim, .done);

    // Fall at 5 ns into each 10 ns cycle
    always #5 clk_cnt = ~clk_cnt;

    // Model the circuit's code as a clamped line in trim and coarse setting
    function automatic int code_of(input logic [1:0] range_setting, input logic [4:0] setting);
        int value;
        value = offset + slope * int'(setting) + coarse_step * int'(range_setting);
        if (value < 0)
            value = 0;
        if (value > 63)
            value = 63;
        return value;
    endfunction

    function automatic logic [62:0] ones(input int count);
        return (count >= 63) ? '1 : ((63'd1 << count) - 63'd1);
    endfunction

    task automatic check(input string name, input logic condition, input string detail);
        if (!condition) begin
            failures++;
            $display("  FAIL %s: %s", name, detail);
        end
    endtask

    // Run one search against the model and check its result
    task automatic run_case(input string name, input int case_offset, input int case_slope,
                            input int case_step, input int expected_coarse, input int expected);
        logic [6:0] trace [10];

        offset = case_offset;
        slope = case_slope;
        coarse_step = case_step;
        cases++;

        // Reset between rising edges
        @(posedge clk_cnt);
        rst_n = 1'b0;
        #2;
        check(name, coarse === 2'd2 && trim === 5'd2 && done === 1'b0,
              $sformatf("reset gives coarse %0d trim %0d done %b", coarse, trim, done));
        @(posedge clk_cnt);
        #1 rst_n = 1'b1;

        // Drive a wrong count before capture 0, which must be ignored.
        q = ones(63 - code_of(2'd2, 5'd2));

        for (int k = 0; k < 10; k++) begin
            @(negedge clk_cnt);
            #1;
            trace[k] = {coarse, trim};
            check(name, done === (k == 9), $sformatf("done is %b after capture %0d", done, k));
            q = ones(code_of(coarse, trim));
        end

        $display("  %-14s coarse/trim %0d/%0d %0d/%0d %0d/%0d %0d/%0d %0d/%0d %0d/%0d %0d/%0d %0d/%0d %0d/%0d %0d/%0d, expected %0d/%0d",
                 name, trace[0][6:5], trace[0][4:0], trace[1][6:5], trace[1][4:0],
                 trace[2][6:5], trace[2][4:0], trace[3][6:5], trace[3][4:0],
                 trace[4][6:5], trace[4][4:0], trace[5][6:5], trace[5][4:0],
                 trace[6][6:5], trace[6][4:0], trace[7][6:5], trace[7][4:0],
                 trace[8][6:5], trace[8][4:0], trace[9][6:5], trace[9][4:0],
                 expected_coarse, expected);
        check(name, trace[0] === {2'd2, 5'd2}, $sformatf("coarse %0d trim %0d after capture 0",
                                                        trace[0][6:5], trace[0][4:0]));
        check(name, coarse === 2'(expected_coarse) && trim === 5'(expected),
              $sformatf("chose %0d/%0d, expected %0d/%0d", coarse, trim, expected_coarse, expected));

        // Hold the result while the decisions keep changing
        for (int k = 0; k < 4; k++) begin
            q = k[0] ? '1 : '0;
            @(negedge clk_cnt);
            #1;
            check(name, coarse === 2'(expected_coarse) && trim === 5'(expected) && done === 1'b1,
                  $sformatf("coarse %0d trim %0d done %b after %0d held captures", coarse, trim,
                            done, k + 1));
        end
    endtask

    // Check the search trace of a coarse setting of 1 step by step
    task automatic run_trace(input string name);
        logic [6:0] expected [10] = '{{2'd2, 5'd2}, {2'd1, 5'd2}, {2'd1, 5'd16}, {2'd1, 5'd8},
                                      {2'd1, 5'd4}, {2'd1, 5'd2}, {2'd1, 5'd3}, {2'd1, 5'd2},
                                      {2'd1, 5'd3}, {2'd1, 5'd2}};

        offset = -60;
        slope = 9;
        coarse_step = 70;
        cases++;
        @(posedge clk_cnt);
        rst_n = 1'b0;
        @(posedge clk_cnt);
        #1 rst_n = 1'b1;
        q = ones(code_of(coarse, trim));
        for (int k = 0; k < 10; k++) begin
            @(negedge clk_cnt);
            #1;
            check(name, {coarse, trim} === expected[k],
                  $sformatf("coarse %0d trim %0d after capture %0d, expected %0d/%0d", coarse, trim,
                            k, expected[k][6:5], expected[k][4:0]));
            q = ones(code_of(coarse, trim));
        end
        $display("  %-14s trace checked over 10 captures", name);
    endtask

    // Reset in the middle of a search and search again
    task automatic run_restart(input string name);
        offset = 30;
        slope = 7;
        coarse_step = 40;
        cases++;
        @(posedge clk_cnt);
        rst_n = 1'b0;
        @(posedge clk_cnt);
        #1 rst_n = 1'b1;
        q = ones(code_of(coarse, trim));
        for (int k = 0; k < 4; k++) begin
            @(negedge clk_cnt);
            #1 q = ones(code_of(coarse, trim));
        end
        #2 rst_n = 1'b0;
        #1;
        check(name, coarse === 2'd2 && trim === 5'd2 && done === 1'b0,
              $sformatf("reset mid-search gives coarse %0d trim %0d done %b", coarse, trim, done));
        $display("  %-14s reset mid-search gives coarse %0d trim %0d done %b", name, coarse, trim, done);
    endtask

    initial begin
        $display("trimsearch_tb: start");

        run_case("coarse0_low",    30,  7,  40, 0,  0);
        run_case("above_all",      40,  3,  40, 0,  0);
        run_case("below_all",    -400,  6,  40, 3, 31);
        run_case("below_at_top", -250,  1,  40, 3, 31);
        run_case("coarse0_mid",  -100,  9, 150, 0, 15);
        run_case("coarse1",       -60,  9,  70, 1,  2);
        run_case("coarse2",      -118,  9,  60, 2,  3);
        run_case("coarse3",      -300,  9,  60, 3, 17);
        run_case("tie",          -141,  3,  60, 2, 17);
        run_case("flat_32",        32,  0,   0, 0,  0);
        run_case("steep",        -415, 33,  33, 3, 11);
        run_case("coarse_edge",  -150,  9,  60, 2,  7);
        run_trace("trace_coarse1");
        run_restart("restart");
        run_case("after_restart", -118, 9,  60, 2,  3);

        $display("trimsearch_tb: %0d cases, %0d failures", cases, failures);
        if (failures != 0)
            $fatal(1, "trimsearch_tb: FAILED");
        $display("trimsearch_tb: PASSED");
        $finish;
    end

endmodule
