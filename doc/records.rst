Records of the offset-word bench
================================

The offset_word row judges the testmode bench, which compares the tester's
word with the Python sinc2 of the same bits and adds the drift difference of
the test short and the outside short. Two recorded runs show that the bench
can fail and that it reads a known input. Both run the testmode bench of
signoff/cactra.toml at tt, on the extracted integrator1, outside CI. Run them
together with ``make -j3 records``, or one at a time with
``make negated_word_run`` and ``make -j2 known_answer_run``. Every log is
written to build/records/.

``signoff sim`` takes ``--samples 0`` or two or more samples, so each record
runs mismatch samples 1 and 2 one after the other (``--samples 2 -j 1``).
Sample 1 is the one whose offset exceeds 1 mV.

Negated word
------------

tests/records/negated_word.patch is a deliberate test bug that negates the
tester's word (``word <= -next_sum``). ``make negated_word_run`` copies the
tracked files of the project into build/records/negated_word, applies the
patch to the copy, builds the copy with its own build/tester.vvp, and runs
``signoff sim signoff/cactra.toml testmode --corner tt --samples 2 -j 1`` in
it. The product's tester is not changed. The record meets its expectation
when signoff fails the offset_word row (build/records/negated_word.log
prints the row as signoff's table gives it).

Known answer
------------

The testmode bench takes a differential input in millivolts from
SIGNOFF_SHORT_INPUT_MV, which ``signoff sim ... --at short_input_mv=VALUE``
sets. The input is applied at the pins, through the 1 kOhm source
resistors, in the short run (from clock 4, as the live input of the test
run) and in the outside-short window of the drift run. The test run and the
test-short window are not changed. Unset, the input is 0 and every deck is the same as without it.
With an input set, the bench prints three more figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - short_input_mv
     - the applied input
   * - known_answer_mv
     - drift with the outside short less drift with the test short, in mV at the input,
       which is short_difference_mv with its sign changed
   * - known_answer_error_mv
     - known_answer_mv less short_input_mv

``make -j2 known_answer_run`` runs the bench with +0.3 mV and with -0.3 mV.
Each run meets its expectation when known_answer_mv is within 0.06 mV of the
applied input on every sample. The offset_word row fails in these runs,
because the outside-short runs no longer see a short, and the scripts do not
judge it there.

Results
-------

The negated-word figures below are from ``make negated_word_run`` of 26
December 2026 on commit f4ea3b6 (log build/records/negated_word.log).
signoff missed offset_word at both samples, worst 3.105 mV at tt sample 1,
so the record met its expectation. The same run on commit 0b8676b gave the
same figures, and its script failed only in reading the result (design
failures, Row name in signoff's table).

.. list-table::
   :header-rows: 1

   * - Sample
     - word_test_mv
     - word_short_mv
     - word_check_mv
     - short_difference_mv
     - word_error_mv
     - offset_word
   * - 1
     - 1.318
     - -1.208
     - 2.637
     - 0.018
     - 3.105
     - missed
   * - 2
     - -0.220
     - 0.110
     - -0.439
     - 0.017
     - 0.906
     - missed

The negated word of sample 1 is 1.318 mV against a product word of
-1.318 mV, so word_check_mv is twice the offset. Sample 2 misses as well,
although its offset is only 0.2 mV, because 0.439 mV of word check and the
0.45 mV allowance for unrelated states already exceed the limit.

The known-answer figures below are from ``make -j3 records`` of 26 December
2026 on commit 0b8676b (logs build/records/known_answer_0.3.log and
build/records/known_answer_-0.3.log). Both runs met their expectation on
both samples.

.. list-table::
   :header-rows: 1

   * - Input
     - Sample
     - word_test_mv
     - word_short_mv
     - short_difference_mv
     - known_answer_mv
     - known_answer_error_mv
     - Result
   * - +0.3 mV
     - 1
     - -1.318
     - -0.989
     - -0.283
     - 0.283
     - -0.017
     - met
   * - +0.3 mV
     - 2
     - 0.220
     - 0.330
     - -0.284
     - 0.284
     - -0.016
     - met
   * - -0.3 mV
     - 1
     - -1.318
     - -1.538
     - 0.319
     - -0.319
     - -0.019
     - met
   * - -0.3 mV
     - 2
     - 0.220
     - -0.220
     - 0.318
     - -0.318
     - -0.018
     - met

Every reading is about 0.017 mV below the applied input, in both
directions. That is the drift difference of the two shorts with no input
applied (short_difference_mv of 0.018 and 0.017 mV at samples 1 and 2 in the
negated-word runs below), so half the difference of the +0.3 mV and -0.3 mV
readings is 0.301 mV at both samples. The words of the short run moved by
+0.22 mV and -0.33 mV on sample 1 and by the same amounts on sample 2
against the runs with no input (-1.208 and 0.110 mV), which is within the
quantization residue of two words taken from different states.

Records of the chop mode change
===============================

The chopper clock retimes chop through two flip-flops on the rising clock
edge, and its divide-by-two passes each new state on in the window from the
fall of p2e to the fall of p2, so a change of chop should move the choppers
only in the gap before p1. benches/chop_mode.sp shows that at every corner
with the clock generator, the chopper clock, both choppers and the
modulator's switches on the clock phases. A first transient finds where p2e
begins to fall after the clock's rising edge at the corner, and every later
edge of chop is placed 0.2 ns before that point. The deck then holds chop
high from clock 3 to clock 8, raises a pulse in mid-p2 of clock 12 that ends
just after the edge of clock 13, and raises one just after the edge of clock
17 that ends before clock 18. The last two are shorter than a clock, so the
first must give one swap pair and the second none.

The deck counts the crossings of each phase at 10%, 50% and 90% of the
supply, and models the two flip-flops, the master latch in p1 and the slave
after the next rising edge from the level of chop at each rising clock edge
to get the swaps expected. A swap that starts or ends with p2e or p2eb off
its rail is counted inside p2, and a swap with no p2 since the one before is
counted as doubled. It takes about 50 to 120 CPU-s a corner, so it runs
outside CI from mode/cactra.toml, which adds it to signoff/cactra.toml with
four rows: no swap inside p2, none doubled, no partial swap, and the swaps
counted equal to those expected. Run it with ``make -j2 chop-mode``, which
writes each corner into build/records/chop_mode/.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - chop_lead_ns
     - time from the clock's rising edge (50%) to each edge of chop
   * - swaps, swaps_expected
     - swaps counted, and those that the clock edges give
   * - swap_count_error
     - swaps less swaps_expected
   * - swaps_in_p2, doubled_swaps
     - swaps inside p2, and swaps with no p2 since the one before
   * - partial_swaps
     - most crossings of one phase beyond the swaps counted
   * - gap_ns, swap_after_p2e_ns, p1_left_ns
     - as the chopgen bench prints them

The figures below are from ``make -j2 chop-mode`` of 27 December 2026 on
commit f440807, two corners side by side with other runs on the machine. Every
row was met at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - chop_lead_ns
     - swaps
     - expected
     - in p2
     - doubled
     - partial
     - gap_ns
     - swap_after_p2e_ns
     - p1_left_ns
     - cpu_s
   * - tt
     - 0.2686
     - 8
     - 8
     - 0
     - 0
     - 0
     - 4.265
     - 0.734
     - 246.2
     - 31.09
   * - ss_hot
     - 0.526
     - 8
     - 8
     - 0
     - 0
     - 0
     - 6.212
     - 0.923
     - 247.7
     - 30.07
   * - ss_cold
     - 0.6238
     - 8
     - 8
     - 0
     - 0
     - 0
     - 7.789
     - 0.847
     - 246.3
     - 27.68
   * - ff_cold
     - 0.1071
     - 8
     - 8
     - 0
     - 0
     - 0
     - 2.485
     - 0.514
     - 245.8
     - 61.85

At ff_cold chop changes 0.11 ns after the clock's edge, close to the
sampling instant of the first flip-flop, and the count still matched the
model.
