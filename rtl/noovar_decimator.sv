`timescale 1ns / 1ps

module noovar_decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] bits,
    output logic [11:0] data,
    output logic        valid
);

    // bits are valid from about 0.9 ns after a rising clock edge until the early rank clears them about 0.3 ns after
    // the next one, so they are taken on the falling edge, in the middle of that window
    logic [14:0] captured;
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) captured <= '0;
        else        captured <= bits;

    logic [14:0] held;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) held <= '0;
        else        held <= captured;

    // Popcount in two stages: two seven-bit counts and a spare bit are registered, and their sum goes straight into
    // the first integrator's low section
    function automatic logic [1:0] full_add(input logic a, input logic b, input logic c);
        return {(a & b) | (c & (a ^ b)), a ^ b ^ c};
    endfunction

    function automatic logic [2:0] count_seven(input logic [6:0] x);
        logic [1:0] left, right, middle, top;
        left   = full_add(x[0], x[1], x[2]);
        right  = full_add(x[3], x[4], x[5]);
        middle = full_add(left[0], right[0], x[6]);
        top    = full_add(left[1], right[1], middle[1]);
        return {top, middle[0]};
    endfunction

    logic [2:0] count_low, count_high;
    logic       count_spare;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            count_low   <= '0;
            count_high  <= '0;
            count_spare <= 1'b0;
        end else begin
            count_low   <= count_seven(held[6:0]);
            count_high  <= count_seven(held[13:7]);
            count_spare <= held[14];
        end

    // Integrators, 12 bits with wrap-around at the full rate. Each is cut into three 4-bit sections with the carry
    // between them registered, so section k lags the lowest by k cycles. The second integrator's sections add the
    // first's sections as they stand, which lag alike, and the 12-bit sum is resolved in the combs.
    logic [3:0] first_low, first_middle, first_high, second_low, second_middle, second_high;
    logic       first_carry_low, first_carry_middle, second_carry_low, second_carry_middle;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            first_low           <= '0;
            first_middle        <= '0;
            first_high          <= '0;
            first_carry_low     <= 1'b0;
            first_carry_middle  <= 1'b0;
            second_low          <= '0;
            second_middle       <= '0;
            second_high         <= '0;
            second_carry_low    <= 1'b0;
            second_carry_middle <= 1'b0;
        end else begin
            {first_carry_low, first_low}        <= 5'(first_low) + 5'(count_low) + 5'(count_high) + 5'(count_spare);
            {first_carry_middle, first_middle}  <= 5'(first_middle) + 5'(first_carry_low);
            first_high                          <= first_high + 4'(first_carry_middle);
            {second_carry_low, second_low}      <= 5'(second_low) + 5'(first_low);
            {second_carry_middle, second_middle} <= 5'(second_middle) + 5'(first_middle) + 5'(second_carry_low);
            second_high                         <= second_high + 4'(first_high) + 4'(second_carry_middle);
        end

    // one cycle in 16 opens the comb clock
    logic [3:0] phase;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) phase <= '0;
        else        phase <= phase + 4'd1;

    logic comb_enable;
    assign comb_enable = phase == 4'd15;

    logic comb_clk;
    sg13g2_lgcp_1 comb_gate (.GCLK(comb_clk), .CLK(clk), .GATE(comb_enable));

    // Combs, 12 bits with wrap-around, once in 16 cycles. The integrators' sections are taken as they stand, and the
    // lagging sections are brought up to date in the comb clock's own 16 cycles: the middle one step, the high two.
    logic [3:0]  tap_second_low, tap_second_middle, tap_second_high, tap_first_middle, tap_first_high;
    logic        tap_first_carry, tap_second_carry_low, tap_second_carry_middle;
    logic [11:0] sample;
    assign sample = 12'(tap_second_low)
                  + ((12'(tap_second_middle) + 12'(tap_first_middle) + 12'(tap_second_carry_low)) << 4)
                  + ((12'(tap_second_high) + 12'(tap_first_high) + 12'(tap_first_high) + 12'(tap_first_carry)
                      + 12'(tap_second_carry_middle)) << 8);

    logic [11:0] sample_delayed, difference, difference_delayed;
    logic [2:0]  words;
    always_ff @(posedge comb_clk or negedge rst_n)
        if (!rst_n) begin
            tap_second_low          <= '0;
            tap_second_middle       <= '0;
            tap_second_high         <= '0;
            tap_first_middle        <= '0;
            tap_first_high          <= '0;
            tap_first_carry         <= 1'b0;
            tap_second_carry_low    <= 1'b0;
            tap_second_carry_middle <= 1'b0;
            sample_delayed          <= '0;
            difference              <= '0;
            difference_delayed      <= '0;
            data                    <= '0;
            words                   <= '0;
        end else begin
            tap_second_low          <= second_low;
            tap_second_middle       <= second_middle;
            tap_second_high         <= second_high;
            tap_first_middle        <= first_middle;
            tap_first_high          <= first_high;
            tap_first_carry         <= first_carry_middle;
            tap_second_carry_low    <= second_carry_low;
            tap_second_carry_middle <= second_carry_middle;
            sample_delayed          <= sample;
            difference              <= sample - sample_delayed;
            difference_delayed      <= difference;
            data                    <= difference - difference_delayed;
            if (words != 3'd5) words <= words + 3'd1;
        end

    // valid marks the cycle after each new word, from the fifth word on, since the first four after reset hold the
    // pipeline's zeros. It is registered so that the comb clock's latency stays off the output path.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) valid <= 1'b0;
        else        valid <= comb_enable && words >= 3'd4;

endmodule
