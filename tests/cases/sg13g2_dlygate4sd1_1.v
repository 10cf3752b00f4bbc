`timescale 1ns / 1ps

// the kit's delay cell as a wire for Verilator, which does not take the kit's models; simulation only
module sg13g2_dlygate4sd1_1 (
    output wire X,
    input  wire A
);

    assign X = A;

endmodule
