// Bench trim search
`timescale 1ns/1ps

module hopjit_trimsearch (
    input  logic        clk_cnt,
    input  logic        rst_n,
    input  logic [62:0] q,
    output logic [1:0]  coarse,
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
    // The coarse bits are tried at trim 2, so that the fine range of the chosen coarse setting
    // reaches the next one and the fine search ends at least two steps above its lowest trim.
    // The fine bits are then searched from 16.
    always_ff @(negedge clk_cnt or negedge rst_n) begin
        if (!rst_n) begin
            capture   <= '0;
            coarse    <= 2'b10;
            trial_bit <= 5'b10000;
            trim      <= 5'd2;
            trim_sar  <= '0;
            count_a   <= '0;
            done      <= 1'b0;
        end else if (!done) begin
            capture <= capture + 4'd1;

            if (capture == 4'd1) begin
                coarse <= (count >= 6'd32) ? 2'b01 : 2'b11;
            end else if (capture == 4'd2) begin
                if (count >= 6'd32)
                    coarse[0] <= 1'b0;
                trim <= 5'd16;
            end else if (capture >= 4'd3 && capture <= 4'd7) begin
                // Keep the bit under test only if its trial stayed below 32.
                if (count >= 6'd32) begin
                    trim <= (trim & ~trial_bit) | (trial_bit >> 1);
                end else begin
                    trim <= trim | (trial_bit >> 1);
                end
                trial_bit <= trial_bit >> 1;
            end else if (capture == 4'd8) begin
                trim_sar  <= trim;
                count_a   <= count;
                if (trim != 5'd31)
                    trim <= trim + 5'd1;
            end else if (capture == 4'd9) begin
                if (trim_sar != 5'd31 && distance(count) < distance(count_a))
                    trim <= trim_sar + 5'd1;
                else
                    trim <= trim_sar;
                done <= 1'b1;
            end
        end
    end

endmodule
