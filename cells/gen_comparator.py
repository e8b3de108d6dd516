#!/usr/bin/env python3
"""Comparator schematic"""

import sys
from sheet import Sheet
from logic import Logic

P = dict(win=2.0, lin=0.3, wtail=2.0, wln=1.0, wlp=1.0, wrst=0.84)
for arg in sys.argv[1:]:
    key, value = arg.split("=")
    P[key] = float(value)

s = Sheet(columns=6)
for kind, net in (("ipin", "inp"), ("ipin", "inn"), ("ipin", "clk"), ("opin", "outp"), ("opin", "outn"),
                  ("iopin", "vddd"), ("iopin", "vssd"), ("iopin", "vsub")):
    s.pin(kind, net)

# tail and input pair
s.nfet("Mtail", "tail", "clk", "vssd", "vsub", P["wtail"], 0.15, note="clocked tail")
s.nfet("Minp", "xp", "inp", "tail", "vsub", P["win"], P["lin"], model="nfet_01v8_lvt", note="lvt, 0.81 V input at ss")
s.nfet("Minn", "xn", "inn", "tail", "vsub", P["win"], P["lin"], model="nfet_01v8_lvt", note="lvt, 0.81 V input at ss")

# cross-coupled latch
s.nfet("Mlatchp", "latchp", "latchn", "xp", "vsub", P["wln"], 0.15, note="regeneration")
s.nfet("Mlatchn", "latchn", "latchp", "xn", "vsub", P["wln"], 0.15, note="regeneration")
s.pfet("Mloadp", "latchp", "latchn", "vddd", "vddd", P["wlp"], 0.15, note="regeneration")
s.pfet("Mloadn", "latchn", "latchp", "vddd", "vddd", P["wlp"], 0.15, note="regeneration")

# precharge while clk is low
for node in ("latchp", "latchn", "xp", "xn"):
    s.pfet(f"Mreset_{node}", node, "clk", "vddd", "vddd", P["wrst"], 0.15, note="precharge")

# Buffer both sides so that the SR latch state puts no load difference on
# the regenerating nodes, which otherwise repeats the last decision at 1 mV.
g = Logic(s)
for side in ("p", "n"):
    g.inv(f"buf{side}1", f"latch{side}", f"out{side}_n", note="equal load")
    g.inv(f"buf{side}2", f"out{side}_n", f"out{side}")

s.write("comparator.sch")
print("wrote comparator.sch")
