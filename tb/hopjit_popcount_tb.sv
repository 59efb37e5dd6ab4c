// Population counter testbench
`timescale 1ns/1ps

module hopjit_popcount_tb;

    localparam real PERIOD = 10.0;
    localparam int  SEED = 20517;
    localparam int  VECTORS_PER_DENSITY = 2000;
    localparam int  PRINTED_FAILURES = 10;

    logic        clk_cnt = 1'b1;
    logic        rst_n = 1'b0;
    logic [62:0] q = '0;
    logic [5:0]  code;

    hopjit_popcount dut (.clk_cnt(clk_cnt), .rst_n(rst_n), .q(q), .code(code));

    // Falling edges at 5 ns, 15 ns and so on
    always #(PERIOD / 2) clk_cnt = ~clk_cnt;

    // Reference pipeline
    logic [62:0] captured = '0;
    logic        captured_valid = 1'b0;
    int          expected = 0;
    logic        expected_valid = 1'b0;

    always @(negedge clk_cnt or negedge rst_n) begin
        if (!rst_n) begin
            captured <= '0;
            captured_valid <= 1'b0;
            expected <= 0;
            expected_valid <= 1'b0;
        end else begin
            expected <= $countones(captured);
            expected_valid <= captured_valid;
            captured <= q;
            captured_valid <= 1'b1;
        end
    end

    int failures = 0;
    int vectors = 0;
    int seed = SEED;

    int reports = 0;

    task automatic report(input string message);
        reports++;
        if (reports <= PRINTED_FAILURES)
            $error("%s", message);
        else if (reports == PRINTED_FAILURES + 1)
            $display("further failures are counted but not printed");
    endtask

    task automatic fail(input string message);
        failures++;
        report(message);
    endtask

    task automatic check_code(input string when, inout bit wrong);
        if ($isunknown(code)) begin
            report($sformatf("%s at %0.1f ns: code %b has unknown bits", when, $realtime, code));
            wrong = 1'b1;
        end else if (code != expected) begin
            report($sformatf("%s at %0.1f ns: code %0d, expected %0d", when, $realtime, code, expected));
            wrong = 1'b1;
        end
    endtask

    // Sample mid-phase, 2.5 ns from every edge
    // Each code is checked twice, and a code wrong at either check counts as one failure.
    initial begin
        bit wrong;
        #(PERIOD / 2 + PERIOD / 4);
        forever begin
            wrong = 1'b0;
            check_code("after the falling edge", wrong);
            if (expected_valid && !$isunknown(code))
                vectors++;
            #(PERIOD / 2);
            check_code("after the rising edge", wrong);
            if (wrong)
                failures++;
            #(PERIOD / 2);
        end
    end

    // Drive q 1 ns after each rising edge
    task automatic apply(input logic [62:0] vector);
        @(posedge clk_cnt);
        #1 q = vector;
    endtask

    function automatic logic [62:0] random_at(input int per_mille);
        logic [62:0] vector;
        for (int bit_index = 0; bit_index < 63; bit_index++)
            vector[bit_index] = ($unsigned($random(seed)) % 1000) < per_mille;
        return vector;
    endfunction

    function automatic logic [62:0] random_count(input int ones);
        logic [62:0] vector = '0;
        int position;
        for (int placed = 0; placed < ones; ) begin
            position = $unsigned($random(seed)) % 63;
            if (!vector[position]) begin
                vector[position] = 1'b1;
                placed++;
            end
        end
        return vector;
    endfunction

    // Assert reset between the sample and the drive point, then release it two cycles later
    task automatic reset_pulse();
        @(negedge clk_cnt);
        #3.3 rst_n = 1'b0;
        #0.5;
        if (code !== 6'd0)
            fail($sformatf("code %b did not clear at once on reset", code));
        q = '1;
        repeat (2) @(negedge clk_cnt);
        #3.3 rst_n = 1'b1;
    endtask

    int densities[5] = '{50, 250, 500, 750, 950};

    initial begin
        #(PERIOD * 2.3) rst_n = 1'b1;

        // Apply directed patterns
        $display("directed patterns");
        apply('0);
        apply('1);
        apply('0);
        for (int bit_index = 0; bit_index < 63; bit_index++)
            apply(63'd1 << bit_index);
        for (int bit_index = 0; bit_index < 63; bit_index++)
            apply(~(63'd1 << bit_index));
        apply('1);

        // Apply every count
        $display("random patterns of every count");
        for (int round = 0; round < 8; round++)
            for (int ones = 0; ones <= 63; ones++)
                apply(random_count(ones));

        // Apply random densities
        foreach (densities[index]) begin
            $display("random patterns at %0.1f%% ones", densities[index] / 10.0);
            for (int count = 0; count < VECTORS_PER_DENSITY; count++) begin
                apply(random_at(densities[index]));
                if (densities[index] == 500 && count == VECTORS_PER_DENSITY / 2) begin
                    $display("reset in the middle of the run");
                    apply('1);
                    apply('1);
                    reset_pulse();
                end
            end
        end

        // Flush the pipeline
        repeat (3) @(negedge clk_cnt);
        #(PERIOD);

        $display("failures = %0d", failures);
        $display("vectors = %0d", vectors);
        $finish;
    end

    initial begin
        #(PERIOD * 20000);
        $display("testbench timed out");
        $fatal(1, "testbench did not finish in %0d cycles", 20000);
    end

endmodule
