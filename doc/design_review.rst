Design review
=============

The plan of the modulator was reviewed before design work by reading and
desk calculation, with small numeric models of the ideal loop and no circuit
simulation. A second reading of the plan added the cases R1 to R6, and a
reading of the first circuit, its netlists and a repeated run added CR1 to
CR4, a reading of the additions beyond the specification added BR1, BR5 and
BR6, and
measurements on the run of commit d53c703 added RR1 to RR7. Each finding
below gives the failing case, its severity, the fix, and the test or run
that covers it. "CI" means the check runs in ``signoff run``
on every landing, "recorded" means a run made outside CI whose result is
kept in this repository, and "pending" means the covering test is not built
yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The loop was broken in the integration-phase network only. In p1 the
       feedback factor of OTA1 rises from 0.75 to 0.93 and its load falls,
       so a design placed at 60 degrees in p2 keeps 41 to 46 degrees in p1.
     - serious
     - The loop benches break the loop in both phase networks and print the
       lower margin as ``pm_deg``. The common-mode margin is printed as
       ``cm_pm_deg`` and held to 45 degrees by project rows.
     - Rows ota1_phase_margin, ota2_phase_margin, ota1_cm_phase_margin and
       ota2_cm_phase_margin at every corner (CI). The hold-phase step of
       OTA1 in its p1 network at ff_cold, row ota1_hold_step_overshoot (CI):
       with the extracted loads it overshoots by 0.15%, which a two-pole
       loop gives at 73.5 degrees, against 69.2 degrees from the AC probe
       (runs of 25 December 2026 with ``signoff sim``). 37% of the step
       passes through the floating summing node at once, so the response is
       not exactly that of a two-pole loop, and both figures show a loop
       damped beyond 60 degrees.
   * - DR2
     - Without mismatch the circuit is symmetric, so the offset word and the
       substrate shift read near zero whatever the design, and a tester that
       negates its word still passes.
     - serious
     - Both rows run on two fixed-seed mismatch samples at every corner.
     - Rows offset_word and substrate_shift (CI). With a copy of the tester
       whose word is negated, the testmode bench missed offset_word at tt
       with 3.105 mV on sample 1 and 0.906 mV on sample 2 (``make
       negated_word_run`` on f4ea3b6, recorded in doc/records.rst).
   * - DR3
     - OTA1's tail, sinks and CMFB NMOS had their bodies on the substrate and
       carried the square wave through the whole integration phase.
     - serious
     - Every NMOS of integrator1 has its body on vssq and every PMOS on vdnw.
     - Rows substrate_shift and substrate_shift_extracted on the extracted
       core, with the kit's well junctions sized from the drawn wells (CI):
       0.082 to 0.166 mV in the CI run of 26 December 2026 on commit
       29f5f50, under the 0.2 mV limit and over the 0.05 mV stretch goal.
   * - DR4
     - An outside short and test mode in one transient compare words from
       different loop states, which differ by up to 0.44 mV from
       quantization alone.
     - serious
     - Two 287-clock runs of one netlist from one initial state, decimated
       over the same clocks. The bench prints both words and the first clock
       at which the bitstreams differ.
     - Row offset_word (CI). With +0.3 mV and then -0.3 mV applied to the
       outside-short runs, the bench read 0.283 and 0.284 mV, and -0.319 and
       -0.318 mV, on samples 1 and 2 at tt, within 0.06 mV of the input
       (``make -j2 known_answer_run`` on 0b8676b, recorded in
       doc/records.rst).
   * - DR5
     - The plan never counted the whole-modulator runs, and CI passed the
       120-minute limit on two cores.
     - serious
     - Every bench prints its CPU time from its own processes, the
       integrator1 extraction is simulated with its fingers merged, the
       drift windows start from a defined state, the tester is
       co-simulated only in the test run, the +0.3 V transistor run is made
       once a corner, in the dc bench, and no more ngspice processes run at
       once than there are cores (RR1 to RR7).
     - ``cpu_s`` of every bench and the README's table of CPU time by bench
       from the CI run (CI, recorded): the CI run of 26 December 2026 on
       commit f43ab88 took 1,212 s and 7,743 CPU-s on 8 cores, and its 24
       whole-modulator runs took 144 to 251 CPU-s each. A run pinned to 2
       cores was not made, so the pending row signoff_time_two_cores stays
       open with the estimate of at least 65 minutes that the CPU time
       gives.
   * - DR6
     - A constant-gm bias grows Vdsat from ss_cold to ss_hot, so OTA1 kept
       only 0.25 V of swing per side there, and y2 reached 0.45 V per side
       at -1.5 dBFS.
     - serious
     - Ci2 = 1 pF (a2 = 1/4). OTA1 keeps 60 dB over plus and minus 0.32 V
       per side at ss_hot.
     - Rows ota1_gain_over_swing and ota2_gain_over_swing at every corner
       (CI). The model bench fits OTA1's and OTA2's gain against output at
       every corner and holds the model's SNDR to 80 dB with it, row sndr
       (CI). The planted fault ota1_bias_diode_narrow, whose OTA1 gain falls
       to 28 dB over the swing, drops the SNDR to 69.7 dB at tt (``signoff
       sim`` of a patched copy, 26 December 2026).
   * - DR7
     - OTA1's NMOS sinks of 65 um2 dominated flicker noise and cost 1.8 dB
       of SNDR at ss_hot.
     - minor
     - OTA1's sinks are at least 400 um2 or lvt. The model folds OTA thermal
       noise by its closed-loop noise bandwidth, over bins 3 to 256.
     - benches/model_ota.sp runs .noise of OTA1 and OTA2 from 94 Hz to
       8 kHz at every corner, and the model bench lists it by device and
       prints sndr_db and sndr_no_flicker_db (CI). At ss_hot OTA1 gives
       4.54 uV in band, 87% of its power flicker, with the input pair and
       the PMOS sources ahead of the NMOS sinks.
   * - DR8
     - Several plan figures were off (ideal SQNR, in-band kT/C, y1 at
       +0.3 V).
     - minor
     - The plan carries the corrected figures.
     - The model bench prints the ideal loop's SQNR, 84.89 dB, beside the
       fitted SNDR (CI), and tests/test_model.py holds the ideal loop to
       84.5 to 85.4 dB and the in-band kT/C at 125 C to 9.3 uV.
   * - R1
     - A start-up circuit that fails leaves the beta multiplier at zero
       current, and a bench timed against the final value of its own run
       passes on a leakage current.
     - serious
     - The startup bench solves the healthy operating point of the same
       corner, holds it to the design current, and times the ramp against
       it. A ramp that never arrives prints the whole simulated time.
     - Row bias_startup at every corner (CI) and the planted fault
       bias_startup_sense_on_vp, whose start-up sense watches the
       mirror gate (CI).
   * - R2
     - No bench printed OTA1's gain against output swing, so a gain that
       falls to 40 dB beyond 0.27 V at ss_hot would pass every row.
     - serious
     - The ota1_loop bench sweeps the differential output over plus and
       minus 0.32 V per side at every corner, prints the lowest gain and
       writes the curve for the model.
     - Row ota1_gain_over_swing at every corner (CI). The model's use of the
       curve is pending.
   * - R3
     - With 0 V on the pins in the test-mode run, a DAC-select fault that
       leaves the input gates on beside the test gates changes nothing.
     - serious
     - The test-mode run holds a live input of +0.7 V on the pins, through
       the 1 kOhm sources, from p2 of clock 4 to the end. The drift run with
       the test short holds the same input.
     - Row offset_word (CI).
   * - R4
     - The only configuration judges the schematic, so a drawn core with a
       shorted ring or unequal substrate coupling would pass.
     - serious
     - integrator1 is drawn, and a configuration of kind analog holds its
       DRC, its LVS, with every ring and well a pin, and the substrate row
       on its extracted netlist, which also replaces the schematic in every
       deck of the models configuration.
     - Configuration integrator1 (CI), with the planted fault
       integrator1_rings_shorted, which ties the inner ring's track to the
       outer ring and must fail LVS.
   * - R5
     - The common-mode margin was printed but judged by no row.
     - serious
     - Project rows hold ``cm_pm_deg`` of both OTAs to 45 degrees.
     - Rows ota1_cm_phase_margin and ota2_cm_phase_margin (CI).
   * - R6
     - Starting both offset runs from one state hides the quantization
       difference that words taken after unrelated input histories show, so
       a circuit difference of 0.1 mV between the two shorts can miss the
       0.5 mV limit in use while the row passes.
     - serious
     - ``word_error_mv`` is the tester's arithmetic error against the sinc2
       of its own run, plus the difference of integrator1's drift offset
       between the test short (with the live input on the pins) and the
       outside short, plus the 0.45 mV bound of words from unrelated states.
       The two same-state runs still print both words and
       ``word_difference_mv``.
     - Row offset_word (CI).
   * - CR1
     - The cost of a whole-modulator run was diagnosed on the comparator
       alone. At the default tolerance a time step of about 1.2 ns near the
       end of p1 flipped the comparator's latch in 30 to 36 of 286 clocks,
       and the DAC of p2 took the wrong D.
     - serious
     - Fine-step runs at every corner showed the comparator's high node
       dipping by at most 1.7 mV near the end of p1, so the flip is
       numerical and the circuit stays. The whole-modulator decks keep the
       default tolerance and force time points through the clock
       generator's delay, the decision and the end of p1, placed from each
       corner's own clock edges, and start the SR latch in a defined state.
     - Row dc_bit_held_in_p2 at every corner, and ``cpu_s`` and
       ``d_changes_p2`` of the dc and testmode benches (CI). Every
       whole-modulator run now meets its CPU target on the extracted core
       (RR6).
   * - CR2
     - Every leaf schematic was a grid of devices joined by net labels, and
       five were typed out by scripts although they are not regular.
     - serious for the field
     - The leaf cells other than the capacitor arrays are drawn with wires,
       supplies at the top and bottom and differential halves mirrored, and
       their generator scripts are removed.
     - Each cell's netlist, rebuilt with ``make``, compared device for
       device with the netlist of the cell before it was redrawn: all 13
       equal (recorded, 25 December 2026, on commit 85063c9).
   * - CR3
     - The README named ``make sim`` and ``make check`` but not the Python
       packages that they need.
     - minor
     - The README gives the install command ahead of the make targets.
     - A clean clone of commit 29f5f50, set up with the README's commands
       alone and an empty HOME (``python3 -m pip install``, ``make``,
       ``make sim``), built every view and decimated 0.29993 V at tt
       (recorded, 26 December 2026).
   * - CR4
     - The offset-word row kept 0.03 mV of margin, so a drift difference
       that grows on the extracted core fails it.
     - note
     - None needed before the layout. The drawn core mirrors the tracks of
       each differential pair, and both shorts reach the plates through
       equal switches.
     - Row offset_word on the extracted core (CI): 0.476 mV at ff_cold
       sample 1 in the CI run of 26 December 2026 on commit 29f5f50, against
       0.471 mV on the schematic, so 0.024 mV of margin is left.
   * - BR5
     - The CI budget of the additions did not close: 15,000 CPU s take 31
       minutes on 8 cores and 125 on 2, and the plan's per-run figures
       summed to about 20,800 CPU s before the other benches.
     - serious
     - A per-bench table of 12,920 CPU s, with the tester co-simulated only
       in the test run, the drift, offset and substrate windows started
       from a defined state, and the model's agreement taken in the dc
       bench, whose transistor run the model bench no longer repeats.
     - The README's table of CPU time by bench from the CI run (recorded):
       the CI run of 26 December 2026 on commit f43ab88 took 1,212 s and
       7,743 CPU-s on 8 cores, against the 25 minutes and 10,500 CPU-s that
       leave room for the next additions.
   * - BR1
     - The chopped residual left out the top-plate switches, whose charge
       lands on the summing nodes the same way every clock, and a chopper at
       the folding nodes would leave the sources and sinks of OTA1 unchopped.
     - serious
     - The output chopper sits at outp and outn. The residual is budgeted as
       the top-plate switches and the input chopper, 35 uV each, and the
       input chopper's PMOS carries the channel charge of its NMOS.
     - The row offset_chop_sigma at tt on 20 samples (CI), and trials with
       each term's switches narrowed (recorded in the README, Chopped OTA1):
       about 76 uV from the input chopper and 33 uV from the top-plate
       switches before the PMOS was matched. The 50 uV budget is missed.
   * - BR6
     - chop gated straight onto the chopper phases could swap while Cs1's
       top plates are still on the summing nodes, and a pulse shorter than
       a clock would swap twice.
     - minor
     - chop is retimed by two flip-flops on clk, and the divide-by-two moves
       only in the window from the fall of p2e to the fall of p2, before p1
       rises.
     - The chopgen rows at every corner (CI), and the mode-change run
       ``make -j2 chop-mode`` at every corner (recorded in
       doc/records.rst).
   * - RR1
     - Both configurations started at once with one run a core each, and
       the testmode bench started three ngspice runs under one core, so 16
       to 24 ngspice processes shared 8 cores and the test and
       outside-short runs took twice the CPU time of the dc runs.
     - serious
     - The configurations run one after the other on every core
       (signoff/run.sh), and every bench starts one ngspice at a time.
       The script counts the ngspice processes once a second and prints the
       most it saw.
     - The CI run of 26 December 2026 on commit f43ab88: at most 8 ngspice
       processes at once on 8 cores, and test and outside-short runs of 167
       to 251 CPU-s against 144 to 202 for the dc runs of the same length
       (recorded).
   * - RR2
     - The dc bench and the model bench each ran the same 287-clock deck at
       every corner.
     - minor
     - The dc bench fits the model at its corner, runs the deck once and
       prints agreement_pct_fs beside error_pct, power_mw and
       d_changes_p2. The model bench keeps the fits and the SNDR. The
       project row loop_model_sndr and its bench are retired, because the
       row sndr judges the same figure from the same fits, and the planted
       OTA1 bias fault now fails sndr.
     - Rows model_agreement and sndr at every corner, and the planted fault
       ota1_bias_diode_narrow (CI).
   * - RR3
     - The forced time points and the solver options were never chosen
       corner by corner, and without some of the points the solver lands on
       the regenerated latch's other state across a long step.
     - minor
     - The settle and reset points alone, with and without device bypass,
       were run against the whole set at every corner (doc/failures.rst,
       Forced time points by corner). They changed D in p2 at ss_hot and
       added 29% of the Newton iterations at ff_cold, so every corner keeps
       every point, and device bypass, which kept the iterations and changed
       no D, is taken at every corner (cactra/solver.py).
     - Rows dc_bit_held_in_p2, testmode_test_bit_held_in_p2 and
       testmode_short_bit_held_in_p2 at every corner and sample (CI): no
       clock changed D in p2 in any run of the CI run of 26 December 2026
       on commit f43ab88.
   * - RR4
     - The planted faults run after everything else on two cores each, and
       the OTA1 bias fault reran a bench with a transistor run in a tail
       of 387 s.
     - serious
     - The fault reruns the model bench, which holds only the fits.
     - The fault phase of the models configuration, from the end of its
       spec part to its verdict: 198 s in the CI run of 26 December 2026 on
       commit f43ab88, with the model bench at 55 to 134 CPU-s a corner
       (recorded).
   * - RR5
     - signoff counts one core for every bench run, and a fixed split of
       the cores between the configurations leaves the drawn-core
       configuration's cores idle once its substrate runs end.
     - serious
     - Measured on the spec part and fault phase of the run, the
       configurations in turn on every core take less wall time than a
       6 and 2 split, and integrator1 in the models configuration's fault
       phase would need the cores that the three faults hold as they start
       (README, Sign-off time).
     - The README's sign-off time, with the wall time of each configuration
       and the most simulator processes at once (recorded).
   * - RR6
     - No option tried at ff_cold brought a 287-clock run under 439 CPU-s,
       and ff_cold's whole-modulator runs would have taken twice their
       share of the CPU table.
     - serious
     - The settle and reset points alone needed 8.9 Newton iterations a
       point at ff_cold against 5.9 with every point, so the forced points
       across the clock generator's delay and the comparator's decision
       save iterations there. Bypass cut the run to about 200 CPU-s.
     - Pending row modulator_cpu_time closed: the dc run took 152 CPU-s
       at tt and 202 at ff_cold in the CI run of 26 December 2026 on commit
       f43ab88, and 154 and 204 with one other run on the machine, and the
       test and outside-short runs at most 180 at tt and 251 at ff_cold
       (recorded).
   * - RR7
     - CPU seconds of one deck moved by up to 24% from one batch to
       another, more than most of the savings being compared.
     - minor
     - Every whole-modulator run prints its accepted time points and Newton
       iterations beside cpu_s, and options are compared on those counts.
     - The README's CPU table, with the Newton iterations of each
       whole-modulator run (recorded).
