// ============================================================================
// sinc3_decimator.sv: sinc3 decimator by 250 for the bitstream
// ============================================================================
// The gain is RATIO**3, and a stream of all ones gives exactly that, so
// WIDTH holds RATIO**3 itself. Integrators wrap modulo 2**WIDTH, which the
// combs undo because every word lies in 0 .. RATIO**3.
module sinc3_decimator #(
    parameter  int RATIO = 250,
    localparam int WIDTH = $clog2(RATIO * RATIO * RATIO + 1)
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             bs,
    output logic [WIDTH-1:0] word,
    output logic             valid
);

    localparam int COUNT_WIDTH = $clog2(RATIO);

    // ------------------------------------------------------------------------
    // integrators at the bit rate
    // ------------------------------------------------------------------------
    logic [WIDTH-1:0] integ1, integ2, integ3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
        end else begin
            integ1 <= integ1 + WIDTH'(bs);
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
        end
    end

    // ------------------------------------------------------------------------
    // decimation count
    // ------------------------------------------------------------------------
    logic [COUNT_WIDTH-1:0] count;
    logic                   tick;

    assign tick = (count == COUNT_WIDTH'(RATIO - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (tick)
            count <= '0;
        else
            count <= count + 1'b1;
    end

    // ------------------------------------------------------------------------
    // words until the window is full
    // ------------------------------------------------------------------------
    // The first three words after reset span bits from before the release,
    // which the cleared integrators count as zeros, so valid stays low
    // until the fourth.
    localparam int SETTLING_WORDS = 3;

    logic [$clog2(SETTLING_WORDS + 1)-1:0] words;
    logic                                  settled;

    assign settled = (words == SETTLING_WORDS);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            words <= '0;
        else if (tick && !settled)
            words <= words + 1'b1;
    end

    // ------------------------------------------------------------------------
    // combs at the word rate
    // ------------------------------------------------------------------------
    logic [WIDTH-1:0] delay1, delay2, delay3;
    logic [WIDTH-1:0] comb1, comb2, comb3;

    assign comb1 = integ3 - delay1;
    assign comb2 = comb1  - delay2;
    assign comb3 = comb2  - delay3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            word   <= '0;
            valid  <= 1'b0;
        end else begin
            valid <= tick && settled;
            if (tick) begin
                delay1 <= integ3;
                delay2 <= comb1;
                delay3 <= comb2;
                word   <= comb3;
            end
        end
    end

endmodule
