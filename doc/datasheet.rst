Cactra datasheet
================

Cactra is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator on SKY130 (sky130A) at 1.8 V. It is meant for the
battery-voltage and current-sense telemetry channel of a power-management
chip, where a coulomb counter integrates every microvolt of offset, so DC
accuracy comes first. It samples at 2.048 MHz with an oversampling ratio of
128, which gives a signal band of 8 kHz, and you decimate its bitstream
yourself with a sinc2 filter of decimation 128.

The buck converters beside the channel switch their edges into the same
substrate. To keep them out of the first integrator, the sampling switches
and the first OTA sit in a deep n-well whose isolated p-well is tied to a
quiet ground (vssq), inside a double guard ring, and the NMOS of the bias
core sit in an isolated p-well of their own on vssa, so that the substrate
cannot move the first OTA's bias current. A test mode shorts the input
at the sampling node and returns the offset of the whole channel as a 16-bit
word, which you subtract from later readings.

Block diagram
-------------

The loop is the Boser-Wooley form with two delaying integrators
(a1 = 1/4, a2 = 1/4, a2·b = 1/8). Input and DAC share the sampling
capacitor Cs1, so the DC gain depends on the reference alone and not on a
capacitor ratio.

::

   vinp -1k-+                  integrator1 (deep n-well, p-well on vssq)       integrator2
   vinn -1k-+-> input TG -+-> Cs1 2 pF -> top TG -> chop OTA1 chop -- y1 --> Cs2/Cd2 -> OTA2 + SC CMFB -- y2 --+
                 test TG -+   (bottom-plate sampled)    Ci1 8 pF                     Ci2 1 pF                   |
   refp, refn -> ref TG --+                                                                                     v
                    ^                                                                 StrongARM -> SR latch -> bitstream
                    +------------------- DAC select (D, p2) <-----------------------------------------------------+
   clk -> clockgen: p1, p1e, p2, p2e and complements      bias: beta multiplier with start-up, cm, cmi, cmo
   chop -> chopgen: two flip-flops on clk, divide-by-two after p2e falls -> ch, chb (non-overlapping) to both choppers
   test, rst_n -> tester: short -> test TG, 32-clock wait, sinc2 word over 255 clocks -> word[15:0], word_valid

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vinp, vinn
     - in
     - differential input, 0.9 V common mode, ±0.45 V per side at full scale, from a 1 kΩ source
   * - refp, refn
     - in
     - reference, 1.35 V and 0.45 V, so refp - refn sets ±0.9 V full scale
   * - clk
     - in
     - 2.048 MHz clock, 1 ns edges
   * - test
     - in
     - test mode, active high
   * - chop
     - in
     - chopping of OTA1 at fs/2, active high, may change at any time
   * - rst_n
     - in
     - power-on reset of the tester logic, active low
   * - bitstream
     - out
     - D, valid from 10 ns after the rising edge of p1
   * - word[15:0]
     - out
     - offset word, two's complement, 1 LSB = 0.9 V / 16384 = 54.9 µV
   * - word_valid
     - out
     - high once the word is complete, until test falls
   * - vdda, vssa
     - supply
     - analog supply and ground
   * - vddd, vssd
     - supply
     - clock generator, switch drivers, comparator latch and tester logic
   * - vssq
     - supply
     - quiet ground of the p-well bodies in the deep n-well and of the inner guard ring
   * - vdnw
     - supply
     - deep n-well and its n-well ring, at the vdda potential
   * - vsub
     - supply
     - substrate ground and the outer guard ring

Connect vssq to a quiet ground of its own and vsub to the substrate ground.
No metal of the block joins the two, and a join outside the block brings the
substrate noise back onto the p-well bodies.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply (vdda, vddd)
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - °C
   * - Clock frequency
     -
     - 2.048
     -
     - MHz
   * - Clock edges
     -
     - 1
     -
     - ns
   * - Input common mode
     -
     - 0.9
     -
     - V
   * - Source resistance, each input
     -
     - 1
     -
     - kΩ
   * - refp
     -
     - 1.35
     -
     - V
   * - refn
     -
     - 0.45
     -
     - V
   * - Full scale, differential
     -
     - ±0.9
     -
     - V
   * - Usable input, differential
     - -0.64
     -
     - 0.64
     - V

The benches feed refp and refn through 10 Ω with 100 nF at the pins, as a
board does, the clock through 50 Ω, and load the bitstream with the input of
one standard-cell buffer. The first integrator must stay linear to ±0.30 V
per side, which a sine leaves above about -3 dBFS at ss_hot. Keep the input
within -3 dBFS of full scale (0.64 V peak, differential). The DC accuracy is
specified at +0.3 V.

Electrical characteristics
--------------------------

The characteristics are taken at four corners of process, supply and
temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 °C
     - typical
   * - ss_hot
     - slow
     - 1.62 V
     - 125 °C
     - high
   * - ss_cold
     - slow
     - 1.62 V
     - -40 °C
     - high
   * - ff_cold
     - fast
     - 1.98 V
     - -40 °C
     - low

Min and max are taken over every corner and mismatch sample of a row, and
typ is the value at tt (the mean of its samples where the row has samples).
A row with one value off tt shows it under its limit. The last column says
where each figure comes from. Rows marked "extracted integrator1" simulate
the drawn first integrator from its extracted netlist, with the other blocks
as schematics with estimated wire loads. Rows marked "schematic" hold their
block alone as a schematic. Rows marked "model" come from the Python loop
model, whose parameters are fitted from block simulations at the same
corner. The mismatch samples use fixed seeds.

.. characteristics begin: written by doc/results.py --datasheet

Figures of the CI run of 27 December 2026 on commit 687e2d9 (configuration cactra), written by doc/results.py from its spec/values.csv.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - From
   * - Input-referred offset before correction, sigma
     - tt, sigma of 40 samples
     -
     - 1.253
     -
     - mV
     - sigma at most 2 at tt
     - extracted integrator1
   * - Input-referred offset with OTA1 chopped, sigma
     - tt, sigma of 20 samples
     -
     - 0.05999
     -
     - mV
     - sigma at most 0.1 at tt, goal sigma at most 0.02 at tt
     - extracted integrator1
   * - Offset word against the offset with the inputs shorted outside
     - 4 corners, 2 mismatch samples each
     - 0.4516
     - 0.4529
     - 0.4618
     - mV
     - at most 0.5
     - extracted integrator1
   * - Error of a +0.3 V DC input, sinc2 decimated
     - 4 corners
     - 0.02441
     - 0.02441
     - 0.06104
     - %
     - at most 1 at tt, at most 2
     - extracted integrator1
   * - Error of a +0.3 V DC input with OTA1 chopped
     - 4 corners
     - 0.01221
     - 0.01221
     - 0.06104
     - %
     - at most 1 at tt, at most 2
     - extracted integrator1
   * - Model against transistors at +0.3 V
     - 4 corners
     - 0.01221
     - 0.01221
     - 0.02441
     - % of full scale
     - at most 0.2
     - model against extracted integrator1
   * - SNDR at -6 dBFS, 1 kHz, 94 Hz to 8 kHz
     - 4 corners
     - 82.44
     - 84.18
     - 84.18
     - dB
     - at least 80, goal at least 86
     - model
   * - SNDR at -6 dBFS with OTA1 chopped
     - 4 corners
     - 82.27
     - 82.27
     - 83.94
     - dB
     - at least 80
     - model
   * - Offset shift under a 100 mV pp substrate square wave
     - 4 corners, 2 mismatch samples each
     - 0.00076
     - 0.02802
     - 0.05734
     - mV
     - at most 0.2, goal at most 0.05
     - extracted integrator1
   * - Supply power
     - tt
     -
     - 0.4583
     -
     - mW
     - at most 1.4 at tt
     - extracted integrator1
   * - Bias start-up from a supply ramp
     - 4 corners
     - 3.371
     - 3.611
     - 5.715
     - us
     - at most 20
     - schematic
   * - Clocks whose fed-back bit changes in p2
     - 4 corners
     - 0
     - 0
     - 0
     - clocks
     - at most 0
     - extracted integrator1
   * - OTA1 phase margin, lower of p1 and p2
     - 4 corners
     - 66.38
     - 75.9
     - 75.9
     - deg
     - at least 60
     - schematic
   * - OTA1 phase margin, choppers in their straight state
     - 4 corners
     - 66.38
     - 75.9
     - 75.9
     - deg
     - at least 60
     - schematic
   * - OTA2 phase margin, lower of p1 and p2
     - 4 corners
     - 67.93
     - 71.03
     - 75.9
     - deg
     - at least 60
     - schematic
   * - OTA1 common-mode loop phase margin
     - 4 corners
     - 83.5
     - 86.32
     - 87.46
     - deg
     - at least 45
     - schematic
   * - OTA2 common-mode loop phase margin
     - 4 corners
     - 73.67
     - 75.96
     - 76.57
     - deg
     - at least 45
     - schematic
   * - OTA1 hold-phase step overshoot
     - ff_cold
     -
     -
     - 0
     - %
     - at most 8.76 at ff_cold
     - schematic
   * - OTA1 DC gain over +-0.32 V per side
     - 4 corners
     - 69.16
     - 71.94
     - 71.94
     - dB
     - at least 60
     - schematic
   * - OTA2 DC gain over +-0.25 V per side
     - 4 corners
     - 72.08
     - 73.71
     - 73.71
     - dB
     - at least 60
     - schematic
   * - Time with both chopper pairs off at a swap
     - 4 corners
     - 2.487
     - 4.233
     - 7.788
     - ns
     - at least 2
     - schematic
   * - End of a swap ahead of the rise of p1
     - 4 corners
     - 1.943
     - 2.534
     - 3.548
     - ns
     - at least 0
     - schematic

.. characteristics end

The SNDR comes from the model bench of the same CI run, which fits the
model at each corner, and the model agreement from the dc bench, which makes
the same fits and runs the whole modulator at +0.3 V on transistors. The SNDR stays below the 86 dB stretch goal at every
corner, because that goal lies above the 84.9 dB of the ideal loop. The SNDR
of each corner without flicker and the SNDR against input level are
recorded in doc/model_records.rst.

ngspice has no periodic noise analysis, and its devices are silent in a
transient. The noise in the model's SNDR is therefore an estimate from a
.noise run of each OTA, the kT/C noise of both phases and the closed-loop
noise bandwidth, and is not simulated in the clocked circuit.

.. figure:: plot_spectrum.png
   :width: 600px

   Output spectrum of the model at tt with a -6 dBFS 1 kHz sine, 65,536
   clocks, Hann window, with the 94 Hz to 8 kHz band shaded. Written by
   doc/plots.py from the parameters that the model bench fitted at tt in
   the CI run of 26 December 2026 on 10f402e.

.. figure:: plot_sndr.png
   :width: 600px

   Model SNDR against input level at tt and ss_hot, with the ideal loop.
   The SNDR peaks at -3 dBFS and collapses at full scale, where the loop
   overloads. Written by doc/plots.py from the parameters that the model
   bench fitted at tt and ss_hot in the CI run of 26 December 2026 on
   10f402e.

.. figure:: plot_ota1_loop.png
   :width: 600px

   OTA1's differential loop gain at tt in the p1 network (Ci1 alone) and the
   p2 network (Cs1 and Ci1). The p1 network crosses over higher and sets
   the margin. Written by doc/plots.py from the loop gain that the
   ota1_loop bench wrote at tt in the CI run of 26 December 2026 on
   10f402e.

.. figure:: plot_startup.png
   :width: 600px

   Bias current after a 5 µs supply ramp from all nodes at zero, at every
   corner. Written by doc/plots.py from the currents that the startup
   bench wrote in the CI run of 26 December 2026 on 10f402e.

.. figure:: plot_substrate.png
   :width: 600px

   Offset shift of the extracted first integrator under a 100 mV
   peak-to-peak substrate square wave whose edge falls at the sampling
   instant, for both mismatch samples at every corner. Written by
   doc/plots.py from the figures of the CI run of 26 December 2026 on
   10f402e.

Timing
------

The clock generator starts p1 at the rising edge of clk and p2 at its
falling edge, with at least 3 ns between phases and at least 225 ns in each
phase. The input is sampled when the early top-plate switch opens at the
end of p1.

.. list-table::
   :header-rows: 1

   * - Event
     - Time
   * - Comparator decides
     - rising edge of p1
   * - bitstream (D) valid
     - 10 ns after p1 rises, within 30 ns of the rising edge of clk
   * - bitstream held
     - until the next decision, after the next rising edge of clk
   * - D fed back to the DAC
     - during p2

You sample the bitstream at the falling edge of clk, in the middle of the
time D is valid, as the tester does. D is high when the second integrator's
output is positive. Your decimator counts D = 1 as +1 and D = 0 as -1 and
weights clocks 1, 2, ..., 128, ..., 2, 1, so a word of 16384 is +0.9 V.
Start the first word 32 clocks after the modulator starts or after its
input is connected again.

The tester counts falling edges of clk. Clock 0 is the first falling edge
that sees test high with rst_n released.

.. list-table::
   :header-rows: 1

   * - Clock (falling edge)
     - Test-mode event
   * - 0
     - test seen high
   * - 1
     - short asserted, the input is shorted at the sampling node
   * - 32 to 286
     - bits accumulated into the sinc2 word
   * - 286
     - word[15:0] and word_valid change together
   * - the edge after the first one that sees test low
     - short drops
   * - the next edge
     - word_valid falls and word returns to 0

word is 0 whenever word_valid is low. The word pins change once for each
word, at a falling edge, so the chip can read them at the following rising
edge of clk. rst_n low clears every output at once.

Offset correction
-----------------

The offset word is the sinc2 reading of the channel with its input shorted
at the sampling node, so it holds the offset of the switches, the first OTA
and the rest of the loop, referred to the input. You take it and use it as
follows:

1. Release rst_n and keep clk running.
2. Assert test. The input is disconnected from clock 1 on, and the
   bitstream carries only the offset.
3. Wait for word_valid, which rises 286 clocks after the first falling
   edge that sees test (about 140 µs).
4. Read word[15:0]. It is two's complement with 1 LSB = 0.9 V / 16384
   (54.9 µV), so a word of -18 is an offset of -0.99 mV.
5. Release test. The input is connected again once short drops, and your
   decimator should discard its first 32 clocks after that.
6. Subtract the offset word from every later word of your sinc2 decimator.
   The scale is the same, so the corrected input is
   (W - W_offset) × 0.9 V / 16384.

The word differs from the offset decimated with the inputs shorted outside
the block by the offset-word figure of the table above, so a corrected
reading keeps an error of that size. One sinc2 word also carries about
83 µV rms of quantization error. You can assert
test again at any time for a fresh word from a fresh window.

Chopping
--------

Hold chop high to chop the first OTA at fs/2. Its offset and flicker noise
then leave the band as a square wave at fs/2, which your sinc2 decimator
removes when it weights an even number of clocks, as the tester's does.
What stays is the charge that the top-plate switches and the input chopper
inject the same way every clock, listed in the table above as the offset
with OTA1 chopped. chop may change at any time:

.. list-table::
   :header-rows: 1

   * - Event
     - Time
   * - chop sampled
     - at each rising edge of clk, through two flip-flops
   * - first swap
     - at the fall of p2e after the second rising edge of clk that follows
       the first edge that sees chop high
   * - each later swap
     - at every fall of p2e, ending before p1 rises
   * - chopping stopped
     - from the fall of p2e after the second rising edge of clk that
       follows the first edge that sees chop low, the choppers stay in
       their off state (ch low, chb high)

A chop pulse that no rising edge of clk sees has no effect, and one that a
single edge sees gives one pair of swaps. Discard the first sinc2 word that
spans a change of chop, since its clocks see two offsets. You can use the
offset word with chopping on as well: it then reads the residual.

Layout
------

.. figure:: integrator1_layout.png
   :width: 600px

   The drawn first integrator, written by doc/plot_layout.py from
   build/integrator1.gds, which layout/integrator1.tcl draws.

Every NMOS of the first integrator, the choppers' included, sits in one
isolated p-well inside the deep n-well. A P+ ring ties the p-well to vssq,
an n-well ring ties the deep n-well to vdnw, and a P+ ring on vsub surrounds
both. The capacitor array and the tracks of the sampling and summing nodes
lie inside the rings over a metal1 shield on vssq, so the deep n-well and
its rings are L-shaped.

Open items
----------

These items of signoff/pending are open after the CI run of 27 December
2026 on commit 687e2d9, which gave the figures below:

- The model's SNDR, 82.4 to 84.2 dB, meets its 80 dB limit and misses its
  86 dB stretch goal, which needs an optimized NTF zero or a higher order.
- The substrate shift of the redrawn core, 0.057 mV at worst, meets its
  0.2 mV limit and misses its 0.05 mV stretch goal on one sample at tt,
  ss_cold and ff_cold.
- The residual offset with OTA1 chopped, 0.06 mV sigma, meets its 0.1 mV
  limit and misses its 0.02 mV goal and the 50 µV budget, and the nominal
  core alone reads about 0.16 mV chopped.
- The whole sign-off run took 34 minutes and 13,040 CPU-s on 8 cores in
  the run of 687e2d9, over the plan's 30 minutes and 12,920 CPU-s; the same
  work took 29 to 48 minutes (11,117 to 19,111 CPU-s) in the runs of
  07e92d9, 701473d and 5d357b7, and a 2-core machine would need at least
  93 minutes.
- Magic's extraction holds only plain capacitors between the well nets. The
  decks add the kit's p-well junction sized from the drawn p-well and keep
  the extracted deep n-well capacitance to the substrate.
