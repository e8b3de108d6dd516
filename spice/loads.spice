* Estimated wire loads and well capacitances

* These stand in for extraction until the cores are drawn. Wire values are
* planned route lengths at about 0.1 fF/um on met1/met2 over field. The well
* junctions use the kit's parasitic diode models, sized from the planned
* floorplan of integrator1: a 70 um x 70 um isolated p-well inside a
* 90 um x 90 um deep n-well (its n-well ring included).

* integrator1 OTA side
.subckt int1_loads sp sn outp outn vsub
cwsp sp vsub 20f
cwsn sn vsub 20f
cwop outp vsub 40f
cwon outn vsub 40f
.ends int1_loads

* integrator1 capacitor plates
* Bottom plates also carry the met3 plate of Cs1 over field (about 1000 um2).
.subckt int1_plates tp tn bp bn vsub
cwtp tp vsub 15f
cwtn tn vsub 15f
cwbp bp vsub 50f
cwbn bn vsub 50f
.ends int1_plates

* integrator1 wells
.subckt int1_wells vssq vdnw vsub
xpw vssq vdnw sky130_fd_pr__model__parasitic__diode_pw2dn area=4900 perim=280
xdnw vsub vdnw sky130_fd_pr__model__parasitic__diode_ps2dn area=8100 perim=360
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
