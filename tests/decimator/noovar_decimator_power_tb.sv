`timescale 1ns / 1ps

module noovar_decimator_power_tb;

    localparam real PERIOD = 2.0;
    localparam real RELEASE = 0.75;
    localparam real CLEAR = 0.5;
    localparam real ARRIVAL = 0.9;
    localparam real CHECK = 1.5;
    localparam int MOST_SAMPLES = 1 << 16;
    localparam int MOST_WORDS = 1 << 12;
    localparam int SHOWN = 10;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [14:0] bits = '0;
    logic [11:0] data;
    logic        valid;

    noovar_decimator dut (.clk(clk), .rst_n(rst_n), .bits(bits), .data(data), .valid(valid));

    always #(PERIOD / 2) clk = ~clk;

    logic [14:0] samples [MOST_SAMPLES];
    logic [11:0] expected [MOST_WORDS];
    string stimulus, reference, delays, waves;
    int sample_count, word_count;
    int failures = 0, received = 0;

    function automatic int readable(string path);
        int handle;
        handle = $fopen(path, "r");
        if (handle == 0) return 0;
        $fclose(handle);
        return 1;
    endfunction

    task automatic report;
        $display("words_received = %0d", received);
        $display("failures = %0d", failures + (word_count - received));
        $finish;
    endtask

    // stimulus, expected words and the routed delays
    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("expected=%s", reference) ||
            !$value$plusargs("samples=%d", sample_count) || !$value$plusargs("words=%d", word_count) ||
            !$value$plusargs("sdf=%s", delays) || !$value$plusargs("vcd=%s", waves)) begin
            $display("+stimulus, +expected, +samples, +words, +sdf and +vcd are all needed");
            failures = 1;
            report();
        end
        if (sample_count < 1 || sample_count > MOST_SAMPLES || word_count < 0 || word_count > MOST_WORDS ||
            !readable(stimulus) || !readable(reference) || !readable(delays)) begin
            $display("cannot read %0d samples from %s, %0d words from %s or the delays in %s", sample_count,
                     stimulus, word_count, reference, delays);
            failures = 1;
            report();
        end
        $readmemb(stimulus, samples);
        if (word_count > 0) $readmemh(reference, expected);
        for (int n = 0; n < sample_count; n++)
            if ($isunknown(samples[n])) begin
                $display("%s holds %0d samples, fewer than %0d", stimulus, n, sample_count);
                failures = 1;
                report();
            end
        $sdf_annotate(delays, dut);
    end

    // The bits return to zero at the early rank's edge and take the new sample at the late rank's, as the sampler
    // gives them at typical. The waves cover the stimulus from the release of rst_n to its last sample.
    // rst_n rises late in the clock's high half, so that it reaches the registers after the routed tree's rising
    // edge (up to about 0.9 ns) and before its falling one. A release just after clk would land ahead of the
    // delayed edge and start the phase counter a cycle early.
    initial begin
        repeat (4) @(posedge clk);
        #RELEASE rst_n = 1'b1;
        $dumpfile(waves);
        $dumpvars(0, dut);
        #(ARRIVAL - RELEASE) bits = samples[0];
        for (int n = 1; n < sample_count; n++) begin
            @(posedge clk);
            #CLEAR bits = '0;
            #(ARRIVAL - CLEAR) bits = samples[n];
        end
        @(posedge clk);
        #(CHECK + 0.1);
        report();
    end

    // word by word against the reference, late in the cycle, since the routed outputs settle about 1 ns after clk
    always @(posedge clk) begin
        #(CHECK);
        if (rst_n && valid !== 1'b0) begin
            if (valid !== 1'b1 || received >= word_count) begin
                if (failures < SHOWN) $display("valid reads %b at %t", valid, $realtime);
                failures++;
            end else begin
                if (data !== expected[received]) begin
                    if (failures < SHOWN)
                        $display("word %0d reads %0d, expected %0d", received, data, expected[received]);
                    failures++;
                end
                received++;
            end
        end
    end

endmodule
