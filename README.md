# Cactra

Cactra is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator for the battery-voltage and current-sense channel of a
power-management chip. It is built on SKY130 (sky130A) at 1.8 V, samples at
2.048 MHz with an oversampling ratio of 128, and is designed first for DC
accuracy, because a coulomb counter integrates every microvolt of offset.
The sampling switches and the first OTA sit in a deep n-well whose isolated
p-well is tied to a quiet ground, inside a double guard ring, so that the
edges of the buck converters beside the channel stay out of the first
integrator.

## Block diagram

```
vinp -1k-+                  integrator1 (deep n-well, p-well on vssq)        integrator2
vinn -1k-+-> input TG -+-> Cs1 2 pF -> top TG -> OTA1 + SC CMFB -- y1 --> Cs2/Cd2 -> OTA2 + SC CMFB -- y2 --+
              test TG -+   (bottom-plate sampled)    Ci1 8 pF                      Ci2 1 pF                   |
refp, refn -> ref TG --+                                                                                      v
                 ^                                                                   StrongARM -> SR latch -> bitstream
                 +------------------- DAC select (D, p2) <------------------------------------------------------+
clk -> clockgen: p1, p1e, p2, p2e and complements       bias: beta multiplier with start-up, cm, cmi, cmo
test, rst_n -> tester (SystemVerilog): short -> test TG, 32-clock wait, sinc2 word over 255 clocks -> word[15:0], word_valid
```

The loop is the Boser-Wooley form with two delaying integrators, a1 = 1/4,
a2 = 1/4 and a2·b = 1/8. Input and DAC share Cs1, so the DC gain depends on
the reference alone. Decimation is sinc2 with decimation 128, read after 32
settling clocks.

## Results

<!-- results begin: written by doc/results.py -->
Figures of the CI run of 26 December 2026 on commit 29f5f50 (configuration cactra, .ci/run on a clean clone, 8 cores) and of `signoff run signoff/integrator1.toml` on a clean clone of commit 535ab8e (configuration integrator1), from the tables of rows that they wrote.

Configuration cactra (build/signoff/cactra/spec/table.md):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred offset of the first integrator with its sampling switches, before any correction | at most 2 | 1.045 | mV | tt, sigma of 40 samples | 1.045 | 1.045 | met on the schematic |
| test-mode offset word against the sinc2 offset decimated with the inputs shorted outside the IP, on fixed-seed mismatch samples so that the offset is not zero by symmetry | at most 0.5 | 0.47588 | mV | ff_cold sample 1 | 0.4533 | 0.47588 | met on the schematic |
| +0.3 V DC input, sinc2 decimated, against the ideal 0.3 V (whole modulator on transistors) | at most 1 | 0.024414 | % | tt | 0.024414 | 0.024414 | met on the schematic |
| +0.3 V DC input, sinc2 decimated, against the ideal 0.3 V (whole modulator on transistors) | at most 2 | 0.061035 | % | ff_cold | 0.024414 | 0.061035 | met on the schematic |
| input-referred offset shift of the extracted first integrator under a 100 mV pp substrate square wave with its edge at the sampling instant | at most 0.2 | 0.1662 | mV | tt sample 1 | 0.08176 | 0.1662 | met on the schematic |
| stretch goal of the substrate offset shift | at most 0.05 | 0.1662 | mV | tt sample 1 | 0.08176 | 0.1662 | missed on the schematic (stretch) |
| model SNDR in an 8 kHz band at OSR 128, -6 dBFS 1 kHz sine | at least 80 |  | dB |  |  |  | not measured |
| stretch goal of the model SNDR | at least 86 |  | dB |  |  |  | not measured (stretch) |
| supply power of the whole modulator during the +0.3 V run | at most 1.4 | 0.45417 | mW | tt | 0.45417 | 0.45417 | met on the schematic |
| model against transistors on the decimated +0.3 V output, full scale 0.9 V | at most 0.2 |  | % of full scale |  |  |  | not measured |
| first OTA's differential loop in its integrator load, the lower of the p1 and p2 networks | at least 60 | 69.18 | deg | ff_cold | 69.18 | 77.177 | met on the schematic |
| second OTA's differential loop in its integrator load, the lower of the p1 and p2 networks | at least 60 | 67.932 | deg | ff_cold | 67.932 | 75.904 | met on the schematic |
| supply ramp to the bias current within 10% of its final value, from all nodes at zero | at most 20 | 5.715 | us | ss_cold | 3.3712 | 5.715 | met on the schematic |
| self-checking bench of the tester logic around the modulator model | at most 0 |  |  |  |  |  | not measured |
| outputs that are unknown after reset | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed tester logic at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed tester logic at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| violations left by detailed routing of the tester logic | at most 0 |  |  |  |  |  | not measured |
| first OTA's common-mode loop through its switched-capacitor feedback, the lower of the p1 and p2 networks | at least 45 | 82.103 | deg | ff_cold | 82.103 | 83.74 | met on the schematic |
| second OTA's common-mode loop through its switched-capacitor feedback, the lower of the p1 and p2 networks | at least 45 | 73.668 | deg | ss_cold | 73.668 | 76.571 | met on the schematic |
| overshoot of a hold-phase step of OTA1 in its p1 network, against the 8.76% of a two-pole loop with a 60-degree margin | at most 8.76 | 0.1504 | % | ff_cold | 0.1504 | 0.1504 | met on the schematic |
| lowest small-signal DC gain of the first OTA as its differential output is swept over +-0.32 V per side | at least 60 | 69.163 | dB | ss_hot | 69.163 | 71.942 | met on the schematic |
| lowest small-signal DC gain of the second OTA as its differential output is swept over +-0.25 V per side | at least 60 | 72.077 | dB | ss_hot | 72.077 | 73.707 | met on the schematic |
| clocks of the +0.3 V run whose D changes between the bit sample at the falling clock edge and mid-p2, so that the DAC fed back a bit that the decimator never read | at most 0 | 0 | clocks | tt | 0 | 0 | met on the schematic |

Configuration integrator1 (build/signoff/integrator1/spec/table.md):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred offset shift of the extracted first integrator under a 100 mV pp substrate square wave with its edge at the sampling instant | at most 0.2 | 0.16798 | mV | tt sample 1 | 0.08808 | 0.16798 | met |
| stretch goal of the substrate offset shift of the extracted first integrator | at most 0.05 | 0.16798 | mV | tt sample 1 | 0.08808 | 0.16798 | missed (stretch) |
<!-- results end -->

Every row whose bench holds integrator1 simulates its extracted layout:
the offset and test-mode rows, the substrate rows of both configurations,
and the whole-modulator rows (dc accuracy, power, the bit held in p2). The
other blocks in those benches are schematics with estimated wire loads, so
signoff marks such a row "on the schematic". The OTA loop rows and the
hold step hold their amplifiers alone on the schematic, OTA1 with the
integrator1 loads taken from its extraction, and the start-up row holds the
bias alone. The substrate rows take clocks 100 to 120 at reltol 1e-4
(pending row substrate_shift_stretch for the stretch goal). Rows that print
no figure are those of parts not built yet, each listed in signoff/pending.

## Layout

The first integrator is drawn by layout/integrator1.tcl, which places the
kit's own devices in Magic and writes build/integrator1.gds. Every NMOS of
the integrator (switches, OTA1 and its common-mode feedback) sits in one
isolated p-well inside a deep n-well. A P+ ring ties the p-well to vssq, an
n-well ring ties the deep n-well to vdnw, and a P+ ring on vsub surrounds
both, with no metal shared between vssq and vsub. The PMOS sit in the n-well
on vdnw. The input pair and the tail are split into halves placed A B B A,
and the tracks of each differential pair are mirrored. Cs1 and Ci1 of both
sides form one common-centroid array of 11 um MIM units inside a ring of
dummies, placed outside the rings over the substrate.

![integrator1 layout](doc/integrator1_layout.png)

The plot is written by doc/plot_layout.py from the GDS. The configuration
signoff/integrator1.toml holds the core to zero DRC errors in the kit's
KLayout deck and in Magic's full rules, to an LVS match in which vssq, vdnw
and vsub are pins, and to the substrate row on its extracted netlist. Its
planted fault ties the inner ring's track to the outer ring, which LVS must
catch. Magic extracts the wells only as plain capacitors, so every deck that
holds integrator1 adds the kit's well junctions, sized from the drawn wells
(spice/loads.spice), and the ring and well resistances come from the drawn
geometry (spice/substrate.spice).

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
| `make check` | runs the unit tests and `signoff run` on every configuration in signoff/ |
| `make -j3 crossings` | runs each block's shortest bench once at each crossing of doc/crossings.rst, outside CI, into build/crossings/ |
| `make -j3 records` | runs the two recorded runs of the testmode bench of doc/records.rst (`negated_word_run` and `known_answer_run`) at tt, outside CI, into build/records/ |

`make check` is the test command of CI (`.ci/run`). `signoff` is a tool the
project needs and does not contain. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
listed in signoff/pending, which CI prints.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | in | differential input, 0.9 V common mode, ±0.45 V per side at full scale, from a 1 kΩ source |
| refp, refn | in | bench reference, 1.35 V and 0.45 V, so refp - refn sets ±0.9 V full scale |
| clk | in | 2.048 MHz, 1 ns edges |
| test | in | test mode, active high |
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
| cells/ | leaf schematics in xschem, drawn with wires, except the regular capacitor arrays caps1 and caps2, which gen_caps.py types out |
| spice/ | hand-written levels (integrator1, integrator2, cactra), the tester's co-simulation wrapper, estimated wire loads, the well junctions of the drawn core, the substrate resistances and the forced time points of the whole-modulator decks |
| layout/ | the Magic script that draws integrator1 |
| rtl/ | the tester logic in SystemVerilog |
| benches/ | ngspice decks and the testmode script |
| cactra/ | decimation and measurement code in Python |
| tests/ | unit tests of that code, planted faults under tests/faults/, and the patch and scripts of the recorded runs under tests/records/ |
| signoff/ | the sign-off configurations (cactra of kind models, integrator1 of kind analog), the locked limits and the pending list |
| crossings/ | the crossing corners, run by `make crossings` outside CI |
| doc/ | the design review, the design-failure notes, the crossing results, the recorded runs of the testmode bench, and the layout plot with its script |

## Sign-off time

`.ci/run` on a clean clone of commit 29f5f50 with an empty HOME on 8 cores
(26 December 2026) ran for 4016 s (67 minutes) and failed. Its `signoff run
signoff/cactra.toml` judged every row in 4011 s, with the figures above, and
then failed on the planted start-up fault, whose patch no longer applied to
the redrawn bias schematic, so `make check` stopped before the integrator1
configuration. The patch was remade in commit 535ab8e. On a patched copy the
startup bench misses at ss_cold (60 us) and meets at the other corners, and
`signoff run signoff/integrator1.toml` on a clean clone of 535ab8e passed in
843 s (SIGNOFF PASS). The whole of `.ci/run` was not run again on 535ab8e,
because it takes about 85 minutes, so the planted start-up fault has not yet
been judged by `signoff run` itself.

In that CI run, on the extracted integrator1 and under a load of eight, a
dc run took 297 to 436 CPU s and a testmode transient 678 to 893 s, and no
clock changed D in p2. The same decks took 113 to 222 s and 330 to 420 s on
the schematic, run alone (design failures, Whole-modulator CPU time).

Pinned with `taskset -c 0,1` to 2 cores, `signoff run signoff/cactra.toml`
took 9429 s (157 minutes) on a clean clone of commit 922d413 on 25 December
2026, before the drawn core and the forced time points. That is over the
120 minutes that CI allows, so the failing case of finding DR5 still stands
(pending row signoff_time_two_cores). The pinned run has not been timed
again since, because it would take several hours.
