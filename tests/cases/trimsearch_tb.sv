// Trim search testbench
`timescale 1ns/1ps

module trimsearch_tb;

    logic        clk_cnt = 1'b1;
    logic        rst_n = 1'b0;
    logic [62:0] q = '0;
    logic [4:0]  trim;
    logic        done;

    int offset;
    int slope;
    int failures = 0;
    int cases = 0;

    hopjit_trimsearch search (.clk_cnt, .rst_n, .q, .trim, .done);

    // Fall at 5 ns into each 10 ns cycle
    always #5 clk_cnt = ~clk_cnt;

    // Model the circuit's code as a clamped line in trim
    function automatic int code_of(input logic [4:0] setting);
        int value;
        value = offset + slope * int'(setting);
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
                            input int expected);
        logic [4:0] trace [8];

        offset = case_offset;
        slope = case_slope;
        cases++;

        // Reset between rising edges
        @(posedge clk_cnt);
        rst_n = 1'b0;
        #2;
        check(name, trim === 5'd16 && done === 1'b0, $sformatf("reset gives trim %0d done %b", trim, done));
        @(posedge clk_cnt);
        #1 rst_n = 1'b1;

        // Drive a wrong count before capture 0, which must be ignored.
        q = ones(63 - code_of(5'd16));

        for (int k = 0; k < 8; k++) begin
            @(negedge clk_cnt);
            #1;
            trace[k] = trim;
            check(name, done === (k == 7), $sformatf("done is %b after capture %0d", done, k));
            q = ones(code_of(trim));
        end

        $display("  %-16s trims %0d %0d %0d %0d %0d %0d %0d %0d, chose %0d, expected %0d",
                 name, trace[0], trace[1], trace[2], trace[3], trace[4], trace[5], trace[6],
                 trace[7], trim, expected);
        check(name, trace[0] === 5'd16, $sformatf("trim %0d after capture 0", trace[0]));
        check(name, trim === 5'(expected), $sformatf("chose %0d, expected %0d", trim, expected));

        // Hold the result while the decisions keep changing
        for (int k = 0; k < 4; k++) begin
            q = k[0] ? '1 : '0;
            @(negedge clk_cnt);
            #1;
            check(name, trim === 5'(expected) && done === 1'b1,
                  $sformatf("trim %0d done %b after %0d held captures", trim, done, k + 1));
        end
    endtask

    // Check the search trace of a mid-range table step by step
    task automatic run_trace(input string name);
        logic [4:0] expected [8] = '{5'd16, 5'd24, 5'd20, 5'd22, 5'd21, 5'd20, 5'd21, 5'd21};

        offset = -155;
        slope = 9;
        cases++;
        @(posedge clk_cnt);
        rst_n = 1'b0;
        @(posedge clk_cnt);
        #1 rst_n = 1'b1;
        q = ones(code_of(trim));
        for (int k = 0; k < 8; k++) begin
            @(negedge clk_cnt);
            #1;
            check(name, trim === expected[k], $sformatf("trim %0d after capture %0d, expected %0d",
                                                        trim, k, expected[k]));
            q = ones(code_of(trim));
        end
        $display("  %-16s trace checked over 8 captures", name);
    endtask

    // Reset in the middle of a search and search again
    task automatic run_restart(input string name);
        offset = 30;
        slope = 7;
        cases++;
        @(posedge clk_cnt);
        rst_n = 1'b0;
        @(posedge clk_cnt);
        #1 rst_n = 1'b1;
        q = ones(code_of(trim));
        for (int k = 0; k < 3; k++) begin
            @(negedge clk_cnt);
            #1 q = ones(code_of(trim));
        end
        #2 rst_n = 1'b0;
        #1;
        check(name, trim === 5'd16 && done === 1'b0,
              $sformatf("reset mid-search gives trim %0d done %b", trim, done));
        $display("  %-16s reset mid-search gives trim %0d done %b", name, trim, done);
    endtask

    initial begin
        $display("trimsearch_tb: start");

        run_case("centre_at_0",    30,   7,  0);
        run_case("above_at_0",     40,   3,  0);
        run_case("centre_at_31",  -154,  6, 31);
        run_case("below_at_31",     0,   1, 31);
        run_case("middle_lower",  -86,   9, 13);
        run_case("middle_upper",  -155,  9, 21);
        run_case("tie",           -21,   3, 17);
        run_case("flat_tie_32",    32,   0,  0);
        run_case("steep",         -349, 33, 12);
        run_trace("trace_upper");
        run_restart("restart");
        run_case("after_restart", -155,  9, 21);

        $display("trimsearch_tb: %0d cases, %0d failures", cases, failures);
        if (failures != 0)
            $fatal(1, "trimsearch_tb: FAILED");
        $display("trimsearch_tb: PASSED");
        $finish;
    end

endmodule
