Design review
=============

The plan of the modulator was reviewed before design work by reading and
desk calculation, with small numeric models of the ideal loop and no circuit
simulation. A second reading of the plan added the cases R1 to R6. Each
finding below gives the failing case, its severity, the fix, and the test or
run that covers it. "CI" means the check runs in ``signoff run`` on every
landing, "recorded" means a run made outside CI whose result is kept in this
repository, and "pending" means the covering test is not built yet and stands
in ``signoff/pending``.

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
       ota2_cm_phase_margin at every corner (CI). The hold-phase step at
       ff_cold is pending.
   * - DR2
     - Without mismatch the circuit is symmetric, so the offset word and the
       substrate shift read near zero whatever the design, and a tester that
       negates its word still passes.
     - serious
     - Both rows run on two fixed-seed mismatch samples at every corner.
     - Rows offset_word and substrate_shift (CI). The run with a negated
       tester word is pending.
   * - DR3
     - OTA1's tail, sinks and CMFB NMOS had their bodies on the substrate and
       carried the square wave through the whole integration phase.
     - serious
     - Every NMOS of integrator1 has its body on vssq and every PMOS on vdnw.
     - Row substrate_shift on the schematic with estimated well junctions
       (CI). The extracted core is pending.
   * - DR4
     - An outside short and test mode in one transient compare words from
       different loop states, which differ by up to 0.44 mV from
       quantization alone.
     - serious
     - Two 287-clock runs of one netlist from one initial state, decimated
       over the same clocks. The bench prints both words and the first clock
       at which the bitstreams differ.
     - Row offset_word (CI). The known-answer run of plus and minus 0.3 mV is
       pending.
   * - DR5
     - The plan never counted the whole-modulator runs, and CI passed the
       120-minute limit on two cores.
     - serious
     - Every whole-modulator run is 287 clocks and prints its CPU time, and
       planted circuit faults sit on short benches.
     - ``cpu_s`` of the dc bench and ``cpu_test_s`` and ``cpu_short_s`` of the
       testmode bench (CI), and the timed runs in the README (recorded):
       43 minutes on 8 cores, and 157 minutes pinned to 2 cores, which is
       over the 120-minute limit. The finding is still open (pending). With
       the forced time points of the dc and testmode decks, a dc run takes
       113 to 128 CPU seconds at tt, ss_hot and ss_cold and 222 s at
       ff_cold (design failures, Whole-modulator CPU time), and CI has not
       been timed again since.
   * - DR6
     - A constant-gm bias grows Vdsat from ss_cold to ss_hot, so OTA1 kept
       only 0.25 V of swing per side there, and y2 reached 0.45 V per side
       at -1.5 dBFS.
     - serious
     - Ci2 = 1 pF (a2 = 1/4). OTA1 keeps 60 dB over plus and minus 0.32 V
       per side at ss_hot.
     - Rows ota1_gain_over_swing and ota2_gain_over_swing at every corner
       (CI). The model with the fitted gain curve is pending.
   * - DR7
     - OTA1's NMOS sinks of 65 um2 dominated flicker noise and cost 1.8 dB
       of SNDR at ss_hot.
     - minor
     - OTA1's sinks are at least 400 um2 or lvt. The model folds OTA thermal
       noise by its closed-loop noise bandwidth, over bins 3 to 256.
     - The .noise run of ota1 and the model are pending.
   * - DR8
     - Several plan figures were off (ideal SQNR, in-band kT/C, y1 at
       +0.3 V).
     - minor
     - The plan carries the corrected figures.
     - The model bench, pending.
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
     - A configuration of kind analog for integrator1 is planned with its
       layout, and the substrate row runs on its extracted netlist.
     - Pending, with the layout.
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
