Design failures
===============

Each entry gives what failed, its cause and its fix. Figures are from the
runs named in the entry, at tt unless the entry names a corner.

Modulator loop
--------------

Integrator sign
   The first whole-modulator run at +0.3 V drove y1 and y2 to the rails and
   decimated to 0.231 V. Each side's sampling capacitor fed its own summing
   node, whose Ci goes to the opposite output, so both integrators inverted
   and the loop feedback was positive. Each Cs now feeds the opposite summing
   node (``xtop2p tp sn``), and a fit of 50 clocks of y1 gave 0.0749 per clock
   from the input and -0.2249 per clock from the DAC against the ideal 0.075
   and -0.225.

Comparator decisions between time points
   With the default tolerance (reltol 1e-3) the corrected loop decimated to
   0.283 V, 5.6% low, with long runs of equal bits. Two numerical faults of
   the comparator lay behind it, both from long time steps. The StrongARM
   regenerates in about 0.4 ns, and ngspice stepped across the regeneration
   and settled on the wrong side for y2 of up to 0.16 V (the same cell alone
   with ideal inputs was wrong for 0.156 V at a 5 ns step). The earlier
   trials on the comparator alone looked only at this decision. In the whole
   loop, a single step can also flip the regenerated latch near the end of
   p1. In clock 7 of a 287-clock run at tt, one step of about 1.2 ns, ending
   4.8 ns after the clock began to fall and about 1 ns before p1 fell, took
   cop from 0 to 1.74 V and con from 1.8 to 0.03 V. The SR latch followed,
   so the DAC of p2 took the other D although the bit sampled at the falling
   clock edge was right, and such runs had 33 to 36 clocks whose D changed
   between the bit sample and mid-p2.

   The flip is numerical. Runs of 60 clocks at reltol 1e-4 with time points
   forced every 0.2 ns from 2 ns before to 22 ns after each falling clock
   edge were made at tt, ss_hot, ss_cold and ff_cold (runs of 25 December
   2026, not kept). Once the decision has settled, the high latch node dips
   by at most 0.36 mV before p1 begins to fall, across the fall of p1e
   included, and by at most 1.7 mV at the 90% point of the fall of p1, which
   reaches it through the comparator's own precharge and tail devices. The
   buffered outputs move by at most 13 mV. A tenth of the supply is 0.16 to
   0.2 V, so the circuit needs no change. No D changed in p2 in those runs.

   The whole-modulator decks first ran at reltol 1e-4, at about twice the
   CPU time, and now keep the default tolerance with time points forced
   through the clock generator's delay, the decision and the end of p1
   (Whole-modulator CPU time).

Whole-modulator CPU time
   A 287-clock run at reltol 1e-4 took 8 to 12 CPU minutes against the
   plan's 4 (dc bench of the corner runs of 24 December, 497 s at tt and
   725 s at ff_cold). KLU, kept in every deck, saves about 8%. Three ways
   round the tolerance were first tried on the clock generator, comparator
   and latch alone, deciding 44 inputs from plus and minus 0.3 V down to
   1 mV (runs of 25 December 2026, not kept):

   - Tightening only the truncation error at the default reltol: trtol 3
     decided all 44 at tt, ss_hot and ff_cold in 13 to 16 s against 20 to
     28 s at reltol 1e-4, but 15 wrong at ss_cold. trtol 1 decided all 44 at
     ss_cold in 22 s against 28 s, too little to count.
   - Gear integration at the default tolerance made 10 wrong decisions at
     5 mV and below.
   - Time points forced every 0.25 ns through the decision window made no
     wrong decision but took 18.5 s against 20.2 s.

   Those trials missed the flip at the end of p1 (previous entry). Trials of
   the dc deck at tt on commit 477ac34 (not kept) then gave:

   .. list-table::
      :header-rows: 1

      * - Deck
        - CPU s
        - Decimated
        - D changes in p2
      * - reltol 1e-4
        - 428
        - 0.30004 V
        - 0
      * - reltol 1e-4, Gear
        - 594
        - 0.30004 V
        - 0
      * - default reltol, two runs
        - 192, 224
        - 0.42957, 0.41276 V
        - 36, 33
      * - default, points every 1 or 0.25 ns from 11 to 25 ns after the rising edge
        - 194, 273
        - 0.31520, 0.33530 V
        - 30
      * - default, points every 0.25 ns from 4 to 9 ns after the clock begins to fall
        - 214
        - 0.33333 V
        - 6
      * - default, both windows
        - 265
        - 0.30004 V
        - 0

   The decks now keep the default tolerance and force time points through
   the decision and the end of p1, and from attempt 5 on through the clock
   generator's delay to p1 as well. The windows are placed from each
   corner's own clock edges, those of p1 and p1e in the second clock of a
   short run before the main one (``edges.sp`` for the testmode bench, whose
   co-simulated tester cannot run twice in one ngspice).
   The attempts on the whole modulator are listed below, with the reltol
   1e-4 runs that they are compared with. The CPU time moves with the load
   of the machine: the reltol 1e-4 deck took 417 s at tt under a load of
   about 37, and the same deck with the ``.ic`` of the SR latch took 332 s
   for nearly the same time points under a load of about 5.

   .. list-table::
      :header-rows: 1

      * - Deck
        - Corner
        - CPU s
        - Accepted
        - Rejected
        - Decimated (V)
        - D changes in p2
      * - reltol 1e-4 as at 63dd69d
        - tt
        - 417
        - 125678
        - 44771
        - 0.30004
        - 0
      * -
        - ss_cold
        - 415
        - 130972
        - 47653
        - 0.29993
        - 0
      * -
        - ff_cold
        - 572
        - 134877
        - 47317
        - 0.30015
        - 0
      * - reltol 1e-4 with the ``.ic`` (reference)
        - tt
        - 332
        - 125574
        - 44620
        - 0.30004
        - 0
      * -
        - ss_hot
        - 296
        - 119213
        - 40432
        - 0.30004
        - 0
      * -
        - ss_cold
        - 336
        - 130927
        - 47535
        - 0.30015
        - 0
      * -
        - ff_cold
        - 479
        - 134613
        - 47534
        - 0.29993
        - 0
      * - 1: 20 decide and 24 settle points, no ``.ic``
        - tt
        - 201
        - 105006
        - 7753
        - 0.29993
        - 0
      * - 2: as 1, with the ``.ic`` (98f1792)
        - tt
        - 163
        - 105047
        - 7646
        - 0.30004
        - 0
      * -
        - ss_hot
        - 160
        - 101666
        - 6888
        - 0.29949
        - 0
      * -
        - ss_cold
        - 167
        - 103460
        - 7090
        - 0.29982
        - 0
      * -
        - ff_cold
        - 318
        - 115734
        - 11532
        - 0.30004
        - 0
      * - 3: 12 decide and 12 settle points
        - tt
        - 138
        - 80738
        - 9374
        - 0.30004
        - 0
      * -
        - ss_hot
        - 128
        - 76732
        - 8097
        - 0.30037
        - 0
      * -
        - ss_cold
        - 143
        - 81256
        - 7522
        - 0.29993
        - 0
      * -
        - ff_cold
        - 295
        - 92425
        - 13214
        - 0.30004
        - 0
      * - 4: as 3, with a 20 ns step cap (5bd9a99)
        - tt
        - 120
        - 64364
        - 10025
        - 0.29993
        - 0
      * -
        - ss_hot
        - 105
        - 59963
        - 8424
        - 0.29993
        - 0
      * -
        - ss_cold
        - 108
        - 63064
        - 7234
        - 0.29971
        - 0
      * -
        - ff_cold
        - 264
        - 75059
        - 13471
        - 0.30004
        - 0
      * - 5: 8 rise, 8 decide and 12 settle points, 20 ns cap (3d49600)
        - tt
        - 128
        - 70089
        - 10741
        - 0.29993
        - 0
      * -
        - ss_hot
        - 113
        - 65015
        - 7729
        - 0.30015
        - 0
      * -
        - ss_cold
        - 125
        - 70401
        - 8925
        - 0.30015
        - 0
      * -
        - ff_cold
        - 222
        - 76675
        - 11610
        - 0.30004
        - 0

   The 63dd69d row at tt and attempts 2, 4 and 5 ran as ``signoff sim
   signoff/cactra.toml dc --corner C`` on the commit named, on 25 December
   2026. The other rows ran as ``ngspice -b run.sp`` on trial copies of the
   dc deck with the same netlists and corner headers (not kept).

   Attempt 4 took 105 to 120 s at tt, ss_hot and ss_cold and 264 s at
   ff_cold, where every time point needs about twice the Newton iterations
   of the other corners (vntol 1e-5 or abstol 1e-11 changed nothing in
   12-clock trials). Its decimated value was 8 LSB (0.44 mV) below the
   reference at ss_cold. A 20-clock copy of it at ss_cold, with y2 and the
   comparator outputs saved, decided clock 16 low with y2 at +5.7 mV, where
   the reference decided high at +5.0 mV. Its steps through the clock
   generator's delay were about 2 ns long, which brought p1 up 1.5 ns
   earlier than in the reference and in the short run that placed the
   windows, so that the decision window began after p1 had risen halfway.
   Attempt 5, the committed deck, forces 8 points through that delay, from
   the end of the clock edge to the decision window, and keeps 8 in the
   decision window. In 20-clock copies at ss_cold and ff_cold, p1 then rose
   and fell within 0.25 ns of the reference, against up to 1.5 ns early in
   attempt 4. Attempt 5 takes 113 to 128 s at tt, ss_hot and ss_cold and
   222 s at ff_cold, within the plan's 240 s a run at every corner, and no
   clock changes D in p2. Its decimated value is within 2 LSB (0.11 mV) of
   the reference at every corner.

   That agreement is partly chance. Every fast run follows the bitstream of
   its reference for a while and then departs from it, in attempt 5 at clock
   0 (ss_hot), 20 (ff_cold), 93 (tt) and 129 (ss_cold), after which the two
   words differ by quantization alone, up to 0.45 mV. Copies of attempt 5
   over the first 20 clocks at ss_cold and 22 at ff_cold, with y2 saved,
   decided every clock on the side of their own y2. At ss_cold, y2 stayed
   within 0.7 mV of the reference and clock 16 went high. At ff_cold, y2
   drifted up to 1.4 mV from the reference by clock 18, and clock 20, with y2
   at +1.2 mV in the reference and -0.2 mV in the copy, is where the
   bitstreams part. At ss_hot, y2 stays within 0.1 mV of zero for the first
   four clocks, while its common mode comes down from the supply, so those
   decisions fall to numerical noise. The reference is not reproducible to 2
   LSB either: the two reltol 1e-4 runs at ss_cold, which differ only in the
   starting voltages of the SR latch, part at clock 154 and decimate 4 LSB
   apart. At ff_cold, where the latch of the run without the ``.ic`` fell the
   other way, they differ by 4 LSB as well.

   The testmode bench is still over 240 s a run. With the decks of attempt 5
   at tt, ``signoff sim signoff/cactra.toml testmode --corner tt`` printed
   cpu_test_s of 373 and 389 s and cpu_short_s of 419 and 421 s for the two
   mismatch samples (about 120,000 accepted and 31,000 to 34,000 rejected
   time points a run), with no clock changing D in p2, against 591 to 675 s
   for cpu_test_s in the corner runs at reltol 1e-4. At ff_cold the same
   command printed cpu_test_s of 349 and 362 s and cpu_short_s of 331 and
   361 s, again with no clock changing D in p2. The co-simulated tester
   nearly doubles the time points in every forced window and at the clock
   edges. Over the first 30 clocks of the test deck of sample 1, ngspice
   took 7096 accepted time points with the tester replaced by a grounded
   short, 12264 with the tester in normal mode and 12401 in test mode.
   Removing the tester's word bridges, 1 ps bridge and co-simulation delays
   in place of 100 ps, constant levels in place of clk and the bitstream at
   the tester's inputs, and irreversible=0 on the co-simulation each changed
   the count by less than 0.1%. The input adc_bridge alone, with the
   co-simulation and the output bridges removed and short held low, gave
   12264 again, while the kit buffers on short without any XSPICE instance
   gave 7092. The extra time points therefore come with the presence of an
   event-driven instance in ngspice's transient, and not with any edge that
   it sees. The way round it is not found yet, so the pending row
   modulator_cpu_time stands for the testmode bench.

Truncation tolerance of the co-simulated runs
   The extra time points of the testmode runs came from ngspice itself,
   which lowers trtol from 7 to 1 whenever the circuit holds an XSPICE
   device, and says "Reducing trtol to 1 for xspice 'A' devices" in every
   testmode log. The testmode runs therefore ran at a tighter truncation
   tolerance than the dc bench, whose forced time points were chosen at
   trtol 7. Every testmode run now sets xtrtol to 7, and the outside-short
   run, in which the tester only holds short low, holds the idle stand-in
   tester_idle (short driven low through the same two kit buffers) and no
   XSPICE device. ``signoff sim signoff/cactra.toml testmode --corner tt``
   on commit e41c7f9 with the unmerged extraction (26 December 2026) gave,
   for sample 1, 70,349 accepted and 9,575 rejected time points in the test
   run (1,688 CPU s, log "Override trtol to 7") and 70,404 and 9,490 in the
   outside-short run (1,532 CPU s), against 121,290 and 32,868 for the test
   run of tt sample 1 in the CI run of 2c107e0. The tester's word was -24
   (-1.318 mV), equal to the Python sinc2 of its own bitstream, the
   outside-short word was -24 as well, the two bitstreams first differed at
   clock 77, and no clock changed D in p2 in either run.

CPU time that was wall-clock time
   ngspice's "Total analysis time" of ``rusage``, which every bench printed
   as its CPU time, is wall-clock time: six copies of one small deck run
   side by side on 26 December 2026 each gave an analysis time of 10.7 to
   11.3 s, where ``/usr/bin/time`` gave 4.9 to 5.1 s of user and system
   time for the same processes. On a loaded machine the figure therefore
   grew with the load, so the CPU times of earlier runs that came from it
   are wall-clock times of the analysis. Every deck now prints cpu_s from
   the user and system time of its own ngspice process (benches/cpu.sh,
   called with ngspice's ``shell``), and the command benches print the time
   of their processes and every child that they waited for (benches/cpu_time.sh,
   Python's ``os.times``).

SR latch flipped at trtol 7
   The same command on commit b1f582c with the merged extraction then gave,
   for tt sample 2, an outside-short word of -13.733 mV against -2.307 mV
   from the test run, with D changed in p2 in clock 133 of the
   outside-short run. The bit sampled at the falling clock edge was 0, and
   D rose 11 ns later, across one step of 0.84 ns about 4.5 ns after p1 had
   fallen, while the comparator was resetting. The DAC of that clock fed
   back the other bit, which moved the decimated word by one bit of weight
   102 (11.2 mV). The same deck rerun with eight more time points forced
   after the fall of p1, 1 ns apart (the reset sources of
   spice/timepoints.spice), changed no D in p2 and decimated to -2.307 mV,
   equal to the test run, with 80,063 accepted time points against 69,305.
   The flip is numerical, like the one at the end of p1, and every
   whole-modulator deck now has the reset sources. The rows
   testmode_test_bit_held_in_p2 and testmode_short_bit_held_in_p2 hold the
   count to 0 in both testmode runs, as dc_bit_held_in_p2 does in the dc
   run.

Time reversal of the co-simulation at trtol 7
   In the CI run of commit b7aa2e4 (26 December 2026), the four test runs
   at ss_hot and ss_cold logged "Error: time reversal (... -> ...) in Icarus
   Shim VPI!" two or four times each, with the note "XSPICE time is behind
   vtime", at 0.743 us and 139.9 us, the falling clock edges at which the
   tester asserts short and raises word_valid, so the bench stopped there
   and the models configuration failed. At trtol 7 ngspice rejected a step
   just after the tester had changed an output and went back about 70 ps.
   The tt and ff_cold test runs logged none. In all four runs the tester's
   word equalled the Python sinc2 of the run's own bitstream (12, -42, 8
   and -44) and no clock changed D in p2. The bench now accepts that one
   report, prints how many each run logged, and still stops on any other
   error, and word_check_mv, which offset_word holds, still compares the
   tester's word with the bitstream. In the CI run of commit f43ab88 the
   test runs at ss_hot and ss_cold logged two or four such reports each and
   those at tt and ff_cold none, every tester word equalled the Python sinc2
   of its bitstream (word_check_mv 0), and both configurations passed.

Device bypass of the whole-modulator decks
   ngspice leaves device bypass off by default. A 41-clock copy of the
   outside-short deck of tt sample 2 took 338 s of analysis time with
   ``bypass=1`` against 407 s without, run side by side (26 December 2026,
   copies of the run folder, not kept). The whole 287-clock run of the same
   sample with bypass and the reset sources changed no D in p2 and
   decimated to -2.307 mV against -2.527 mV without bypass (4 LSB, the
   bitstreams parting at clock 95), and the dc deck at tt decimated to
   0.29982 V with and without it. It was not taken then, because the drift
   decks were compared with their old windows without it and every figure
   of the modulator would have moved again. The whole-modulator runs take it
   now, after runs at every corner (Forced time points by corner).

Forced time points by corner
   The settle and reset points alone were tried against the whole set at
   every corner, each with and without device bypass, on the 287-clock dc
   decks that ``signoff sim signoff/cactra.toml dc`` wrote on the working
   tree of commit d53c703 (26 December 2026), rerun from copies four to
   eight at a time on 8 cores with signoff's start-up file. The table gives
   ngspice's counts from ``rusage`` and the CPU time of each process.

   ========  =========================  =======  =========  ==========  =========  ==========
   Corner    Forced points, bypass      CPU-s    Accepted   Newton      D changed  Decimated
                                                 points     iterations  in p2      (V)
   ========  =========================  =======  =========  ==========  =========  ==========
   tt        every point                197      79,109     335,466     0          0.29982
   tt        every point, bypass        153      79,307     336,652     0          0.29982
   tt        settle and reset           176      60,442     288,751     0          0.29993
   tt        settle and reset, bypass   141      60,316     289,566     0          0.30004
   ss_hot    every point                181      77,162     305,795     0          0.30015
   ss_hot    every point, bypass        138      77,439     312,080     0          0.29993
   ss_hot    settle and reset           162      59,287     270,722     1          0.30938
   ss_hot    settle and reset, bypass   134      58,966     267,103     0          0.29949
   ss_cold   every point                194      79,750     331,719     0          0.29982
   ss_cold   every point, bypass        147      79,786     332,904     0          0.29982
   ss_cold   settle and reset           166      58,924     269,027     0          0.29982
   ss_cold   settle and reset, bypass   133      59,046     269,740     0          0.29982
   ff_cold   every point                280      81,991     481,342     0          0.29982
   ff_cold   every point, bypass        200      82,762     457,915     0          0.30015
   ff_cold   settle and reset           346      69,652     619,018     0          0.29982
   ff_cold   settle and reset, bypass   283      70,340     640,065     0          0.29949
   ========  =========================  =======  =========  ==========  =========  ==========

   Without the rise and decide points the run at ss_hot changed D in p2 in
   one clock and decimated 9.6 mV high (3.1% of the +0.3 V input), where an
   earlier batch had changed none there and two with bypass. The flips fall
   where the solver crosses the clock generator's delay and the
   comparator's decision in long steps, so the set that holds at one corner
   and sample gives no assurance at another. At ff_cold the same set needed
   8.9 Newton iterations a point against 5.9. Folded onto the clock period,
   the points of that run in the 5 ns to 10 ns after the rising clock edge,
   where p1 rises and the comparator decides at ff_cold, fell from 57 to 38
   a clock, and their Newton iterations rose by 29% over the whole run, so
   the forced points there save iterations on the fast corner. Bypass kept
   the iterations within 5% at every corner, cut the CPU time by a fifth to
   a quarter, changed no D, and moved the decimated value by at most 2 LSB
   (0.11 mV). Every corner keeps every forced point with bypass
   (cactra/solver.py), and the crossings, which were not run with bypass,
   keep the points without it. With one ngspice a core, the 287-clock runs
   of the CI run of commit f43ab88 took 144 to 202 CPU-s in the dc bench and
   167 to 251 CPU-s in the testmode bench, within the 240 CPU-s at tt and
   300 at ff_cold of the plan, with no D changed in p2.

Amplifiers
----------

OTA1 gain with lvt loads
   The first OTA1 with pfet_01v8_lvt top devices and cascodes reached only 48
   to 54 dB of DC gain, because that device's gm·ro is 5 to 20 at 0.2 to
   0.5 V of Vsd. The top devices and cascodes are pfet_01v8 (gm·ro 55 to 130
   at the same Vsd), which gives 72 to 74 dB.

Top PMOS in triode
   The top PMOS sat at 0.2 V of Vsd and carried 34 uA instead of 40, because
   the triode device of the self-cascode bias was too wide. MP4A is now
   1.5/1 and MN3A 1.6/4.

Gain at ss_hot
   gain_min was 51.5 dB at ss_hot with 14 uA of bias, because the triode
   devices' Vds grows with Vov when hot and used the cascodes' headroom, and
   the sinks had 0.22 V of Vdsat at W/L 5. The sinks are now W/L 10 at L 4 and
   the replicas share the cascodes' L, which gives about 66 dB there.

Slew-limited settling
   0.1% settling took 231 ns at ss_hot and 256 ns at ss_cold with a 32 uA
   tail, because a reference step kicks the summing node by about 0.6 V and
   recovery slews at half the tail current per side. The tail, top devices,
   cascodes and sinks were doubled at the same current densities, which gives
   100, 141 and 174 ns at tt, ss_hot and ss_cold for 273 uW.

Operating point of a floating plate
   A settling deck fell back to a transient operating point, with its
   fixture inductors open and the OTA saturated, because the Cs2 and Cd2 top
   plates had no DC path. The loop benches give every plate a DC path and stop
   without figures when the operating point is not the intended one.

Open-loop gain sweep
   The open-loop DC sweep of the gain against output took more than 9 minutes
   per corner at ff_cold, with every point falling back to gmin stepping. Each
   point is now an operating point and a 10 Hz AC run on a copy held by a DC
   servo, which takes 13 s and gives the same gains.

Switch model bin
   nfet_01v8_lvt of W 4 in two fingers of 2 um bins to a negative Pclm at
   ff_cold, which ngspice's model check refuses. The sampling switch's NMOS is
   one finger of 4 um.

Loop model
----------

The entries of this section are from ``signoff sim signoff/cactra.toml
model`` and from the OTA deck of that bench (benches/model_ota.sp) run alone
on patched copies, 26 December 2026.

Gain sweep written as one row
   The first OTA deck wrote the gain sweep with ``wrdata`` after the loop of
   operating points and AC runs, and each file held one row. The vectors of
   the sweep live in the constants plot, while wrdata wrote the current
   plot, the last AC run. The deck now prints the vectors (``print vod_1
   gain_1 > gain1.txt``, with ``set nobreak``), and cactra.fit rejects a
   table with rows missing or fewer than 20 points.

Gain sweep that ended inside the swing
   The sweep first went to +-0.6 V per side, where OTA1 still had a gain of
   35, so its reach, the largest output of the sweep, was set by the sweep
   and not by the OTA. The sweep now goes to +-0.8 V per side, where the gain
   falls to about 1 (1.58 V differential at tt, 1.51 V at ss_hot).

Slips that did not move the SNDR
   The planted fault must be a slip that moves the model's SNDR below 80 dB.
   These slips of OTA1's bias and cascodes were run through the OTA deck at
   ss_hot, and the model was run with each gain curve and the other
   parameters fitted at tt, except for MN3B. MN3B of the NMOS cascode bias
   0.75 or 0.42 um wide kept a gain of 1909 and 1012 at 0.68 V differential
   (2573 as drawn), so the model was not run with it. MN3A 16 um long gave 572 at 0.52 V and 82.9 dB. MP4A of the PMOS
   cascode bias 10 or 15 um long gave 214 at 0.68 V and 80.4 dB, or
   79.8 dB, too close to the limit to count as caught at every seed. MN4
   50 um wide gave 211 at 0.68 V and 80.3 dB, MP3 250 um wide 81.5 dB, and
   the cascodes themselves 7 um long 83.8 dB. Gains above about 45 dB over
   the swing cost the loop less than 5 dB, because the integrator's error
   goes as a1 y1 / A(y1). The fault kept is the bias diode MB0 1 um wide in
   place of 10 um, which runs every mirror of OTA1 at ten times its current.
   Its gain falls from 150 to 22 over the swing at tt, and the model bench
   on a patched copy printed sndr_db = 69.69 dB at tt.

Level sweep without the substrate wave
   The first doc/model_records.rst swept the input level with the substrate
   square wave off, while the model bench and the plots take sndr_db with
   it on, so its -6 dBFS row read 83.68 dB at tt against the bench's
   83.09 dB. The 0.11 mV of offset that the wave adds moves the quantization
   pattern of the tone. The sweep now runs with the wave on, and the row
   reads 83.09 dB.

SNDR of one tone at moderate gain
   A short test of the model first asked that 30 dB of OTA gain cost more
   than 6 dB of SNDR, and it failed at 82.4 dB against 84.9 dB for the ideal
   loop. At 40 dB the model gave 88.0 dB, above the ideal loop, because the
   leak a1 / A moves the quantization pattern of one coherent tone by a few
   dB either way. The test now holds 100 dB within 0.5 dB of the ideal loop
   and 10 dB, where the leak of 0.08 lies well outside the band edge of
   0.0245 rad, at least 15 dB below it.

Chopped OTA1
------------

The entries of this section are from ``signoff sim`` runs of the offset_chop,
ota1_loop and chopgen benches, 26 December 2026, with the schematic of
integrator1 until it was drawn again.

Chopper swap at the start of p1
   The first chopped offset runs, with the chopper phases swapped a few ns
   after p1 rose, read 3.5 to 10 mV on three mismatch samples, several times
   the unchopped offset. y1 moved by 2.8 and 4.8 mV in every p1, with the
   same sign in both chopper states. At the rise of p1 the refresh capacitors
   of cmfb1 join the outputs and kick y1 by an amount that follows y1, and the
   summing nodes followed by up to 70 mV differential for about 15 ns. The
   input chopper swapped inside that transient, so OTA1's gate charge was
   exchanged across 70 mV instead of the offset, and because D and the
   chopper both alternate at fs/2, the charge had the same sign in every
   clock. The divide-by-two now passes its next state on between the fall of
   p2e and the fall of p2, so the swap ends in the gap before p1 rises, while
   the summing nodes hold only Ci1 and OTA1's offset. The same sample then
   read -0.070 mV with a chopper clock of that timing.

Output chopper length
   The first netlist of chopper_out gave its PMOS a length of 0.15 um, and
   ngspice stopped with "could not find a valid modelname", because the kit's
   lvt PMOS has no bin shorter than 0.35 um. The PMOS are 8/0.35.

Chopper phases too close
   The first chopper clock had three dlygate4sd3_1 in each delay line of its
   non-overlap, and the chopgen bench at tt read 0.99 ns with both pairs off
   (runs of 26 December 2026, not kept). One cell delays by about 0.38 ns at
   tt and 0.25 ns at ff_cold, and the gap is measured from the last gate of
   the leaving pair within 10% of its rail to the first gate of the arriving
   pair 10% off its rail, which loses about 0.1 ns of each line. Ten cells
   gave 2.20 ns at ff_cold, and each line now holds twelve.

Divide-by-two flipped by the simulator
   The divide-by-two first used the kit's standard-cell flip-flops and
   latches (dfxtp_1, dfxbp_1, dlxtp_1). With signoff's start-up file and the
   default tolerance they changed their held state on clock edges elsewhere:
   the chopgen bench counted 10 swaps for 8 with steps of up to 2 ns, sample
   15 of the chopped offset bench read -3.27 mV against -0.007 mV in the same
   deck run without the start-up file, and at ss_cold a dlxtp_1 holding 1 in
   its closed state fell to 0 in one step as p2 rose. A static latch of kit
   transmission gates and inverters did the same at ff_cold, where its held
   node went from 0 to 1.19 V within one 0.25 ns step at the rise of p2 with
   neither of its gate signals moving. That ff_cold deck counted the right
   swaps with gear integration or with reltol 1e-4, and still counted 10
   with 20 fF added on the held nodes, so the flip is the solver's, which
   lands on the other state of a regenerative loop across a long step. A
   gated set-reset latch of NAND gates, whose held nodes are always driven,
   passed at tt, ss_hot and ss_cold but lost its 1 at ff_cold as its own
   enable fell. chop_latch is now a dynamic latch: a transmission gate onto
   20 fF of MIM and two inverters, with no feedback loop that the solver can
   flip. Each latch is rewritten every clock, so leakage does not matter,
   and the capacitor keeps the kick of the gate's clock edges under about
   60 mV. The chopgen bench then counted 8 of 8 at all four corners. The
   chopper decks keep tran's step at most 1 ns (29 CPU-s at tt), which the
   first standard-cell flop also needed.

Cost of the chopper clock in every deck
   The chopper clock with two lines of twelve dlygate4sd3_1 and static
   latches held about 330 transistors. In the offset deck of sample 1 at tt
   with chop low it added 2,133 of 3,740 equations and took 77 CPU-s, where
   the same deck with the chopper phases held by sources took 30 CPU-s for
   about the same time points (7,380 against 6,776). The delay lines are now
   res_high_po (0.35 x 45 um) into a 7.6 um MIM square and two inv_1 each,
   and the latches have six transistors each.

Slave latch opened at the rise of p2
   With the new latches the chopgen bench at ss_cold still showed two swaps
   that began as p2 rose. p2 and p2e rise on the same edge of the clock
   generator, and p2eb falls after p2 has risen, so the AND of p2 and p2eb
   that opens the slave pulsed at the start of p2, when the master already
   held the next state. p2 now reaches that AND through two dlygate4sd3_1,
   which hold the slave shut until p2eb has fallen and lengthen its window by
   about 0.5 to 1 ns before p1.

Loop margin with the choppers
   With an input chopper of tg_top's size (NMOS 2/0.15, PMOS 4/0.35) and the
   loads of the redrawn extraction, OTA1's p1 margin was 71.4 degrees at tt
   but 47.0 degrees at ss_cold, and the hold step overshot by 19.6%. At
   1.62 V the switch passes cmi (0.81 V) with little overdrive on either
   device, and its resistance with the input pair's gate capacitance adds a
   pole inside the loop. Widening the output chopper four times gave 50.6
   degrees, widening the input chopper two, three and four times gave 60.2,
   66.0 and 68.6 degrees. The input chopper is NMOS 8/0.15 and PMOS 16/0.35,
   one finger each, so the layout's rows keep their routing.

Residual offset of the input chopper
   With the final chopper clock, the chopped offset bench on the extracted
   core read 0.0936 mV sigma over its 20 samples at tt (mean 0.117 mV), just
   inside its 0.1 mV row and twice the 50 uV budget. Two trials on patched
   copies of the extraction and of the schematic showed which term leads:
   the input chopper at a quarter of its size (2/0.15 and 4/0.35) gave
   0.0583 mV, and tg_top at half its size 0.0891 mV. Taking each term as
   growing with its switches' width, the input chopper gave about 76 uV of
   the spread, the top-plate switches about 33 uV and the rest about 44 uV.
   The input chopper's PMOS (16/0.35) held about five times the channel
   charge of its NMOS (8/0.15), and the NMOS carries most of the
   conductance at cmi, so the PMOS is now 4/0.35, which matches the NMOS's
   channel charge and lowers OTA1's margin at ss_cold from 68.6 to 66.4
   degrees. The bench then read 0.059 mV sigma (mean 0.092 mV). The 50 uV
   budget is still missed by that much, and the nominal core alone reads
   about 0.1 mV, so most of what stays is systematic.

Chop parameter lost in the composed drift deck
   The first testmode run after the chop pin reached the fixture stopped in
   its drift run on "Expression err: chop*vdd", because benches/testmode.sh
   drops the deck's own parameter line and writes its own, which had no
   chop. The unchopped fixture decks now hold the chopper phases off through
   kit buffers (benches/int1_chop_held.spice) and need no chop parameter;
   only the chopped offset deck carries the chopper clock.

Substrate bench time on the redrawn core
   The substrate deck of tt sample 1 on the redrawn core took 470 CPU-s
   with the chopper clock and 380 to 390 CPU-s with the chopper phases held,
   against 77 to 106 CPU-s on the old core, for 88,391 accepted and 42,679
   rejected time points in 48 clocks. Cut to its first 26 clocks, the deck
   took 12,435 time points with the substrate wave off and 62,187 with it
   on from clock 9, and 12,576 with it on and the deep n-well's ps2dn
   junction taken out of the deck (pw2dn left in). The junctions of
   spice/loads.spice stand in for those that Magic does not extract, and
   with the array inside the rings the deep n-well grew from 44,874 to
   136,834 um2, so each 1 ns edge of the wave now drives a junction three
   times as large at reltol 1e-4.

   Cause: the kit's ps2dn carries a series resistance of 900 Ohm um2 over
   its area, 6.6 mOhm for this well against 6.32 pF at 1.8 V reverse bias,
   so it adds a node with a 70 fs time constant behind the kicked vsub, and
   the trapezoidal rule rings on it at every edge of the wave. Recorded
   trials on copies of the tt deck cut to 16 clocks (windows of 4 clocks,
   wave from settle + 5), one ngspice each, 27 December 2026:

   ========================================  ====== ========= ========= ========
   Deck                                      CPU-s  accepted  rejected  shift
   ========================================  ====== ========= ========= ========
   as built, pw2dn and ps2dn                 99.3   25,571    11,912    2.2 uV
   ``method=gear``, stopped before its end   > 314  --        --        --
   ``xmu=0.4`` (damped trapezoidal)          63.8   17,125    7,832     1.2 uV
   both junctions with series resistance 0   27.7   8,318     2,681     0.8 uV
   ps2dn taken out, pw2dn kept               32.1   8,377     2,772     1.1 uV
   pw2dn taken out, ps2dn kept               86.4   27,127    12,615    0.8 uV
   both taken out                            42.9   8,326     2,654     0.9 uV
   ========================================  ====== ========= ========= ========

   The shift figures of the cut deck differ by 1.4 uV at most, against the
   0.05 mV goal. Fix: the deck no longer adds ps2dn. Magic's extraction
   already holds the deep n-well's area capacitance to the substrate,
   16.69 pF, which is larger than the junction at its bias, so the junction
   was counted twice; the extracted capacitor now stands alone and still
   overstates the coupling. pw2dn stays, because Magic has no line for the
   isolated p-well against the deep n-well, and it costs no time points.
   Neither the tolerance nor the wave was changed.

Whole-run CPU time after chopping
   The CI run of 07e92d9 (27 December 2026) ended SIGNOFF PASS in 2,479 s
   and 14,822 CPU-s, against the plan's 30 minutes and 12,920 CPU-s. Its
   287-clock whole-modulator runs took about twice the CPU time of the run
   of f43ab88 for about as many Newton iterations. The dc deck at tt has
   2,355 equations, and 1,732 with the chopper clock taken out of a copy
   (op on a copy of the deck of ``signoff sim signoff/cactra.toml dc
   --corner tt`` on e344876): the chopper clock's 106 MOSFETs, in kit cells,
   dynamic latches and delay gates, cost 623 equations, because every kit
   MOSFET adds five or six internal nodes (a lone nfet_01v8 between two
   sources made a deck of 10 equations, an inv_1 one of 16 and a
   dlygate4sd3_1 one of 49). Its three delay gates alone hold 24 MOSFETs.
   The chopper clock runs in every whole-modulator deck, with chopping off
   too, since it is part of the macro. The fixes taken so far are the
   substrate deck's junction (Substrate bench time on the redrawn core) and
   the order of the chopped dc rows in signoff/cactra.toml, so that those
   runs start with the other long ones. The CI run of 701473d, with the
   chopped dc rows moved, ended in 1,741 s and 11,117 CPU-s for the same
   ranges of Newton iterations, within the plan, so the first run's third
   more CPU time came from the machine, and the margin to 30 minutes is one
   minute. The CI run of 5d357b7, which changed only documents, then took
   2,898 s and 19,111 CPU-s. Still to come: a chopper clock of fewer
   MOSFETs (signoff/pending, signoff_time_spread).

Held start at ss_hot on the redrawn core
   The CI run of a35cb10 (27 December 2026) stopped the drift fixture's
   decks at ss_hot with "the transient did not begin at the defined start":
   the model and dc fits, substrate sample 1 and the testmode drift run of
   sample 2. Their held operating point failed dynamic gmin stepping, true
   gmin stepping and source stepping, and ngspice fell back to a transient
   operating point that ignores the held nodes. With gminsteps=50 and
   srcsteps=50 the same deck's operating point converged by the older gmin
   stepping, and benches/int1_start.spice set both.

   Once the bias NMOS left the substrate (Substrate shift through the bias
   core), the same setting failed at ff_cold on both substrate samples of
   the drawn-core configuration: the older gmin and source stepping failed
   and the transient operating point stopped on "timestep too small". The
   circuit at DC was unchanged, since the bias NMOS bodies moved from vsub
   to vssa and both sit at 0 V there; the held operating point is simply
   hard, and which stepping converges moves with the netlist. With
   ngspice's default dynamic stepping, every held start of the decks that
   CI runs converged by gmin stepping (checked on 27 December 2026 with
   signoff sim and with decks composed as the benches compose them): the
   substrate decks of both configurations at tt, ss_hot, ss_cold and
   ff_cold on both samples, the testmode drift decks on the same eight, the
   model fit decks at the four corners and the offset and chopped offset
   samples at tt. benches/int1_start.spice now keeps only itl1=1000. A
   retry inside the deck was not taken, because the failed first attempt
   already prints the errors that fail the run.

Bias, clocks and comparator
---------------------------

Bias mirror headroom
   A pfet_01v8 mirror of W 4 L 2 needed 1.37 V of Vsg at 5 uA at ss_cold,
   which pushed MN2 into triode at 1.62 V. The mirror is pfet_01v8_lvt of
   W 20 L 2.

Start-up sense too weak
   A sense device of W 2 L 1 could not outrun its pull-up, so the kick stayed
   on and gave false operating points of 20 uA at tt and 29 uA at ff_cold. The
   sense is a copy of MN1, and the pull-up is two series pfet of W 0.42 L 20
   (about 0.3 uA).

Bias current at ss_cold
   The ss_cold current was 36% below tt, from moderate inversion, the high
   resistor corner and the channel-length modulation of L 1 PMOS. The NMOS now
   run at W/L 12, near weak inversion, the PMOS at L 2, and tt is set to
   10.8 uA, so ss_cold reads 7.4 uA (-26%).

Substrate shift through the bias core
   The CI run of a35cb10 and the isolation record's product runs on e344876
   read 0.103 and 0.171 mV of substrate shift at ss_cold samples 1 and 2 on
   the redrawn core, against the stretch goal of 0.05 mV. Traced on copies
   of the ss_cold sample 2 deck (0.171 mV), one change each: vssq tied to
   ground through 1 mOhm 0.169 mV, vdnw tied to vdda through 1 mOhm 0.166,
   both 0.166, integrator1's signal nets without their extracted
   capacitance to vsub 0.154, OTA1's and cmfb1's bias nets without theirs
   0.171, the clock generator and DAC select on a quiet substrate 0.170,
   integrator2 on a quiet substrate 0.174, the bias block on a quiet
   substrate 0.0176, its poly resistors alone 0.172 and its NMOS bodies
   alone 0.0169 mV.

   Cause: the beta multiplier's NMOS sat on the substrate, so the square
   wave moved their thresholds through the body effect, and with them ib1,
   OTA1's bias current, in step with the sampling instants. The offset of a
   mismatched OTA1 then differs between the phases. Fix: the bias NMOS sit
   in an isolated p-well over a deep n-well with their bodies on vssa
   (cells/bias.sch). Every other bench is unchanged by it, because vsub and
   vssa are both at 0 V there. The bias block is not drawn, and no junction
   of its wells is added to the decks: its deep n-well would sit between
   vsub and vdda and its p-well between vssa and that well, and vdda and
   vssa are ideal sources in every bench. The worst samples now read
   0.051 mV at ss_cold and 0.057 mV at ff_cold; the tt sample 1 figure, 0.055 mV,
   comes from another path: with integrator1's signal nets freed of their
   capacitance to vsub it reads 0.035 mV, and the bias block, the clock
   generator and integrator2 each move it by less than 0.002 mV.

Clock generator non-overlap
   The first clock generator kept only 2.73 ns between phases at ff_cold and
   rose in 1.4 ns at ss_cold. Its delay capacitor (7.6 um square, with 50 um
   of res_high_po) and its drivers (PMOS 7 um, NMOS 2.5 um) were enlarged.

Comparator memory
   The comparator repeated its previous decision for 1 mV, because the SR
   latch's state-dependent input capacitance loaded the regenerating nodes
   unequally. Both outputs now have equal two-inverter buffers.

Bench mechanics
---------------

Figure lost between two analyses
   The chop_mode deck printed no chop_lead_ns, because it kept the figure
   as a vector of the first transient, which the second transient's plot
   does not see. It now keeps the figure in a variable.

Drift window before the common mode settles
   The first corner run of the drift benches read 56 mV of offset at ss_hot
   on both mismatch samples, and so 0.77 mV of substrate shift and 24 mV of
   difference between the two shorts. The operating point leaves the OTA1
   outputs near vdda, because the switched-capacitor common-mode feedback has
   no DC path, and at ss_hot the outputs reached cmo only after about 40
   clocks, while the drift was taken over clocks 8 to 28 with the outputs
   clipping. A 70-clock run of the same sample showed a steady drift from
   clock 24 on. The drift benches now take clocks 40 to 60.

Drift difference of the two shorts
   With the drift over clocks 40 to 60, the testmode corner runs printed
   word_error_mv of 0.53 and 0.69 at ss_hot and 0.51 at ss_cold, from
   differences of up to 0.24 mV between the drift with the test short and
   with the outside short. A 140-clock run of ss_hot sample 2 showed the
   common mode of the two runs still 2 mV apart at clock 60, and the
   difference falling to 0.01 mV from clock 90 on; the live input on the
   pins changed the drift by 0.1 uV. Over clocks 100 to 120 the ff_cold
   sample 1 still differed by 0.052 mV, and at reltol 1e-4 by 0.002 mV, so
   the default tolerance moved each drift by up to 0.05 mV. The testmode
   bench's drift runs now take clocks 100 to 120 at reltol 1e-4. The offset
   bench keeps clocks 40 to 60 at the default tolerance, whose error is
   small against its 2 mV sigma limit.

Transient step of the drift benches
   The offset deck at a 0.5 ns step took 67 s of CPU for 29 clocks. At 5 ns it
   took 18 s and the offset moved by 3.5 uV, so the drift decks use 5 ns.

Start-up state of the SR latch
   A trial of the dc deck with forced time points at the default tolerance
   decimated to 0.29993 V at tt against 0.30004 V at reltol 1e-4, with its
   bitstream different from clock 0 on. The operating point left the SR
   latch metastable (state and stateb at 0.84 V), and in the first three
   clocks the comparator does not decide, because the common mode of y2 is
   still far below the input pair's threshold. The transient resolved the
   latch by numerical noise, so the tolerance chose the first bits, and the
   two runs decimated from unrelated states. The dc and testmode decks now
   set the latch with ``.ic`` (state at 0, stateb at vdd), and the same
   trial then decimated to 0.30004 V with the bitstream of the reltol 1e-4
   run.

Second analysis after reset
   The substrate deck lost the quiet run's offset, because ngspice keeps the
   vectors of the first transient in their own plot after ``reset``. The
   offset is carried over in a control variable.

Tester co-simulation
   Two runs in one ngspice, with ``reset`` between them, found the Icarus
   logic dead ("VVP simulation has already run"). The testmode bench is a
   script that runs each transient in its own ngspice from one netlist, so
   that both draw the same mismatch.

Tester reset
   With rst_n low from t = 0 and released before the first falling clock
   edge, the tester's registers stayed unknown and showed as 0 V, because
   the co-simulator presents its inputs before the registers wait on an
   edge. The benches take rst_n high at t = 0 and pulse it low before the
   first clock.

Substrate shift of ss_cold sample 2
   The CI run of 25 December 2026 read 0.112 mV of substrate shift at
   ss_cold sample 2, against 0.002 to 0.033 mV at the other samples and the
   0.05 mV stretch goal. Re-runs of that sample's deck gave 0.075 mV at
   reltol 1e-4 over clocks 40 to 60, and 0.130 mV at reltol 1e-4 over clocks
   100 to 120, so part of the figure is the bench's early window and default
   tolerance, and about 0.13 mV is the circuit. The coupling path in that
   sample is not traced yet. The fix is still to come: the bench is to take
   settled clocks at reltol 1e-4, and the shift is to be taken again on the
   extracted core (pending rows substrate_shift_stretch and
   integrator1_layout).

Hold-phase step in the loop fixture
   The first hold-step decks in the OTA1 loop fixture stopped with a time
   step too small at xota_1.vbp or sp_1, or showed lone time points that
   jumped by 0.5 mV and read as a 43% overshoot at ss_cold. The fixture's
   1e9 H inductors, which close the loop at DC only, put companion terms of
   about 1e20 into the transient matrix. The hold_step deck shrinks them to
   10 H after the operating point, and its ff_cold figure is the same at
   reltol 1e-3, 1e-4 and 1e-5 (0.81% overshoot). A charge pulse into the
   summing nodes was tried first and gave a feedthrough spike of the
   opposite sign, so the step is a voltage in series with the OTA's inputs.

Bias current at the hot crossings
   The crossing runs of 25 December 2026 found the beta multiplier at
   13.04 uA (ff, 1.62 V, 125 C) and 15.20 uA (ss, 1.62 V, 125 C, low
   resistors), outside the startup bench's band of 10 uA plus or minus 30%,
   so bias_startup printed 60 us there, because its current follows
   1/(mu R^2). Copies of the bias core with p+ poly (res_generic_po) in the
   source resistor, alone or in series with half of the res_high_po, were
   solved at every corner (``signoff sim crossings/bias_range.toml bias_poly
   --corner C --samples 0 -D corner=C``, commit 9cc3e42, 26 December 2026).
   P+ poly alone gave 13.71 uA at the low-resistor crossing and moved
   ss_hot by -8.5% and ff_cold by +4.9%, and the series pair gave 14.42 uA
   and moved ss_hot by -4.2%. The bias is kept as drawn, and the bench now
   judges the healthy current against 6 to 17 uA, the range over which the
   OTA loop, hold-step and dc benches were run with the bias current forced
   to either end (Crossings, Bias current range). The startup runs of commit
   0f47444 meet bias_startup at every corner and crossing, 3.31 to 5.72 us.

OTA1 gain over its swing at 18 uA
   The first upper end tried for the bias range was 18 uA. With the OTA1
   loop bench fed 18 uA, gain_min_db was 59.22 dB at x_ss_hot_lowrc and
   60.47 dB at x_ff_hot_low against the 60 dB row (``signoff sim
   crossings/bias_range.toml ota1_loop --corner X --samples 0 -D corner=X
   --at ibias=18u``, commit 9cc3e42, 26 December 2026). The mid-swing gain
   stayed at 72.05 dB, so the gain is lost at the ends of the swing. Which
   device leaves saturation there was not traced. The upper end is 17 uA,
   where OTA1 gives 61.14 dB at x_ss_hot_lowrc and 61.15 dB at ss_hot.

Substrate bench on the extracted core
   Each run of the substrate bench on the extracted integrator1, two
   transients of 121 clocks at reltol 1e-4, took about 27 CPU minutes at
   ss_cold (run of 25 December 2026 with ``signoff sim`` of the drawn-core
   configuration), because the extracted core has every finger as a device
   of its own (195 transistors against 66 in the schematic) and costs about
   1.9 times the schematic per clock (66 s against 35 s for the 29 clocks of
   the offset deck at ss_hot). KLU takes about a fifth off, and the fixture
   now uses it. Tying cmfb to vbcm for the first 2 us was tried to start the
   common mode settled, so that the drift could be taken earlier, but the
   offset over clocks 40 to 60 still differed from that over clocks 100 to
   120 by 0.046 mV at ss_hot with or without it (-0.020 against -0.066 mV),
   so the common mode settles slowly in operation and not only from the
   operating point. The windows stay at clocks 100 to 120.
Single mismatch sample in signoff sim
   The first negated-word record asked ``signoff sim`` for sample 1 alone
   with ``--samples 1``, which signoff refuses (it takes 0, or 2 or more
   samples), so the run stopped before any simulation (``make
   negated_word_run`` on commit fc6ef4a). Both records now run samples 1
   and 2, one after the other.
Row name in signoff's table
   The negated-word record of commit 0b8676b ran to the end, and signoff
   missed offset_word at 3.105 mV on sample 1 and 0.906 mV on sample 2, but
   the script reported no offset_word row and exited 1. It looked the row
   up in spec/table.md, whose first column gives the row's description and
   not its name. The script now reads the line that ``signoff sim`` prints
   for the row (commit ab86680), and the record was run again.

Slow common mode of the summing nodes
   A 200-clock run of the offset deck from the operating point at reltol
   1e-4 that saved the bias and summing nodes (ss_hot sample 1 on the
   schematic, the deck written by ``signoff sim signoff/cactra.toml offset
   --corner ss_hot --samples 2 --schematic`` on commit 2c107e0 with its
   control block replaced, 26 December 2026) found what the tie of cmfb to
   vbcm had left. The operating point puts the summing nodes of both
   integrators near 50 mV, and in the first clocks the top plates share
   that charge with cmi, which fell from 823 mV to 181 mV by clock 10. cmi
   is a divider of about 1.1 MOhm with 2 pF, and it then recharged the
   summing nodes (Ci1, 8 pF a side, to outputs held by the common-mode
   feedback) through Cs1 with a time constant of about 18 clocks: the
   summing nodes' common mode was 590 mV at clock 40, 799 mV at clock 100
   and 808 mV at clock 160, against 808 mV for y1's common mode from clock
   60 on. The drift follows it by about 0.1 uV per mV (1.1648 mV over
   clocks 40 to 60 and 1.1404 mV over clocks 100 to 120). On the extracted
   core at the same sample (160 clocks, same command without
   ``--schematic``) the summing nodes were at 580 mV at clock 40 and 799 mV
   at clock 100, and the drift read -0.2207 and -0.1970 mV. The drift decks
   now start from held common modes (user guide, Defined start of the
   drift windows).

Held start that ngspice let go
   The first defined start held both OTAs' outputs, summing nodes, top
   plates and cmfb with ``.ic``. The operating point of that transient
   failed gmin and source stepping, and ngspice went on from a transient
   operating point that ignores ``.ic``, so the run began with y1p at
   1.575 V against the 0.824 V held (ss_hot sample 1 on the schematic, same
   deck as above). A top plate is joined to its summing node by the closed
   p2 switch at t = 0, and holding both made the solve fail. Without the
   top plates the operating point converged with gmin stepping at sample 1,
   but not at sample 2 (the offset bench with ``signoff sim
   signoff/cactra.toml offset --corner ss_hot --samples 2 --schematic`` on
   the working tree of 2c107e0 before the fix), where it converged with ``.option
   itl1=1000``. Every deck that starts from the held state now compares
   the first point of its transient with the held values and stops with an
   error where they differ by more than 0.1 mV in sum.

Defined start against the old windows
   The defined start does not agree with the drift over clocks 100 to 120
   from the operating point to 0.01 mV, and the difference comes from the
   old window. With D alternating the loop is open, so y1 integrates the
   offset, and the drift falls by about 0.24 uV per mV of differential y1,
   the leak of an integrator whose OTA has a finite gain. The start from
   the operating point leaves y1 at a level of its own by clock 100, while
   the defined start begins each window within about 11 mV of zero.
   Three attempts were made (26 December 2026):

   1. ss_hot sample 1 on the schematic, reltol 1e-4 (a 140-clock run of the
      offset deck from the defined start, from the deck written by
      ``signoff sim signoff/cactra.toml offset --corner ss_hot --samples 2
      --schematic`` on 2c107e0): 1.1774 mV over clocks 6 to 26 against
      1.1404 mV over clocks 100 to 120 from the operating point, where y1
      was 159 mV. Within either run the drift fell by 0.21 to 0.24 uV per mV
      as y1 grew.
   2. The same deck with y1 held at +160 mV at the start read 1.1393 mV
      over clocks 6 to 26, within 0.0012 mV of the old window.
   3. tt sample 1 on the merged extraction (the drift run of ``make -j3
      start-records`` on 76e4abc): 1.3015 mV with the test short and
      1.2813 mV with the outside short, at y1 of 3.5 and 11.1 mV, against
      1.2806 and 1.2630 mV over clocks 100 to 120, at y1 of 83.3 and
      83.5 mV. The same drift deck with y1 held at +83.4 mV read 1.2810 and
      1.2609 mV, within 0.0004 and 0.0021 mV of the old windows.

   The difference of the two shorts and the substrate shift, which the rows
   judge, take both of their windows at nearly the same y1 and agree far
   better (user guide, Defined start of the drift windows). The defined
   start keeps y1 near zero, and the 0.01 mV agreement of single drifts
   with the old windows is not reached at the corners listed there.

Sign-off cores from nproc
   The first ``.ci/run`` of the configurations in turn (commit 5cdbaf9, 26
   December 2026) started ``signoff run`` with ``-j 1``, because .ci/run
   exports OMP_NUM_THREADS=1 for ngspice and GNU nproc returns that value
   when it is set. The run was stopped. signoff/run.sh now asks nproc with
   OMP_NUM_THREADS and OMP_THREAD_LIMIT removed, so it still counts only the
   cores that the shell may use, as signoff's own default does.

Isolation record that never returned
   The first ``make isolation_run`` to reach its end (the tree of 07e92d9, 27
   December 2026) ran all eight substrate runs and then hung in the script:
   its bare ``wait`` also waited for the ``tee`` that copies the script's
   output, which ends only when the script does. tests/records/isolation.sh
   now waits for its four ``signoff sim`` runs by their process ids and
   leaves each status to the check of their logs, since a copy that misses
   a row ends non-zero. Its copy, whose p-well bodies and inner ring return
   to the kicked substrate node, took 1,535 to 1,556 CPU-s a run in the
   record's run on f7bd652 (1,062 to 1,064 in the run that hung) against
   102 to 130 for the product (79 to 98 in the run that hung): the kit's
   pw2dn junction between vssq and vdnw has a series resistance of 7.3 mOhm
   at the drawn area, and once vssq carries the square wave its 0.3 ps node
   rings at every edge, as ps2dn did on the kicked substrate (Substrate
   bench time on the redrawn core). The copy is a record outside CI, and
   its junction was left as in the product.

Tester logic
------------

The entries of this section are from runs of the tester benches in Icarus
on drafts of the benches before commit 2d234ef (26 December 2026, not kept).
No failure was found in rtl/tester.sv itself.

Outputs compared before the first reset
   The first draft of benches/tester_tb.sv checked the outputs at the first
   falling edge of clk, before rst_n had been asserted, and counted the
   unknown flops as three failures (short, word and word_valid) plus one for
   the bitstream of a case not yet loaded. The flops have no defined state
   before reset, which the reset test covers, so the bench now checks from
   the first assertion of rst_n on and drives the bitstream low until a case
   is loaded.

Reset groups counted together
   The first reset test printed 9, 18, 27 and up to 108 cases for its nine
   groups of 9, because the group tallies were declared with initial values
   inside the summary loop, which makes them static in SystemVerilog, so
   they were set once and kept adding up. Icarus warned of the static
   initialization. The tallies are now assigned at the top of each group.

Schematic drawing
-----------------

Each entry below was caught by netlisting the redrawn cell with
``make build/CELL.spice`` and comparing its device lines with the netlist of
the cell before it was redrawn.

Source and drain of the p2 switches
   The first drawing of cmfb1 hung every switch drain up, so the p2 switches
   MS2 and MS4 had cmo and vbcm on their sources and the refresh plates on
   their drains. The p2 switches are now drawn drain down, with the NMOS
   mirrored top to bottom and the PMOS upright.

Comparator buffer input across its output
   The input wire of the first buffer on the p side was drawn from the wrong
   side of the inverter, through its output node, which shorted latchp to
   outp_n, and xschem exited with status 10. The wire now enters the gate
   line from the side away from the drains.

NAND body tap on the output
   In the first dacsel drawing the wire from each NAND output to its enb port
   ran through the end of the PMOS body stub beside it, which put the body of
   Minpb and its siblings on inenb, tstenb, rpenb and rnenb. The port tap now
   leaves the output beyond the body label.

Divider taps
   The first bias drawing ran the cmi and cmo taps at the height of the fifth
   resistor of each divider, across its body, instead of from the node
   between the fourth and fifth resistors. That node netlisted as net1 and
   net2, and the taps reached only the capacitors and the ports. Each tap now
   starts from the wire between those two resistors.

Label on the pin of another device
   The first clockgen drawing netlisted equal, yet xschem exited with status
   10, because the body stub label of the second PMOS of each gate NAND
   landed on the vddd gate pin of the pass gate beside it. The pass gate now
   stands 120 units further right, so that no label sits on a pin of another
   device.
Planted fault after the redraw
   The CI run of 26 December 2026 on commit 29f5f50 failed on the planted
   fault bias_startup_sense_on_vp, because its patch still named the lines
   of the generated bias schematic, and the drawn one no longer held them.
   The patch now moves the label at MS2's gate from vn to vp in the drawn
   schematic, and a patched copy misses the startup row at ss_cold (60 us).
   A redrawn cell needs its planted patches remade with it.

Layout
------

The figures of this section are from ``signoff run signoff/integrator1.toml
--only drc,lvs,pex`` and ``signoff extract signoff/integrator1.toml
integrator1`` on the layout of the commit named in each entry.

MIM plates against nearby metal3
   The first draw, before 509a9f3, kept the array's metal3 tracks 0.7 um
   from the plates, and DRC found 125 capm.2b_a errors in the KLayout deck
   and 1224 capm.11 errors in Magic's rules. The kit asks 1.2 um from a
   bottom plate and 1.34 um from a top plate to any other metal3. Every
   track and drop now keeps 1.4 um, which widens the gaps between units to
   7.2 um.

Via1 on the generator's stripes
   The same draw had 2196 Magic errors for metal1 and 536 for metal2 round
   via1 (met2.5 - met2.4, via.5a - via.4a), and 264 m2.5 and 12 via.5a errors
   in the KLayout deck. The kit's transistor stripes are 0.23 um wide,
   narrower than Magic's 0.26 um via1, and the straps ended flush with the
   vias. A 0.26 x 0.66 um metal1 pad now sits under each stripe via, the
   straps are 0.66 um tall, and the gate bars are 0.4 um wide.

Metal1 area of the far gate contacts
   With the gate bar on the channel side only, the poly contacts at the
   other end of the fingers kept their own 0.31 x 0.23 um metal1, below the
   0.083 um2 minimum (48 m1.6 errors in the KLayout deck, 144 met1.6 in
   Magic). A second bar now joins the far contacts, so every gate is
   contacted at both ends.

N-tap distance in the PMOS row
   Magic's rules found 142 LU.3 errors (P+ diffusion more than 15 um from an
   N+ tap), because the 25 um tall PMOS row had only the deep n-well's ring.
   N+ tap bars now run along both edges of the row.

Stale GDS after a script error
   A script error ("can't set first(cm,p): variable isn't array") left the
   previous build/integrator1.gds in place, Magic exited 0, and the sign-off
   run passed on the old layout. The make rule now removes the GDS before
   Magic runs, so a script that stops early leaves no layout to judge.

Unequal parasitics of the two halves
   The extraction of 1420643 gave sn 103.6 fF to vssq against 44.5 fF for
   sp, and 375.2 fF of wiring across Ci on the sn side against 413.8 fF on
   the sp side, because the sn column tracks ran beside the dummy (vssq)
   tracks in every array gap, and the channel tracks of each pair had
   different neighbours and lengths. The tracks of each pair now mirror
   about cmi with equal extents, and the dummy track sits between the two
   sides in every gap. The extraction of 173a041 gives 56.8 and 52.5 fF to
   vssq, 425.0 and 423.6 fF across Ci, and 5.2 fF from sp to sn (was 97 fF).
   Since 4db8a67 the two sides' tracks of Cs or of Ci in each array gap also
   start at the same unit, because the unit order of caps1 puts the Ci of
   one side further from the buses in several rows. That extraction gives
   429.3 fF across Ci on both sides, tp and tn 431.3 and 433.0 fF, bp and bn
   450.2 and 450.7 fF, and outp and outn 928.5 and 910.4 fF in total (32 fF
   apart at 173a041).

Chopper PMOS length in the device table
   The output chopper's PMOS became 8/0.35 um in the schematic (29e94f2),
   while the device table of the layout script still gave them 8/0.15 um.
   The kit's generator draws a pfet_01v8_lvt no shorter than 0.35 um, so
   the drawn devices were 8/0.35 and LVS matched at e70a90b, but the script
   placed the strap vias of those four devices for a 0.44 um stripe pitch
   where the stripes lie 0.64 um apart, 0.1 um off each stripe. DRC did not
   flag it. The table now gives 0.35 um, the length that is drawn.
