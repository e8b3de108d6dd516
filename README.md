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
<!-- results end -->

## Using the design

You need the tools of the machine image on your PATH: xschem, ngspice 45
with XSPICE, Icarus Verilog, GNU make and `signoff`, the project's sign-off
command, with the sky130A PDK under `$PDK_ROOT`. Python 3 needs numpy,
scipy, matplotlib and pytest.

| Command | What it does |
|---|---|
| `make` | netlists every leaf schematic into build/ and compiles the tester for ngspice's d_cosim |
| `make sim` | runs the whole modulator at +0.3 V at tt and prints the decimated value, the supply power and the CPU time |
| `make check` | runs the unit tests and `signoff run` on every configuration in signoff/ |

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
| cells/ | leaf schematics in xschem, and the scripts that type out the regular ones (capacitor arrays, logic, bias, clock generator, comparator, latch) |
| spice/ | hand-written levels (integrator1, integrator2, cactra), the tester's co-simulation wrapper, estimated wire loads and well junctions, and the substrate resistances |
| rtl/ | the tester logic in SystemVerilog |
| benches/ | ngspice decks and the testmode script |
| cactra/ | decimation and measurement code in Python |
| tests/ | unit tests of that code, and planted faults under tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review and the design-failure notes |

## Sign-off time

SIGNOFF_TIME
