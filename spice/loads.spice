* Estimated wire loads and well junctions

* Wire values stand in for extraction in the cores not drawn yet, at about
* 0.1 fF/um of planned route on met1/met2 over field. The integrator1 loads
* serve the OTA1 loop benches, which hold OTA1 alone on its schematic.

* integrator1 OTA side
* Taken from Magic's extraction of the drawn integrator1 (signoff extract of
* commit 85063c9), rounded to one value a side, with the plate-to-plate
* fringe that Magic adds to every MIM unit across Ci and Cs.
.subckt int1_loads sp sn outp outn vsub
cwsp sp vsub 97f
cwsn sn vsub 97f
cwop outp vsub 217f
cwon outn vsub 217f
cfip sp outn 429f
cfin sn outp 429f
.ends int1_loads

* integrator1 capacitor plates
.subckt int1_plates tp tn bp bn vsub
cwtp tp vsub 33f
cwtn tn vsub 33f
cwbp bp vsub 47f
cwbn bn vsub 47f
cfsp tp bp 135f
cfsn tn bn 135f
.ends int1_plates

* integrator1 wells
* Magic extracts the drawn wells as plain area capacitors only (vdnw to vsub
* 5.52 pF, vdnw to vssq 2.50 pF), so every deck that holds integrator1 adds
* the kit's junctions, sized from the drawn isolated p-well (332.18 x 62.10 um)
* and deep n-well (335.38 x 133.80 um). The extracted capacitors stay, so the
* junction capacitance is counted about twice, which overstates the coupling.
.subckt int1_wells vssq vdnw vsub
xpw vssq vdnw sky130_fd_pr__model__parasitic__diode_pw2dn area=20628.4 perim=788.6
xdnw vsub vdnw sky130_fd_pr__model__parasitic__diode_ps2dn area=44873.8 perim=938.4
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
