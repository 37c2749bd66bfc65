# Helpers that write the durac_ota and durac_miller schematics and symbols (used by durac_ota.py, durac_miller.py).
"""Write an xschem leaf (.sch + .sym) from a device list: every device pin gets a lab_pin."""
KIT = {'p': 'sg13g2_pr/sg13_hv_pmos.sym', 'n': 'sg13g2_pr/sg13_hv_nmos.sym',
       'c': 'sg13g2_pr/cap_cmim.sym'}
# pin offsets from the symbol origin (rot 0)
OFF = {'p': {'G': (-20, 0), 'S': (20, -30), 'D': (20, 30), 'B': (20, 0)},
       'n': {'G': (-20, 0), 'D': (20, -30), 'S': (20, 30), 'B': (20, 0)},
       'c': {'P': (0, -30), 'M': (0, 30)}}
HDR = 'v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n'

def sch(path, ports, devs, notes=()):
    """ports: [(name, 'in'|'out'|'inout')]; devs: [(kind, name, {pin: net}, params, comment)]"""
    o = [HDR]
    for i, (p, d) in enumerate(ports):
        sym = {'in': 'ipin.sym', 'out': 'opin.sym', 'inout': 'iopin.sym'}[d]
        o.append(f'C {{{sym}}} -400 {i*40} 0 0 {{name=p{i+1} lab={p}}}\n')
    col, x0, y0 = 0, 0, 0
    for k, (kind, name, pins, par, com) in enumerate(devs):
        x, y = (k % 6) * 400, (k // 6) * 260
        if kind in 'pn':
            attrs = (f'name={name}\nl={par["l"]}\nw={par["w"]}\nng={par.get("ng",1)}\nm={par.get("m",1)}\n'
                     f'model=sg13_hv_{"pmos" if kind=="p" else "nmos"}\nspiceprefix=X\n')
        else:
            attrs = (f'name={name}\nmodel=cap_cmim\nw={par["w"]}\nl={par["l"]}\nm={par.get("m",1)}\n'
                     f'spiceprefix=X\n')
        o.append(f'C {{{KIT[kind]}}} {x} {y} 0 0 {{{attrs}}}\n')
        for pin, net in pins.items():
            dx, dy = OFF[kind][pin]
            o.append(f'C {{lab_pin.sym}} {x+dx} {y+dy} 0 {1 if dx > 0 else 0} {{name=l{k}{pin} sig_type=std_logic lab={net}}}\n')
        o.append(f'T {{{com}}} {x+60} {y+40} 0 0 0.18 0.18 {{}}\n')
    for j, t in enumerate(notes):
        o.append(f'T {{{t}}} -400 {-200 - 30*(len(notes)-j)} 0 0 0.25 0.25 {{}}\n')
    open(path, 'w').write(''.join(o))

def sym(path, ports, title):
    o = ['v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {type=subcircuit\nformat="@name @pinlist @symname"\n'
         'template="name=x1"\n}\nV {}\nS {}\nE {}\n']
    n = len(ports); h = 20 * n + 20
    o.append(f'L 4 -100 -20 100 -20 {{}}\nL 4 -100 {h-20} 100 {h-20} {{}}\nL 4 -100 -20 -100 {h-20} {{}}\nL 4 100 -20 100 {h-20} {{}}\n')
    for i, (p, d) in enumerate(ports):
        y = 20 * i
        o.append(f'B 5 -122.5 {y-2.5} -117.5 {y+2.5} {{name={p} dir={d}}}\n')
        o.append(f'L 4 -120 {y} -100 {y} {{}}\n')
        o.append(f'T {{{p}}} -95 {y-6} 0 0 0.2 0.2 {{}}\n')
    o.append(f'T {{@symname}} -90 {h-10} 0 0 0.25 0.25 {{}}\nT {{@name}} -90 -40 0 0 0.25 0.25 {{}}\n')
    open(path, 'w').write(''.join(o))
