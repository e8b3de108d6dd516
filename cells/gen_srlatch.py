#!/usr/bin/env python3
"""SR latch schematic"""

import sys
from sheet import Sheet
from logic import Logic

s = Sheet(columns=6)
for kind, net in (("ipin", "sb"), ("ipin", "rb"), ("opin", "q"), ("opin", "qb"),
                  ("iopin", "vddd"), ("iopin", "vssd"), ("iopin", "vsub")):
    s.pin(kind, net)
g = Logic(s)

# cross-coupled NAND pair
g.nand2("set", "sb", "stateb", "state")
g.nand2("reset", "rb", "state", "stateb")

# output buffers
g.inv("bufq1", "state", "q_n")
g.inv("bufq2", "q_n", "q", wn=0.84, wp=1.68, note="drives 30 fF")
g.inv("bufqb1", "stateb", "qb_n")
g.inv("bufqb2", "qb_n", "qb", wn=0.84, wp=1.68, note="drives 30 fF")

s.write("srlatch.sch")
print("wrote srlatch.sch")
