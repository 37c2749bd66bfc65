#!/usr/bin/env python3
"""Write the xschem leaf cells durac_cores, durac_cascode_bias, durac_startup (.sch/.sym).
Devices are placed on a grid with a lab_pin on every pin; nets connect by label."""
import sys, os
# Writes xschem/durac_cores.sch/.sym, xschem/durac_cascode_bias.sch/.sym and
# xschem/durac_startup.sch/.sym (generated files: edit this script, then run
# `python3 xschem/gen/generator_cells.py xschem`).
P = 'sg13g2_pr/'
PIN = {  # pin offsets from the symbol origin (kit symbols)
    'pmos': {'D': (20, 30), 'G': (-20, 0), 'S': (20, -30), 'B': (20, 0)},
    'nmos': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'npn': {'C': (20, -30), 'B': (-20, 0), 'E': (20, 30), 'S': (20, 0)},
    'res': {'P': (0, -30), 'M': (0, 30)},
    'cap': {'P': (0, -30), 'M': (0, 30)},
}
SYM = {'pmos': P + 'sg13_hv_pmos.sym', 'nmos': P + 'sg13_hv_nmos.sym', 'npn': P + 'npn13G2.sym',
       'res': P + 'rppd.sym', 'cap': P + 'cap_cmim.sym'}


class Sch:
    def __init__(self, name, ports, title):
        self.name, self.ports, self.lines = name, ports, []
        self.x, self.y = 0, 0
        self.text(title, 0, -200, 0.4)
        for i, (p, d) in enumerate(ports):
            self.lines.append(f'C {{{d}pin.sym}} {-300} {i * 40} 0 0 {{name=p{i + 1} lab={p}}}')

    def text(self, s, x, y, size=0.2):
        s = s.replace('{', '(').replace('}', ')')
        self.lines.append(f'T {{{s}}} {x} {y} 0 0 {size} {size} {{}}')

    def dev(self, kind, name, pins, x, y, note=None, **a):
        attrs = {'name': name}
        if kind in ('pmos', 'nmos'):
            attrs.update(w=a['w'], l=a['l'], ng=a.get('ng', 1), m=a.get('m', 1),
                         model='sg13_hv_' + kind, spiceprefix='X')
        elif kind == 'npn':
            # self-heating off (selft=0): a core npn dissipates about 3 uW, 0.03 K through its
            # 11 kK/W; the VBIC thermal node stalls the solver at cold and in a supply ramp
            attrs.update(model='npn13G2', spiceprefix='X', Nx='"1 selft=0"')
        elif kind == 'res':
            attrs.update(w=a['w'], l=a['l'], model='rppd', body='VSS', spiceprefix='X', b=0,
                         m=1)
        elif kind == 'cap':
            attrs.update(model='cap_cmim', w=a['w'], l=a['l'], m=a.get('m', 1),
                         spiceprefix='X')
        at = ' '.join(f'{k}={v}' for k, v in attrs.items())
        self.lines.append(f'C {{{SYM[kind]}}} {x} {y} 0 0 {{{at}}}')
        for pin, net in pins.items():
            dx, dy = PIN[kind][pin]
            self.lines.append(f'C {{lab_pin.sym}} {x + dx} {y + dy} 0 {1 if dx > 0 else 0} '
                              f'{{name=l{len(self.lines)} lab={net}}}')
        if note:
            self.text(note, x + 60, y - 20)

    def write(self, d):
        with open(os.path.join(d, self.name + '.sch'), 'w') as f:
            f.write('v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n')
            f.write('\n'.join(self.lines) + '\n')
        # symbol: pins in port order, left side
        n = len(self.ports)
        h = 20 * n + 20
        s = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}',
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             'V {}', 'S {}', 'E {}',
             f'P 4 5 -60 -20 80 -20 80 {h - 20} -60 {h - 20} -60 -20 {{}}',
             f'T {{@symname}} -50 {h - 15} 0 0 0.25 0.25 {{}}',
             'T {@name} -50 -40 0 0 0.25 0.25 {}']
        for i, (p, pd) in enumerate(self.ports):
            y = 20 * i
            dirn = {'i': 'in', 'o': 'out', 'io': 'inout'}[pd]
            s.append(f'B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={p} dir={dirn}}}')
            s.append(f'L 4 -80 {y} -60 {y} {{}}')
            s.append(f'T {{{p}}} -55 {y - 6} 0 0 0.2 0.2 {{}}')
        with open(os.path.join(d, self.name + '.sym'), 'w') as f:
            f.write('\n'.join(s) + '\n')


def series(sch, kind, base, n, a, b, x0, y0, dx, note=None, **kw):
    """n separate segments in series from net a to net b."""
    nets = [a] + [f'{base.lower()}_{i}' for i in range(1, n)] + [b]
    for i in range(n):
        pins = {'P': nets[i], 'M': nets[i + 1]} if kind == 'res' else None
        if kind == 'res':
            sch.dev('res', f'{base}{i + 1}', pins, x0 + dx * i, y0,
                    note if i == 0 else f'{base} segment {i + 1} of {n}: the same unit segment', **kw)
    return nets




BCOPY = 4
BN1 = dict(w='1u', l='4u'); BN2 = dict(w='2u', l='4u'); BRATIO = 2
BD = dict(w='1u', l='8u')
BDNOTE = 'VCP diode, W0.3 L8: strong inversion near its zero-TC point, VSG about unit Vsd + cascode VSG'
NW = 10
SENSEP, SENSEC = 8, 6
INJ = dict(w='8u', l='1u', m=16); INJNOTE = ('injection limit 16 x W8 L1: about 30 uA from the reference, '
       'more than a starved OTA output stage sources, so no starved DC state remains')
VLIM = dict(w='4u', l='1u'); VNOTE = 'VCP pull-down limit W4 L1'

# ---- cell contents; sizes with their reasons as comments beside the devices ----
OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), '..')
U = dict(w='1u', l='4u')      # unit PMOS
UC = dict(w='1u', l='1u')     # unit cascode
RSEG = dict(w='1u', l='17u')  # one rppd unit segment, about 4.44 kOhm at 27 C
NRP, NRC = 3, 26              # R_PTAT, R_CTAT segments in series

# ===================== durac_cores =====================
c = Sch('durac_cores', [('VDD', 'io'), ('VSS', 'io'), ('VCP', 'i'), ('PGP', 'i'), ('PGC', 'i'),
                        ('VA', 'o'), ('VB', 'o'), ('VD', 'o'), ('VR', 'o')],
        'durac_cores: PTAT (Q1 : 8 x Q2, R_PTAT) and CTAT (Q3 on a PTAT copy, R_CTAT) cores, '
        'cascoded unit cells')
x = 0
for k, (gate, out, what) in enumerate([('PGP', 'VA', 'M1: I_P into Q1'),
                                       ('PGP', 'VB', 'M2: I_P into R_PTAT + Q2'),
                                       ('PGP', 'VD', 'M3: PTAT copy biases Q3 (R12)'),
                                       ('PGC', 'VR', 'M4: I_C into R_CTAT')]):
    i = k + 1
    c.dev('pmos', f'M{i}', {'S': 'VDD', 'G': gate, 'D': f'n{i}', 'B': 'VDD'},
          x, 0, f'{what}; 64 fingers of the unit W1 L4 (w=64u ng=64): the unit cell of every '
          'copy; the kit draws its mismatch with 1/sqrt(w l), as 64 averaged units',
          w='64u', l='4u', ng=64)
    c.dev('pmos', f'M{i}C', {'S': f'n{i}', 'G': 'VCP', 'D': out, 'B': 'VDD'},
          x, 100, 'cascode, 64 fingers W1 L1 on VCP, as in the copies (R5): same unit Vsd',
          w='64u', l='1u', ng=64)
    x += 500
c.dev('npn', 'Q1', {'C': 'VA', 'B': 'VA', 'E': 'VSS', 'S': 'VSS'}, 0, 300,
      'Q1: one npn13G2 unit, diode; centre of the 3 x 3 array')
series(c, 'res', 'RP', NRP, 'VB', 'VQ2', 500, 300, 120,
       'R_PTAT: 3 unit segments in series, about 13.3 kOhm: I_P = VT ln8 / R_PTAT, about 4 uA',
       **RSEG)
c.dev('npn', 'Q2[7:0]', {'C': 'VQ2', 'B': 'VQ2', 'E': 'VSS', 'S': 'VSS'}, 500, 500,
      'Q2: 8 separate npn13G2 units (ratio 8, each with its own IS draw)')
c.dev('npn', 'Q3', {'C': 'VD', 'B': 'VD', 'E': 'VSS', 'S': 'VSS'}, 1000, 300,
      'Q3: one npn13G2 unit on the PTAT copy: VD = VBE(I_P)')
series(c, 'res', 'RC', NRC, 'VR', 'VSS', 1500, 300, 80,
       'R_CTAT: 26 unit segments in series, about 115 kOhm: I_C = VBE3 / R_CTAT, about 6 uA; '
       'same segment as R_PTAT so they track', **RSEG)
c.dev('cap', 'CBP', {'P': 'VDD', 'M': 'PGP'}, 0, 700,
      'MIM 2 x 26 x 26 um, about 2 pF: PGP follows VDD at high frequency', w='26u', l='26u', m=2)
c.dev('cap', 'CBC', {'P': 'VDD', 'M': 'PGC'}, 300, 700,
      'MIM 2 x 26 x 26 um, about 2 pF: PGC follows VDD at high frequency', w='26u', l='26u', m=2)
c.write(OUT)

# ===================== durac_cascode_bias =====================
b = Sch('durac_cascode_bias', [('VDD', 'io'), ('VSS', 'io'), ('PGP', 'i'), ('VCP', 'o')],
        'durac_cascode_bias: VCP = VDD - VSG of a low-W/L PMOS diode fed from a PGP copy')
b.dev('pmos', 'MB', {'S': 'VDD', 'G': 'PGP', 'D': 'NG', 'B': 'VDD'}, 0, 0,
      f'PGP copy, {BCOPY} units W1 L4 (m, no matching needed): about {BCOPY*62.5:.0f} nA '
      'at 27 C, PTAT', w='1u', l='4u', m=BCOPY)
b.dev('nmos', 'MN1', {'D': 'NG', 'G': 'NG', 'S': 'VSS', 'B': 'VSS'}, 0, 200,
      'NMOS diode of the copy, long L for matching to MN2', **BN1)
b.dev('nmos', 'MN2', {'D': 'VCP', 'G': 'NG', 'S': 'VSS', 'B': 'VSS'}, 400, 200,
      f'sink {BRATIO}x the copy out of the VCP diode', **BN2)
b.dev('pmos', 'MD', {'S': 'VDD', 'G': 'VCP', 'D': 'VCP', 'B': 'VDD'}, 400, 0,
      BDNOTE, **BD)
b.dev('cap', 'CV', {'P': 'VDD', 'M': 'VCP'}, 800, 0,
      'MIM 26 x 26 um, about 1 pF: VCP follows VDD at high frequency', w='26u', l='26u')
b.write(OUT)

# ===================== durac_startup =====================
s = Sch('durac_startup', [('VDD', 'io'), ('VSS', 'io'), ('PGP', 'io'), ('PGC', 'io'),
                          ('VCP', 'io')],
        'durac_startup: current-injection start-up; senses each gate line with a copy, '
        'injects into a line whose current is below about 20 %, pulls VCP down meanwhile')
nets = ['VDD'] + [f'w{i}' for i in range(1, NW)] + ['NB']
for i in range(NW):
    s.dev('pmos', f'MW{i + 1}', {'S': nets[i], 'G': 'NB', 'D': nets[i + 1], 'B': 'VDD'},
          120 * i, 0, f'weak reference: {NW} x W0.3 L10 PMOS in series as one long diode '
          '(L 100 um): about 180 nA at 27 C, 130-210 nA over corners' if i == 0 else f'part {i + 1} of {NW} of the long diode',
          w='0.3u', l='10u')
s.dev('nmos', 'MWN', {'D': 'NB', 'G': 'NB', 'S': 'VSS', 'B': 'VSS'}, 0, 200,
      'NMOS diode of the reference, W2 L4: the sinks are W1 L4, half its current', w='2u', l='4u')
for k, (line, nsense, tag) in enumerate([('PGP', SENSEP, 'P'), ('PGC', SENSEC, 'C')]):
    x0 = 0 + 900 * k
    y0 = 500
    s.dev('pmos', f'MS{tag}', {'S': 'VDD', 'G': line, 'D': f'S{tag}', 'B': 'VDD'}, x0, y0,
          f'sense copy on {line}, {nsense} units W1 L4 (m): trips at about 20 % of nominal '
          'against the reference sink; in triode once running, so it draws only the sink',
          w='1u', l='4u', m=nsense)
    s.dev('nmos', f'MR{tag}', {'D': f'S{tag}', 'G': 'NB', 'S': 'VSS', 'B': 'VSS'}, x0, y0 + 150,
          'reference sink W1 L4: about 90 nA', w='1u', l='4u')
    s.dev('pmos', f'MI{tag}P', {'S': 'VDD', 'G': f'S{tag}', 'D': f'K{tag}', 'B': 'VDD'},
          x0 + 300, y0, 'inverter, W1 L1: K high while the line carries too little current',
          w='1u', l='1u')
    s.dev('nmos', f'MI{tag}N', {'D': f'K{tag}', 'G': f'S{tag}', 'S': 'VSS', 'B': 'VSS'},
          x0 + 300, y0 + 150, 'inverter N W1 L1: pulls K low once the line carries its current', w='1u', l='1u')
    s.dev('nmos', f'MK{tag}', {'D': line, 'G': f'K{tag}', 'S': f'X{tag}', 'B': 'VSS'},
          x0 + 600, y0, f'injection switch on {line}: off once running (gate at VSS)',
          w='1u', l='1u')
    s.dev('nmos', f'ML{tag}', {'D': f'X{tag}', 'G': 'NB', 'S': 'VSS', 'B': 'VSS'},
          x0 + 600, y0 + 150, INJNOTE, **INJ)
s.dev('nmos', 'MKVP', {'D': 'VCP', 'G': 'KP', 'S': 'XV', 'B': 'VSS'}, 0, 1000,
      'VCP pull-down while either line is starting', w='1u', l='1u')
s.dev('nmos', 'MKVC', {'D': 'VCP', 'G': 'KC', 'S': 'XV', 'B': 'VSS'}, 300, 1000, 'VCP pull-down while the CTAT line starts, W1 L1 switch',
      w='1u', l='1u')
s.dev('nmos', 'MLV', {'D': 'XV', 'G': 'NB', 'S': 'VSS', 'B': 'VSS'}, 300, 1150, VNOTE, **VLIM)
s.write(OUT)
