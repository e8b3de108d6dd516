// Tester testbench

`timescale 1ns / 1fs

module tester_tb;

    localparam real PERIOD = 488.28125;
    localparam int SETTLING = 32;
    localparam int WORD_CLOCK = 286;
    localparam int MAX_CLOCKS = 4096;
    localparam int MAX_CASES = 32;
    localparam int MAX_EDGES = MAX_CASES * MAX_CLOCKS;
    localparam int NONE = 1 << 30;

    // D changes once the SR latch takes the comparator's decision, 10 ns after
    // p1 rises, and p1 follows the rising edge of clk through the clock
    // generator. The falling edge of clk then lies in the middle of the bit.
    localparam real BIT_DELAY = 15.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic test = 1'b0;
    logic bitstream = 1'b0;
    logic short;
    logic [15:0] word;
    logic word_valid;

    tester dut (
        .clk(clk),
        .rst_n(rst_n),
        .test(test),
        .bitstream(bitstream),
        .short(short),
        .word(word),
        .word_valid(word_valid)
    );

    // Hold one case's bits and words
    string folder;
    string case_name = "none";
    int case_index = 0;
    int case_clocks = 0;
    logic bits [0:MAX_CLOCKS-1];
    logic [15:0] words [0:MAX_CLOCKS-1];
    int next_position = 0;
    int bit_position = -1;

    // Count checks and failures
    int failures = 0;
    int words_checked = 0;
    int edges_checked = 0;
    int edges = 0;

    // Change inputs a lag after a falling edge and never on it. The lags stop
    // 8 ns short of the next falling edge, so that an asynchronous reset can be
    // checked 1 ns after it is asserted.
    real lags [0:8] = '{1.5, 60.0, 120.0, 200.0, 243.0, 250.0, 300.0, 400.0, 480.0};
    real lag = 1.5;
    real last_edge = -1.0;
    real reset_time = -1.0;
    bit reset_seen = 1'b0;

    // Track the reference runs
    // Slot 0 holds the run that test started last, and slot 1 a run still in
    // the two clocks that clear it after test fell.
    bit run_active [0:1] = '{1'b0, 1'b0};
    int run_clock [0:1];
    int run_fall [0:1];
    int run_start [0:1];

    logic expected_short;
    logic expected_valid;
    logic [15:0] expected_word;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %0.3f ns case %s clock %0d: %s", $realtime, case_name,
                 run_active[0] ? run_clock[0] : -1, what);
    endtask

    // Generate the clock
    always #(PERIOD / 2) clk = ~clk;

    // Drive each bit after the rising edge
    always @(posedge clk) begin
        #(BIT_DELAY);
        if (case_clocks == 0) begin
            bitstream = 1'b0;
        end else if (next_position < case_clocks) begin
            bitstream = bits[next_position];
            bit_position = next_position;
            next_position++;
        end else if (bit_position != case_clocks) begin
            fail($sformatf("the case's %0d bits ran out", case_clocks));
            bitstream = 1'bx;
            bit_position = case_clocks;
        end
    end

    // Watch for output changes away from the edges
    always @(negedge clk)
        last_edge = $realtime;

    always @(short or word or word_valid)
        if (reset_seen && $realtime != last_edge && $realtime != reset_time)
            fail($sformatf("an output changed between clock edges (short %b word_valid %b word %h)",
                           short, word_valid, word));

    // Advance the reference runs at every falling edge
    always @(negedge clk) begin
        edges++;
        if (edges > MAX_EDGES)
            $fatal(1, "tester_tb: more than %0d falling edges, the sequence did not end", MAX_EDGES);

        if (!rst_n) begin
            run_active[0] = 1'b0;
            run_active[1] = 1'b0;
        end else begin
            for (int slot = 0; slot < 2; slot++)
                if (run_active[slot]) begin
                    run_clock[slot]++;
                    if (!test && run_fall[slot] == NONE)
                        run_fall[slot] = run_clock[slot];
                    if (run_clock[slot] > run_fall[slot] + 1)
                        run_active[slot] = 1'b0;
                end
            if (test && (!run_active[0] || run_fall[0] != NONE))
                start_run();
        end

        expected_short = 1'b0;
        expected_valid = 1'b0;
        expected_word = 16'd0;
        for (int slot = 0; slot < 2; slot++)
            if (run_active[slot]) begin
                if (run_clock[slot] >= 1 && run_clock[slot] <= run_fall[slot])
                    expected_short = 1'b1;
                if (run_clock[slot] >= WORD_CLOCK && run_clock[slot] <= run_fall[slot] + 1) begin
                    expected_valid = 1'b1;
                    expected_word = words[run_start[slot] + SETTLING];
                    if (run_clock[slot] == WORD_CLOCK)
                        words_checked++;
                end
            end

        // Check from the first reset on, since the flops start unknown
        #1;
        if (reset_seen) begin
            check_outputs(expected_short, expected_valid, expected_word);
            edges_checked++;
        end
    end

    // Start a run at this edge, which sees test high first
    task automatic start_run();
        if (run_active[0]) begin
            run_active[1] = 1'b1;
            run_clock[1] = run_clock[0];
            run_fall[1] = run_fall[0];
            run_start[1] = run_start[0];
        end
        run_active[0] = 1'b1;
        run_clock[0] = 0;
        run_fall[0] = NONE;
        run_start[0] = bit_position;
        if (bit_position < 0 || bit_position + SETTLING > case_clocks - 255)
            fail($sformatf("the case has no word starting %0d clocks after its bit %0d", SETTLING, bit_position));
    endtask

    task automatic check_outputs(input logic want_short, input logic want_valid, input logic [15:0] want_word);
        if (short !== want_short)
            fail($sformatf("short is %b, expected %b", short, want_short));
        if (word_valid !== want_valid)
            fail($sformatf("word_valid is %b, expected %b", word_valid, want_valid));
        if (word !== want_word)
            fail($sformatf("word is %0d (%h), expected %0d (%h)", $signed(word), word,
                           $signed(want_word), want_word));
    endtask

    // Wait with the inputs held
    task automatic idle(input int clocks);
        repeat (clocks) @(negedge clk);
    endtask

    // Assert test a lag after the next falling edge, so the edge after that is clock 0
    task automatic assert_test();
        @(negedge clk);
        #(lag);
        test = 1'b1;
    endtask

    // Drop test so that clock fall is the first falling edge that sees it low
    task automatic drop_test(input int fall);
        repeat (fall) @(negedge clk);
        #(lag);
        test = 1'b0;
    endtask

    // Assert rst_n before clock at, hold it over the given falling edges, and release it
    task automatic reset_run(input int at, input int held);
        repeat (at) @(negedge clk);
        #(lag);
        reset_time = $realtime;
        rst_n = 1'b0;
        #1;
        check_outputs(1'b0, 1'b0, 16'd0);
        repeat (held) @(negedge clk);
        #(lag);
        rst_n = 1'b1;
    endtask

    // Load one case from the files that the bench script wrote
    task automatic load_case(input string name, input int clocks);
        if (clocks < SETTLING + 255 || clocks > MAX_CLOCKS)
            $fatal(1, "tester_tb: case %s has %0d bits, outside %0d to %0d", name, clocks, SETTLING + 255, MAX_CLOCKS);
        for (int position = 0; position < MAX_CLOCKS; position++) begin
            bits[position] = 1'bx;
            words[position] = 16'hxxxx;
        end
        $readmemb({folder, "/", name, ".bits"}, bits, 0, clocks - 1);
        $readmemh({folder, "/", name, ".words"}, words, 0, clocks - 255);
        for (int position = 0; position < clocks; position++)
            if ($isunknown(bits[position]) || (position <= clocks - 255 && $isunknown(words[position])))
                $fatal(1, "tester_tb: case %s did not load at position %0d", name, position);
        case_name = name;
        case_clocks = clocks;
        next_position = 0;
        bit_position = -1;
    endtask

    // Play every sequence on one case
    task automatic play_case(input int index);
        int abort_clocks [0:8] = '{1, 2, 31, 32, 100, 159, 254, 284, 285};
        int reset_clocks [0:8] = '{1, 2, 32, 150, 285, 286, 287, 290, 300};
        int failures_before = failures;
        int words_before = words_checked;

        lag = lags[index % 9];
        idle(3);

        // Hold a full word for ten clocks
        assert_test();
        drop_test(WORD_CLOCK + 11);
        idle(4);

        // Assert test again after a finished run
        assert_test();
        drop_test(WORD_CLOCK + 1 + index % 9);
        idle(4);

        // Drop test before the word
        assert_test();
        drop_test(abort_clocks[index % 9]);
        idle(4);

        // Run a fresh window after the aborted run
        assert_test();
        drop_test(WORD_CLOCK + 4);
        idle(3);

        // Reset during a run, then run on with test held high
        assert_test();
        reset_run(reset_clocks[index % 9], 3);
        drop_test(WORD_CLOCK + 9);
        idle(4);

        // Hold test low for one falling edge, which starts a fresh run
        assert_test();
        drop_test(WORD_CLOCK + 6);
        @(negedge clk);
        #(lag);
        test = 1'b1;
        drop_test(WORD_CLOCK + 4);
        idle(4);

        $display("tester_tb: case %s: %0d words checked, %0d failures, %0d of %0d bits used",
                 case_name, words_checked - words_before, failures - failures_before,
                 next_position, case_clocks);
    endtask

    initial begin
        int index_file;
        string name;
        int clocks;

        if (!$value$plusargs("cases=%s", folder))
            $fatal(1, "tester_tb: no +cases=FOLDER given");
        index_file = $fopen({folder, "/cases.txt"}, "r");
        if (index_file == 0)
            $fatal(1, "tester_tb: cannot open %s/cases.txt", folder);

        // Reset once with test low
        idle(1);
        #(lag);
        reset_time = $realtime;
        reset_seen = 1'b1;
        rst_n = 1'b0;
        idle(2);
        #(lag);
        rst_n = 1'b1;

        while ($fscanf(index_file, "%s %d", name, clocks) == 2) begin
            load_case(name, clocks);
            play_case(case_index);
            case_index++;
        end
        $fclose(index_file);
        if (case_index == 0)
            $fatal(1, "tester_tb: %s/cases.txt lists no case", folder);

        $display("tester_tb: %0d cases, %0d words checked, %0d falling edges checked",
                 case_index, words_checked, edges_checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
