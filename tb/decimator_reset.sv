// ============================================================================
// decimator_reset.sv: unknowns on the decimator outputs after reset
// ============================================================================
`timescale 1ns / 1ps

module decimator_reset;

    localparam int  RATIO  = 250;
    localparam real PERIOD = 400.0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        bs;
    logic [23:0] word;
    logic        valid;

    int unsigned seed      = 32'd20251;
    int          unknowns  = 0;
    int          words     = 0;
    bit          checking  = 1'b0;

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
    // checker
    // ------------------------------------------------------------------------
    always @(posedge clk or negedge clk) begin
        if (checking) begin
            if ($isunknown({word, valid})) unknowns++;
            if (valid === 1'b1 && clk) words++;
        end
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
        random_bits(4 * RATIO);

        // unknown bits again, reset on the clock after a word
        checking = 1'b0;
        unknown_bits(RATIO);
        wait (dut.count == RATIO - 1);
        pulse_reset(1);
        random_bits(4 * RATIO);

        $display("unknown_outputs = %0d", unknowns);
        $display("words_after_reset = %0d", words);
        $finish;
    end

endmodule
