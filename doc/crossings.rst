Crossings
=========

The sign-off corners pair slow devices with a low supply and high resistors
and capacitors, and fast devices with a high supply and low ones. The
specification's ranges also allow the crossings below, at which you can run
each block's shortest bench with ``make -j3 crossings``. The corners are in
crossings/cactra.toml, outside signoff/, so CI does not run them. Each bench
runs once per crossing without mismatch (``--samples 0``), and its log is
written to build/crossings/CORNER.log.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - x_ss_cold
     - ss
     - 1.62 V
     - -40 C
     - typical
   * - x_ff_hot_low
     - ff
     - 1.62 V
     - 125 C
     - typical
   * - x_ss_hot_lowrc
     - ss
     - 1.62 V
     - 125 C
     - low
   * - x_ff_cold_highrc
     - ff
     - 1.98 V
     - -40 C
     - high

Results
-------

The figures below are from ``make -j3 crossings`` of 25 December 2026 on the
circuits of commit 5e2f407, all on the schematic. The whole-modulator run is
the dc bench at reltol 1e-4.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench and figure
     - Limit
     - x_ss_cold
     - x_ff_hot_low
     - x_ss_hot_lowrc
     - x_ff_cold_highrc
   * - bias
     - startup, start_us
     - at most 20
     - 5.675
     - 60 (missed)
     - 60 (missed)
     - 4.391
   * - bias
     - startup, restart_us
     -
     - 2.945
     - 2.485
     - 2.665
     - 2.375
   * - bias
     - startup, ib_healthy_ua
     - 7 to 13
     - 8.499
     - 13.042
     - 15.198
     - 8.248
   * - switches, capacitor arrays, clock generator, DAC select
     - offset, offset_mv
     -
     - 0.0207
     - 0.0086
     - 0.0043
     - 0.0062
   * - ota1, cmfb1
     - ota1_loop, pm_deg
     - at least 60
     - 66.914
     - 72.029
     - 71.821
     - 69.502
   * - ota1, cmfb1
     - ota1_loop, cm_pm_deg
     - at least 45
     - 81.793
     - 81.920
     - 83.016
     - 78.778
   * - ota1, cmfb1
     - ota1_loop, gain_min_db
     - at least 60
     - 71.120
     - 68.351
     - 69.161
     - 71.613
   * - ota2, cmfb2
     - ota2_loop, pm_deg
     - at least 60
     - 72.438
     - 72.573
     - 72.569
     - 70.698
   * - ota2, cmfb2
     - ota2_loop, cm_pm_deg
     - at least 45
     - 74.502
     - 76.760
     - 78.185
     - 73.818
   * - ota2, cmfb2
     - ota2_loop, gain_min_db
     - at least 60
     - 72.993
     - 71.158
     - 72.082
     - 73.171
   * - whole modulator (comparator, latch)
     - dc, error_pct
     - at most 2
     - 0.0610
     - 0.0244
     - 0.0122
     - 0.0244
   * - whole modulator
     - dc, power_mw
     -
     - 0.313
     - 0.496
     - 0.556
     - 0.393
   * - whole modulator
     - dc, cpu_s
     -
     - 380
     - 340
     - 326
     - 544

The offset figures come from one run without mismatch, so they show only
that integrator1 works at each crossing. Its sigma row is judged at tt on 40
samples.

Bias current at the hot crossings
---------------------------------

The startup bench fails a healthy operating point whose current is more than
30% from the 10 uA design value, and then prints the whole simulated time
(60 us) as start_us. At x_ff_hot_low the beta multiplier settles at 13.04 uA
and at x_ss_hot_lowrc at 15.20 uA, because its current follows 1/(mu R^2)
and the low resistor corner takes about 20% off the res_high_po resistor.
The restart from the zero-current state takes 2.5 to 2.7 us there, as at the
sign-off corners, so start-up itself works. Both OTAs keep their margins and
gain at these crossings, and the modulator decimates within 0.025% of
+0.3 V, so nothing downstream fails on the higher current.

The bias is not mended yet. Holding its current within 30% over these
crossings needs a reference whose current does not follow the poly sheet
resistance. The case stays in signoff/pending as crossing_bias_current.
