"""Static CMOS gates on a Sheet, NMOS bodies on vsub and PMOS bodies on the supply."""


class Logic:
    def __init__(self, sheet, vdd="vddd", vss="vssd", nbody="vsub"):
        self.s = sheet
        self.vdd = vdd
        self.vss = vss
        self.nbody = nbody

    def inv(self, name, a, y, wn=0.42, wp=0.84, l=0.15, note="logic"):
        self.s.nfet(f"M{name}n", y, a, self.vss, self.nbody, wn, l, note=note)
        self.s.pfet(f"M{name}p", y, a, self.vdd, self.vdd, wp, l, note=note)

    def nand2(self, name, a, b, y, wn=0.84, wp=0.84, l=0.15, note="logic"):
        self.s.nfet(f"M{name}na", y, a, f"{name}_x", self.nbody, wn, l, note=note + ", series")
        self.s.nfet(f"M{name}nb", f"{name}_x", b, self.vss, self.nbody, wn, l, note=note + ", series")
        self.s.pfet(f"M{name}pa", y, a, self.vdd, self.vdd, wp, l, note=note)
        self.s.pfet(f"M{name}pb", y, b, self.vdd, self.vdd, wp, l, note=note)

    def nor2(self, name, a, b, y, wn=0.42, wp=1.68, l=0.15, note="logic"):
        self.s.nfet(f"M{name}na", y, a, self.vss, self.nbody, wn, l, note=note)
        self.s.nfet(f"M{name}nb", y, b, self.vss, self.nbody, wn, l, note=note)
        self.s.pfet(f"M{name}pa", f"{name}_x", a, self.vdd, self.vdd, wp, l, note=note + ", series")
        self.s.pfet(f"M{name}pb", y, b, f"{name}_x", self.vdd, wp, l, note=note + ", series")

    def passgate(self, name, a, y, wn=0.42, wp=0.84, l=0.15, note="matches inverter delay"):
        self.s.nfet(f"M{name}n", y, self.vdd, a, self.nbody, wn, l, note=note)
        self.s.pfet(f"M{name}p", y, self.vss, a, self.vdd, wp, l, note=note)
