`timescale 1ns / 1ps

module noovar_decimator_reset_tb;

    localparam real PERIOD = 2.0;
    localparam real HOLD = 0.3;
    localparam real ARRIVAL = 0.9;
    localparam real CHECK_STEP = 0.5;
    localparam int CYCLES_AFTER_RELEASE = 200;
    localparam int SHOWN = 10;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic [14:0] bits = 'x;
    logic [11:0] data;
    logic        valid;

    noovar_decimator dut (.clk(clk), .rst_n(rst_n), .bits(bits), .data(data), .valid(valid));

    always #(PERIOD / 2) clk = ~clk;

    // random bits in the sampler's window, unknown outside it
    int unsigned seed = 7;
    always @(posedge clk) begin
        #HOLD bits = 'x;
        #(ARRIVAL - HOLD) bits = 15'($urandom(seed));
    end

    // power-up with rst_n unknown, a reset released in the clock's high half, then one asserted and released at
    // other phases
    logic checking = 1'b0;
    initial begin
        repeat (3) @(posedge clk);
        #0.4 rst_n = 1'b0;
        #0.5 checking = 1'b1;
        repeat (3) @(posedge clk);
        #0.1 rst_n = 1'b1;
        repeat (CYCLES_AFTER_RELEASE) @(posedge clk);
        #0.6 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #1.5 rst_n = 1'b1;
        repeat (CYCLES_AFTER_RELEASE) @(posedge clk);
        report();
    end

    // unknown output bits, four checks a cycle between the edges
    int unknowns = 0, checked = 0;
    initial begin
        #(CHECK_STEP / 2);
        forever begin
            if (checking) begin
                for (int k = 0; k < 12; k++)
                    if ($isunknown(data[k])) unknowns++;
                if ($isunknown(valid)) unknowns++;
                if ($isunknown({data, valid}) && unknowns <= SHOWN)
                    $display("data %b valid %b at %t", data, valid, $realtime);
                checked += 13;
            end
            #CHECK_STEP;
        end
    end

    task automatic report;
        $display("%0d output bits checked", checked);
        $display("unknowns = %0d", unknowns);
        $finish;
    endtask

endmodule
