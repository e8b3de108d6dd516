* Substrate, well and ring resistances of integrator1

* Written from the kit's sheet resistances (Magic's sky130A technology file:
* p-well 3050 Ohm/sq for the isolated p-well, deep n-well 2200 Ohm/sq,
* p-substrate surface 4400 Ohm/sq) and the planned floorplan: a 70 um square
* isolated p-well with its P+ ring on vssq, inside a 90 um square deep n-well
* with its n-well ring on vdnw, inside a P+ substrate ring on vsub at 110 um.
* Each is a ring contact feeding a disc, R = Rs / (2 pi) * ln(r_outer / r_inner).

* p-well, ring at 35 um to the 5 um device core
.param r_pw = {3050 / (2 * 3.14159) * log(35 / 5)}

* deep n-well, n-well ring at 45 um to the 10 um centre of the p-well
.param r_dnw = {2200 / (2 * 3.14159) * log(45 / 10)}

* substrate, outer ring at 55 um to the deep n-well edge at 45 um
.param r_sub = {4400 / (2 * 3.14159) * log(55 / 45)}
