// ============================================================================
// decimator_tb.sv: sinc3 decimator against the modulator model
// ============================================================================
`timescale 1ns / 1ps

module decimator_tb;

    localparam int  RATIO  = 250;
    localparam int  TAPS   = 3 * RATIO - 2;
    localparam int  DEPTH  = 1024;
    localparam real GAIN   = real'(RATIO) * RATIO * RATIO;
    localparam real PERIOD = 400.0;
    localparam real PI     = 3.14159265358979;

    // ------------------------------------------------------------------------
    // model parameters
    // ------------------------------------------------------------------------
    // The runner passes every model parameter as a plusarg, the typical
    // design values except that the first integrator does not leak and the
    // charge noise is off. Both move the density away from
    // 0.5 + dc / (4 cref1) by more than the decimator quantization, and
    // neither is what this bench is about.
    localparam real FULL_SCALE = 39e-15;

    real vdd, cref1, cint1, cx, cs2, ci2, cref2, cin2;
    real a1_gain_db, a1_ugf_hz, a2_gain_db, a2_ugf_hz, retention1, vos1, vos_comp;
    real qnoise, t_settle, ofs_step;

    // ------------------------------------------------------------------------
    // stimulus and checks
    // ------------------------------------------------------------------------
    // The second-order loop gives bits = D + (1 - z^-1)^2 e, and the sinc3
    // word then misses the window mean of D by at most 4 e / RATIO**2. With
    // the quantization error e bounded by 2 (bits in 0 and 1), that is
    // 1.28e-4 in density, or 5.1e-4 of full scale.
    localparam real TOLERANCE  = 4.0 * 2.0 / (real'(RATIO) * RATIO);
    localparam int  SETTLE     = 3;
    localparam int  DC_WORDS   = 8;
    localparam int  SINE_WORDS = 200;
    localparam real AMPLITUDE  = 0.9;

    // The word seen with valid holds bits up to four clocks back: two
    // integrator stages, the comb sample and the output register.
    localparam int  WORD_LAG   = 4;

    // A change of dc reaches the bit that the decimator samples two clocks
    // later (integ1 on the falling edge, then comparator and bit register).
    localparam int  MODEL_LAG  = 2;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        bs;
    logic [23:0] word;
    logic        valid;
    real         dc = 0.0;
    real         x1, x2;

    longint      coefficient [TAPS];
    logic        bit_history [DEPTH];
    real         density_history [DEPTH];
    int          clock = 0;

    int          failures      = 0;
    int          compared      = 0;
    int          words         = 0;
    int          since_change  = 0;
    real         worst_density = 0.0;
    int          first_clock   = -1;

    enacel_model model (
        .clk        (clk),
        .rst_n      (rst_n),
        .dc         (dc),
        .ofs        (0),
        .ofs_step   (ofs_step),
        .vdd        (vdd),
        .cref1      (cref1),
        .cint1      (cint1),
        .cx         (cx),
        .cs2        (cs2),
        .ci2        (ci2),
        .cref2      (cref2),
        .cin2       (cin2),
        .a1_gain_db (a1_gain_db),
        .a1_ugf_hz  (a1_ugf_hz),
        .a2_gain_db (a2_gain_db),
        .a2_ugf_hz  (a2_ugf_hz),
        .retention1 (retention1),
        .vos1       (vos1),
        .vos_comp   (vos_comp),
        .qnoise     (qnoise),
        .t_settle   (t_settle),
        .seed       (1),
        .bs         (bs),
        .x1         (x1),
        .x2         (x2)
    );

    sinc3_decimator #(.RATIO(RATIO)) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .bs    (bs),
        .word  (word),
        .valid (valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // sinc3 impulse response
    // ------------------------------------------------------------------------
    // Three boxcars of RATIO taps convolved directly, so the reference
    // shares no structure with the integrator and comb chain.
    initial begin
        longint box [TAPS];
        longint next [TAPS];
        for (int j = 0; j < TAPS; j++) box[j] = (j < RATIO);
        for (int stage = 1; stage < 3; stage++) begin
            for (int j = 0; j < TAPS; j++) begin
                next[j] = 0;
                for (int k = 0; k < RATIO && k <= j; k++) next[j] += box[j - k];
            end
            for (int j = 0; j < TAPS; j++) box[j] = next[j];
        end
        for (int j = 0; j < TAPS; j++) coefficient[j] = box[j];
    end

    initial begin
        for (int j = 0; j < DEPTH; j++) begin
            bit_history[j]     = 1'b0;
            density_history[j] = 0.0;
        end
    end

    // ------------------------------------------------------------------------
    // word checks and history
    // ------------------------------------------------------------------------
    // Bits go into a ring indexed by the clock count on the rising edge,
    // where the decimator samples bs, after the word of that edge is
    // checked. Before reset is released the ring holds zero, as the cleared
    // integrators do.
    always @(posedge clk) begin
        longint expected;
        real    density;
        real    error;
        int     newest;
        int     oldest;

        if (rst_n && valid) begin
            newest   = clock + DEPTH - WORD_LAG;
            expected = 0;
            density  = 0.0;
            for (int j = 0; j < TAPS; j++) begin
                expected += coefficient[j] * bit_history[(newest - j) % DEPTH];
                density  += coefficient[j] * density_history[(newest - j - MODEL_LAG) % DEPTH];
            end
            density = density / GAIN;

            // The first valid word must be the first whose window lies
            // wholly after the release, so its oldest tap falls on one of
            // the first RATIO bits.
            if (words == 0) begin
                first_clock = clock;
                oldest      = newest - DEPTH - (TAPS - 1);
                if (oldest < 0 || oldest >= RATIO) begin
                    failures++;
                    $display("first word on clock %0d: its oldest tap is bit %0d", clock,
                             oldest);
                end
            end

            words++;
            since_change++;
            if (word !== expected[23:0]) begin
                failures++;
                $display("word %0d: %0d, sinc3 of the bits gives %0d", words, word, expected);
            end
            if (since_change > SETTLE) begin
                compared++;
                error = word / GAIN - density;
                if (error < 0) error = -error;
                if (error > worst_density) worst_density = error;
                if (error > TOLERANCE) begin
                    failures++;
                    $display("word %0d: density %.6f, input gives %.6f", words,
                             word / GAIN, density);
                end
            end
        end

        if (rst_n) begin
            bit_history[clock % DEPTH]     = bs;
            density_history[clock % DEPTH] = 0.5 + dc / (4.0 * cref1);
            clock++;
        end
    end

    // ------------------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------------------
    task automatic next_word;
        do @(posedge clk); while (!valid);
        @(negedge clk);
    endtask

    task automatic need(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "missing parameter +%s", name);
    endtask

    initial begin
        real level;

        need("vdd", vdd);
        need("cref1", cref1);
        need("cint1", cint1);
        need("cx", cx);
        need("cs2", cs2);
        need("ci2", ci2);
        need("cref2", cref2);
        need("cin2", cin2);
        need("a1_gain_db", a1_gain_db);
        need("a1_ugf_hz", a1_ugf_hz);
        need("a2_gain_db", a2_gain_db);
        need("a2_ugf_hz", a2_ugf_hz);
        need("retention1", retention1);
        need("vos1", vos1);
        need("vos_comp", vos_comp);
        need("qnoise", qnoise);
        need("t_settle", t_settle);
        need("ofs_step", ofs_step);

        repeat (4) @(negedge clk);
        rst_n = 1'b1;

        // DC levels across the range
        for (int step = 0; step < 7; step++) begin
            level = -0.9 + 0.3 * step;
            dc = level * FULL_SCALE;
            since_change = 0;
            repeat (DC_WORDS) next_word();
        end

        // slow sine, one period over SINE_WORDS words
        since_change = 0;
        for (int n = 0; n < SINE_WORDS * RATIO; n++) begin
            dc = AMPLITUDE * FULL_SCALE * $sin(2.0 * PI * n / (SINE_WORDS * RATIO));
            @(negedge clk);
        end

        $display("first_word_clock = %0d", first_clock);
        $display("worst_density_error = %.3e", worst_density);
        $display("failures = %0d", failures);
        $display("compared = %0d", compared);
        $finish;
    end

endmodule
