# ----------------------------------------------------------------------------
# sheet.py  minimal writer of xschem schematics
# ----------------------------------------------------------------------------

"""Tiny writer of xschem schematics: devices with labelled pins, no wires."""

FET_PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
}

FET_ATTR = """L={L}
W={W}
nf={nf}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X
"""


class Sheet:
    def __init__(self):
        self.lines = []
        self.label = 0
        self.fets = 0
        self.x = 0
        self.y = 0
        self.group_x = 0
        self.col = 0

    def _lab(self, x, y, net, flip=0):
        self.label += 1
        self.lines.append(
            f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.label} sig_type=std_logic lab={net}}}")

    def text(self, s, x, y, size=0.2):
        s = s.replace("{", "").replace("}", "")
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def pin(self, kind, net, x, y):
        self.label += 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.label} lab={net}}}")

    def fet(self, name, kind, d, g, s, b, W, L, nf=1, note=None, x=None, y=None, hv=False):
        x = self.x if x is None else x
        y = self.y if y is None else y
        oxide = "g5v0d10v5" if hv else "01v8"
        model = f"{kind}fet_{oxide}"
        sym = f"sky130_fd_pr/{model}.sym"
        attr = FET_ATTR.format(W=W, L=L, nf=nf, model=model)
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name}\n{attr}}}")
        pins = FET_PINS["nfet" if kind == "n" else "pfet"]
        nets = {"D": d, "G": g, "S": s, "B": b}
        for p, (dx, dy) in pins.items():
            self._lab(x + dx, y + dy, nets[p], flip=0 if p == "G" else 1)
        if note:
            self.text(note, x - 20, y + 45, 0.15)

    def cap(self, name, p, m, value=None, mim=None, note=None, x=None, y=None):
        x = self.x if x is None else x
        y = self.y if y is None else y
        if mim:
            w, l = mim
            self.lines.append(
                f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                f"{{name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X}}")
        else:
            self.lines.append(
                f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} footprint=1206 device=\"wire load\"}}")
        self._lab(x, y - 30, p, 1)
        self._lab(x, y + 30, m, 1)
        if note:
            self.text(note, x - 20, y + 45, 0.15)

    def render(self):
        head = "v {xschem version=3.4.5 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
        return head + "\n".join(self.lines) + "\n"


class Logic:
    """Static CMOS gates expanded into FETs on a sheet, laid out left to right."""

    def __init__(self, sheet, vdd="VDD", vss="VSS", lp=0.25, hv=False):
        self.s = sheet
        self.hv = hv
        self.lp = lp
        self.vdd = vdd
        self.vss = vss
        self.count = 0

    def _name(self, kind):
        # one numbering per sheet, so a thick and a thin Logic can share it
        self.s.fets += 1
        return f"M{self.s.fets}"

    def place(self, x, y):
        self.s.x, self.s.y = x, y

    def step(self, dx=110):
        self.s.x += dx

    def group(self, title, x, y):
        self.s.text(title, x - 30, y - 120, 0.3)
        self.place(x, y)

    def fet(self, kind, d, g, s, W, L=None, nf=1, note=None, dy=0):
        b = self.vss if kind == "n" else self.vdd
        if L is None:
            L = 0.5 if self.hv else (0.15 if kind == "n" else self.lp)
        y0 = self.s.y
        self.s.fet(self._name(kind), kind, d, g, s, b, W, L, nf, note, y=y0 + dy, hv=self.hv)
        self.count += 1

    def inv(self, a, y, wn=0.42, wp=0.84, ln=None, lp=None, note=None):
        self.fet("p", y, a, self.vdd, wp, lp, note=note, dy=-80)
        self.fet("n", y, a, self.vss, wn, ln, dy=60)
        self.step()

    def nand(self, ins, y, wn=0.84, wp=0.84, ln=None, lp=None, note=None, tag="n"):
        for i, a in enumerate(ins):
            self.fet("p", y, a, self.vdd, wp, lp, note=note if i == 0 else None, dy=-80)
            self.step(60)
        self.s.x -= 60 * len(ins)
        mid = [y] + [f"{y}_{tag}{i}" for i in range(1, len(ins))] + [self.vss]
        for i, a in enumerate(ins):
            self.fet("n", mid[i], a, mid[i + 1], wn, ln, dy=60)
            self.step(60)
        self.step(50)

    def nor(self, ins, y, wn=0.42, wp=1.68, ln=None, lp=None, note=None, tag="p", wps=None):
        mid = [self.vdd] + [f"{y}_{tag}{i}" for i in range(1, len(ins))] + [y]
        for i, a in enumerate(ins):
            w = wps[i] if wps else wp
            self.fet("p", mid[i + 1], a, mid[i], w, lp, note=note if i == 0 else None, dy=-80)
            self.step(60)
        self.s.x -= 60 * len(ins)
        for i, a in enumerate(ins):
            self.fet("n", y, a, self.vss, wn, ln, dy=60)
            self.step(60)
        self.step(50)
