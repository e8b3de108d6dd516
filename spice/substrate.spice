* Substrate, well and ring resistances of integrator1

* Written from the kit's sheet resistances (Magic's sky130A technology file:
* p-well 3050 Ohm/sq for the isolated p-well, deep n-well 2200 Ohm/sq,
* p-substrate surface 4400 Ohm/sq) and the drawn core, before the substrate
* row was run on it. Each is a sheet of the drawn width between the point of
* injection and its ring, R = Rs * length / width.

* p-well, from the NMOS row's centre line to both long sides of the inner
* ring (15.40 um apart inside, 357.38 um long)
.param r_pw = {3050 * (15.40 / 2) / 357.38 / 2}

* deep n-well, as four sheets in parallel. In the rows part the isolated
* p-well runs from y = -17.6 to 95.5 um, 627.74 um wide, and its centre line
* (y = 38.95 um) reaches down to the n-well ring (y = -19.2 um) across the
* whole width, up to the PMOS row's n-well (y = 95.5 um) across its 351.48 um,
* and up to the top of the ring (y = 127.6 um) across the other 276.26 um.
* In the array part the p-well is 229.86 um wide and 188.1 um tall, and its
* centre line reaches the ring on both sides.
.param r_dnw = {1 / (627.74 / (2200 * 58.15) + 351.48 / (2200 * 56.55)
+ + 276.26 / (2200 * 88.65) + 2 * 188.1 / (2200 * 114.93))}

* substrate, across the 2 um from the outer P+ ring's inner edge to the deep
* n-well's edge, 1934.9 um around
.param r_sub = {4400 * 2 / 1934.9}
