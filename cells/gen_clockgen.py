#!/usr/bin/env python3
"""Clock generator schematic"""

import sys
from sheet import Sheet
from logic import Logic

P = dict(rl=50.0, cw=7.6, wdn=2.5, wdp=7.0, wsn=0.84, wsp=1.68)
for arg in sys.argv[1:]:
    key, value = arg.split("=")
    P[key] = float(value)

s = Sheet(columns=8)
for kind, net in (("ipin", "clk"), ("opin", "p1"), ("opin", "p1b"), ("opin", "p1e"), ("opin", "p1eb"),
                  ("opin", "p2"), ("opin", "p2b"), ("opin", "p2e"), ("opin", "p2eb"),
                  ("iopin", "vddd"), ("iopin", "vssd"), ("iopin", "vsub")):
    s.pin(kind, net)
g = Logic(s)

# clock input
g.inv("in1", "clk", "clkb", note="input, slow clk edge")
g.inv("in2", "clkb", "clkt", note="logic")

# non-overlap latch, fed back from the late outputs
for phase, clock, other in (("1", "clkb", "p2"), ("2", "clkt", "p1")):
    g.nor2(f"nor{phase}", clock, other, f"start{phase}")
    g.inv(f"early{phase}a", f"start{phase}", f"start{phase}b")
    g.inv(f"early{phase}b", f"start{phase}b", f"early{phase}", wn=0.84, wp=1.68, note="drives RC and NAND")

    # delay of the late phase
    s.res(f"Rdelay{phase}", f"early{phase}", f"delay{phase}", "vsub", P["rl"], note="RC delay, tracks corners")
    s.cap(f"Cdelay{phase}", f"delay{phase}", "vssd", P["cw"], P["cw"], note="RC delay")
    g.inv(f"late{phase}a", f"delay{phase}", f"delay{phase}b", note="slow input edge")
    g.inv(f"late{phase}b", f"delay{phase}b", f"late{phase}")

    # gating: early phase falls with early, both rise with late
    for name, first, second in ((f"p{phase}e", f"early{phase}", f"late{phase}"), (f"p{phase}", "vddd", f"late{phase}")):
        g.nand2(f"gate_{name}", first, second, f"{name}_n")
        g.inv(f"split_{name}", f"{name}_n", f"{name}_t", wn=P["wsn"], wp=P["wsp"], note="complement branch")
        g.passgate(f"pass_{name}", f"{name}_n", f"{name}_c", wn=P["wsn"], wp=P["wsp"])
        g.inv(f"drive_{name}", f"{name}_c", name, wn=P["wdn"], wp=P["wdp"], note="driver, 300 fF in 1 ns")
        g.inv(f"drive_{name}b", f"{name}_t", f"{name}b", wn=P["wdn"], wp=P["wdp"], note="driver, 300 fF in 1 ns")

s.write("clockgen.sch")
print("wrote clockgen.sch")
