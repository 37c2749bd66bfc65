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

import fixture  # noqa: E402
import measure  # noqa: E402
from spice import NgSpice, SpiceError  # noqa: E402
from trim import procedure  # noqa: E402

T_TRIM = procedure.T_POINTS
T_GRID = np.arange(-40.0, 105.0 + 0.1, 5.0)
T_GRID = np.union1d(T_GRID, [27.0])
VDD_NOM = 3.3
VDD_LINE = (3.0, 3.15, 3.3, 3.45, 3.6)
UNTRIMMED = (64, 128)            # slope and level codes before trim (share 1, gain 1/2 + 1/2)
RIPPLE_CAPS = {                  # wire loads whose 1 MHz ripple share is printed (R4)
    "cw_isum": "xtop.xslope.cw_isum",
    "cw_diode": "xtop.xlevel.cw_diode",
    "cw_iout": "xtop.xlevel.cw_iout",
}


class Bench:
    def __init__(self, ng, vdd_corner, t_corner):
        self.ng = ng
        self.vdd_corner = vdd_corner
        self.t_corner = t_corner
        self.temp = None
        self.vdd = None

    def set_temp(self, t):
        if t != self.temp:
            self.ng.cmd(f"option temp={t}")
            self.temp = t

    def set_vdd(self, v):
        if v != self.vdd:
            self.ng.cmd(f"alter vdd dc={v}")
            self.vdd = v

    def op_read(self, what):
        """One operating point; returns the current into the tester (ITEST) or the load (IOUT)."""
        self.ng.op()
        if what == "itest":
            # VTEST sits between the 1 kOhm and ground: current flows from ITEST into it
            return float(self.ng.vec("i(vtest)", 1)[0])
        if what == "iout":
            return float(self.ng.vec("i(vload)", 1)[0])
        if what == "idd":
            return float(-self.ng.vec("i(vdd)", 1)[0])
        raise ValueError(what)


def trim_codes(ng, b):
    """The procedure's three steps on ITEST readings, at 3.3 V; returns (slope, level, readings)."""
    b.set_vdd(VDD_NOM)
    # step 1: I_PTAT and I_CTAT on ITEST at the three trim temperatures
    rows = []
    for t in T_TRIM:
        b.set_temp(t)
        fixture.set_codes(ng, test="ptat")
        ip = b.op_read("itest")
        fixture.set_codes(ng, test="ctat")
        ic = b.op_read("itest")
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
    fixture.set_codes(ng, slope=slope.code, test="out")
    itest_at = {}

    def read_output(code):
        fixture.set_codes(ng, level=code)
        itest_at[code] = b.op_read("itest")
        return itest_at[code]
    level = procedure.level_code(read_output)

    return slope, level, itest_at


def run():
    t0 = time.time()
    header, netlist = fixture.signoff_files()
    vdd_corner, t_corner = fixture.corner()
    work = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    deck = os.path.join(work, "trim_top.cir")
    with open(deck, "w") as f:
        f.write(fixture.top_deck("Durac trim bench: durac_top in its fixture", header, netlist, VDD_NOM))
    ng = NgSpice(os.path.join(work, "ngspice_trim.log"))
    ng.cmd(f"source {deck}")
    b = Bench(ng, vdd_corner, t_corner)
    b.set_vdd(VDD_NOM)
    fixture.set_codes(ng, slope=UNTRIMMED[0], level=UNTRIMMED[1], test="off")

    out = {}
    # untrimmed output, 27 C
    b.set_temp(27.0)
    out["untrimmed_err_pct"] = (b.op_read("iout") / procedure.TARGET_A - 1) * 100

    slope, level, itest_at = trim_codes(ng, b)

    # trimmed, test off: the load-diode current
    fixture.set_codes(ng, slope=slope.code, level=level.code, test="off")
    iout = b.op_read("iout")
    # R9: re-apply the codes and re-read exactly
    fixture.set_codes(ng, slope=slope.code, level=level.code, test="off")
    again = b.op_read("iout")
    if again != iout:
        raise SystemExit(f"re-applied codes read {again!r} against {iout!r}: the circuit did not hold its state")
    idd = b.op_read("idd")
    out["iout_err_pct"] = (iout / procedure.TARGET_A - 1) * 100
    out["itest_vs_load_pct"] = (itest_at[level.code] / iout - 1) * 100
    out["slope_code"] = slope.code
    out["level_code"] = level.code
    out["iout_27c_ua"] = iout * 1e6
    out["idd_op_ua"] = (idd - iout) * 1e6

    # over temperature at 3.3 V
    values = []
    for t in T_GRID:
        b.set_temp(float(t))
        values.append(b.op_read("iout"))
    out["tc_dev_pct"] = measure.tc_deviation_pct(T_GRID, values)
    i_cold, i_hot = values[0], values[-1]
    out["tc_cold_pct"] = (i_cold / iout - 1) * 100
    out["tc_hot_pct"] = (i_hot / iout - 1) * 100

    # line at the corner's temperature
    b.set_temp(t_corner)
    line = []
    for v in VDD_LINE:
        b.set_vdd(v)
        line.append(b.op_read("iout"))
    out["line_pct"] = measure.line_pct(VDD_LINE, line, VDD_NOM)

    # ripple at the corner's supply and temperature: ac 1 V on VDD
    b.set_vdd(vdd_corner)
    b.set_temp(t_corner)
    i_dc = b.op_read("iout")
    total = ac_ripple(ng)
    # gate lines against VDD at 1 MHz (design review R3: each within 0.4 mV per V)
    ng.analysis("ac lin 1 1meg 1meg", "ac")
    vdd_ac = ng.vec("v(vdd)", 1)[0]
    for line in ("pgp", "pgc"):
        out[f"ripple_vsg_{line}_mv_per_v"] = abs(ng.vec(f"v(xtop.{line})", 1)[0] - vdd_ac) * 1e3
    out["psr_1mhz_pct_per_v"] = measure.ripple_pct_per_v(total[0], i_dc)
    out["psr_20mhz_pct_per_v"] = measure.ripple_pct_per_v(total[1], i_dc)
    # contributions at 1 MHz: each wire load's share by removing it (R4), the rest is the
    # gate lines and the devices' own capacitance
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
