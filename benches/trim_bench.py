"""trim bench: the whole Durac reference trimmed by its own procedure, then measured.

One libngspice process a corner or sample, so one mismatch draw serves every step. The
procedure sees ITEST readings only (design review R6): I_PTAT and I_CTAT at -40, 27 and 105 C,
then the output array steered to ITEST at 27 C. With the test mode off it prints, as signoff
reads them ("name = value"):
  iout_err_pct         load-diode current at 27 C, 3.3 V, error from 10 uA
  tc_dev_pct           max |I(T) - I(27)| / I(27), 3.3 V, -40..105 C in 5 C steps
  line_pct             (max - min) / I(3.3 V), VDD 3.0..3.6 V at the corner's temperature
  psr_1mhz_pct_per_v, psr_20mhz_pct_per_v   |i_ac| / I_dc per volt of VDD, corner vdd and temperature
and for the datasheet slope_code, level_code, untrimmed_err_pct, itest_vs_load_pct and the
1 MHz ripple contributions (R4). Checks of R9: every analysis makes a fresh plot with results of
the expected length; the chosen codes are re-applied and IOUT re-read exactly; I_P(105)/I_P(27)
must lie in 1.2..1.3 to show that the temperature moved. Any failure exits non-zero.
"""
import math
import os
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))

import dcwalk  # noqa: E402
import fixture  # noqa: E402
import measure  # noqa: E402
from spice import NgSpice, SpiceError  # noqa: E402
from trim import procedure  # noqa: E402

T_TRIM = procedure.T_POINTS
T_GRID = np.arange(-40.0, 105.0 + 0.1, 5.0)
T_GRID = np.union1d(T_GRID, [27.0])
VDD_NOM = 3.3
VDD_LINE = (3.0, 3.15, 3.3, 3.45, 3.6)
T_RAMP = 10e-6
UNTRIMMED = (64, 128)            # slope and level codes before trim (share 1, gain 1/2 + 1/2)
RIPPLE_CAPS = {                  # wire loads whose 1 MHz ripple share is printed (R4)
    "cw_isum": "xtop.xslope.cw_isum",
    "cw_diode": "xtop.xlevel.cw_diode",
    "cw_iout": "xtop.xlevel.cw_iout",
}


class Bench:
    """The macro in its fixture, moved from condition to condition by continuation."""

    def __init__(self, ng, work, header, netlist, vdd_ramp):
        self.ng = ng
        def deck(ramp_to):
            source = f"VDD VDD 0 dc {VDD_NOM} ac 1 pwl(0 0 {T_RAMP} {ramp_to})"
            return lambda extra: fixture.top_deck("Durac bench: durac_top in its fixture", header, netlist,
                                                  VDD_NOM, source=source, extra=extra)
        # the power-up ramps to 3.3 V, where the operating points start; the loaded deck's ramp
        # (the start-up bench's transient) goes to vdd_ramp
        self.walk = dcwalk.Walker(ng, deck(vdd_ramp), work, deck_pass1=deck(VDD_NOM))
        self.walk.set_code = fixture.set_code
        self.walk.set_fraction = fixture.set_pin_fraction

    def start(self):
        t = time.time()
        self.walk.codes = dict(fixture.bits("SLOPE", fixture.SLOPE_BITS, UNTRIMMED[0]),
                               **fixture.bits("LEVEL", fixture.LEVEL_BITS, UNTRIMMED[1]),
                               **fixture.TEST_MODES["off"])
        values = self.walk.power_up()
        self.walk.vdd = VDD_NOM
        self.walk.load(values)
        self.walk.solve()
        print(f"# powered up and loaded in {time.time() - t:.1f} s")

    def set_temp(self, t):
        self.walk.temp_to(t)

    def set_vdd(self, v):
        self.walk.vdd_to(v)

    def codes(self, slope=None, level=None, test=None):
        values = {}
        if slope is not None:
            values.update(fixture.bits("SLOPE", fixture.SLOPE_BITS, slope))
        if level is not None:
            values.update(fixture.bits("LEVEL", fixture.LEVEL_BITS, level))
        if test is not None:
            values.update(fixture.TEST_MODES[test])
        # code changes are made at 27 C, where they converge from the last solution
        t = self.walk.temp
        if any(self.walk.codes.get(k) != v for k, v in values.items()) and t != 27.0:
            self.walk.temp_to(27.0)
        self.walk.codes_to(values)
        if t != self.walk.temp:
            self.walk.temp_to(t)

    def read(self, what):
        """A current of the last operating point."""
        if what == "itest":
            # VTEST sits between the 1 kOhm and ground: current flows from ITEST into it
            return float(self.ng.vec("i(vtest)", 1)[0])
        if what == "iout":
            return float(self.ng.vec("i(vload)", 1)[0])
        if what == "idd":
            return float(-self.ng.vec("i(vdd)", 1)[0])
        raise ValueError(what)

    def op_read(self, what):
        """A fresh operating point at the present state, then the current."""
        self.walk.solve()
        return self.read(what)


def trim_codes(b):
    """The procedure's three steps on ITEST readings, at 3.3 V; returns (slope, level, readings)."""
    b.set_vdd(VDD_NOM)
    # step 1: I_PTAT and I_CTAT on ITEST at the three trim temperatures (one mode at a time,
    # walked over temperature)
    found = {}
    for mode in ("ptat", "ctat"):
        b.codes(test=mode)
        for t in (27.0, -40.0, 105.0):
            b.set_temp(t)
            found[(mode, t)] = b.op_read("itest")
        b.set_temp(27.0)
    rows = []
    for t in T_TRIM:
        ip, ic = found[("ptat", t)], found[("ctat", t)]
        rows.append((t, ip, ic))
        print(f"# reading T={t:g} C: I_PTAT={ip * 1e6:.5f} uA, I_CTAT={ic * 1e6:.5f} uA")
    ip27 = [r[1] for r in rows if r[0] == 27.0][0]
    ip105 = [r[1] for r in rows if r[0] == 105.0][0]
    ratio = ip105 / ip27
    print(f"ip_ratio_105_27 = {ratio:.5f}")
    if not 1.2 <= ratio <= 1.3:
        raise SystemExit(f"I_P(105)/I_P(27) = {ratio:.4f} outside 1.2..1.3: the temperature did not move")

    # step 2: the slope code from the readings
    readings = procedure.check_readings(rows)
    slope = procedure.slope_code(readings)
    print(f"# slope: best share {slope.k_best:.4f}, predicted deviation {slope.predicted_dev * 100:.3f} %")

    # step 3: the level code from the output array on ITEST at 27 C
    b.set_temp(27.0)
    b.codes(slope=slope.code, test="out")
    itest_at = {}

    def read_output(code):
        b.codes(level=code)
        itest_at[code] = b.op_read("itest")
        return itest_at[code]
    level = procedure.level_code(read_output)

    return slope, level, itest_at


def over_temperature(b):
    """IOUT at 3.3 V over the grid: walked down from 27 C to -40 C, then up to 105 C."""
    b.set_temp(27.0)
    values = {27.0: b.read("iout")}
    for t in sorted((t for t in T_GRID if t < 27.0), reverse=True):
        b.set_temp(float(t))
        values[float(t)] = b.read("iout")
    b.set_temp(27.0)
    for t in sorted(t for t in T_GRID if t > 27.0):
        b.set_temp(float(t))
        values[float(t)] = b.read("iout")
    b.set_temp(27.0)
    temps = sorted(values)
    return values, measure.tc_deviation_pct(temps, [values[t] for t in temps])


def untrimmed(b):
    """The untrimmed macro (slope 64, level 128) over temperature, before the trim: printed for
    the datasheet's untrimmed spread beside the trimmed one."""
    _, dev = over_temperature(b)
    print(f"untrimmed_tc_dev_pct = {dev:.6g}", flush=True)


def run():
    t0 = time.time()
    header, netlist = fixture.signoff_files()
    vdd_corner, t_corner = fixture.corner()
    work = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    ng = NgSpice(os.path.join(work, "ngspice_trim.log"))
    b = Bench(ng, work, header, netlist, VDD_NOM)
    b.start()
    out = {}
    # untrimmed output, 27 C, at the codes it powered up with (slope 64, level 128)
    print(f"untrimmed_err_pct = {(b.read('iout') / procedure.TARGET_A - 1) * 100:.6g}", flush=True)
    untrimmed(b)

    slope, level, itest_at = trim_codes(b)

    # trimmed, test off: the load-diode current at 27 C, 3.3 V
    b.codes(slope=slope.code, level=level.code, test="off")
    iout = b.read("iout")
    idd = b.read("idd")
    # R9: re-apply the codes and re-read
    b.codes(slope=slope.code, level=level.code, test="off")
    again = b.op_read("iout")
    if abs(again / iout - 1) > 1e-6:
        raise SystemExit(f"re-applied codes read {again!r} against {iout!r}: the circuit did not hold its state")
    out["iout_err_pct"] = (iout / procedure.TARGET_A - 1) * 100
    out["itest_vs_load_pct"] = (itest_at[level.code] / iout - 1) * 100
    out["slope_code"] = slope.code
    out["level_code"] = level.code
    out["iout_27c_ua"] = iout * 1e6
    out["idd_op_ua"] = (idd - iout) * 1e6

    # over temperature at 3.3 V
    values, out["tc_dev_pct"] = over_temperature(b)
    out["tc_cold_pct"] = (values[-40.0] / iout - 1) * 100
    out["tc_hot_pct"] = (values[105.0] / iout - 1) * 100

    # line at the corner's temperature
    b.set_temp(t_corner)
    line = {}
    for v in sorted(VDD_LINE, reverse=True):
        if v <= VDD_NOM:
            b.set_vdd(v)
            line[v] = b.read("iout")
    b.set_vdd(VDD_NOM)
    for v in sorted(VDD_LINE):
        if v > VDD_NOM:
            b.set_vdd(v)
            line[v] = b.read("iout")
    vs = sorted(line)
    out["line_pct"] = measure.line_pct(vs, [line[v] for v in vs], VDD_NOM)

    # ripple at the corner's supply and temperature: ac 1 V on VDD
    b.set_vdd(vdd_corner)
    i_dc = b.read("iout")
    b.walk._renode()
    total = ac_ripple(ng)
    out["psr_1mhz_pct_per_v"] = measure.ripple_pct_per_v(total[0], i_dc)
    out["psr_20mhz_pct_per_v"] = measure.ripple_pct_per_v(total[1], i_dc)
    # gate lines against VDD at 1 MHz (design review R3: each within 0.4 mV per V)
    ng.analysis("ac lin 1 1meg 1meg", "ac")
    vdd_ac = ng.vec("v(vdd)", 1)[0]
    for name in ("pgp", "pgc"):
        out[f"ripple_vsg_{name}_mv_per_v"] = abs(ng.vec(f"v(xtop.{name})", 1)[0] - vdd_ac) * 1e3
    # contributions at 1 MHz: each wire load's share by removing it (R4); the rest is the gate
    # lines and the devices' own capacitance
    rest = total[0]
    shares = {}
    for name, path in RIPPLE_CAPS.items():
        ng.cmd(f"alter c.{path} c=1e-21")
        without = ac_ripple(ng)[0]
        ng.cmd(f"alter c.{path} c={CAP_VALUES[name]}")
        shares[name] = total[0] - without
        rest -= shares[name]
    shares["rest"] = rest
    for name, share in shares.items():
        out[f"ripple_{name}_pct_per_v"] = measure.ripple_pct_per_v(share, i_dc)
    out["ripple_sum_pct_per_v"] = sum(out[f"ripple_{n}_pct_per_v"] for n in shares)

    for k, v in out.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    print(f"# trim bench time {time.time() - t0:.1f} s")
    ng.close()


CAP_VALUES = {"cw_isum": "12f", "cw_diode": "12f", "cw_iout": "8f"}


def ac_ripple(ng):
    """Output ripple current phasors at 1 MHz and 20 MHz, 1 V ac on VDD."""
    ng.analysis("ac lin 1 1meg 1meg", "ac")
    a = ng.vec("i(vload)", 1)[0]
    ng.analysis("ac lin 1 20meg 20meg", "ac")
    b = ng.vec("i(vload)", 1)[0]
    return a, b


if __name__ == "__main__":
    try:
        run()
    except (SpiceError, procedure.TrimError, measure.MeasureError) as exc:
        print(f"trim bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
