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

Then the test pins' pull-downs (design review R30): from that state the three test pins driven
high (Newton operating points at the corner's supply and, in 0.05 V steps, at 3.6 V: the current a
tester's high draws); then the trim procedure's codes (trim_bench.trim_codes, as the start-up bench
takes them) and two power-ups from zero at the corner's supply and temperature, to 100 us as the
start-up bench's: TEST_EN, TEST_SEL1 and TEST_SEL0 left open (no drive, each pin's pad 0.5 pF to
each rail: benches/fixture.py), then driven low. The pads carry an open pin up with the supply ramp
towards half of VDD, the steering dead band where IOUT is dead, and durac_test_sense's pull-downs
must take it back to 0. Prints
  open_pins_iout_err_pct      IOUT at the open power-up's end against 10 uA
  open_pins_dev_pct           that end against the driven power-up's end, %
  open_pins_settle_us, driven_settle_us   each power-up's settling (after the ramp, +-1 %)
  open_v_test_en, open_v_test_sel1, open_v_test_sel0   each open pin's voltage at the end
  pulldown_ua_test_en ...     each pull-down's current with its pin driven high at the corner's
                              supply; pulldown36_ua_* the same at 3.6 V; pulldown36_sum_ua their sum
and exits non-zero when the open power-up's IOUT does not end within 5 % of 10 uA.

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
from macro import T_RAMP as T_SUPPLY_RAMP, UNTRIMMED, main, open_run, print_figures  # noqa: E402
from startup_bench import DEAD, T_STOP  # noqa: E402
from trim import procedure  # noqa: E402
from trim_bench import T_POWERUP, T_REF, VDD_NOM, trim_codes  # noqa: E402

# pin swept, its first inverter's output, the cascode gate it switches, the line that gate takes
SWEPT = {"slope": ("SLOPE0", "xtop.xslope.slope0_b", "xtop.xslope.cg0", "xtop.vcp"),
         "level": ("LEVEL0", "xtop.xlevel.level0_b", "xtop.xlevel.cg0", "xtop.xlevel.vcl"),
         "test": ("TEST_EN", "xtop.xtest.test_en_b", "xtop.xtest.cgp", "xtop.vcp")}
T_HOLD = 2e-6       # pin at VSS before the ramp
T_RAMP = 20e-6      # each ramp, VSS to VDD and back
T_TOP = 3e-6        # hold at VDD, and at VSS after the falling ramp
T_MAXSTEP = 10e-9   # largest time step, as the power-up's (benches/macro.py): 1.8 mV of pin at 3.6 V
# the pull-down of each test pin in durac_test_sense (its drain on the pin)
PULLDOWN = {"TEST_EN": "xmpde", "TEST_SEL1": "xmpd1", "TEST_SEL0": "xmpd0"}
V_HIGH = 3.6        # the supply's top: the pull-downs' current from a tester's high is read there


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
    n_ramps = len(SWEPT)
    out.update(open_pins(m, vdd, temp))
    print_figures(out)
    print(f"# pins bench: {m.n + n_ramps} ngspice steps, {time.time() - t0:.1f} s")


def with_tests(codes, value):
    """The codes with the three test pins set to value (None: open)."""
    return dict(codes, **{p: value for p in fixture.TEST_PINS})


def pulldown_ua(pin):
    """Expression: the pull-down's drain current on pin, in uA."""
    return f"1e6*abs(@n.xtop.xtest.{PULLDOWN[pin]}.nsg13_hv_nmos[ids])"


def open_pins(m, vdd, temp):
    """The pull-downs' current from a tester's high, from the state at the corner; then the trimmed
    macro powered up with the test pins open and with them driven low (R30); returns the figures."""
    out = {}
    t0 = time.time()
    pins = [p.lower() for p in fixture.TEST_PINS]
    # the three pins at 1 (test mode 1x) from the state at the corner (untrimmed codes: the
    # pull-downs do not depend on them), at the corner's supply, then the supply up to 3.6 V in
    # 0.05 V steps
    high = with_tests(fixture.pin_levels(*UNTRIMMED, "off"), 1)
    _, values, _ = m.op(high, temp, vdd, [pulldown_ua(p) for p in fixture.TEST_PINS], name="pins_high")
    for p, v in zip(pins, values):
        out[f"pulldown_ua_{p}"] = v
    at_high = m.supply_to(high, temp, V_HIGH, prints=[pulldown_ua(p) for p in fixture.TEST_PINS],
                          name="high")[V_HIGH]
    for p, v in zip(pins, at_high):
        out[f"pulldown36_ua_{p}"] = v
    out["pulldown36_sum_ua"] = sum(at_high)
    # the procedure's codes, as the start-up bench takes them
    base = fixture.pin_levels(*UNTRIMMED, "off")
    m.power_up(base, VDD_NOM, T_REF, T_POWERUP)
    m.op(base, T_REF, VDD_NOM, name="untrimmed")
    slope, level, _, _ = trim_codes(m)
    out["open_slope_code"] = slope.code
    out["open_level_code"] = level.code
    # power-ups from zero at the corner: the pins open, then driven low; each read at its end (an
    # operating point at -40 C from a power-up's end failed Newton, with or without the pull-downs)
    driven = fixture.pin_levels(slope.code, level.code, "off")
    opened = with_tests(driven, None)
    wave = m.power_up(opened, vdd, temp, T_STOP)
    t = np.asarray(wave[next(iter(wave))])
    iout = np.asarray(wave["i(vload)"])
    i_open = iout[-1]
    out["open_pins_iout_err_pct"] = (i_open / procedure.TARGET_A - 1) * 100
    for p in pins:
        out[f"open_v_{p}"] = m.state[p]
    if not abs(out["open_pins_iout_err_pct"]) <= DEAD * 100:
        print_figures(out)
        raise SystemExit(f"with the test pins open IOUT ends at {i_open * 1e6:.4f} uA, not within "
                         f"{DEAD * 100:g} % of 10 uA: IOUT is not live")
    out["open_pins_settle_us"] = measure.settle_time(t, iout, T_SUPPLY_RAMP, 0.01) * 1e6
    wave = m.power_up(driven, vdd, temp, T_STOP)
    i_low = wave["i(vload)"][-1]
    out["driven_settle_us"] = measure.settle_time(np.asarray(wave[next(iter(wave))]), np.asarray(wave["i(vload)"]),
                                                  T_SUPPLY_RAMP, 0.01) * 1e6
    out["open_pins_dev_pct"] = (i_open / i_low - 1) * 100
    print(f"# open pins: {time.time() - t0:.1f} s")
    return out
