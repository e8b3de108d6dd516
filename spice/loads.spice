* Estimated wire loads and well junctions

* Wire values stand in for extraction in the cores not drawn yet, at about
* 0.1 fF/um of planned route on met1/met2 over field. The integrator1 loads
* serve the OTA1 loop benches, which hold OTA1 alone on its schematic.

* integrator1 OTA side
* Taken from Magic's extraction of the drawn integrator1 (make layout on
* commit f440807, input chopper 8/0.15 and 4/0.35), one value a net, with
* the plate-to-plate fringe that Magic adds to every MIM unit across Ci. The
* array and the tracks lie over the vssq shield, so most of each load now
* goes to vssq.
.subckt int1_loads sp sn gp gn oa ob outp outn vssq vsub
cqsp sp vssq 343.5f
cqsn sn vssq 355.9f
cqgp gp vssq 85.5f
cqgn gn vssq 85.2f
cqoa oa vssq 92.9f
cqob ob vssq 94.2f
cqop outp vssq 754f
cqon outn vssq 739f
cwsp sp vsub 12.6f
cwsn sn vsub 16.3f
cwgp gp vsub 0.38f
cwgn gn vsub 0.37f
cwoa oa vsub 0.57f
cwob ob vsub 0.58f
cwop outp vsub 20.8f
cwon outn vsub 17.0f
cfip sp outn 433f
cfin sn outp 433f
.ends int1_loads

* integrator1 capacitor plates
.subckt int1_plates tp tn bp bn vssq vsub
cqtp tp vssq 273f
cqtn tn vssq 274f
cqbp bp vssq 400f
cqbn bn vssq 405f
cwtp tp vsub 1.19f
cwtn tn vsub 1.67f
cwbp bp vsub 0.56f
cwbn bn vsub 0.62f
cfsp tp bp 139f
cfsn tn bn 138f
.ends int1_plates

* integrator1 wells
* Magic extracts the drawn wells as plain area capacitors only (vdnw to vsub
* 16.69 pF, vdnw to vssq 6.39 pF in the extraction above). The deep n-well's
* capacitance to the substrate stays the extracted one, 16.69 pF, which is
* larger than the kit's ps2dn junction of the same well at its 1.8 V reverse
* bias (6.32 pF), so the substrate's coupling into vdnw is overstated rather
* than counted twice. The kit's ps2dn is not added: its series resistance of
* 6.6 mOhm at this area leaves a 70 fs node on the kicked substrate that took
* three times the time points of the substrate deck (design failures,
* Substrate bench time on the redrawn core). Magic has no line for the
* isolated p-well against the deep n-well, so every deck that holds
* integrator1 adds the kit's pw2dn junction, sized from the p-well that
* layout/integrator1.tcl prints (area 123076.6 um2, perimeter 1922.1 um).
.subckt int1_wells vssq vdnw vsub
xpw vssq vdnw sky130_fd_pr__model__parasitic__diode_pw2dn area=123076.6 perim=1922.1
.ends int1_wells

* integrator2 OTA side
.subckt int2_loads sp sn outp outn vsub
cwsp sp vsub 10f
cwsn sn vsub 10f
cwop outp vsub 30f
cwon outn vsub 30f
.ends int2_loads

* integrator2 capacitor plates
.subckt int2_plates tp tn bp bn dp dn vsub
cwtp tp vsub 8f
cwtn tn vsub 8f
cwbp bp vsub 12f
cwbn bn vsub 12f
cwdp dp vsub 8f
cwdn dn vsub 8f
.ends int2_plates

* modulator clock and logic routes
.subckt clock_loads p1 p1b p1e p1eb p2 p2b p2e p2eb d vsub
cwp1 p1 vsub 60f
cwp1b p1b vsub 60f
cwp1e p1e vsub 40f
cwp1eb p1eb vsub 40f
cwp2 p2 vsub 60f
cwp2b p2b vsub 60f
cwp2e p2e vsub 40f
cwp2eb p2eb vsub 40f
cwd d vsub 30f
.ends clock_loads

* chopper phase routes
* About 400 um each on met2, from the chopper clock beside the clock
* generator to the input and output choppers on both sides of OTA1.
.subckt chop_loads ch ch_n chb chb_n vsub
cwch ch vsub 40f
cwchn ch_n vsub 40f
cwchb chb vsub 40f
cwchbn chb_n vsub 40f
.ends chop_loads
