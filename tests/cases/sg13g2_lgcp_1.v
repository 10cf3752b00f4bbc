`timescale 1ns / 1ps

// behaviour of the kit's clock gate for Verilator, which does not take the kit's UDP models; simulation only
module sg13g2_lgcp_1 (
    output wire GCLK,
    input  wire CLK,
    input  wire GATE
);

    logic enable = 1'b0;
    always_latch
        if (!CLK) enable = GATE;

    assign GCLK = CLK & enable;

endmodule
