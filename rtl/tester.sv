// Cactra offset-word tester

`timescale 1ns / 1ps

module tester (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test,
    input  logic        bitstream,
    output logic        short,
    output logic [15:0] word,
    output logic        word_valid
);

    // Every flop is clocked on the falling edge of clk, in the middle of the
    // time D is valid. Clock 0 is the first clock whose falling edge sees
    // test high with rst_n released. The synchronizer takes clocks 0 and 1,
    // so short changes a few nanoseconds after the falling edge of clock 1,
    // while p1 is still high. The sample of clock 1 can therefore take the
    // input half switched, which no word reads, because the window holds the
    // bits of clocks 32 to 286. word and word_valid change together at the
    // falling edge of clock 286, so the word pins switch once a word and not
    // every clock beside the modulator. After test falls, short drops at the
    // second falling edge and word_valid and word clear one clock later.
    localparam logic [8:0] FIRST_SEEN = 9'd2;
    localparam logic [8:0] FIRST = 9'd32;
    localparam logic [8:0] PEAK = 9'd159;
    localparam logic [8:0] LAST = 9'd286;

    logic [1:0] test_sync;
    logic [8:0] clock_index;
    logic [7:0] weight;
    logic [15:0] sum;
    logic [15:0] next_sum;

    // Synchronize test
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            test_sync <= 2'b00;
        else
            test_sync <= {test_sync[0], test};

    assign short = test_sync[1];

    // Triangular weight 1 to 128 and back to 1
    always_comb
        if (clock_index <= PEAK)
            weight = 8'(clock_index - (FIRST - 9'd1));
        else
            weight = 8'((LAST + 9'd1) - clock_index);

    // Add or subtract the weight of this clock's bit
    assign next_sum = bitstream ? sum + {8'd0, weight} : sum - {8'd0, weight};

    // Count clocks and accumulate
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            clock_index <= FIRST_SEEN;
            sum <= 16'd0;
            word <= 16'd0;
            word_valid <= 1'b0;
        end else if (!short) begin
            clock_index <= FIRST_SEEN;
            sum <= 16'd0;
            word <= 16'd0;
            word_valid <= 1'b0;
        end else if (!word_valid) begin
            clock_index <= clock_index + 9'd1;
            if (clock_index >= FIRST)
                sum <= next_sum;
            if (clock_index == LAST) begin
                word <= next_sum;
                word_valid <= 1'b1;
            end
        end

endmodule
