#!/usr/bin/env python3
"""DAC select schematic"""

from logic import Logic
from sheet import Sheet

s = Sheet(columns=6)
for kind, net in (("ipin", "d"), ("ipin", "p1"), ("ipin", "p2"), ("ipin", "short"),
                  ("opin", "inen"), ("opin", "inenb"), ("opin", "tsten"), ("opin", "tstenb"),
                  ("opin", "rpen"), ("opin", "rpenb"), ("opin", "rnen"), ("opin", "rnenb"),
                  ("iopin", "vddd"), ("iopin", "vssd"), ("iopin", "vsub")):
    s.pin(kind, net)
g = Logic(s)

# Invert short and d locally
g.inv("s", "short", "shortb", wn=0.65, wp=1.3, note="local inverse, light load")
g.inv("d", "d", "db", wn=0.65, wp=1.3, note="local inverse, light load")

# Gate each phase
# The NAND gives the PMOS gate of each T-gate and the inverter its NMOS gate,
# so the pair crosses one inverter delay apart.
for name, phase, select, inverse, enable in (("in", "p1", "shortb", "inenb", "inen"),
                                             ("tst", "p1", "short", "tstenb", "tsten"),
                                             ("rp", "p2", "d", "rpenb", "rpen"),
                                             ("rn", "p2", "db", "rnenb", "rnen")):
    g.nand2(name, phase, select, inverse, wn=2, wp=2, note="edge within 0.3 ns")
    g.inv(f"{name}o", inverse, enable, wn=2, wp=4, note="drives up to 8 T-gate gates")

s.write("dacsel.sch")
print("wrote dacsel.sch")
