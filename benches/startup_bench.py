"""startup bench: the trimmed reference powered up from zero.

The procedure's codes first (the trim steps on ITEST readings, as in the trim bench, in the same
loaded circuit), then at the corner's temperature a transient from zero: VDD ramps 0 to the
corner's supply in 10 us, run to 100 us with a 1 ns first step (gear, reltol 1e-4 from the
header). The transient starts from its own operating point at VDD = 0, where every node is at
zero: with uic the npn13G2 stops the run at 10 ps ('timestep too small'). Prints
  settle_us          last exit of IOUT from +-1 % of its end value, after the ramp's end
  iout_end_err_pct   end value against 10 uA
  idd_ua             VDD current less IOUT, mean of the last 10 us
and exits non-zero when the end value is not within 5 % of 10 uA, so a dead reference never
reads as settled (design review R9).
"""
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
from trim_bench import T_RAMP, VDD_NOM, Bench, trim_codes  # noqa: E402

T_STOP = 100e-6
T_MEAN = 10e-6
DEAD = 0.05


def power_up(ng, label):
    """The transient from zero at the present codes and temperature; prints LABEL figures."""
    ng.cmd("save time v(vdd) i(vload) i(vdd)")
    ng.analysis(f"tran 1n {T_STOP} 0 20n", "tran")
    t = ng.vec("time")
    n = t.size
    iout = ng.vec("i(vload)", n)
    idd = -ng.vec("i(vdd)", n)
    # from zero: the supply at 0 V and the output off (the tester's 1.0 V on ITEST still drives
    # the pin's junctions, so IDD is not zero at t = 0)
    if abs(ng.vec("v(vdd)", n)[0]) > 1e-9 or abs(iout[0]) > DEAD * procedure.TARGET_A:
        raise SystemExit(f"the transient did not start from zero: VDD {ng.vec('v(vdd)', n)[0]:.3g} V, "
                         f"IOUT {iout[0]:.3g} A at t = 0")
    if t[-1] < T_STOP * 0.999:
        raise SystemExit(f"the transient stopped at {t[-1]:.3g} s")
    end = iout[-1]
    err = (end / procedure.TARGET_A - 1) * 100
    print(f"{label}iout_end_err_pct = {err:.6g}", flush=True)
    if abs(err) > DEAD * 100:
        raise SystemExit(f"IOUT ends at {end * 1e6:.4f} uA, not within 5 % of 10 uA: the reference did not start")
    settle = measure.settle_time(t, iout, T_RAMP, 0.01)
    last = t >= t[-1] - T_MEAN
    # mean over time (the points are not evenly spaced)
    idd_mean = np.trapezoid(idd[last] - iout[last], t[last]) / (t[last][-1] - t[last][0])
    print(f"{label}settle_us = {settle * 1e6:.6g}", flush=True)
    print(f"{label}idd_ua = {idd_mean * 1e6:.6g}", flush=True)


def run():
    t0 = time.time()
    header, netlist = fixture.signoff_files()
    vdd_corner, t_corner = fixture.corner()
    work = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    ng = NgSpice(os.path.join(work, "ngspice_startup.log"))
    # first the untrimmed macro (slope 64, level 128): printed for the datasheet, judged by nothing
    deck = os.path.join(work, "startup_untrimmed.cir")
    with open(deck, "w") as f:
        f.write(fixture.top_deck("Durac start-up bench, untrimmed", header, netlist, VDD_NOM,
                                 source=f"VDD VDD 0 dc {VDD_NOM} pwl(0 0 {T_RAMP} {vdd_corner})"))
    ng.cmd(f"source {deck}")
    fixture.set_codes(ng, slope=64, level=128, test="off")
    ng.cmd(f"option temp={t_corner}")
    power_up(ng, "untrimmed_")
    ng.cmd("remcirc")
    # then the procedure's codes, and the transient again
    b = Bench(ng, work, header, netlist, vdd_corner)
    b.start()
    slope, level, _ = trim_codes(b)
    b.codes(slope=slope.code, level=level.code, test="off")
    b.set_temp(t_corner)
    print(f"slope_code = {slope.code}")
    print(f"level_code = {level.code}")
    power_up(ng, "")
    print(f"# start-up bench time {time.time() - t0:.1f} s")
    ng.close()


if __name__ == "__main__":
    try:
        run()
    except (SpiceError, procedure.TrimError, measure.MeasureError) as exc:
        print(f"startup bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
