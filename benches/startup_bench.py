"""startup bench: the trimmed reference powered up from zero.

The procedure's codes first (the trim steps on ITEST readings, as in the trim bench, from a
power-up at 27 C and 3.3 V), then at the corner's temperature a plain transient deck from zero:
VDD ramps 0 to the corner's supply in 10 us (the tester's 1.0 V on ITEST with it), run to 100 us
with a 1 ns first step (gear, reltol 1e-4 from the header). DURAC_RAMP_S sets a slower ramp for the
trimmed power-up alone (for example 1e-3; default the plan's 10 us, which the sign-off runs keep); the
run then lasts the ramp and 90 us more. Prints
  ramp_us            the trimmed power-up's supply ramp
  live_vdd_v, live_us   VDD and time at the last entry of IOUT into +-1 % of its end value (on a
                     ramp of the plan, after its end: then VDD is the corner's supply)
  settle_us          last exit of IOUT from +-1 % of its end value, after the ramp's end
  iout_end_err_pct   end value against 10 uA
  idd_ua             VDD current less IOUT, mean of the last 10 us
  slope_code, level_code, and the untrimmed power-up's figures with the prefix untrimmed_
and exits non-zero when the trimmed end value is not within 5 % of 10 uA (the untrimmed one: 30 %),
so a dead reference never reads as settled (design review R9).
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
import steps  # noqa: E402
from macro import T_RAMP, UNTRIMMED, main, open_run  # noqa: E402
from trim import procedure  # noqa: E402
from trim_bench import T_REF, VDD_NOM, trim_codes  # noqa: E402

T_STOP = 100e-6
T_MEAN = 10e-6
T_AFTER = 90e-6          # a slow ramp's run: the ramp and this much more
DEAD = 0.05               # the trimmed output must end within 5 % of 10 uA (R9)
DEAD_UNTRIMMED = 0.30     # untrimmed, the process spread alone moves it about 7 %: a live check only


def ramp_time():
    """The trimmed power-up's supply ramp: DURAC_RAMP_S, else the plan's T_RAMP; refuses a garbled
    or non-positive value."""
    text = os.environ.get("DURAC_RAMP_S", "")
    if not text:
        return T_RAMP
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"DURAC_RAMP_S={text!r} is not a number of seconds")
    if not value > 0:
        raise SystemExit(f"DURAC_RAMP_S={text!r} must be positive")
    return value


def figures(wave, label, dead=DEAD, ramp=T_RAMP, vdd=None):
    """settle_us, iout_end_err_pct and idd_ua of a power-up's table (settling counted from the end of
    the ramp); refuses an end value more than `dead` (a share) from 10 uA. With vdd, also the VDD
    and time from which IOUT stays within +-1 % of its end value (live_vdd_v, live_us)."""
    t = np.asarray(wave[next(iter(wave))])
    iout = np.asarray(wave["i(vload)"])
    idd = -np.asarray(wave["i(vdd)"])
    end = iout[-1]
    err = (end / procedure.TARGET_A - 1) * 100
    print(f"{label}iout_end_err_pct = {err:.6g}", flush=True)
    if not abs(err) <= dead * 100:
        raise SystemExit(f"IOUT ends at {end * 1e6:.4f} uA, not within {dead * 100:g} % of 10 uA: "
                         "the reference did not start")
    settle = measure.settle_time(t, iout, ramp, 0.01)
    if vdd is not None:
        live = measure.settle_time(t, iout, 0.0, 0.01)
        print(f"{label}live_us = {live * 1e6:.6g}", flush=True)
        print(f"{label}live_vdd_v = {vdd * min(live / ramp, 1.0):.6g}", flush=True)
    last = t >= t[-1] - T_MEAN
    idd_mean = np.trapezoid(idd[last] - iout[last], t[last]) / (t[last][-1] - t[last][0])
    print(f"{label}settle_us = {settle * 1e6:.6g}", flush=True)
    print(f"{label}idd_ua = {idd_mean * 1e6:.6g}", flush=True)


def run():
    m, vdd_corner, t_corner, t0 = open_run()
    folder = m.folder
    # the untrimmed power-up at 27 C, 3.3 V: the trim's starting state; printed, judged by nothing
    wave = m.power_up(fixture.pin_levels(*UNTRIMMED, "off"), VDD_NOM, T_REF, T_STOP)
    figures(wave, "untrimmed_", dead=DEAD_UNTRIMMED)
    m.op(fixture.pin_levels(*UNTRIMMED, "off"), T_REF, VDD_NOM, name="untrimmed")
    slope, level, _, _ = trim_codes(m)
    print(f"slope_code = {slope.code}")
    print(f"level_code = {level.code}")
    # the procedure's codes, powered up from zero at the corner's supply and temperature, on the
    # plan's ramp or on DURAC_RAMP_S's
    ramp = ramp_time()
    print(f"ramp_us = {ramp * 1e6:.6g}", flush=True)
    wave = m.power_up(fixture.pin_levels(slope.code, level.code, "off"), vdd_corner, t_corner,
                      max(T_STOP, ramp + T_AFTER), ramp=ramp)
    figures(wave, "", ramp=ramp, vdd=vdd_corner)
    print(f"# start-up bench: {m.n} ngspice steps, {m.seconds:.1f} s in ngspice, {time.time() - t0:.1f} s in all")


if __name__ == "__main__":
    main(run, "start-up")
