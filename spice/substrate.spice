* Substrate, well and ring resistances of integrator1

* Written from the kit's sheet resistances (Magic's sky130A technology file:
* p-well 3050 Ohm/sq for the isolated p-well, deep n-well 2200 Ohm/sq,
* p-substrate surface 4400 Ohm/sq) and the drawn core, before the substrate
* row was run on it. Each is a sheet of the drawn width between the point of
* injection and its ring, R = Rs * length / width.

* p-well, from the NMOS row's centre line to both long sides of the inner
* ring (15.40 um apart inside, 325.38 um long)
.param r_pw = {3050 * (15.40 / 2) / 325.38 / 2}

* deep n-well, from the isolated p-well's centre line (y = 13.45 um) down to
* the n-well ring (y = -19.2 um) and up to the PMOS row's N+ tap (y = 83 um),
* 332 um wide
.param r_dnw = {1 / (332 / (2200 * 32.65) + 332 / (2200 * 69.55))}

* substrate, across the 2 um from the outer P+ ring's inner edge to the deep
* n-well's edge, 938.4 um around
.param r_sub = {4400 * 2 / 938.4}
