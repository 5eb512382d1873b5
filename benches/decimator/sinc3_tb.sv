`timescale 1ns / 1ps

module sinc3_tb;

    localparam realtime PERIOD = 30517.578;     // 32.768 kHz
    localparam realtime BIT_DELAY = 200.0;      // bs follows the rising edge

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        bs = 1'b0;
    logic [15:0] data;
    logic        valid;

    honedslew_sinc3 dut (.clk, .rst_n, .bs, .data, .valid);

    always #(PERIOD / 2) clk = ~clk;

    string bits_path, words_path, out_path;
    int    bits_file, words_file, out_file;
    bit    bits[$];
    int    expected[$];
    int    seen, failures, value;
    integer word;                               // four-state, so an unknown word fails

    // VECTORS
    initial begin
        if (!$value$plusargs("bits=%s", bits_path) || !$value$plusargs("words=%s", words_path)
                || !$value$plusargs("out=%s", out_path))
            $fatal(1, "error: +bits=, +words= and +out= are needed");
        bits_file = $fopen(bits_path, "r");
        words_file = $fopen(words_path, "r");
        out_file = $fopen(out_path, "w");
        if (bits_file == 0 || words_file == 0 || out_file == 0)
            $fatal(1, "error: cannot open %s, %s or %s", bits_path, words_path, out_path);
        while ($fscanf(bits_file, "%d", value) == 1) begin
            if (value != 0 && value != 1)
                $fatal(1, "error: bit %0d of %s is %0d", bits.size(), bits_path, value);
            bits.push_back(value[0]);
        end
        while ($fscanf(words_file, "%d", value) == 1)
            expected.push_back(value);
        $fclose(bits_file);
        $fclose(words_file);
        if (bits.size() == 0)
            $fatal(1, "error: no bits in %s", bits_path);
    end

    // STIMULUS
    // rst_n is released in the high phase, so the first falling edge after it samples bit 0
    initial begin
        repeat (2) @(posedge clk);
        foreach (bits[n]) begin
            #(BIT_DELAY) bs = bits[n];
            if (n == 0) #(PERIOD / 4 - BIT_DELAY) rst_n = 1'b1;
            @(posedge clk);
        end
        @(negedge clk);
        #1;

        failures += (seen > expected.size()) ? seen - expected.size() : expected.size() - seen;
        $fclose(out_file);
        $display("words = %0d", seen);
        $display("expected = %0d", expected.size());
        $display("failures = %0d", failures);
        $finish;
    end

    // CHECK
    // valid lasts one cycle from a rising edge, so the falling edge sees each word once
    always @(negedge clk) begin
        if (rst_n && valid) begin
            word = 32'($signed(data));
            $fdisplay(out_file, "%0d", word);
            if (seen < expected.size() && word !== expected[seen]) begin
                failures++;
                if (failures <= 10)
                    $display("word %0d is %0d, expected %0d", seen, word, expected[seen]);
            end
            seen++;
        end
    end

endmodule
