// Bench trim search
`timescale 1ns/1ps

module hopjit_trimsearch (
    input  logic        clk_cnt,
    input  logic        rst_n,
    input  logic [62:0] q,
    output logic [4:0]  trim,
    output logic        done
);

    logic [3:0] capture;
    logic [4:0] trial_bit;
    logic [4:0] trim_sar;
    logic [5:0] count_a;
    logic [5:0] count;

    // Count the decisions
    always_comb begin
        count = '0;
        for (int i = 0; i < 63; i++)
            count = count + 6'(q[i]);
    end

    // Compare distances from 31.5 in doubled units to stay in integers.
    function automatic logic [6:0] distance(input logic [5:0] value);
        return (value >= 6'd32) ? 7'(2 * value - 63) : 7'(63 - 2 * value);
    endfunction

    // Step the search on each capture
    always_ff @(negedge clk_cnt or negedge rst_n) begin
        if (!rst_n) begin
            capture   <= '0;
            trial_bit <= 5'b10000;
            trim      <= 5'd16;
            trim_sar  <= '0;
            count_a   <= '0;
            done      <= 1'b0;
        end else if (!done) begin
            capture <= capture + 4'd1;

            if (capture >= 4'd1 && capture <= 4'd5) begin
                // Keep the bit under test only if its trial stayed below 32.
                if (count >= 6'd32) begin
                    trim <= (trim & ~trial_bit) | (trial_bit >> 1);
                end else begin
                    trim <= trim | (trial_bit >> 1);
                end
                trial_bit <= trial_bit >> 1;
            end else if (capture == 4'd6) begin
                trim_sar  <= trim;
                count_a   <= count;
                if (trim != 5'd31)
                    trim <= trim + 5'd1;
            end else if (capture == 4'd7) begin
                if (trim_sar != 5'd31 && distance(count) < distance(count_a))
                    trim <= trim_sar + 5'd1;
                else
                    trim <= trim_sar;
                done <= 1'b1;
            end
        end
    end

endmodule
