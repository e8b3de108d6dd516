Defined start of the drift windows
==================================

The drift benches read integrator1's offset from the drift of y1 over 20
clocks, with D alternating so that the DAC's charge cancels over every two
clocks. Every drift window begins from a state that the deck sets itself,
so that it can begin a few clocks after t = 0.

Start
-----

The operating point leaves both OTAs' outputs near vdda and their summing
nodes near ground, because neither the switched-capacitor common-mode
feedback nor the summing nodes have a DC path. The summing nodes then reach
their common mode only by charge sharing with Cs1 from cmi, whose divider
is about 1.1 MOhm with 2 pF, and that takes about 18 clocks for each factor
of e (design failures, Slow common mode of the summing nodes).

benches/int1_start.spice therefore solves the operating point first, puts
its bias into parameters with ``alterparam`` and ``reset``, and starts the
transient from ``.ic`` on these nodes:

.. list-table::
   :header-rows: 1

   * - Nodes
     - Held at
   * - y1p, y1n, y2p, y2n
     - cmo
   * - xint1.sp, xint1.sn, xint2.sp, xint2.sn
     - cmi
   * - xint1.cmfb
     - xint1.vbcm
   * - xint2.cmfb
     - xint2.vbcm

The top plates are not held, because the closed p2 switches join them to
the summing nodes at t = 0 and the operating point does not converge with
both held. The held operating point needs more iterations than the default
at ss_hot, so the file sets ``itl1=1000``. ngspice falls back to a transient
operating point that ignores ``.ic`` when that solve fails, so every deck
compares the first point of its transient with the held values and stops
with an error when they differ by more than 0.1 mV in sum.

Every window begins at clock ``settle`` (6, set in benches/int1_start.spice)
and is 20 clocks long, with y1 read 230 ns after the rise of p1 and a 5 ns
step.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Windows (clocks)
     - Tolerance
   * - offset
     - benches/offset.sp
     - 6 to 26
     - default
   * - testmode (drift run)
     - benches/drift.sp
     - test short 6 to 26, outside short 28 to 48
     - reltol 1e-4
   * - substrate
     - benches/substrate.sp
     - quiet 6 to 26, kicked 28 to 48
     - reltol 1e-4
   * - model (int1 run)
     - benches/model_int1.sp
     - 6 to 26 in each of three transients
     - default

The testmode drift run moves the short from the test switches to the pins
in mid-p2 of clock 26, while every input and test switch is open, with
``stop``, ``alter`` and ``resume``. The substrate bench measures the
sampling instant (the fall of p1e in clock 9) in the quiet part and then
starts the 100 mV square wave on vsub with its rising edge at the sampling
instant of clock 27. Each deck prints its CPU time as cpu_s, the user and
system time of its ngspice process (benches/cpu.sh).

Comparison with the old windows
-------------------------------

``make -j3 start-records`` runs, at every corner, the old windows (clocks
100 to 120 from the operating point at reltol 1e-4, start/old.sp) against
the drift run and the substrate bench, on mismatch samples 1 and 2 (signoff
takes no single sample), and writes doc/drift_start_table.rst with
doc/drift_start.py. The configuration start/cactra.toml adds the two
benches to signoff/cactra.toml, outside signoff/, so CI does not run them.
The script prints the difference of each figure and exits 1 when any
differs by more than 0.01 mV.

The runs of the table below, at tt and ss_hot on the merged extraction of
commit 76e4abc, miss that bound. The drift of either short differs from
the old window by 0.011 to 0.121 mV, and the difference of the two shorts,
which the offset-word row uses, by 0.001 to 0.022 mV. The old windows are
the ones in error. With D alternating, y1 keeps integrating the offset,
and the drift falls by about 0.25 uV per mV of differential y1 through the
finite gain of OTA1. By clock 100 the old start leaves y1 at 51 to 468 mV,
while the defined start begins each window within 12 mV of zero, and a
defined start with y1 held at the old window's level reads within 0.002 mV
of it (design failures, Defined start against the old windows). The
substrate shift of the one-transient deck read 0.0997 mV at tt sample 2
against 0.1111 mV for the old windows, while a kicked transient of its own
from the same start read 0.1122 mV, so the kicked window of the one
transient does not yet match. The runs at ss_cold and ff_cold were stopped
before they ended and are not in the table.

.. include:: drift_start_table.rst
