`timescale 1ns / 1ps

module noovar_decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] bits,
    output logic [11:0] data,
    output logic        valid
);

    localparam int BANKS = 4;

    // A Johnson count, 00 01 11 10, whose flops toggle every other cycle, opens one bank's clock gate a cycle, and
    // everything behind the banks runs once in four cycles, since a flop's clock pin at 500 MHz costs more than its
    // logic. Not even one level of logic fits ahead of the banks at the slow Liberty corner. Bank 0's gate stays open
    // for the first two cycles after reset, so bank 0 takes the first sample and then the second over it.
    logic [1:0] phase;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) phase <= '0;
        else        phase <= {phase[0], ~phase[1]};

    logic [BANKS-1:0] bank_gated;
    sg13g2_lgcp_1 bank_gate_0 (.GCLK(bank_gated[0]), .CLK(clk), .GATE(phase == 2'b00));
    sg13g2_lgcp_1 bank_gate_1 (.GCLK(bank_gated[1]), .CLK(clk), .GATE(phase == 2'b01));
    sg13g2_lgcp_1 bank_gate_2 (.GCLK(bank_gated[2]), .CLK(clk), .GATE(phase == 2'b11));
    sg13g2_lgcp_1 bank_gate_3 (.GCLK(bank_gated[3]), .CLK(clk), .GATE(phase == 2'b10));

    // The bits are valid from their latest change, late in the sampler's resolution tail at the slow corners, until
    // the early rank clears them after the next rising edge. Each bank takes them on the falling edge that ends its
    // gate's pulse behind three delay cells, which move the capture into that window. The smallest delay cell tracks
    // the sampler's delays over temperature, where the largest grows by a fifth from -40 to 105 C.
    logic [BANKS-1:0] bank_clk;
    logic [2:0] delayed_0, delayed_1, delayed_2, delayed_3;
    sg13g2_dlygate4sd1_1 bank_delay_0_0 (.X(delayed_0[0]), .A(bank_gated[0]));
    sg13g2_dlygate4sd1_1 bank_delay_0_1 (.X(delayed_0[1]), .A(delayed_0[0]));
    sg13g2_dlygate4sd1_1 bank_delay_0_2 (.X(delayed_0[2]), .A(delayed_0[1]));

    sg13g2_dlygate4sd1_1 bank_delay_1_0 (.X(delayed_1[0]), .A(bank_gated[1]));
    sg13g2_dlygate4sd1_1 bank_delay_1_1 (.X(delayed_1[1]), .A(delayed_1[0]));
    sg13g2_dlygate4sd1_1 bank_delay_1_2 (.X(delayed_1[2]), .A(delayed_1[1]));

    sg13g2_dlygate4sd1_1 bank_delay_2_0 (.X(delayed_2[0]), .A(bank_gated[2]));
    sg13g2_dlygate4sd1_1 bank_delay_2_1 (.X(delayed_2[1]), .A(delayed_2[0]));
    sg13g2_dlygate4sd1_1 bank_delay_2_2 (.X(delayed_2[2]), .A(delayed_2[1]));

    sg13g2_dlygate4sd1_1 bank_delay_3_0 (.X(delayed_3[0]), .A(bank_gated[3]));
    sg13g2_dlygate4sd1_1 bank_delay_3_1 (.X(delayed_3[1]), .A(delayed_3[0]));
    sg13g2_dlygate4sd1_1 bank_delay_3_2 (.X(delayed_3[2]), .A(delayed_3[1]));

    assign bank_clk = {delayed_3[2], delayed_2[2], delayed_1[2], delayed_0[2]};

    // the registers behind the banks on bank 2's pulse without the delay
    logic group_clk;
    sg13g2_lgcp_1 group_gate (.GCLK(group_clk), .CLK(clk), .GATE(phase == 2'b11));

    // one vector a bank, since each has its own clock
    logic [14:0] bank_0, bank_1, bank_2, bank_3;
    always_ff @(negedge bank_clk[0] or negedge rst_n)
        if (!rst_n) bank_0 <= '0;
        else        bank_0 <= bits;

    always_ff @(negedge bank_clk[1] or negedge rst_n)
        if (!rst_n) bank_1 <= '0;
        else        bank_1 <= bits;

    always_ff @(negedge bank_clk[2] or negedge rst_n)
        if (!rst_n) bank_2 <= '0;
        else        bank_2 <= bits;

    always_ff @(negedge bank_clk[3] or negedge rst_n)
        if (!rst_n) bank_3 <= '0;
        else        bank_3 <= bits;

    // Popcounts. Banks 0 and 1 are counted into registers on the falling edges of banks 2 and 3, before they take
    // the next group. Bank 2's edge then takes the group's sum and its weighted sum, with banks 2 and 3 counted on
    // the way, so that every path into these registers has at least three cycles.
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

    function automatic logic [3:0] popcount(input logic [14:0] x);
        return 4'(count_seven(x[6:0])) + 4'(count_seven(x[13:7])) + 4'(x[14]);
    endfunction

    logic [3:0] count_first, count_second;
    always_ff @(negedge group_clk or negedge rst_n)
        if (!rst_n) count_first <= '0;
        else        count_first <= popcount(bank_0);

    always_ff @(negedge bank_clk[3] or negedge rst_n)
        if (!rst_n) count_second <= '0;
        else        count_second <= popcount(bank_1);

    logic [3:0] count_third, count_fourth;
    assign count_third  = popcount(bank_2);
    assign count_fourth = popcount(bank_3);

    logic [5:0] group_sum;
    logic [6:0] group_weighted;
    always_ff @(negedge group_clk or negedge rst_n)
        if (!rst_n) begin
            group_sum      <= '0;
            group_weighted <= '0;
        end else begin
            group_sum      <= 6'(count_first) + 6'(count_second) + 6'(count_third) + 6'(count_fourth);
            group_weighted <= 7'(count_first) * 7'd3 + 7'(count_second) * 7'd2 + 7'(count_third);
        end

    // Integrators, 12 bits with wrap-around, four samples at a step: over one group the first grows by the group's
    // sum, and the second, which adds the first's value ahead of each sample, by four times the first plus the
    // weighted sum. Their own paths have four cycles.
    logic [11:0] first, second;
    always_ff @(negedge group_clk or negedge rst_n)
        if (!rst_n) begin
            first  <= '0;
            second <= '0;
        end else begin
            first  <= first + 12'(group_sum);
            second <= second + (first << 2) + 12'(group_weighted);
        end

    // One group in four opens the comb clock, on the third rising edge after bank 2's falling edge, which leaves the
    // second integrator's add and the combs five half cycles. The phase term makes the paths from the group count
    // into the gate and into valid two cycles long at least (a multicycle path in the constraints).
    logic [1:0] group_count;
    always_ff @(negedge group_clk or negedge rst_n)
        if (!rst_n) group_count <= '0;
        else        group_count <= group_count + 2'd1;

    logic comb_enable;
    assign comb_enable = phase == 2'b01 && group_count == 2'd2;

    logic comb_clk;
    sg13g2_lgcp_1 comb_gate (.GCLK(comb_clk), .CLK(clk), .GATE(comb_enable));

    // both combs in one step, 12 bits with wrap-around, once in 16 cycles
    logic [11:0] sample_delayed, sample_delayed_twice;
    logic [1:0]  words;
    always_ff @(posedge comb_clk or negedge rst_n)
        if (!rst_n) begin
            sample_delayed       <= '0;
            sample_delayed_twice <= '0;
            data                 <= '0;
            words                <= '0;
        end else begin
            sample_delayed       <= second;
            sample_delayed_twice <= sample_delayed;
            data                 <= second - (sample_delayed << 1) + sample_delayed_twice;
            if (words != 2'd2) words <= words + 2'd1;
        end

    // valid marks the cycle after each new word, from the third word on, since the first two after reset span the
    // combs' zeros. It is registered so that the comb clock's latency stays off the output path.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) valid <= 1'b0;
        else        valid <= comb_enable && words == 2'd2;

endmodule
