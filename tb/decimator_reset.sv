// ============================================================================
// decimator_reset.sv: unknowns on the decimator outputs after reset
// ============================================================================
`timescale 1ns / 1ps

module decimator_reset;

    localparam int  RATIO       = 250;
    localparam real PERIOD      = 400.0;
    localparam int  FULL_SCALE  = RATIO * RATIO * RATIO;
    localparam int  FIRST_CLOCK = 4 * RATIO;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        bs;
    logic [23:0] word;
    logic        valid;

    int unsigned seed        = 32'd20251;
    int          unknowns    = 0;
    int          words       = 0;
    bit          checking    = 1'b0;
    bit          waiting     = 1'b0;
    bit          all_ones    = 1'b0;
    int          clocks      = 0;
    int          resets      = 0;
    int          first_words = 0;
    int          wrong_words = 0;

    sinc3_decimator #(.RATIO(RATIO)) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .bs    (bs),
        .word  (word),
        .valid (valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // stimulus
    // ------------------------------------------------------------------------
    task automatic random_bits(input int clocks);
        repeat (clocks) begin
            @(negedge clk);
            bs = $urandom(seed) & 1;
            seed = seed + 1;
        end
    endtask

    task automatic one_bits(input int clocks);
        repeat (clocks) begin
            @(negedge clk);
            bs = 1'b1;
        end
    endtask

    task automatic unknown_bits(input int clocks);
        repeat (clocks) begin
            @(negedge clk);
            bs = 1'bx;
        end
    endtask

    // Reset is asserted a quarter period after an edge so that the
    // asynchronous clear is exercised apart from the clock. The bit input
    // turns known with it, because an unknown bit after release would
    // rightly spoil the next words.
    task automatic pulse_reset(input int clocks);
        @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        bs       = 1'b0;
        checking = 1'b1;
        repeat (clocks) @(negedge clk);
        rst_n = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // checkers
    // ------------------------------------------------------------------------
    // Each output gets its own $isunknown, because Icarus 13 reported the
    // concatenation {word, valid} unknown on known values once a second
    // clocked checker was added.
    always @(posedge clk or negedge clk) begin
        if (checking) begin
            if ($isunknown(word) || $isunknown(valid)) unknowns++;
            if (valid === 1'b1 && clk) words++;
        end
    end

    // The first valid word must come on clock FIRST_CLOCK after the release,
    // and with all ones every valid word must read full scale.
    always @(posedge clk) begin
        if (rst_n === 1'b1 && waiting) begin
            if (valid === 1'b1) begin
                waiting = 1'b0;
                first_words++;
                if (clocks != FIRST_CLOCK) begin
                    wrong_words++;
                    $display("first word after reset on clock %0d", clocks);
                end
            end
            clocks++;
        end
        if (all_ones && valid === 1'b1 && word !== FULL_SCALE) begin
            wrong_words++;
            $display("word %0d with all ones", word);
        end
    end

    always @(negedge rst_n) begin
        resets++;
        waiting = 1'b1;
        clocks  = 0;
    end

    // ------------------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------------------
    initial begin
        // power-up with no reset, so every register starts unknown
        rst_n = 1'bx;
        bs    = 1'bx;
        random_bits(3 * RATIO + 17);

        // unknown bits fill the integrators, then reset mid-word
        rst_n = 1'b1;
        unknown_bits(2 * RATIO + 5);
        pulse_reset(3);
        random_bits(6 * RATIO);

        // unknown bits again, reset on the clock after a word
        checking = 1'b0;
        unknown_bits(RATIO);
        wait (dut.count == RATIO - 1);
        pulse_reset(1);
        random_bits(6 * RATIO);

        // all ones from the release, reset late in a word
        wait (dut.count == RATIO - 3);
        pulse_reset(2);
        bs       = 1'b1;
        all_ones = 1'b1;
        one_bits(6 * RATIO);
        all_ones = 1'b0;

        // resets with no valid word after them
        wrong_words += resets - first_words;

        $display("unknown_outputs = %0d", unknowns);
        $display("words_after_reset = %0d", words);
        $display("wrong_words = %0d", wrong_words);
        $finish;
    end

endmodule
