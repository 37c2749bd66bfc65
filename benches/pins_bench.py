"""pins bench: the switching point of one code pin of each group, on the whole macro (R13, R26).

The state at the corner's supply and temperature (untrimmed codes, test off; benches/macro.py,
reach), then one plain deck a pin: from that solution, SLOPE0, LEVEL0 and TEST_EN are each swept in turn from
VSS to VDD through their 1 kOhm (10 mV steps, `dc` on the pin's source) while the other pins keep
their levels. Prints, for each group, the pin voltage at which its first inverter's output crosses
VDD/2 as a share of VDD (sw_slope_frac, sw_level_frac, sw_test_frac), and each switched cascode
gate's level with the pin at VSS and at VDD (slope_cg_lo_v, slope_cg_hi_v, level_cg_lo_v,
level_cg_hi_v, test_cg_lo_v, test_cg_hi_v) beside its line (vcp_v, vcl_v).

The sweep passes through pin levels that rail-level drivers never hold: between the two skewed
switching points of a pin both the pull-up and the pass of a cascode gate are off, and an NMOS
floor holds the gate a threshold below its line.
"""
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))

import fixture  # noqa: E402
import measure  # noqa: E402
import steps  # noqa: E402
from macro import UNTRIMMED, main, open_run, print_figures  # noqa: E402

# pin swept, its first inverter's output, the cascode gate it switches, the line that gate takes
SWEPT = {"slope": ("SLOPE0", "xtop.xslope.slope0_b", "xtop.xslope.cg0", "xtop.vcp"),
         "level": ("LEVEL0", "xtop.xlevel.level0_b", "xtop.xlevel.cg0", "xtop.xlevel.vcl"),
         "test": ("TEST_EN", "xtop.xtest.test_en_b", "xtop.xtest.cgp", "xtop.vcp")}
STEP_V = 0.01


def run():
    m, vdd, temp, t0 = open_run()
    folder = m.folder
    codes = fixture.pin_levels(*UNTRIMMED, "off")
    for group, (pin, *_rest) in SWEPT.items():
        if codes[pin]:
            raise SystemExit(f"{pin} is 1 at the untrimmed codes: the sweep expects it at 0")
    m.reach(codes, temp, vdd)
    out = {}
    n_expected = int(round(vdd / STEP_V)) + 1
    for group, (pin, inv, cg, line) in SWEPT.items():
        # one process a pin, each from the powered-up solution
        src = f"vsw_{pin.lower()}"
        body = ["op", f"dc {src} 0 {vdd:g} {STEP_V:g}",
                f"let a = v({inv})", f"let g = v({cg})", f"let l = v({line})",
                f"wrdata {group}_sweep.txt a g l"]
        deck = m._deck(f"Durac pin sweep: {pin}", codes, body, f"VDD VDD 0 dc {vdd:g}", vdd=vdd)
        old = f"R_{pin} {pin} 0 1k"
        if old not in deck:
            raise SystemExit(f"the fixture no longer drives {pin} as '{old}'")
        deck = deck.replace(old, f"R_{pin} {pin} SW_{pin} 1k\nVSW_{pin} SW_{pin} 0 dc 0")
        _, _, sec = steps.run(folder, f"pins_{group}", deck)
        print(f"# step pins_{group}: {sec:.1f} s")
        table = steps.read_table(os.path.join(folder, f"{group}_sweep.txt"))
        v = table[next(iter(table))]
        if len(v) != n_expected or abs(v[-1] - vdd) > 1e-6:
            raise steps.StepError(f"the {group} sweep holds {len(v)} points to {v[-1]:g} V, expected "
                                  f"{n_expected} to {vdd:g} V")
        out[f"sw_{group}_frac"] = measure.crossing(v, table["a"], vdd / 2) / vdd
        out[f"{group}_cg_lo_v"] = table["g"][0]
        out[f"{group}_cg_hi_v"] = table["g"][-1]
        out[f"{group}_line_v"] = table["l"][-1]
    print_figures(out)
    print(f"# pins bench: {m.n + 3} ngspice steps, {time.time() - t0:.1f} s")


if __name__ == "__main__":
    main(run, "pins")
