`timescale 1ns / 1ps

// d_cosim hands ports over in an order of its own, so everything crosses in one vector each way; the first node of
// each vector in the netlist is its top bit
module noovar_decimator_cosim (
    input  wire [16:0] inputs,
    output wire [12:0] outputs
);

    noovar_decimator decimator (
        .clk(inputs[16]),
        .rst_n(inputs[15]),
        .bits(inputs[14:0]),
        .data(outputs[11:0]),
        .valid(outputs[12])
    );

endmodule
