"""The bench around durac_top, as the plan's Pins and Benches sections set it.

IOUT sources into a diode-connected sg13_hv NMOS (W 4 um, L 1 um) with 2 pF of route; ITEST is
held at 1.0 V through 1 kOhm (the tester); each code pin is driven from a VDD-level source
through 1 kOhm: a pin is a pair of resistors to VDD and to VSS, one 1 kOhm and one 1 TOhm, so a
code changes by `alter` in the loaded circuit and follows VDD when the supply moves.
"""
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SLOPE_BITS = 7
LEVEL_BITS = 8
TEST_PINS = ("TEST_EN", "TEST_SEL1", "TEST_SEL0")
CODE_PINS = ([f"SLOPE{i}" for i in range(SLOPE_BITS)] + [f"LEVEL{i}" for i in range(LEVEL_BITS)]
             + list(TEST_PINS))
TOP_PINS = ["VDD", "VSS", "IOUT", "ITEST"] + CODE_PINS
R_ON, R_OFF = "1k", "1T"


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


def pins_lines():
    lines = []
    for pin in CODE_PINS:
        lines.append(f"RH_{pin} {pin} VDD {R_OFF}")
        lines.append(f"RL_{pin} {pin} 0 {R_ON}")
    return lines


def top_deck(title, header, netlist, vdd, source=None, extra=()):
    """durac_top in its bench; source replaces the supply line (the start-up ramp)."""
    parents = [os.path.join(ROOT, "netlist", f) for f in ("durac_gen.sp", "durac_top.sp")]
    for p in parents:
        if not os.path.isfile(p):
            raise SystemExit(f"missing parent netlist {p}")
    lines = [f"* {title}",
             f".include {header}", f".include {netlist}"] + [f".include {p}" for p in parents] + [
        source or f"VDD VDD 0 dc {vdd} ac 1",
        "XTOP " + " ".join("0" if p == "VSS" else p for p in TOP_PINS) + " durac_top",
        "* IOUT load: diode-connected hv NMOS W 4 um L 1 um with 2 pF of route; VLOAD reads its drain current",
        "VLOAD IOUT NLOAD dc 0",
        "XMLOAD NLOAD NLOAD 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1",
        "CLOAD IOUT 0 2p",
        "* tester on ITEST: 1.0 V through 1 kOhm; VTEST reads the current into the tester",
        "RTEST ITEST NTEST 1k",
        "VTEST NTEST 0 dc 1.0",
    ] + pins_lines() + list(extra) + [".end"]
    return "\n".join(lines) + "\n"


def set_code(ng, pins_values):
    """pins_values: {pin: 0 or 1}. One alter a resistor."""
    for pin, value in pins_values.items():
        if pin not in CODE_PINS or value not in (0, 1):
            raise ValueError(f"bad code pin {pin}={value}")
        ng.cmd(f"alter rh_{pin.lower()} = {R_ON if value else R_OFF}")
        ng.cmd(f"alter rl_{pin.lower()} = {R_OFF if value else R_ON}")


def set_pin_fraction(ng, pin, frac):
    """A code pin part-way between VSS (0) and VDD (1), by the two resistors; used to carry an
    operating point through a code change (0 and 1 are the fixture's own values)."""
    if pin not in CODE_PINS or not 0 <= frac <= 1:
        raise ValueError(f"bad code pin {pin}={frac}")
    if frac <= 0:
        rh, rl = R_OFF, R_ON
    elif frac >= 1:
        rh, rl = R_ON, R_OFF
    elif frac <= 0.5:
        rh, rl = f"{1e3 * (1 - frac) / frac:.6g}", R_ON
    else:
        rh, rl = R_ON, f"{1e3 * frac / (1 - frac):.6g}"
    ng.cmd(f"alter rh_{pin.lower()} = {rh}")
    ng.cmd(f"alter rl_{pin.lower()} = {rl}")


def bits(prefix, n, code):
    if not 0 <= code < 2 ** n:
        raise ValueError(f"{prefix} code {code} out of range")
    return {f"{prefix}{i}": (code >> i) & 1 for i in range(n)}


TEST_MODES = {"off": {"TEST_EN": 0, "TEST_SEL1": 0, "TEST_SEL0": 0},
              "ptat": {"TEST_EN": 1, "TEST_SEL1": 0, "TEST_SEL0": 0},
              "ctat": {"TEST_EN": 1, "TEST_SEL1": 0, "TEST_SEL0": 1},
              "out": {"TEST_EN": 1, "TEST_SEL1": 1, "TEST_SEL0": 0}}


def set_codes(ng, slope=None, level=None, test=None):
    """test: None leaves the test pins; 'off', 'ptat' (00), 'ctat' (01) or 'out' (1x)."""
    values = {}
    if slope is not None:
        values.update(bits("SLOPE", SLOPE_BITS, slope))
    if level is not None:
        values.update(bits("LEVEL", LEVEL_BITS, level))
    if test is not None:
        values.update({"off": {"TEST_EN": 0, "TEST_SEL1": 0, "TEST_SEL0": 0},
                       "ptat": {"TEST_EN": 1, "TEST_SEL1": 0, "TEST_SEL0": 0},
                       "ctat": {"TEST_EN": 1, "TEST_SEL1": 0, "TEST_SEL0": 1},
                       "out": {"TEST_EN": 1, "TEST_SEL1": 1, "TEST_SEL0": 0}}[test])
    set_code(ng, values)
