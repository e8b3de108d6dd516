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
the dc bench at reltol 1e-4. The start-up rows are from the startup runs of
26 December 2026 on commit 0f47444, which judge the healthy current against
the range of the next section. The OTA loop benches feed each OTA from an
ideal 10 uA source, so their rows here hold at that current, and the next
section gives them at the ends of the bias range.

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
     - 3.311
     - 3.441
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
     - 6 to 17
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


Bias current range
------------------

The beta multiplier's current follows 1/(mu R^2), so it is highest where the
electron mobility and the res_high_po resistor are both low, in slow devices
at 125 C with low resistors. The table gives the healthy current that the
startup bench solves at each corner and crossing, with its start-up times.
The runs are of 26 December 2026 on commit 0f47444, made with ``signoff sim
signoff/cactra.toml startup --corner C`` at a sign-off corner and with
``signoff sim crossings/cactra.toml startup --corner X --samples 0 -D
corner=X`` at a crossing.

.. list-table::
   :header-rows: 1

   * - Corner
     - ib_healthy_ua
     - start_us
     - restart_us
   * - tt
     - 10.770
     - 3.611
     - 2.505
   * - ss_hot
     - 11.290
     - 3.371
     - 2.705
   * - ss_cold
     - 7.427
     - 5.715
     - 2.975
   * - ff_cold
     - 11.072
     - 4.311
     - 2.345
   * - x_ss_cold
     - 8.499
     - 5.675
     - 2.945
   * - x_ff_hot_low
     - 13.042
     - 3.311
     - 2.485
   * - x_ss_hot_lowrc
     - 15.198
     - 3.441
     - 2.665
   * - x_ff_cold_highrc
     - 8.248
     - 4.391
     - 2.375

Much of the spread comes from the resistor corner. At ss and 125 C the low
resistor corner gives 15.20 uA against 11.29 uA at the high one, and every
resistor of the kit moves with that corner. Copies of the bias core with
other poly in the source resistor were solved at each corner to see whether
a resistor alone could hold the current (crossings/bias_poly.sp, ``signoff
sim crossings/bias_range.toml bias_poly --corner C --samples 0 -D
corner=C`` on commit 9cc3e42). Each copy is sized for the current of the
drawn core at tt. The currents are in uA and stand for the bias's output,
twice the core's branch current.

.. list-table::
   :header-rows: 1

   * - Source resistor
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - x_ff_hot_low
     - x_ss_hot_lowrc
   * - res_high_po, W 0.69 L 21.5 (as drawn)
     - 10.665
     - 11.232
     - 7.438
     - 10.892
     - 12.863
     - 15.168
   * - p+ poly (res_generic_po), W 1 L 208.5
     - 10.671
     - 10.281
     - 7.264
     - 11.430
     - 12.940
     - 13.712
   * - res_high_po L 10.75 in series with p+ poly W 1 L 99.4
     - 10.652
     - 10.755
     - 7.340
     - 11.114
     - 12.896
     - 14.424

The p+ poly has a smaller corner spread, but it still leaves the low
resistor crossing at 13.7 uA and moves ss_hot by -8.5% and ff_cold by
+4.9%, so every figure of the modulator would change. The bias is kept as
drawn, and the startup bench judges its healthy current against the range
over which the blocks that it feeds meet their rows, 6 to 17 uA. That range
lies 19% below the lowest current (ss_cold) and 12% above the highest
(x_ss_hot_lowrc). The planted start-up fault
(tests/faults/bias_startup_sense_on_vp.patch) applied to a copy of commit
0f47444 still misses bias_startup at ss_cold, where the ramp ends at
0.005 uA and start_us reads 60, and meets it at tt, ss_hot and ff_cold
(4.24, 3.16 and 5.33 us).

The bias feeds ib1 into OTA1 and ib2 into OTA2. Its cm, cmi and cmo come
from resistor dividers and do not follow the current. The loop and
hold-step benches feed their OTA from an ideal source of ibias, which was
set with ``--at ibias=6u`` or ``--at ibias=17u``. The dc bench holds the
whole bias, so the bench dc_forced (crossings/dc_forced.sp with
crossings/cactra_forced.spice) runs it with the bias's current outputs left
unloaded and ideal sources of ibias into ib1 and ib2. Every run is of 26
December 2026 without mismatch, on commits 9cc3e42 and 0f47444, which
differ only in the startup bench. A loop or hold-step run was made with
``signoff sim signoff/cactra.toml BENCH --corner C --samples 0 --at
ibias=I`` at a sign-off corner and with ``signoff sim
crossings/bias_range.toml BENCH --corner X --samples 0 -D corner=X --at
ibias=I`` at a crossing. A dc_forced run was made with ``signoff sim
crossings/bias_range.toml dc_forced --corner C --samples 0 --at ibias=I``,
and with ``-D corner=C`` added at a crossing. The loop benches hold the
OTAs on the schematic, and dc_forced holds the extracted integrator1.

.. list-table::
   :header-rows: 1

   * - Corner
     - ibias
     - OTA1 pm_deg
     - OTA1 cm_pm_deg
     - OTA1 gain_min_db
     - OTA2 pm_deg
     - OTA2 cm_pm_deg
     - OTA2 gain_min_db
   * - limit
     -
     - at least 60
     - at least 45
     - at least 60
     - at least 60
     - at least 45
     - at least 60
   * - ss_hot
     - 6 uA
     - 75.074
     - 82.384
     - 69.428
     - 74.150
     - 75.518
     - 71.053
   * - ss_cold
     - 6 uA
     - 72.469
     - 80.080
     - 69.398
     - 73.840
     - 72.713
     - 70.982
   * - x_ss_cold
     - 6 uA
     - 71.101
     - 80.850
     - 69.398
     - 72.056
     - 73.554
     - 71.009
   * - x_ff_cold_highrc
     - 6 uA
     - 69.613
     - 80.390
     - 69.369
     - 69.083
     - 73.086
     - 70.884
   * - ff_cold
     - 17 uA
     - 71.309
     - 82.855
     - 73.359
     - 69.298
     - 76.104
     - 75.071
   * - ss_hot
     - 17 uA
     - 78.998
     - 83.776
     - 61.147
     - 77.399
     - 78.228
     - 70.596
   * - ss_cold
     - 17 uA
     - 71.121
     - 85.960
     - 71.054
     - 70.219
     - 76.369
     - 73.791
   * - x_ss_cold
     - 17 uA
     - 70.458
     - 85.989
     - 71.053
     - 69.334
     - 77.081
     - 73.814
   * - x_ff_hot_low
     - 17 uA
     - 76.257
     - 85.308
     - 62.153
     - 73.751
     - 78.262
     - 70.348
   * - x_ss_hot_lowrc
     - 17 uA
     - 76.125
     - 84.843
     - 61.135
     - 73.989
     - 79.955
     - 70.613

.. list-table::
   :header-rows: 1

   * - Corner
     - ibias
     - hold_step overshoot_pct
     - dc_forced error_pct
     - dc_forced power_mw
     - dc_forced cpu_s
   * - limit
     -
     - at most 8.76 at ff_cold
     - at most 2
     -
     -
   * - ss_hot
     - 6 uA
     -
     - 0.0122
     - 0.2347
     - 908
   * - ss_cold
     - 6 uA
     -
     - 0.0610
     - 0.2239
     - 1064
   * - ff_cold
     - 6 uA
     - 0.839
     -
     -
     -
   * - ff_cold
     - 18 uA
     -
     - 0.0122
     - 0.8299
     - 1646
   * - ff_cold
     - 17 uA
     - 0.0001
     - 0.0610
     - 0.7859
     - 1699
   * - x_ff_hot_low
     - 17 uA
     - 0.0001
     - 0.0244
     - 0.6333
     - 787
   * - x_ss_hot_lowrc
     - 17 uA
     - 0.0001
     - 0.0610
     - 0.6156
     - 961

The hold step is a row at ff_cold alone, and it was also taken at the two
hot crossings. Its 0.0001% is a step that does not overshoot. No clock of
any dc_forced run changed its fed-back bit in p2 (d_changes_p2 is 0). The
dc_forced runs took about 3.4 to 4.5 times the CPU time of the dc runs of the CI
run of 10f402e at the same corners (234 to 268 s, and 428 s at ff_cold).
They ran on a machine shared with other simulations, at a load average of 7
to 10 on 8 cores, and the cause was not traced further.

OTA1's gain over its swing sets the upper end. At 1.62 V and 125 C it falls
with the current while the gain at mid-swing stays near 72 dB, so the loss
is at the ends of the swing. An upper end of 18 uA was tried first and
missed the 60 dB row at x_ss_hot_lowrc.

.. list-table::
   :header-rows: 1

   * - ibias
     - x_ss_hot_lowrc gain_min_db
     - x_ss_hot_lowrc dc_gain_db
     - x_ff_hot_low gain_min_db
   * - 15.2 uA
     - 64.292
     - 72.498
     -
   * - 16 uA
     - 62.954
     - 72.403
     - 63.669
   * - 17 uA
     - 61.135
     - 72.247
     - 62.153
   * - 18 uA
     - 59.220 (missed)
     - 72.048
     - 60.471

At its own healthy current of 15.2 uA, x_ss_hot_lowrc keeps 4.3 dB over the
row. Note that the sign-off rows of the loop benches are judged at 10 uA,
and the runs above show that they hold from 6 to 17 uA.
