// Tester reset test

`timescale 1ns / 1fs

module reset_case #(
    parameter int CLOCK_MODE = 0,
    parameter int RESET_FROM = 0,
    parameter int TEST_LEVEL = 0,
    parameter int BIT_LEVEL = 0
) (
    output int unknown_bits,
    output bit done
);

    localparam real PERIOD = 488.28125;
    localparam int CLOCKS_AFTER = 300;

    logic clk;
    logic rst_n;
    logic test;
    logic bitstream;
    logic short;
    logic [15:0] word;
    logic word_valid;
    logic [17:0] unknown = '0;
    bit running = 1'b0;

    tester dut (
        .clk(clk),
        .rst_n(rst_n),
        .test(test),
        .bitstream(bitstream),
        .short(short),
        .word(word),
        .word_valid(word_valid)
    );

    function automatic logic level(input int code);
        return code == 0 ? 1'b0 : code == 1 ? 1'b1 : 1'bx;
    endfunction

    // Mark the output bits that are X or Z
    task automatic look();
        logic [17:0] outputs = {short, word_valid, word};
        for (int position = 0; position < 18; position++)
            if (outputs[position] !== 1'b0 && outputs[position] !== 1'b1)
                unknown[position] = 1'b1;
    endtask

    always #(PERIOD / 2)
        if (running)
            clk = ~clk;

    initial begin
        // Start every input at its level, with the flops unknown
        test = level(TEST_LEVEL);
        bitstream = level(BIT_LEVEL);
        rst_n = RESET_FROM == 0 ? 1'b1 : RESET_FROM == 1 ? 1'bx : 1'b0;
        clk = CLOCK_MODE == 3 ? 1'b0 : level(CLOCK_MODE);
        running = CLOCK_MODE == 3;

        // Assert rst_n for three clock periods
        #100;
        rst_n = 1'b0;
        #(3 * PERIOD - 10);
        look();

        // Release rst_n with known inputs and a running clock
        #10;
        if (TEST_LEVEL == 2)
            test = 1'b1;
        if (BIT_LEVEL == 2)
            bitstream = 1'b0;
        if (!running) begin
            clk = 1'b0;
            running = 1'b1;
        end
        #(PERIOD / 4);
        rst_n = 1'b1;
        repeat (CLOCKS_AFTER) begin
            @(negedge clk);
            #1;
            look();
            if (BIT_LEVEL == 2)
                bitstream = ~bitstream;
        end

        unknown_bits = 0;
        for (int position = 0; position < 18; position++)
            unknown_bits += unknown[position];
        done = 1'b1;
    end

endmodule

module tester_reset;

    // Hold the clock low, high or unknown through the reset, or run it, with
    // rst_n falling from high or unknown. A reset already low at time 0 gives
    // the flops no edge in simulation, so it is taken with a running clock
    // alone, where the first falling edge resets them.
    localparam real PERIOD = 488.28125;
    localparam int CLOCK_MODES = 4;
    localparam int RESET_FROMS = 3;
    localparam int LEVELS = 3;
    localparam int CASES = (CLOCK_MODES * 2 + 1) * LEVELS * LEVELS;
    localparam int TOTAL = CLOCK_MODES * RESET_FROMS * LEVELS * LEVELS;

    int unknown_bits [0:TOTAL-1];
    bit done [0:TOTAL-1];
    bit used [0:TOTAL-1];

    for (genvar clock_mode = 0; clock_mode < CLOCK_MODES; clock_mode++)
        for (genvar reset_from = 0; reset_from < RESET_FROMS; reset_from++)
            for (genvar test_level = 0; test_level < LEVELS; test_level++)
                for (genvar bit_level = 0; bit_level < LEVELS; bit_level++) begin : cases
                    localparam int INDEX = ((clock_mode * RESET_FROMS + reset_from) * LEVELS + test_level) * LEVELS + bit_level;
                    if (reset_from < 2 || clock_mode == 3) begin : used_case
                        reset_case #(clock_mode, reset_from, test_level, bit_level) test_case (unknown_bits[INDEX], done[INDEX]);
                        initial used[INDEX] = 1'b1;
                    end
                end

    string clock_names [0:3] = '{"held low", "held high", "unknown", "running"};
    string reset_names [0:2] = '{"from high", "from unknown", "low from time 0"};

    initial begin
        int total;
        int cases;
        int group;
        int count;
        int index;

        total = 0;
        cases = 0;

        // Wait out the three clocks of reset and the clocks after it
        #(100 + 310 * PERIOD);
        for (int index = 0; index < TOTAL; index++)
            if (used[index]) begin
                if (!done[index])
                    $fatal(1, "tester_reset: case %0d did not finish", index);
                cases++;
            end
        if (cases != CASES)
            $fatal(1, "tester_reset: %0d cases ran, %0d expected", cases, CASES);

        for (int clock_mode = 0; clock_mode < CLOCK_MODES; clock_mode++)
            for (int reset_from = 0; reset_from < RESET_FROMS; reset_from++) begin
                group = 0;
                count = 0;
                for (int levels = 0; levels < LEVELS * LEVELS; levels++) begin
                    index = (clock_mode * RESET_FROMS + reset_from) * LEVELS * LEVELS + levels;
                    if (used[index]) begin
                        group += unknown_bits[index];
                        count++;
                    end
                end
                if (count > 0)
                    $display("tester_reset: clock %s, rst_n %s: %0d cases, %0d unknown output bits",
                             clock_names[clock_mode], reset_names[reset_from], count, group);
                total += group;
            end

        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
