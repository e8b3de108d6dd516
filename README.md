# Cactra

Cactra is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator for the battery-voltage and current-sense channel of a
power-management chip. It is built on SKY130 (sky130A) at 1.8 V, samples at
2.048 MHz with an oversampling ratio of 128, and is designed first for DC
accuracy, because a coulomb counter integrates every microvolt of offset.
The sampling switches and the first OTA sit in a deep n-well whose isolated
p-well is tied to a quiet ground, inside a double guard ring, so that the
edges of the buck converters beside the channel stay out of the first
integrator. The NMOS of the bias core sit in an isolated p-well of their
own on vssa, so that the substrate cannot move the first OTA's bias current.

## Block diagram

```
vinp -1k-+                  integrator1 (deep n-well, p-well on vssq)        integrator2
vinn -1k-+-> input TG -+-> Cs1 2 pF -> top TG -> chop OTA1 chop -- y1 --> Cs2/Cd2 -> OTA2 + SC CMFB -- y2 --+
              test TG -+   (bottom-plate sampled)    Ci1 8 pF                      Ci2 1 pF                   |
refp, refn -> ref TG --+                                                                                      v
                 ^                                                                   StrongARM -> SR latch -> bitstream
                 +------------------- DAC select (D, p2) <------------------------------------------------------+
clk -> clockgen: p1, p1e, p2, p2e and complements       bias: beta multiplier with start-up, cm, cmi, cmo
chop -> chopgen: two flip-flops on clk, divide-by-two after p2e falls -> ch, chb (non-overlapping) to both choppers
test, rst_n -> tester (SystemVerilog): short -> test TG, 32-clock wait, sinc2 word over 255 clocks -> word[15:0], word_valid
```

The loop is the Boser-Wooley form with two delaying integrators, a1 = 1/4,
a2 = 1/4 and a2·b = 1/8. Input and DAC share Cs1, so the DC gain depends on
the reference alone. Decimation is sinc2 with decimation 128, read after 32
settling clocks.

## Results

The tables below are from the CI run of 27 December 2026 on commit
687e2d9 (`.ci/run` on a clean clone, 8 cores), which ended SIGNOFF PASS on
both configurations: OTA1 chopped as a mode, integrator1 drawn again with
its choppers over a quiet shield, and the bias NMOS in an isolated p-well
of their own. The CI runs of 07e92d9 and 701473d before it gave the same figures.

<!-- results begin: written by doc/results.py -->
Figures of the CI run of 27 December 2026 on commit 687e2d9 (.ci/run on a clean clone with an empty HOME, 8 cores, nothing else running), from the tables of rows that they wrote.

Configuration cactra (build/signoff/cactra/spec/table.md):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred offset of the first integrator with its sampling switches, before any correction | at most 2 | 1.2532 | mV | tt, sigma of 40 samples | 1.2532 | 1.2532 | met on the schematic |
| test-mode offset word against the sinc2 offset decimated with the inputs shorted outside the IP, on fixed-seed mismatch samples so that the offset is not zero by symmetry | at most 0.5 | 0.4618 | mV | ss_cold sample 2 | 0.45158 | 0.4618 | met on the schematic |
| +0.3 V DC input, sinc2 decimated, against the ideal 0.3 V (whole modulator on transistors) | at most 1 | 0.024414 | % | tt | 0.024414 | 0.024414 | met on the schematic |
| +0.3 V DC input, sinc2 decimated, against the ideal 0.3 V (whole modulator on transistors) | at most 2 | 0.061035 | % | ss_hot | 0.024414 | 0.061035 | met on the schematic |
| input-referred offset shift of the extracted first integrator under a 100 mV pp substrate square wave with its edge at the sampling instant | at most 0.2 | 0.05734 | mV | ff_cold sample 1 | 0.00076 | 0.05734 | met on the schematic |
| stretch goal of the substrate offset shift | at most 0.05 | 0.05734 | mV | ff_cold sample 1 | 0.00076 | 0.05734 | missed on the schematic (stretch) |
| model SNDR in an 8 kHz band at OSR 128, -6 dBFS 1 kHz sine | at least 80 | 82.444 | dB | ss_hot | 82.444 | 84.179 | met on the schematic |
| stretch goal of the model SNDR | at least 86 | 82.444 | dB | ss_hot | 82.444 | 84.179 | missed on the schematic (stretch) |
| supply power of the whole modulator during the +0.3 V run | at most 1.4 | 0.45825 | mW | tt | 0.45825 | 0.45825 | met on the schematic |
| model against transistors on the decimated +0.3 V output, full scale 0.9 V | at most 0.2 | 0.024414 | % of full scale | ss_hot | 0.012207 | 0.024414 | met on the schematic |
| first OTA's differential loop in its integrator load, the lower of the p1 and p2 networks | at least 60 | 66.383 | deg | ss_cold | 66.383 | 75.9 | met on the schematic |
| second OTA's differential loop in its integrator load, the lower of the p1 and p2 networks | at least 60 | 67.932 | deg | ff_cold | 67.932 | 75.904 | met on the schematic |
| supply ramp to the bias current within 10% of its final value, from all nodes at zero | at most 20 | 5.715 | us | ss_cold | 3.3712 | 5.715 | met on the schematic |
| self-checking bench of the tester logic around the modulator model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs that are unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed tester logic at the slow and fast corners | at least 0 | 206.68 | ns | tt | 206.68 | 206.68 | met |
| worst hold slack of the routed tester logic at the slow and fast corners | at least 0 | 0.1219 | ns | tt | 0.1219 | 0.1219 | met |
| violations left by detailed routing of the tester logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| +0.3 V DC input with OTA1 chopped, sinc2 decimated, against the ideal 0.3 V (whole modulator on transistors) | at most 1 | 0.012207 | % | tt | 0.012207 | 0.012207 | met on the schematic |
| +0.3 V DC input with OTA1 chopped, sinc2 decimated, against the ideal 0.3 V (whole modulator on transistors) | at most 2 | 0.061035 | % | ss_cold | 0.012207 | 0.061035 | met on the schematic |
| clocks of the chopped +0.3 V run whose D changes between the bit sample and mid-p2 | at most 0 | 0 | clocks | tt | 0 | 0 | met on the schematic |
| first OTA's common-mode loop through its switched-capacitor feedback, the lower of the p1 and p2 networks | at least 45 | 83.503 | deg | ss_cold | 83.503 | 87.465 | met on the schematic |
| second OTA's common-mode loop through its switched-capacitor feedback, the lower of the p1 and p2 networks | at least 45 | 73.668 | deg | ss_cold | 73.668 | 76.571 | met on the schematic |
| overshoot of a hold-phase step of OTA1 in its p1 network, against the 8.76% of a two-pole loop with a 60-degree margin | at most 8.76 | 0 | % | ff_cold | 0 | 0 | met on the schematic |
| lowest small-signal DC gain of the first OTA as its differential output is swept over +-0.32 V per side | at least 60 | 69.161 | dB | ss_hot | 69.161 | 71.942 | met on the schematic |
| lowest small-signal DC gain of the second OTA as its differential output is swept over +-0.25 V per side | at least 60 | 72.077 | dB | ss_hot | 72.077 | 73.707 | met on the schematic |
| clocks of the +0.3 V run whose D changes between the bit sample at the falling clock edge and mid-p2, so that the DAC fed back a bit that the decimator never read | at most 0 | 0 | clocks | tt | 0 | 0 | met on the schematic |
| clocks of the test-asserted run whose D changes between the bit sample and mid-p2 | at most 0 | 0 | clocks | tt sample 1 | 0 | 0 | met on the schematic |
| clocks of the outside-short run whose D changes between the bit sample and mid-p2 | at most 0 | 0 | clocks | tt sample 1 | 0 | 0 | met on the schematic |
| first OTA's differential loop with the choppers in their straight state and their on-resistance in the loop, the lower of the p1 and p2 networks | at least 60 | 66.383 | deg | ss_cold | 66.383 | 75.9 | met on the schematic |
| input-referred offset of the first integrator with OTA1 chopped, the part that no chopper encloses | at most 0.1 | 0.059986 | mV | tt, sigma of 20 samples | 0.059986 | 0.059986 | met on the schematic |
| goal for the residual offset with OTA1 chopped | at most 0.02 | 0.059986 | mV | tt, sigma of 20 samples | 0.059986 | 0.059986 | missed on the schematic (stretch) |
| model SNDR at -6 dBFS with OTA1 chopped: its offset at fs/2, its flicker noise out of band, and the residual offset of the chopped integrator1 at the same corner | at least 80 | 82.268 | dB | tt | 82.268 | 83.937 | met on the schematic |
| least time with both chopper pairs off in a swap, from the last gate of the leaving pair within 10% of its rail to the first gate of the arriving pair 10% off its rail | at least 2 | 2.487 | ns | ff_cold | 2.487 | 7.788 | met on the schematic |
| least time from p2e and p2eb reaching 10% of their rails to the first chopper phase leaving its rail, so that no charge moves from Cs1 while the choppers change over | at least 0 | 0.513 | ns | ff_cold | 0.513 | 0.922 | met on the schematic |
| least time from the last chopper phase settling to p2e or p2eb leaving its rail, which OTA1 has to settle after a swap | at least 150 | 245.91 | ns | ff_cold | 245.91 | 247.73 | met on the schematic |
| least time from the end of a swap to the rise of p1, so that the input chopper closes before cmfb1's refresh kicks the summing nodes | at least 0 | 1.943 | ns | ff_cold | 1.943 | 3.548 | met on the schematic |
| swaps counted against those that the retimed chop and the divide-by-two give for the clock edges that sampled chop high | at least 0, at most 0 | 0 | swaps | tt | 0 | 0 | met on the schematic |

Configuration integrator1 (build/signoff/integrator1/spec/table.md):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred offset shift of the extracted first integrator under a 100 mV pp substrate square wave with its edge at the sampling instant | at most 0.2 | 0.05692 | mV | ff_cold sample 1 | 0.00058 | 0.05692 | met |
| stretch goal of the substrate offset shift of the extracted first integrator | at most 0.05 | 0.05692 | mV | ff_cold sample 1 | 0.00058 | 0.05692 | missed (stretch) |
<!-- results end -->

Every row whose bench holds integrator1 simulates its extracted layout:
the offset and test-mode rows, the substrate rows of both configurations,
the whole-modulator rows of the dc bench (dc accuracy, power, the bit held
in p2 and the model's agreement), and the integrator1 fit of the model and
dc benches. The other blocks in those benches are schematics with estimated
wire loads, so signoff marks such a row "on the schematic". The OTA loop
rows and the hold step hold their amplifiers alone on the schematic, OTA1
with the integrator1 loads taken from its extraction, and the start-up row
holds the bias alone. The drift benches start from common modes that each
deck takes from its own operating point and read 20-clock windows from
clock 6 (doc/drift_start.rst), at reltol 1e-4 in the substrate and testmode
drift runs (pending row substrate_shift_stretch for the stretch goal). The
SNDR row comes from the Python model fitted at each corner by the model
bench, the model-agreement row from the same fits set against the +0.3 V
transistor run in the dc bench, and the tester rows from Icarus and the
stock OpenROAD flow. In that run both configurations ended SIGNOFF PASS,
and each of the four planted faults was caught: bias_startup_sense_on_vp
and ota1_bias_diode_narrow (on the model bench, row sndr) in the circuits,
tester_window_early in the logic, and integrator1_rings_shorted in the
layout.

### Chopping, substrate shift and isolation

The CI run of 701473d (27 December 2026, `.ci/run` on a clean clone, 8
cores, nothing else running) gave these figures for chopping and the
redrawn core; the tables above hold every row.

| Row | Figures | Corners and samples |
|---|---|---|
| offset_chop_sigma (at most 0.1 mV) | 0.0600 mV sigma | tt, 20 samples |
| dc_chop (1% at tt, 2% elsewhere) | 0.012 to 0.061% | all four |
| sndr_chop (at least 80 dB) | 82.27 to 83.94 dB | all four |
| sndr (at least 80 dB) | 82.44 to 84.18 dB | all four |
| ota1_phase_margin, both chopper states (at least 60 degrees) | 66.4 to 75.9 degrees | all four |
| chop_gap (at least 2 ns) | 2.49 to 7.79 ns | all four |
| chop_swap_after_p2e (at least 0) | 0.51 to 0.92 ns | all four |
| chop_swap_before_p1 (at least 0) | 1.94 to 3.55 ns | all four |
| chop_p1_left (at least 150 ns) | 245.9 to 247.7 ns | all four |
| substrate_shift (at most 0.2 mV, goal 0.05) | 0.0008 to 0.0573 mV | all four, 2 samples each |
| substrate_shift_extracted (at most 0.2 mV, goal 0.05) | 0.0006 to 0.0569 mV | all four, 2 samples each |
| offset_word (at most 0.5 mV) | 0.452 to 0.462 mV | all four, 2 samples each |
| dc_accuracy, model_agreement | 0.024 to 0.061%, at most 0.024% FS | all four |

The substrate shift of the redrawn core is 0.0573 mV at worst (ff_cold
sample 1), against 0.080 to 0.188 mV on the old core and 0.103 and
0.169 mV at ss_cold in the stopped CI run of a35cb10, before the bias NMOS
left the substrate. The trace of that ss_cold sample found the beta
multiplier's NMOS carrying 0.154 of its 0.171 mV: the square wave moved
their thresholds through the body effect, and with them OTA1's bias current,
in step with the sampling instants (design failures, Substrate shift
through the bias core). The stretch goal of 0.05 mV is still missed at tt,
ss_cold and ff_cold on sample 1, by up to 0.007 mV; at tt sample 1,
0.020 mV of the 0.055 mV comes through integrator1's own signal nets to
vsub and the rest is not traced (signoff/pending, substrate_shift_stretch).

The isolation record, `make isolation_run` (tests/records/isolation.sh),
runs the substrate bench of the drawn-core configuration at tt and ss_cold
on both samples, on the product and on a copy whose p-well bodies and inner
ring return through the p-well's resistance to the kicked substrate node
instead of to the quiet ground. Its run on commit f7bd652 (27 December
2026, 1,575 s on 8 cores, build/records/isolation.log) gave:

| Corner and sample | Product (mV) | Copy without isolation (mV) |
|---|---|---|
| tt sample 1 | 0.0549 | 0.2729 |
| tt sample 2 | 0.0006 | 0.2534 |
| ss_cold sample 1 | 0.0508 | 0.0942 |
| ss_cold sample 2 | 0.0169 | 0.0479 |

Without the isolation the shift is 5 and 440 times larger at tt, over the
0.2 mV limit on both samples, and 1.9 and 2.8 times larger at ss_cold. The
copy's runs took 1,535 to 1,556 CPU-s each against 102 to 130 for the
product's, because the kit's pw2dn junction then sits on the kicked node
(design failures, Isolation record that never returned).

## Layout

The first integrator is drawn by layout/integrator1.tcl, which places the
kit's own devices in Magic and writes build/integrator1.gds. Every NMOS of
the integrator (switches, choppers, OTA1 and its common-mode feedback) sits
in one isolated p-well inside a deep n-well. A P+ ring ties the p-well to
vssq, an n-well ring ties the deep n-well to vdnw, and a P+ ring on vsub
surrounds both, with no metal shared between vssq and vsub. The PMOS sit in
the n-well on vdnw. The input pair and the tail are split into halves placed
A B B A. The input chopper sits beside the input pair and the output chopper
beside the output cascodes, each in both rows, with its two halves mirrored
about the axis.

The rows lie on the right, with the lower channel above the NMOS row and the
upper channel below the PMOS row. Cs1 and Ci1 of both sides form one
common-centroid array of 11 um MIM units inside a ring of dummies, placed
below the channels on the left, so the deep n-well and both of its rings
are L-shaped. The array, the channels, the join band between them and the
common-mode feedback capacitors lie over a metal1 shield that covers the
p-well outside the rows and joins the inner ring, so it is vssq. The tracks
of each differential pair mirror about cmi, share one extent, and their
risers run to the farther of the pair's two tracks, so both halves carry the
same length of metal. The chopper phases (ch, chb on the lower channel and
ch_n, chb_n on the upper one) take the outer tracks, away from sp, sn, gp
and gn.

![integrator1 layout](doc/integrator1_layout.png)

The plot is written by doc/plot_layout.py from the GDS of commit f440807
(`make build/integrator1.gds`). The layout is 636.94 x 342.50 um over the
outer ring. The configuration signoff/integrator1.toml holds the core to
zero DRC errors in the kit's KLayout deck and in Magic's full rules, to an
LVS match in which vssq, vdnw and vsub are pins, and to the substrate row on
its extracted netlist. Its planted fault ties the inner ring's track to the
outer ring, which LVS must catch.

The extraction of f440807 (`make layout`) gives these capacitances from
each net to the two grounds, against vsub before the array moved inside
the rings. What remains to vsub is kept by Magic whether or not the
shield lies under the array, and most of it is on the array's column tracks
and bottom-plate wiring.

| Net | to vsub (fF) | to vssq (fF) | to vsub before (fF) |
|---|---|---|---|
| sp, sn | 12.6, 16.3 | 343, 356 | 96.0, 98.4 |
| gp, gn | 0.38, 0.37 | 85.5, 85.2 | |
| oa, ob | 0.57, 0.58 | 92.9, 94.2 | |
| outp, outn | 20.8, 17.0 | 754, 739 | 223, 211 |
| tp, tn | 1.19, 1.67 | 273, 274 | 31.0, 34.0 |
| bp, bn | 0.56, 0.62 | 400, 405 | |

Magic extracts the wells only as plain capacitors (vdnw to vsub 16.69 pF,
vdnw to vssq 6.39 pF, vssq to vsub 1.32 pF) and has no line for the
isolated p-well against the deep n-well, so every deck that holds
integrator1 adds the kit's pw2dn junction, sized from the drawn p-well
(spice/loads.spice). The deep n-well's capacitance to the substrate is the
extracted 16.69 pF alone, larger than the kit's ps2dn junction of that well
at its bias (6.32 pF), which the decks no longer add (design failures,
Substrate bench time on the redrawn core). The ring and well resistances
come from the drawn geometry (spice/substrate.spice).

### Merged extraction

The extracted integrator1 that every deck simulates is
build/integrator1_merged.spice, which `make` writes after the GDS. The
extraction that `signoff extract` writes gives each finger of a multi-finger
device as a separate MOSFET, 211 where the schematic has 78.
layout/merge_fingers.py joins the fingers that share model, gate, bulk, w, l
and their pair of source and drain nets into one instance with m and mult
both set to the finger count. The
instance keeps the w and l of one finger and takes the mean junction areas
and perimeters of its fingers, so m times them gives the total of the
fingers. Every capacitor and MIM unit of the extraction is kept as written.
Both parameters are needed, because the mismatch terms of the kit scale as
1/sqrt(l·w·mult) with its mult parameter, which m does not set, and the kit
subcircuit does not pass mult on to the MOSFET. With both, a merged device
has the current of its fingers and the mismatch spread of their total area,
as the single nf=N device of the schematic has. The script stops with an
error on any line that it cannot read, such as a continuation line, an
unknown device or a device that already has m or mult.

Both configurations name the file in the `extracted` key of the cell, so the
pex check holds it to the schematic and to at least half of the capacitance
that Magic extracts. make runs `signoff extract` with that key emptied
(`-D extracted=`), because with the key set signoff hands back the merged
netlist instead of the one from Magic. In the dc run at tt (`signoff sim
signoff/cactra.toml dc --corner tt`, 26 December 2026, commit 6779a9e
against the unmerged 2c107e0, run side by side) the merged netlist has 1,638
equations against 2,303 and took 652 s of ngspice analysis time against
1004 s (wall-clock time on a loaded machine, see design failures, CPU time
that was wall-clock time), with the same power, decimated value and error. A mismatch sample draws other values for a
merged device than for its separate fingers, so the figure of one sample
moves by about the spread between samples.

## Chopped OTA1

Raise chop and OTA1 is chopped at fs/2. An input chopper between the summing
nodes (sp, sn) and OTA1's gates and an output chopper between OTA1's outputs
and outp, outn swap together, so the loop keeps its sign and OTA1's offset
and flicker noise leave as a square wave at fs/2. The sinc2 word has a zero
there wherever its window starts, and so does any decimator of even
decimation, so the wave leaves no DC in a word. The output chopper sits at
the outputs rather than at the folding nodes, so the folded cascode's
sources and sinks are chopped too. Every chopper NMOS sits in the isolated
p-well on vssq, and each chopper is four T-gates (cells/chopper_in.sch,
cells/chopper_out.sch).

The chopper clock (cells/chopgen.sch) retimes chop through two flip-flops on
the rising edge of clk. Its divide-by-two is a master latch that takes the
next state in p1 and a slave that passes it on in the window from the fall
of p2e to the fall of p2, so a swap ends in the gap before p1 rises. In
that gap the top plates of Cs1 are off the summing nodes, which hold only
Ci1 and OTA1's gates, and cmfb1 has not yet joined its refresh capacitors to
the outputs, whose kick at the rise of p1 moves the summing nodes by tens of
mV (design failures, Chopper swap at the start of p1). A non-overlap of two
NOR gates with RC delay lines keeps both pairs off between the two phases
ch and chb, and ch is held low and chb high while chopping is off. The
latches are dynamic, because static latches flipped their state in ngspice
at the default tolerance (design failures, Divide-by-two flipped by the
simulator).

What no chopper encloses stays as offset: the charge injection and
feedthrough of the top-plate switches and of the input chopper, which land
on the summing nodes the same way every clock. Trials on patched copies of
the extraction gave these terms (signoff sim offset_chop at tt, 20 samples,
26 and 27 December 2026):

| Variant of the extracted core | Residual sigma (mV) |
|---|---|
| input chopper 8/0.15 and 16/0.35, tg_top 2/0.15 and 4/0.35 | 0.0936 |
| the same with the input chopper at a quarter of its width | 0.0583 |
| the same with tg_top at half its width | 0.0891 |
| input chopper 8/0.15 and 4/0.35 (the product) | 0.059 |

So the input chopper led with about 76 uV, against 33 uV from the top-plate
switches, until its PMOS was made to carry the NMOS's channel charge. The
plan's budget of 35 uV a term and 50 uV in all is still missed, and the
nominal core alone reads about 0.16 mV, so most of what stays is
systematic.

The rows of the project for chopping are offset_chop_sigma at tt on 20
samples, dc_chop at every corner, sndr_chop from the model at every corner,
OTA1's margin with the choppers in their straight state
(ota1_phase_margin_straight; the locked ota1_phase_margin row holds their
crossed state, which is also their state while chopping is off), and the
chopgen rows of the chopper clock. Their figures in the CI run of 701473d
are under Results (Chopping, substrate shift and isolation).

The mode-change run, `make -j2 chop-mode` (doc/records.rst), changes chop
0.2 ns before p2e falls and in pulses shorter than a clock, and counted 8
swaps of 8 expected at every corner, none inside p2, none doubled and none
partial.

## Tester flow

The tester logic is taken through the stock OpenROAD flow on sky130hd by
flow/run.sh, with the settings in flow/config.mk and the constraints in
flow/tester.sdc. Synthesis reads rtl/tester.sv with the slang front end. The
flow repairs and times two corners, the kit's ss_100C_1v60 and ff_n40C_1v95
Liberty, with a 5% derate (set_timing_derate -early 0.95 -late 1.05 in the
SDC), and stops after the final report of the routed block. OR_SEED is fixed
and the flow uses 2 threads. The SDC counts the bitstream input and the
short and word outputs from the rising edge of clk, which starts p1 in the
modulator, while every flop of the tester takes the falling edge.

You run it with `make flow`, which works in build/flow, or with
`bash flow/run.sh FOLDER`. Under signoff it is the command bench flow and
works in $SIGNOFF_DIR. The script prints each stage as it starts, keeps the
flow's own output in flow.log in its folder, and ends with three figures:

| Figure | Meaning |
|---|---|
| setup_slack_ns | worst setup slack over the slow and fast corners, in ns |
| hold_slack_ns | worst hold slack over the slow and fast corners, in ns |
| route_violations | violations left by detailed routing |

It exits non-zero when a stage fails or a figure cannot be read. `signoff
sim signoff/cactra.toml flow --corner tt` on commit 22f57bc (26 December
2026) printed a setup slack of 206.681 ns (bitstream into sum[15] at the
slow corner), a hold slack of 0.1219 ns (clock_index[1] at the fast corner)
and 0 violations, in 80 s. The block holds 44 flip-flops among 449
placed cells (taps included) in a die of 7,410 um².

## Using the design

You need the tools of the machine image on your PATH: xschem, ngspice 45
with XSPICE, Magic, netgen, KLayout, Icarus Verilog, GNU make and
`signoff`, the project's sign-off command, with the sky130A PDK under
`$PDK_ROOT`. From a fresh clone, install the Python packages and build:

```
python3 -m pip install numpy scipy matplotlib pytest
make
make sim
make check
```

| Command | What it does |
|---|---|
| `make` | netlists every leaf schematic into build/, draws integrator1 into build/integrator1.gds with its LVS netlist, and compiles the tester for ngspice's d_cosim |
| `make sim` | runs the whole modulator at +0.3 V at tt and prints the decimated value, the supply power and the CPU time |
| `make check` | runs the unit tests and `signoff run` on every configuration in signoff/, one after the other on every core (signoff/run.sh) |
| `make tester` | runs the tester's self-checking bench and reset test in Icarus into build/tester/ |
| `make flow` | takes the tester through the stock OpenROAD flow into build/flow, outside CI, and prints its slack and routing violations |
| `make -j3 crossings` | runs each block's shortest bench once at each crossing of doc/crossings.rst, outside CI, into build/crossings/ |
| `make plots` | writes the plots of doc/datasheet.rst from a sign-off run (RUN, RUN_NAME) and the model parameters of tt and ss_hot, outside CI |
| `make datasheet` | writes the characteristics table of doc/datasheet.rst from the same run |
| `make -j4 model-records` | runs the model and dc benches at every corner into build/records/model/ and writes doc/model_records.rst, outside CI |
| `make -j3 start-records` | runs the old drift windows against those of the defined start at every corner on samples 1 and 2, outside CI, into build/records/start/, and writes doc/drift_start_table.rst |
| `make -j3 records` | runs the two recorded runs of the testmode bench of doc/records.rst (`negated_word_run` and `known_answer_run`) at tt, outside CI, into build/records/ |
| `make -j2 chop-mode` | runs the chop mode-change bench of mode/cactra.toml at every corner, outside CI, into build/records/chop_mode/ (doc/records.rst) |

`make check` is the test command of CI (`.ci/run`). `signoff` is a tool the
project needs and does not contain. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
listed in signoff/pending, which CI prints.

## Loop model

cactra/model.py is the loop written as its difference equations. In clock n
the comparator gives v = sgn(y2), and each delaying integrator takes one
charge transfer,

```
y1' (1 + (1 + a1 + p1) / A1(y1')) = y1 (1 + 1 / A1(y1)) + a1 (u + vos + ksub vsub + e1 - v Vref)
y2' (1 + (1 + a2 + a2b + p2) / A2(y2')) = y2 (1 + 1 / A2(y2)) + a2 (y1 + e2) - a2b v Vref
```

with Vref = 0.9 V, each output clipped at the reach of its OTA, and A(y) the
OTA's small-signal DC gain against its differential output. The noise e of
each integrator is input-referred: kT/C of both phases (4kT/Cs
differential), the OTA's white noise sampled through the closed loop (its
density times pi/2 times beta times its unity-gain frequency), and its
flicker noise (K/f), drawn with a fixed seed. The noise of the clocked
circuit is therefore an estimate from .noise, because ngspice has no
periodic noise analysis and its devices are silent in a transient.

The bench model of signoff/cactra.toml (benches/model.py) fits every
parameter at its corner and then runs the model:

| Parameter | Bench |
|---|---|
| A1(y), A2(y) and each OTA's reach | benches/model_ota.sp, open-loop OTA1 and OTA2 swept to +-0.8 V per side, schematics of the OTAs and their common-mode feedback |
| unity-gain frequency in the integration-phase load | the same deck, AC |
| white and flicker noise of each OTA, by device | the same deck, .noise from 94 Hz to 8 kHz without KLU, split into the 1/f terms and the rest |
| a1, vos and ksub | benches/model_int1.sp, integrator1 with alternating D over clocks 6 to 26 from the defined start of doc/drift_start.rst, shorted, with 100 mV in, and shorted under the 100 mV substrate square wave |
| residual offset with OTA1 chopped | benches/offset_chop.sp, the same fixture with the chopper clock, shorted, without mismatch |
| a2 and a2b | unit capacitors of caps2 in the simulated netlist |
| p1 and p2 | summing-node wiring of spice/loads.spice over the planned Ci |

The bench prints the ideal loop's SQNR, sndr_db, sndr_no_flicker_db and
sndr_chop_db at -6 dBFS with the substrate square wave on, and the noise of
each OTA listed by device. The OTA benches simulate the OTA schematics,
because the drawn core holds OTA1 inside integrator1 with no terminals of
its own. For sndr_chop_db the model turns OTA1's offset and flicker noise
over in every other clock, as the choppers do, and adds the residual offset
of the chopped integrator1 at the same corner as a steady term.

The dc bench (`python3 benches/model.py --dc`) makes the same fits at its
corner and then runs the whole modulator at +0.3 V on transistors (the deck
benches/dc.sp, with the extracted integrator1). It prints the decimated
value and error_pct, power_mw, d_changes_p2, the model's decimated value
against the transistors' as agreement_pct_fs, and the CPU time, accepted
time points and Newton iterations of the transistor run. The runs of each
bench go one at a time, because signoff counts one core for a bench run.
The +0.3 V transistor run is made once a corner, in the dc bench, and the
model bench holds no transistor run.

`make model-records` runs the model and dc benches at every corner and
writes doc/model_records.rst with the SNDR at each corner, with and without
flicker, the +0.3 V readings and their agreement, and the SNDR against
input level from -90 to 0 dBFS at tt and ss_hot.

The model bench carries the planted fault
tests/faults/ota1_bias_diode_narrow.patch, which draws OTA1's bias diode MB0
1 um wide in place of 10 um, so that every mirror of the OTA runs at ten
times its current and the gain falls as the output swings. The fault reruns
the row sndr at every corner. `signoff sim signoff/cactra.toml loop_model
--corner tt` on a patched copy of commit ef19804 (26 December 2026), whose
bench made the same fits, printed an SNDR of 68.82 dB and an OTA1 gain of
28.1 dB, against 84.17 dB and 72.0 dB on the product.

## Tester bench

The tester logic (rtl/tester.sv) is verified in Icarus by the bench tester of
signoff/cactra.toml, a command bench without corners that runs
benches/tester.sh. You can run it alone with either of these commands:

```
signoff sim signoff/cactra.toml tester --corner tt
make tester
```

The script reads the bitstreams of tests/cases/tester_*.txt, computes with
cactra.decimate the sinc2 word of every window that each one holds, compiles
the tester with each bench using `iverilog -g2012`, and runs both. It prints
every failure as it is found, then `failures = N` from the self-checking
bench and `unknown_outputs = N` from the reset test. A case file that cannot
be read, a compile or a run that fails, or a figure that is missing stops it
with a non-zero exit and no figure.

The self-checking bench (benches/tester_tb.sv) clocks the tester at
2.048 MHz and changes each bit 15 ns after the rising edge of clk, where the
SR latch sets D after the comparator decides at the start of p1, so the
falling edge samples the middle of the bit. At every falling edge it compares
short, word_valid and word with a reference of the timing: clock 0 is the
first falling edge that sees test, short is asserted from clock 1 until the
falling edge after the first one that sees test low, word_valid and word
change together at clock 286 and clear one clock after short drops, and word
is 0 whenever word_valid is low. Any output change between falling edges,
other than an asynchronous reset, also counts as a failure. Each of the nine
cases plays these sequences:

| Sequence | Checked |
|---|---|
| full word held for ten clocks | word against the sinc2 of clocks 32 to 286 of the same bits, and held while valid |
| test asserted again after a run | a fresh word from a fresh window |
| test falling before the word | test first seen low at clock 1, 2, 31, 32, 100, 159, 254, 284 or 285 by case, so that word_valid never rises except at 285, where short is still high at clock 286 |
| a fresh run after that | word and timing |
| rst_n asserted during a run | at clock 1, 2, 32, 150, 285, 286, 287, 290 or 300 by case, outputs 0 from 1 ns after rst_n falls, and the run that follows with test held high |
| test low at one falling edge | the word in progress, and a fresh run from the next edge |

The inputs change 1.5 to 480 ns after a falling edge, a different lag for
each case. The bitstreams come from the ideal loop of cactra.model and are
written by tests/cases/make_tester_cases.sh, whose command heads each file.

| Case | DC input | Noise seed | Word of clocks 32 to 286 |
|---|---|---|---|
| tester_zero | 0 | 1 | 0 |
| tester_pos_0p3mv, tester_neg_0p3mv | ±0.3 mV | 2, 3 | +6, -6 |
| tester_pos_1mv, tester_neg_1mv | ±1 mV | 4, 5 | +18, -18 |
| tester_pos_3mv, tester_neg_3mv | ±3 mV | none | +54, -54 |
| tester_pos_800mv, tester_neg_800mv | ±0.8 V | 8, 9 | +14,568, -14,576 |

The reset test (benches/tester_reset.sv) starts the tester with every flop
unknown in 81 cases: the clock held low, held high, unknown or running while
rst_n falls from high or from unknown, and a running clock with rst_n low from
time 0, each with test and bitstream at 0, 1 or unknown. It counts the output
bits (short, word[15:0] and word_valid) that are X or Z three clocks into the
reset, and at every falling edge of the 300 clocks after rst_n is released
with known inputs. A reset already low at time 0 with the clock stopped gives
the flops no edge in an event-driven simulator, so that case is not run.

`signoff sim signoff/cactra.toml tester --corner tt` on commit abfcb8e
printed the figures below, from logic simulation in Icarus 13.

| Figure | Value | Run |
|---|---|---|
| tester.failures | 0 | 58 words and 18,901 falling edges checked in 9 cases |
| tester.unknown_outputs | 0 | 81 reset cases |

The planted fault tests/faults/tester_window_early.patch starts the clock
count at 3 in place of 2, so the window opens one clock early. On a patched
copy of the same commit, `signoff sim` printed failures = 323 and missed the
row tester_bench. Nine other changes to copies of rtl/tester.sv were run
through benches/tester.sh on the same commit. Eight of them (a synchronizer
of one stage, a swapped sign, word, sum or the clock count kept when short
drops, word left out of the reset, the last clock at 285, and word written
every clock) gave 10 to 17,450 failures, and the one that leaves word out of
the reset also gave unknown_outputs = 1296. The ninth, the peak at clock 158
in place of 159, gives the same weights, so it is no fault.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | in | differential input, 0.9 V common mode, ±0.45 V per side at full scale, from a 1 kΩ source |
| refp, refn | in | bench reference, 1.35 V and 0.45 V, so refp - refn sets ±0.9 V full scale |
| clk | in | 2.048 MHz, 1 ns edges |
| test | in | test mode, active high |
| chop | in | chopping of OTA1 at fs/2, active high, may change at any time |
| rst_n | in | reset of the tester logic, active low |
| bitstream | out | D, valid from 10 ns after the rising edge of p1 |
| word[15:0] | out | offset word, two's complement, 1 LSB = 0.9 V / 16384 = 54.9 µV |
| word_valid | out | high once the word is complete, until test falls |
| vdda, vssa | supply | analog 1.8 V and ground |
| vddd, vssd | supply | clock generator, switch drivers, comparator, tester logic |
| vssq | supply | quiet ground: the p-well bodies in the deep n-well and the inner guard ring |
| vdnw | supply | deep n-well and its n-well ring, at vdda potential |
| vsub | supply | substrate ground and the outer guard ring |

The tester accumulates the bits of clocks 32 to 286, counted from the first
p1 after test is asserted. Its synchronizer asserts short at the falling
edge of clock 1, and word_valid rises at the falling edge of clock 286.

## Repository

| Folder | Contents |
|---|---|
| cells/ | leaf schematics in xschem, drawn with wires, except the regular capacitor arrays caps1 and caps2, which gen_caps.py types out, and the symbol of chop_latch, the one cell that another cell instantiates |
| spice/ | hand-written levels (integrator1, integrator2, cactra), the tester's co-simulation wrapper, estimated wire loads, the well junctions of the drawn core, the substrate resistances and the forced time points of the whole-modulator decks |
| layout/ | the Magic script that draws integrator1, and the script that merges the fingers of its extraction |
| rtl/ | the tester logic in SystemVerilog |
| flow/ | the tester's OpenROAD flow settings, its constraints and the script that runs it |
| benches/ | ngspice decks, the testmode script, and the tester's SystemVerilog bench, reset test and script |
| cactra/ | the loop model, its parameter fits, decimation and measurement code in Python |
| tests/ | unit tests of that code, bitstreams for the tester bench under tests/cases/, planted faults under tests/faults/, and the patch and scripts of the recorded runs under tests/records/ |
| signoff/ | the sign-off configurations (cactra of kind models, integrator1 of kind analog), the locked limits, the pending list and the script that runs the configurations in turn |
| mode/ | the configuration that adds the chop mode-change bench to signoff/cactra.toml, run by `make chop-mode` outside CI |
| crossings/ | the crossing corners, run by `make crossings` outside CI, and the trial benches of the bias current range (crossings/bias_range.toml) |
| doc/ | the datasheet with its plots and the scripts that write them, the model records, the recorded runs of the testmode bench, the design review, the design-failure notes, the crossing results, and the layout plot with its script |

## Sign-off time

The table below is from the CI run of 687e2d9, the commit whose README
this run's figures were then written into. It took 34 minutes (2,064 s
wall) and 13,040 CPU-s (user and system time), over the plan's 30 minutes
and 12,920 CPU-s. The same work took 41 minutes and 14,822 CPU-s in the CI
run of 07e92d9, 29 minutes and 11,117 CPU-s in that of 701473d, within the
plan, and 48 minutes and 19,111 CPU-s in that of 5d357b7, each ending
SIGNOFF PASS on both configurations with nothing else running
(signoff/pending, signoff_time_spread).

`make check` runs the two configurations one after the other, each on every
core that the shell may use (signoff/run.sh). signoff counts one core for
each bench run, and every bench starts one ngspice at a time: the dc and
model benches make their fits and the +0.3 V run in turn, and the testmode
bench its edges, test, outside-short and drift runs. No more simulator
processes therefore run at once than there are cores. The script counts
the ngspice processes once a second, and prints the most that it saw and
the wall time of each configuration.

Every bench prints its CPU time as cpu_s, the user and system time of its
processes: each deck reads its own ngspice process (benches/cpu.sh), and
the command benches count themselves and every child that they waited for.
ngspice's own analysis time is wall-clock time and grows with the load of
the machine (design failures, CPU time that was wall-clock time). Every
whole-modulator run also prints its accepted time points and Newton
iterations (transistor_points and transistor_iterations in the dc bench,
test_ and short_ in the testmode bench), because the CPU time of one deck
moves with the load, and solver options are compared on those counts. The
table below is written by doc/cpu_table.py from the run folders of the run
that it names. The dc and testmode benches add a row for each of their
ngspice runs, which their own rows already hold.

<!-- cpu begin: written by doc/cpu_table.py -->
CPU time of the CI run of 27 December 2026 on commit 687e2d9, 2,064 s wall and 13,040 CPU-s by /usr/bin/time, of which the benches printed 12,911 CPU-s.

| Configuration | Bench and run | Runs | CPU-s a run | CPU-s | Newton iterations a run |
|---|---|---|---|---|---|
| cactra | chopgen | 4 | 16 to 34 | 86 | |
| cactra | dc | 4 | 344 to 564 | 1,610 | |
| cactra | dc, transistor run | 4 | 280 to 401 | 1,253 | 338,330 to 582,224 |
| cactra | dc_chop | 4 | 292 to 425 | 1,338 | |
| cactra | dc_chop, transistor run | 4 | 290 to 424 | 1,331 | 370,379 to 621,597 |
| cactra | flow | 1 | 127 | 127 | |
| cactra | hold_step | 1 | 1 | 1 | |
| cactra | model | 4 | 99 to 247 | 561 | |
| cactra | offset | 40 | 20 to 25 | 907 | |
| cactra | offset_chop | 20 | 32 to 46 | 787 | |
| cactra | ota1_loop | 4 | 5 to 16 | 35 | |
| cactra | ota1_loop_ch | 4 | 6 to 13 | 33 | |
| cactra | ota2_loop | 4 | 5 to 24 | 55 | |
| cactra | startup | 4 | 1 | 4 | |
| cactra | substrate | 8 | 74 to 103 | 718 | |
| cactra | tester | 1 | 2 | 2 | |
| cactra | testmode | 8 | 593 to 858 | 5,453 | |
| cactra | testmode, edges run | 8 | 7 to 11 | 74 | |
| cactra | testmode, test run | 8 | 253 to 359 | 2,335 | 336,164 to 533,887 |
| cactra | testmode, short run | 8 | 249 to 371 | 2,324 | 334,295 to 536,280 |
| cactra | testmode, drift run | 8 | 65 to 118 | 701 | |
| cactra | fault bias_startup_sense_on_vp (startup) | 4 | 1 | 4 | |
| cactra | fault ota1_bias_diode_narrow (model) | 4 | 76 to 202 | 451 | |
| cactra | fault tester_window_early (tester) | 1 | 2 | 2 | |
| integrator1 | substrate | 8 | 80 to 106 | 738 | |
| | benches in all | | | 12,911 | |
<!-- cpu end -->

The run is `.ci/run` on a clean clone of commit 687e2d9, beside the
project's shared folder, with an empty HOME on 8 cores and nothing else
running, under `/usr/bin/time -v`. It ended SIGNOFF PASS for both
configurations in 2,064 s and 13,040 CPU-s (user and system time by
`/usr/bin/time`). The models configuration took 1,921 s and the drawn-core
configuration 121 s, and at most 8 ngspice processes ran at once. The
paragraphs below compare the earlier runs of the same work.

The run of 07e92d9 made the same decks at every corner and sample, and its
whole-modulator runs counted the same ranges of Newton iterations (338,330
to 582,224 in the dc transistor runs, 334,295 to 536,280 in the test and
outside-short runs), but it took about a third more CPU time: 316 to 440
CPU-s for the dc transistor runs against 210 to 341, 308 to 477 for the
test and outside-short runs against 199 to 351, and 14,822 CPU-s in all.
Nothing else ran beside either run, so the difference lies in the machine;
14,822 CPU-s would need 1,853 s on 8 cores even packed without a gap, over
the plan's 30 minutes.

Against the run of f43ab88 before chopping and the redraw (1,212 s and
7,743 CPU-s), the 287-clock whole-modulator runs cost about 1.5 times as
much in the run of 701473d for about as many Newton iterations: 210 to 341
CPU-s for the dc transistor runs against 144 to 202, and 199 to 351 for the
test and outside-short runs against 167 to 251. The dc deck at tt has 2,355
equations (1,642 before), 623 of them from the chopper clock's 106 kit
MOSFETs (design failures, Whole-run CPU time after chopping), and its
matrix load took 159 of its 256 s of analysis (`signoff sim
signoff/cactra.toml dc --corner tt` on e344876). The chopped dc bench adds
1,107 CPU-s and the chopped offset 612. The substrate runs took 67 to 101
CPU-s, against 446 to 1,788 in the stopped CI run of a35cb10, once the decks
no longer added the kit's ps2dn junction (design failures, Substrate bench
time on the redrawn core).

By bench, the run of 701473d is over the plan's table in testmode (4,926
CPU-s against 4,640), dc with its fits (1,294 against 800), dc_chop (1,107
against 800), the substrate runs of both configurations (1,300 against
1,280) and the chopped offset (612 against 600), and gives it back in the
offset bench (535 against 1,200), the planted faults (447 against 1,000)
and the model fits (477 against 800).

Signoff started the benches in the order of the first row that reads each,
as the times of their run folders show. In the run of 07e92d9 the chopped
dc runs, read only by the project's rows, started at 24 minutes and ended
alone at 33. With their rows first among the project's (701473d) they
started at 16 minutes and ended at 22, and the OTA1 bias fault then took 5
minutes to rerun its model bench at four corners after the other two faults
had ended within seconds.

The runs before it, f43ab88 and d53c703, chose the arrangement below and
the cuts in the table after it.

The arrangement was chosen from the times of the run of f43ab88 and of a
`signoff run` of each configuration made the same way before it:

| Arrangement | Wall time of the two configurations |
|---|---|
| in turn, each on every core (signoff/run.sh) | 1,079 s and 115 s, 1,194 s in all, at most 8 ngspice processes |
| side by side, every core each (before) | 3,175 s in the run of d53c703, with 16 to 24 ngspice processes on 8 cores |
| side by side, 6 cores and 2 | at least 1,300 s, because the models configuration's 6,610 CPU-s of spec benches need 1,102 s on 6 cores before its 198 s of faults, while the drawn-core configuration ends in about 390 s on 2 and its cores then idle |
| the drawn-core configuration in the fault phase | at most 115 s less, and only once the two short faults have ended, because the three faults hold six cores as they start |

In the run of f43ab88 no single bench run set the time of the spec part. Its longest, the
testmode bench at ff_cold sample 2, took 600 CPU-s as one process, and
the spec part's 6,610 CPU-s of benches need 826 s on 8 cores, against the
881 s that it took. The planted faults then run on two cores each, and the
OTA1 bias fault reruns the model bench, which holds only the fits, at four
corners in 198 s. A run pinned to 2 cores was not made; from the CPU time
of the run of 701473d it cannot take less than about 93 minutes, and from
those of 07e92d9 and 5d357b7 about 124 and 159, over CI's limit of 120
(pending row signoff_time_two_cores).

Every row, corner, mismatch sample and window of the run of d53c703 is
still run, except the project row loop_model_sndr. That row judged the
SNDR of a bench that made the model bench's fits without its transistor
run, and it is retired, because the locked row sndr now judges the same
figure from the same fits at every corner on the model bench, which holds
no transistor run. The planted OTA1 bias fault moves that row: 68.82, 57.78
and 76.45 dB at tt, ss_hot and ss_cold on the patched copy, against 84.17,
82.64 and 84.31 dB, and 82.39 dB at ff_cold, where it stays above the
limit. The figures that moved are these:

| Figure | Run of d53c703 | This run | Why |
|---|---|---|---|
| dc error | 0.049 to 0.061% | 0.024 to 0.061% | device bypass: ss_hot decimates 0.29993 V in place of 0.30015 V, 2 LSB, within the 4 LSB that variants changing no D differ by (design failures, Forced time points by corner) |
| model agreement | 0.012 to 0.024% of full scale | 0 to 0.024% of full scale | the same move at ss_hot |
| supply power at tt | 0.4542 mW | 0.4543 mW | device bypass |

These changes cut the run against the run of d53c703 (3,175 s and 21,792
CPU-s):

| Change | Benches | What it saves |
|---|---|---|
| one ngspice a core, and the configurations in turn | every bench | the test and outside-short runs took 167 to 251 CPU-s each, against 608 to 820 with 16 to 24 processes on 8 cores |
| one +0.3 V transistor run a corner, in the dc bench | dc, model | the model bench's four transistor runs (1,473 CPU-s), for fits made twice (52 to 135 CPU-s a corner) |
| device bypass at every corner | dc, test and outside-short runs | about a fifth of each run's CPU time at equal Newton iterations (design failures, Forced time points by corner) |
| the OTA1 bias fault on the model bench without a transistor run | planted faults | a fault phase of 198 s against 387 s |

The reset sources that keep the SR latch from flipping after p1 (design
failures, SR latch flipped at trtol 7) add about 15% to the time points of
every whole-modulator run.
