`timescale 1ns / 1ps

module reset_tb;

    localparam realtime PERIOD = 30517.578;     // 32.768 kHz
    localparam realtime BIT_DELAY = 200.0;      // bs follows the rising edge
    localparam int      SLOT = 32;
    localparam int      FIRST_WORD = 3 * SLOT;  // bits sampled when the first valid word is seen

    logic        clk = 1'b0;
    logic        rst_n;
    logic        bs;
    logic [15:0] data;
    logic        valid;

    honedslew_sinc3 dut (.clk, .rst_n, .bs, .data, .valid);

    always #(PERIOD / 2) clk = ~clk;

    string first_path, second_path, expected_path;
    bit    bits[$];                             // both segments, one after the other
    int    first_count;
    int    expected[2];
    int    segment = -1;                        // reset in progress or segment number
    int    sampled, words, edges, unknown, failures;

    task automatic read_bits(input string path);
        int file, value, start;
        start = bits.size();
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "error: cannot open %s", path);
        while ($fscanf(file, "%d", value) == 1) begin
            if (value != 0 && value != 1)
                $fatal(1, "error: bit %0d of %s is %0d", bits.size() - start, path, value);
            bits.push_back(value[0]);
        end
        $fclose(file);
        if (bits.size() - start < FIRST_WORD + SLOT)
            $fatal(1, "error: %s holds %0d bits, fewer than %0d", path, bits.size() - start, FIRST_WORD + SLOT);
    endtask

    // VECTORS
    initial begin
        int file;
        if (!$value$plusargs("first=%s", first_path) || !$value$plusargs("second=%s", second_path)
                || !$value$plusargs("expected=%s", expected_path))
            $fatal(1, "error: +first=, +second= and +expected= are needed");
        read_bits(first_path);
        first_count = bits.size();
        read_bits(second_path);
        file = $fopen(expected_path, "r");
        if (file == 0)
            $fatal(1, "error: cannot open %s", expected_path);
        if ($fscanf(file, "%d", expected[0]) != 1 || $fscanf(file, "%d", expected[1]) != 1)
            $fatal(1, "error: %s must hold two words", expected_path);
        $fclose(file);
    end

    // STIMULUS
    // bs is unknown while rst_n is low. The first reset is released in the high phase and the
    // second in the low phase, so both orders of the first edges are seen.
    initial begin
        #1 rst_n = 1'b0;
        bs = 1'bx;
        repeat (3) @(posedge clk);
        #(BIT_DELAY) bs = bits[0];
        #(PERIOD / 4 - BIT_DELAY) rst_n = 1'b1;
        segment = 0;
        for (int n = 1; n < first_count; n++) begin
            @(posedge clk);
            #(BIT_DELAY) bs = bits[n];
        end

        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        segment = -1;
        bs = 1'bx;
        repeat (2) @(posedge clk);
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        segment = 1;
        for (int n = first_count; n < bits.size(); n++) begin
            @(posedge clk);
            #(BIT_DELAY) bs = bits[n];
        end
        @(negedge clk);
        #1;

        if (words != 2) begin
            failures++;
            $display("%0d first words checked, expected 2", words);
        end
        $display("edges = %0d", edges);
        $display("first_words = %0d", words);
        $display("reset_failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    // UNKNOWN OUTPUTS
    always @(clk) begin
        if (rst_n !== 1'bx) begin
            edges++;
            for (int i = 0; i < $bits(data); i++)
                if ($isunknown(data[i])) unknown++;
            if ($isunknown(valid)) unknown++;
        end
    end

    // FIRST WORD AFTER EACH RESET
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sampled = 0;
        end else if (segment >= 0) begin
            if (valid === 1'b1 && sampled < FIRST_WORD) begin
                failures++;
                $display("valid after %0d bits of segment %0d, before the third slot ends", sampled, segment);
            end else if (sampled == FIRST_WORD) begin
                words++;
                if (valid !== 1'b1) begin
                    failures++;
                    $display("no valid word after %0d bits of segment %0d", sampled, segment);
                end else if (32'($signed(data)) !== expected[segment]) begin
                    failures++;
                    $display("first word of segment %0d is %0d, expected %0d", segment, $signed(data), expected[segment]);
                end
            end
            sampled++;
        end
    end

endmodule
