`timescale 1ns / 1ps

module noovar_decimator_tb;

    localparam real PERIOD = 2.0;
    localparam real RELEASE = 0.1;
    localparam real HOLD = 0.3;
    localparam real ARRIVAL = 0.9;
    localparam int MOST_SAMPLES = 1 << 16;
    localparam int MOST_WORDS = 1 << 12;
    localparam int SHOWN = 10;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic [14:0] bits = '0;
    logic [11:0] data;
    logic        valid;

    noovar_decimator dut (.clk(clk), .rst_n(rst_n), .bits(bits), .data(data), .valid(valid));

    always #(PERIOD / 2) clk = ~clk;

    logic [14:0] samples [MOST_SAMPLES];
    logic [11:0] expected [MOST_WORDS];
    string stimulus, reference, name;
    int sample_count, word_count;
    int failures = 0, received = 0;
    logic valid_before = 1'b0;

    function automatic int readable(string path);
        int handle;
        handle = $fopen(path, "r");
        if (handle == 0) return 0;
        $fclose(handle);
        return 1;
    endfunction

    // stimulus and expected words
    initial begin
        if (!$value$plusargs("case=%s", name)) name = "unnamed";
        if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("expected=%s", reference) ||
            !$value$plusargs("samples=%d", sample_count) || !$value$plusargs("words=%d", word_count)) begin
            $display("%s: +stimulus, +expected, +samples and +words are all needed", name);
            report(1);
        end
        if (sample_count < 1 || sample_count > MOST_SAMPLES || word_count < 1 || word_count > MOST_WORDS) begin
            $display("%s: %0d samples and %0d words lie outside what the bench holds", name, sample_count, word_count);
            report(1);
        end
        if (!readable(stimulus) || !readable(reference)) begin
            $display("%s: cannot open %s or %s", name, stimulus, reference);
            report(1);
        end
        $readmemb(stimulus, samples);
        $readmemh(reference, expected);
        for (int n = 0; n < sample_count; n++)
            if ($isunknown(samples[n])) begin
                $display("%s: %s holds %0d samples, fewer than %0d", name, stimulus, n, sample_count);
                report(1);
            end
        for (int k = 0; k < word_count; k++)
            if ($isunknown(expected[k])) begin
                $display("%s: %s holds %0d words, fewer than %0d", name, reference, k, word_count);
                report(1);
            end
    end

    // bits as the sampler gives them: each sample arrives 0.9 ns after a rising edge and is held until 0.3 ns after
    // the next, and they are unknown in between. rst_n starts unknown so that its fall is an edge for every flop.
    initial begin
        #(HOLD) rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #RELEASE rst_n = 1'b1;
        for (int n = 0; n < sample_count; n++) begin
            #(HOLD - RELEASE) bits = 'x;
            #(ARRIVAL - HOLD) bits = samples[n];
            @(posedge clk);
            #RELEASE;
        end
        #(HOLD - RELEASE) bits = 'x;
    end

    // word by word against the reference
    always @(negedge clk) begin
        if (rst_n && valid !== 1'b0) begin
            if (valid !== 1'b1 || valid_before) begin
                if (failures < SHOWN) $display("%s: valid reads %b at %t", name, valid, $realtime);
                failures++;
            end else begin
                if (data !== expected[received]) begin
                    if (failures < SHOWN)
                        $display("%s: word %0d reads %0d, expected %0d", name, received, data, expected[received]);
                    failures++;
                end
                received++;
                if (received == word_count) report(0);
            end
        end
        valid_before = rst_n && valid === 1'b1;
    end

    // words that never came; the last word is out about ten cycles after its last sample
    initial begin
        @(posedge rst_n);
        #(PERIOD * (sample_count + 64));
        $display("%s: %0d of %0d words came", name, received, word_count);
        report(word_count - received);
    end

    task automatic report(int missing);
        failures += missing;
        $display("%s: %0d of %0d words compared", name, received, word_count);
        $display("failures = %0d", failures);
        $finish;
    endtask

endmodule
