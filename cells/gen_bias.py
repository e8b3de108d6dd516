#!/usr/bin/env python3
"""Bias schematic"""

import sys
from sheet import Sheet

P = dict(wn=24, ln=2, nfn=4, wp=20, lp=2, nfp=4, rl=21.5, rmodel="res_high_po_0p69",
         wsu=0.42, lsu=20, runit=100)
for arg in sys.argv[1:]:
    key, value = arg.split("=")
    P[key] = type(P[key])(value) if not isinstance(P[key], str) else value

s = Sheet(columns=6)
for kind, net in (("ipin", "refp"), ("ipin", "refn"), ("opin", "cm"), ("opin", "cmi"), ("opin", "cmo"),
                  ("opin", "ib1"), ("opin", "ib2"), ("iopin", "vdda"), ("iopin", "vssa"), ("iopin", "vsub")):
    s.pin(kind, net)

# beta multiplier core
s.nfet("MN1", "vn", "vn", "vssa", "vsub", P["wn"], P["ln"], P["nfn"], note="W/L 12, near weak inversion")
for suffix in "abcd":
    s.nfet(f"MN2{suffix}", "vp", "vn", "vr", "vsub", P["wn"], P["ln"], P["nfn"], note="K = 4")
s.res("R1", "vr", "vssa", "vsub", P["rl"], model=P["rmodel"], note="sets gm")
s.pfet("MP1", "vn", "vp", "vdda", "vdda", P["wp"], P["lp"], P["nfp"], model="pfet_01v8_lvt", note="lvt, headroom at 1.62 V")
s.pfet("MP2", "vp", "vp", "vdda", "vdda", P["wp"], P["lp"], P["nfp"], model="pfet_01v8_lvt", note="lvt, headroom at 1.62 V")

# output mirrors
for out in ("1", "2"):
    for suffix in "ab":
        s.pfet(f"MO{out}{suffix}", f"ib{out}", "vp", "vdda", "vdda", P["wp"], P["lp"], P["nfp"], model="pfet_01v8_lvt",
               note="2 units, 10 uA")

# start-up
s.pfet("MS1a", "start1", "vssa", "vdda", "vdda", P["wsu"], P["lsu"], 1, note="weak pull-up, 0.3 uA")
s.pfet("MS1b", "start", "vssa", "start1", "vdda", P["wsu"], P["lsu"], 1, note="weak pull-up, 0.3 uA")
s.nfet("MS2", "start", "vn", "vssa", "vsub", P["wn"], P["ln"], P["nfn"], note="core copy, outruns pull-up")
s.nfet("MS3", "vp", "start", "vn", "vsub", 1, 1, 1, note="kick")

# dividers
def chain(prefix, top, bottom, mid, count):
    nets = [top] + [f"{prefix}{i}" for i in range(1, count)] + [mid] + [f"{prefix}{i}" for i in range(count + 1, 2 * count)] + [bottom]
    for index in range(2 * count):
        s.res(f"R{prefix}{index + 1}", nets[index], nets[index + 1], "vsub", P["runit"], note="100 kOhm unit")

chain("cm", "refp", "refn", "cm", 2)
chain("cmi", "vdda", "vssa", "cmi", 4)
chain("cmo", "vdda", "vssa", "cmo", 4)

# decoupling
for net in ("cm", "cmi", "cmo"):
    for suffix in "ab":
        s.cap(f"C{net}{suffix}", net, "vssa", 22, 22, note="1 pF decoupling")

s.write("bias.sch")
print("wrote bias.sch")
