"""pins bench: the switching point of one code pin of each group, on the whole macro (R13, R26).

The state at the corner's supply and temperature (untrimmed codes, test off; benches/macro.py,
reach), then one plain deck a pin: from that solution, a transient in which SLOPE0, LEVEL0 or
TEST_EN (in turn, one deck each) is held at VSS for 2 us, ramped to VDD in 20 us through its
1 kOhm, held for 3 us, ramped back to VSS in 20 us and held for 3 us, while the other pins keep
their levels. At 180 mV/us or less a pin moves under 2 mV (0.06 % of VDD) in the inverter's
few-nanosecond delay, so each ramp reads a static switching point. Prints, for each group, the pin's voltage where its
first inverter's output crosses VDD/2 on the rising ramp, as a share of VDD (sw_slope_frac,
sw_level_frac, sw_test_frac) and on the falling one (sw_slope_down_frac ...; the inverters have no
hysteresis, so the two agree), and each switched cascode gate's level with the pin at VSS and at
VDD (slope_cg_lo_v, slope_cg_hi_v ...) beside its line with the pin at VDD (slope_line_v ...).

A transient, not a `dc` sweep of the pin: between the two skewed switching points of a pin both
the pull-up and the pass of a cascode gate are off and the gate is held only by an NMOS floor a
threshold below its line, and a `dc` sweep's Newton failed where the pass turns on (docs/failures.md,
items 31 and 32); the gate's capacitance carries it through that region in time.
"""
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))

import numpy as np  # noqa: E402

import fixture  # noqa: E402
import measure  # noqa: E402
import steps  # noqa: E402
from macro import UNTRIMMED, main, open_run, print_figures  # noqa: E402

# pin swept, its first inverter's output, the cascode gate it switches, the line that gate takes
SWEPT = {"slope": ("SLOPE0", "xtop.xslope.slope0_b", "xtop.xslope.cg0", "xtop.vcp"),
         "level": ("LEVEL0", "xtop.xlevel.level0_b", "xtop.xlevel.cg0", "xtop.xlevel.vcl"),
         "test": ("TEST_EN", "xtop.xtest.test_en_b", "xtop.xtest.cgp", "xtop.vcp")}
T_HOLD = 2e-6       # pin at VSS before the ramp
T_RAMP = 20e-6      # each ramp, VSS to VDD and back
T_TOP = 3e-6        # hold at VDD, and at VSS after the falling ramp
T_MAXSTEP = 10e-9   # largest time step, as the power-up's (benches/macro.py): 1.8 mV of pin at 3.6 V


def ramp_source(pin, vdd):
    """The pin's source: VSS, up to vdd, hold, back to VSS, hold (pwl)."""
    t1, t2 = T_HOLD, T_HOLD + T_RAMP
    t3, t4 = t2 + T_TOP, t2 + T_TOP + T_RAMP
    return (f"VSW_{pin} SW_{pin} 0 dc 0 pwl(0 0 {t1:g} 0 {t2:g} {vdd:g} {t3:g} {vdd:g} {t4:g} 0)",
            (t1, t2, t3, t4, t4 + T_TOP))


def run():
    m, vdd, temp, t0 = open_run()
    folder = m.folder
    codes = fixture.pin_levels(*UNTRIMMED, "off")
    for group, (pin, *_rest) in SWEPT.items():
        if codes[pin]:
            raise SystemExit(f"{pin} is 1 at the untrimmed codes: the sweep expects it at 0")
    m.reach(codes, temp, vdd)
    out = {}
    for group, (pin, inv, cg, line) in SWEPT.items():
        # one process a pin, each from the solution reached
        src, (t1, t2, t3, t4, t_end) = ramp_source(pin, vdd)
        body = [f"option temp={temp:g}", f"tran 1n {t_end:g} 0 {T_MAXSTEP:g}",
                f"wrdata {group}_ramp.txt v({pin}) v({inv}) v({cg}) v({line})"]
        deck = m._deck(f"Durac pin ramp: {pin}", codes, body, f"VDD VDD 0 dc {vdd:g}", vdd=vdd)
        old = f"R_{pin} {pin} 0 1k"
        if old not in deck:
            raise SystemExit(f"the fixture no longer drives {pin} as '{old}'")
        deck = deck.replace(old, f"R_{pin} {pin} SW_{pin} 1k\n{src}")
        _, _, sec = steps.run(folder, f"pins_{group}", deck)
        print(f"# step pins_{group}: {sec:.1f} s")
        table = steps.read_table(os.path.join(folder, f"{group}_ramp.txt"))
        t = table[next(iter(table))]
        if abs(t[-1] - t_end) > 1e-3 * t_end:
            raise steps.StepError(f"the {group} ramp stopped at {t[-1]:.4g} s of {t_end:g} s")
        pin_v, inv_v = table[f"v({pin.lower()})"], table[f"v({inv})"]
        cg_v, line_v = table[f"v({cg})"], table[f"v({line})"]
        out[f"sw_{group}_frac"] = measure.switching_point(t, pin_v, inv_v, vdd / 2, t1, t2) / vdd
        out[f"sw_{group}_down_frac"] = measure.switching_point(t, pin_v, inv_v, vdd / 2, t3, t4) / vdd
        out[f"{group}_cg_lo_v"] = float(np.interp(t1, t, cg_v))
        out[f"{group}_cg_hi_v"] = float(np.interp(t3, t, cg_v))
        out[f"{group}_line_v"] = float(np.interp(t3, t, line_v))
    print_figures(out)
    print(f"# pins bench: {m.n + 3} ngspice steps, {time.time() - t0:.1f} s")


if __name__ == "__main__":
    main(run, "pins")
