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
   0.283 V, 5.6% low, with long runs of equal bits. The StrongARM regenerates
   in about 0.4 ns, and ngspice stepped across it and settled on the wrong
   side for y2 of up to 0.16 V (7 wrong decisions in 53 clocks, and the same
   cell alone with ideal inputs was wrong for 0.156 V at a 5 ns step). The
   whole-modulator decks now run at reltol 1e-4, which made no wrong decision
   in 53 clocks (2e-4 left errors at up to 16 mV, 4e-4 at up to 0.27 V). The
   price is about twice the CPU time of each run.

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

Transient step of the drift benches
   The offset deck at a 0.5 ns step took 67 s of CPU for 29 clocks. At 5 ns it
   took 18 s and the offset moved by 3.5 uV, so the drift decks use 5 ns.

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
