"""Helper for the Durac leaf generators: writes xschem text (file format 1.2) .sch and .sym files."""
KIT = "sg13g2_pr/"
HDR = "v {xschem version=3.4.5 file_version=1.2}\n"

class Sch:
    def __init__(self, title):
        self.lines = []
        self.title = title
        self.nlab = 0
        self.count = {}
    def lab(self, x, y, net, right=False):
        self.nlab += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.nlab} sig_type=std_logic lab={net}}}")
    def text(self, s, x, y, size=0.2):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")
    def mos(self, kind, name, d, g, s, b, w, l, x, y, note=None, ng=1):
        sym = KIT + ("sg13_hv_pmos.sym" if kind == "p" else "sg13_hv_nmos.sym")
        model = "sg13_hv_pmos" if kind == "p" else "sg13_hv_nmos"
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name}\nl={l}\nw={w}\nng={ng}\nm=1\nmodel={model}\nspiceprefix=X\n}}")
        if kind == "p":
            ps, pd = (x + 20, y - 30), (x + 20, y + 30)
        else:
            pd, ps = (x + 20, y - 30), (x + 20, y + 30)
        self.lab(x - 20, y, g)
        self.lab(pd[0], pd[1], d, right=True)
        self.lab(ps[0], ps[1], s, right=True)
        self.lab(x + 20, y, b, right=True)
        self.count[kind] = self.count.get(kind, 0) + 1
        if note:
            self.text(note, x + 110, y - 20, 0.16)
    def cap(self, name, a, b, w, l, x, y, note=None):
        self.lines.append(f"C {{{KIT}cap_cmim.sym}} {x} {y} 0 0 {{name={name}\nmodel=cap_cmim\nw={w}\nl={l}\nm=1\nspiceprefix=X}}")
        self.lab(x, y - 30, a, right=True)
        self.lab(x, y + 30, b, right=True)
        self.count["c"] = self.count.get("c", 0) + 1
        if note:
            self.text(note, x + 110, y - 20, 0.16)
    def res(self, name, a, b, w, l, x, y, note=None):
        self.lines.append(f"C {{{KIT}rppd.sym}} {x} {y} 0 0 {{name={name}\nw={w}\nl={l}\nmodel=rppd\nbody=VSS\nspiceprefix=X\nb=0\nm=1}}")
        self.lab(x, y - 30, a, right=True)
        self.lab(x, y + 30, b, right=True)
        self.count["r"] = self.count.get("r", 0) + 1
        if note:
            self.text(note, x + 110, y - 20, 0.16)
    def pin(self, kind, net, x, y):
        sym = {"i": "ipin.sym", "o": "opin.sym", "io": "iopin.sym"}[kind]
        self.nlab += 1
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{name=p{self.nlab} lab={net}}}")
    def write(self, path):
        with open(path, "w") as f:
            f.write(HDR + "G {}\nK {}\nV {}\nS {}\nE {}\n")
            f.write("\n".join(self.lines) + "\n")

def sym(path, pins, title):
    """pins: list of (name, dir); dir in in/out/inout. Port order = list order."""
    n = len(pins)
    h = 20 * n + 20
    out = [HDR.strip(), "G {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}"]
    out.append(f"B 4 -100 -20 100 {h - 20} {{}}")
    for i, (nm, d) in enumerate(pins):
        y = 20 * i
        out.append(f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={nm} dir={d}}}")
        out.append(f"L 4 -120 {y} -100 {y} {{}}")
        out.append(f"T {{{nm}}} -95 {y - 6} 0 0 0.2 0.2 {{}}")
    out.append(f"T {{@symname}} -90 {h - 10} 0 0 0.25 0.25 {{}}")
    out.append(f"T {{@name}} -90 -45 0 0 0.25 0.25 {{}}")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")
