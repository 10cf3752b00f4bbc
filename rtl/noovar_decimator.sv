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

    // popcount
    logic [3:0] ones;
    always_comb begin
        ones = '0;
        for (int k = 0; k < 15; k++) ones = ones + 4'(held[k]);
    end

    logic [3:0] code;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) code <= '0;
        else        code <= ones;

    // integrators, 12 bits with wrap-around, at the full rate
    logic [11:0] first, second;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            first  <= '0;
            second <= '0;
        end else begin
            first  <= first + 12'(code);
            second <= second + first;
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

    // combs, 12 bits with wrap-around, once in 16 cycles
    logic [11:0] second_delayed, difference, difference_delayed;
    logic [2:0]  words;
    always_ff @(posedge comb_clk or negedge rst_n)
        if (!rst_n) begin
            second_delayed     <= '0;
            difference         <= '0;
            difference_delayed <= '0;
            data               <= '0;
            words              <= '0;
        end else begin
            second_delayed     <= second;
            difference         <= second - second_delayed;
            difference_delayed <= difference;
            data               <= difference - difference_delayed;
            if (words != 3'd4) words <= words + 3'd1;
        end

    // valid marks the cycle after each new word. The first three words after reset hold the pipeline's zeros, so
    // valid waits for the fourth
    logic strobe;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) strobe <= 1'b0;
        else        strobe <= comb_enable;

    assign valid = strobe && words == 3'd4;

endmodule
