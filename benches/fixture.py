"""The bench around durac_top, as the plan's Pins and Benches sections set it, written as plain
ngspice decks.

IOUT sources into a diode-connected sg13_hv NMOS (W 4 um, L 1 um) with 2 pF of route; VLOAD reads
its drain current. ITEST is held by the tester at 1.0 V through 1 kOhm; VTEST reads the current
into the tester. Each code and test pin is driven through 1 kOhm from VDD (a 1) or VSS (a 0), so a
pin follows the supply in a supply sweep, a ramp or an ac run. A pin given None is left open (design
review R30): no drive resistor, only its pad (PAD_C_RAIL to each rail).
"""
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SLOPE_BITS = 7
LEVEL_BITS = 8
TEST_PINS = ("TEST_EN", "TEST_SEL1", "TEST_SEL0")
CODE_PINS = ([f"SLOPE{i}" for i in range(SLOPE_BITS)] + [f"LEVEL{i}" for i in range(LEVEL_BITS)]
             + list(TEST_PINS))
TOP_PINS = ["VDD", "VSS", "IOUT", "ITEST"] + CODE_PINS
PARENTS = ("durac_gen.sp", "durac_top.sp")
# An open pin's pad: its ESD diodes' junction capacitance, split between the rails, so that a
# supply ramp carries an undriven pin to about half of VDD (the steering dead band, R30) and the
# macro's pull-down must take it back to 0
PAD_C_RAIL = "0.5p"
TEST_MODES = {"off": {"TEST_EN": 0, "TEST_SEL1": 0, "TEST_SEL0": 0},
              "ptat": {"TEST_EN": 1, "TEST_SEL1": 0, "TEST_SEL0": 0},
              "ctat": {"TEST_EN": 1, "TEST_SEL1": 0, "TEST_SEL0": 1},
              "out": {"TEST_EN": 1, "TEST_SEL1": 1, "TEST_SEL0": 0}}


def signoff_files():
    """The header (models, corner, seed, temperature, vdd) and the leaves' netlist from signoff."""
    files = []
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(var)
        if not path or not os.path.isfile(path):
            raise SystemExit(f"{var} is not set to a file: run this bench through signoff")
        files.append(os.path.abspath(path))
    return files


def corner():
    """The corner's supply and temperature, as signoff sets them."""
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as exc:
        raise SystemExit(f"SIGNOFF_VDD or SIGNOFF_TEMP missing or garbled: {exc}")


def bits(prefix, n, code):
    if not 0 <= code < 2 ** n:
        raise ValueError(f"{prefix} code {code} out of range")
    return {f"{prefix}{i}": (code >> i) & 1 for i in range(n)}


def pin_levels(slope, level, test):
    """{pin: 0 or 1} for a slope code, a level code and a test mode (off, ptat, ctat, out)."""
    if test not in TEST_MODES:
        raise ValueError(f"unknown test mode {test!r}")
    return dict(bits("SLOPE", SLOPE_BITS, slope), **bits("LEVEL", LEVEL_BITS, level), **TEST_MODES[test])


# ngspice's operating point: direct Newton, then gmin stepping, then source stepping, then (by
# default) a transient op. Every bench refuses an operating point taken from that transient, so
# it is switched off (a step size of 0 deselects it): a failed step ends after its stepping, in
# counted iterations. NEWTON_ONLY, given after OP_STEPPING in a .control block, leaves direct
# Newton alone: for the steps whose row asks for Newton itself (op bench).
OP_STEPPING = "optran 1 1 1 0 2n 0"
NEWTON_ONLY = "optran 1 0 0 0 2n 0"

# Where the npn13G2 units sit in durac_top: durac_cores inside durac_gen
NPN_CELL, NPN_PATH = "durac_cores", "xtop.xgen.xcores"


def npn_instances(netlist, cell=NPN_CELL):
    """The npn13G2 instance names inside `cell`'s .subckt of a netlist file (schematic or
    extracted: the extracted view renames them), lower case as ngspice flattens them. A missing
    file, a missing cell or a cell with no npn13G2 is refused: the hot operating point needs them."""
    if not os.path.isfile(netlist):
        raise SystemExit(f"netlist {netlist} is missing")
    inside, found, seen_cell = False, [], False
    with open(netlist) as f:
        for raw in f:
            words = raw.split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                inside = len(words) > 1 and words[1].lower() == cell.lower()
                seen_cell = seen_cell or inside
            elif key == ".ends":
                inside = False
            elif inside and key.startswith("x"):
                model = next((w for w in reversed(words[1:]) if "=" not in w), "")
                if model.lower() == "npn13g2":
                    found.append(key)
    if not seen_cell:
        raise SystemExit(f"{netlist} holds no .subckt {cell}")
    if not found:
        raise SystemExit(f"{netlist}: .subckt {cell} holds no npn13G2")
    return found


def npn_off(netlist, cell=NPN_CELL, path=NPN_PATH):
    """.control lines that mark each npn13G2 of `cell` off before an operating point (design
    review R27). ngspice starts each VBIC junction of the kit's npn13G2 at a critical voltage
    computed from the card's nominal IS, not the temperature-scaled one, so direct Newton fails
    when hot (about 100 C and up); 'off' starts the junction at Vbe = 0 instead. It is a starting
    point, like a .nodeset: it changes no device, and the solution is the converged one."""
    return [f"alter @q.{path}.{inst}.qnpn13g2[off]=1" for inst in npn_instances(netlist, cell)]


# Each npn13G2 is marked off (npn_off) only in decks that solve at or above this temperature: the
# hot end is where ngspice's VBIC start fails (R27; kit notes: 100 C and up); at -40 C the same marks
# made every Newton step from the run's state fail (pins bench, slow_cold: a supply step at 3.25 V
# and the `dc temp` sweep's first point, where the unmarked deck converges in 2 s)
NPN_OFF_FROM_C = 60.0


# A .nodeset value under ngspice's vntol (1 uV) is written as 0: the power-up's transient end leaves
# sub-nanovolt residues on nodes held at VSS (a pin driven low and its pull-down, off stacks), and
# with a pull-down on the test pins a `dc temp` sweep's first point failed Newton from those
# residues (trim bench at slow_cold, pins bench at slow_cold and fast_hot) where the operating point
# just before it had converged; from 0 on those nodes the same decks converge
NODESET_FLOOR_V = 1e-6
_NODESET = re.compile(r"(v\([^)]+\)=)(\S+)")


def quiet_nodesets(line):
    """A .nodeset line with every value under NODESET_FLOOR_V in magnitude written as 0."""
    def floor(m):
        return m.group(1) + ("0" if abs(float(m.group(2))) < NODESET_FLOOR_V else m.group(2))
    return _NODESET.sub(floor, line) if line.lower().startswith(".nodeset") else line


def deck_temperature(header, body):
    """The highest temperature a deck solves at: its `option temp=` lines, else the header's .temp
    (signoff's corner), else 27 C."""
    temps = [float(line.split("=", 1)[1]) for line in body if line.replace(" ", "").lower().startswith("optiontemp=")]
    if temps:
        return max(temps)
    if os.path.isfile(header):
        with open(header) as f:
            for line in f:
                words = line.split()
                if len(words) >= 2 and words[0].lower() == ".temp":
                    return float(words[1])
    return 27.0


def top_deck(title, header, netlist, codes, body, supply="VDD VDD 0 dc 3.3 ac 1",
             tester="VTEST NTEST 0 dc 1.0", nodesets=(), parents=None, options=()):
    """durac_top in its fixture: `codes` is pin_levels(); `body` the .control section's lines;
    `parents` replaces the parent netlists' paths (the loop bench's probed durac_gen);
    `options`: .option lines of this deck alone (KLU for a power-up, benches/macro.py).
    A pin whose code is None is left open: its pad capacitance and no drive (R30).
    Each npn13G2 is marked off before the deck's first operating point (npn_off, R27) where the
    deck solves hot (NPN_OFF_FROM_C)."""
    parents = parents or [os.path.join(ROOT, "netlist", f) for f in PARENTS]
    for p in parents:
        if not os.path.isfile(p):
            raise SystemExit(f"missing parent netlist {p}")
    if set(codes) != set(CODE_PINS):
        raise ValueError("codes must set every code and test pin")
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {p}" for p in parents]
    lines += [
        supply,
        "XTOP " + " ".join("0" if p == "VSS" else p for p in TOP_PINS) + " durac_top",
        "* IOUT load: diode-connected hv NMOS W 4 um L 1 um with 2 pF of route; VLOAD reads its drain current",
        "VLOAD IOUT NLOAD dc 0",
        "XMLOAD NLOAD NLOAD 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1",
        "CLOAD IOUT 0 2p",
        "* the tester on ITEST: 1.0 V through 1 kOhm; VTEST reads the current into the tester",
        "RTEST ITEST NTEST 1k",
        tester,
        "* code and test pins: 1 kOhm to VDD (1) or to VSS (0); an open pin (None): its pad alone",
    ]
    for p in CODE_PINS:
        if codes[p] is None:
            lines += [f"CPAD_{p}_H {p} VDD {PAD_C_RAIL}", f"CPAD_{p}_L {p} 0 {PAD_C_RAIL}"]
        else:
            lines.append(f"R_{p} {p} {'VDD' if codes[p] else '0'} 1k")
    lines += [quiet_nodesets(line) for line in nodesets]
    lines += list(options)
    off = npn_off(netlist) if deck_temperature(header, body) >= NPN_OFF_FROM_C else []
    lines += [".control", "set wr_singlescale", "set wr_vecnames", OP_STEPPING] + off + list(body)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"
