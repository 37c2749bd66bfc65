"""trim bench: the whole Durac reference trimmed by its own procedure, then measured.

Plain ngspice decks, one `ngspice -b` process a step, in the run's folder ($SIGNOFF_DIR); each
deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and the parents (benches/macro.py). The
procedure sees ITEST readings only (design review R6): I_PTAT and I_CTAT at -40, 27 and 105 C,
then the output array steered to ITEST at 27 C. With the test mode off it prints, as signoff
reads them ("name = value"):
  iout_err_pct         load-diode current at 27 C, 3.3 V, error from 10 uA
  tc_dev_pct           max |I(T) - I(27)| / I(27), 3.3 V, -40..105 C in 1 C steps
  line_pct             (max - min) / I(3.3 V), VDD 3.0..3.6 V at the corner's temperature
  psr_1mhz_pct_per_v, psr_20mhz_pct_per_v   |i_ac| / I_dc per volt of VDD, corner supply and temperature
  idd_30_ua, idd_33_ua, idd_36_ua, idd_max_ua   VDD current less IOUT at 3.0, 3.3, 3.6 V and the
                       largest over 3.0..3.6 V, corner temperature, trimmed codes, test off (R28)
and for the datasheet slope_code, level_code, untrimmed_err_pct, untrimmed_tc_dev_pct,
itest_vs_load_pct, idd_op_ua and the ripple contributions at 1 and 20 MHz (R4): each wire
estimate's share, the rest and their sum, and each bias line's ripple against the rail that holds
it. Checks of R9 and R25: every
step refuses a failed or fallback analysis and a short sweep; the chosen codes are read again in a
separate process and must agree within 1e-6 of the value; I_P(105)/I_P(27) must lie in 1.2..1.3 to
show that the temperature moved. Any failure exits non-zero.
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
from trim import procedure  # noqa: E402

VDD_NOM = 3.3
VDD_LINE = [round(3.0 + 0.05 * k, 4) for k in range(13)]   # 3.0 .. 3.6 V
T_REF = 27.0
T_POWERUP = 40e-6
REREAD = 1e-6            # the same codes read in two processes agree within this share (R25)
RIPPLE_FILE = "ripple_ac.txt"   # written in the run's folder by the ripple step (docs/plots.py)
# estimated wire loads whose ripple share is printed at 1 and 20 MHz (R4): the instance's cap_cmim C1;
# the routes between the drawn leaves (netlist/durac_top.sp): the gate lines' and the ISUM and
# IOUT routes, each to VDD (_d) and to VSS (_s)
RIPPLE_CAPS = {
    "cw_pgp_d": "xtop.xcw_pgp_d",
    "cw_pgp_s": "xtop.xcw_pgp_s",
    "cw_pgc_d": "xtop.xcw_pgc_d",
    "cw_pgc_s": "xtop.xcw_pgc_s",
    "cw_isum_s": "xtop.xcw_isum_s",
    "cw_isum_d": "xtop.xcw_isum_d",
    "cw_iout_s": "xtop.xcw_iout_s",
    "cw_iout_d": "xtop.xcw_iout_d",
}


def trim_codes(m, log=print):
    """The procedure's three steps on ITEST readings at 3.3 V; returns (slope, level, output
    readings {level code: ITEST}, test-mode curves {mode: {T: ITEST}} over -40..105 C)."""
    # step 1: I_PTAT and I_CTAT on ITEST at the three trim temperatures, each mode one step (a
    # sweep over -40..105 C, of which the procedure reads the three points)
    curves = {}
    home = m.snapshot()          # each reading mode starts from the test-off solution
    for mode in ("ptat", "ctat"):
        m.restore(home)
        codes = fixture.pin_levels(UNTRIMMED[0], UNTRIMMED[1], mode)
        values = m.sweep_temp(codes, VDD_NOM, ["i(vtest)"], name=f"read_{mode}")
        curves[mode] = {t: v[0] for t, v in values.items()}
    rows = []
    for t in procedure.T_POINTS:
        ip, ic = curves["ptat"][round(t, 6)], curves["ctat"][round(t, 6)]
        rows.append((t, ip, ic))
        log(f"# reading T={t:g} C: I_PTAT={ip * 1e6:.5f} uA, I_CTAT={ic * 1e6:.5f} uA")
    ratio = curves["ptat"][105.0] / curves["ptat"][27.0]
    log(f"ip_ratio_105_27 = {ratio:.6g}")
    if not 1.2 <= ratio <= 1.3:
        raise SystemExit(f"I_P(105)/I_P(27) = {ratio:.4f} outside 1.2..1.3: the temperature did not move")

    # step 2: the slope code from the readings
    slope = procedure.slope_code(procedure.check_readings(rows))
    log(f"# slope: best share {slope.k_best:.4f}, predicted deviation {slope.predicted_dev * 100:.3f} %")

    # step 3: the output array on ITEST at 27 C, one step a level code, from the test-off solution
    m.restore(home)
    itest_at = {}

    def read_output(code):
        _, (value,), _ = m.op(fixture.pin_levels(slope.code, code, "out"), T_REF, VDD_NOM, ["i(vtest)"],
                              name=f"level{code}")
        itest_at[code] = value
        return value
    level = procedure.level_code(read_output)
    m.restore(home)
    return slope, level, itest_at, curves


# bias lines whose ripple against their rail is printed at 1 and 20 MHz (mV per V of VDD): the
# gate lines and the PMOS-side lines follow VDD, the level mirror's input cascode bias VB follows VSS
RIPPLE_LINES = {
    "pgp": ("xtop.pgp", "vdd"),
    "pgc": ("xtop.pgc", "vdd"),
    "vcp": ("xtop.vcp", "vdd"),
    "vbc": ("xtop.xslope.vbc", "vdd"),
    "pgl": ("xtop.xlevel.pgl", "vdd"),
    "vcl": ("xtop.xlevel.vcl", "vdd"),
    "vbl": ("xtop.xlevel.vbl", "vdd"),
    "vb": ("xtop.xlevel.vb", None),
}
RIPPLE_F = {"": "1meg", "_20mhz": "20meg"}   # the shares' figure suffixes and their frequencies


def ripple():
    """Body lines of the ripple step (after its operating point), and the figures it prints."""
    body = ["let idc = i(vload)", "print idc", "ac lin 20 1meg 20meg",
            "let r1 = mag(i(vload)[0])", "let r20 = mag(i(vload)[19])",
            'print r1', 'print r20',
            "let re_total = real(i(vload)[0])", "let im_total = imag(i(vload)[0])",
            "print re_total", "print im_total",
            "let re_total_20mhz = real(i(vload)[19])", "let im_total_20mhz = imag(i(vload)[19])",
            "print re_total_20mhz", "print im_total_20mhz"]
    for name, (node, rail) in RIPPLE_LINES.items():
        for k, sfx in ((0, ""), (19, "_20mhz")):
            against = f" - v({rail})[{k}]" if rail else ""
            body += [f"let vsg_{name}{sfx} = mag(v({node})[{k}]{against})", f"print vsg_{name}{sfx}"]
    # the datasheet's ripple curve: |i_ac| per volt of VDD from 1 kHz to 100 MHz (docs/plots.py)
    body += ["ac dec 10 1k 100meg", "let ripple_a_per_v = mag(i(vload))", f"wrdata {RIPPLE_FILE} ripple_a_per_v"]
    # each wire estimate removed in turn, one ac run each whose first and last points are 1 and
    # 20 MHz (as the total's)
    for name, inst in RIPPLE_CAPS.items():
        body += [f"alter @c.{inst}.c1[w]=1e-3", "ac lin 20 1meg 20meg"]
        for sfx, k in (("", 0), ("_20mhz", 19)):
            body += [f"let re_{name}{sfx} = real(i(vload)[{k}])", f"let im_{name}{sfx} = imag(i(vload)[{k}])",
                     f"print re_{name}{sfx}", f"print im_{name}{sfx}"]
    return body


def run():
    m, vdd_corner, t_corner, t0 = open_run()
    folder = m.folder
    out = {}

    # power-up from zero at the untrimmed codes, 27 C, 3.3 V
    base = fixture.pin_levels(*UNTRIMMED, "off")
    m.power_up(base, VDD_NOM, T_REF, T_POWERUP)
    # untrimmed output at 27 C and over temperature (the datasheet's untrimmed spread)
    values = m.sweep_temp(base, VDD_NOM, ["i(vload)"], name="untrimmed")
    temps = sorted(values)
    out["untrimmed_err_pct"] = (values[T_REF][0] / procedure.TARGET_A - 1) * 100
    out["untrimmed_tc_dev_pct"] = measure.tc_deviation_pct(temps, [values[t][0] for t in temps], max_step=1.0)
    print(f"untrimmed_err_pct = {out['untrimmed_err_pct']:.6g}", flush=True)

    slope, level, itest_at, _ = trim_codes(m)
    codes = fixture.pin_levels(slope.code, level.code, "off")

    # trimmed, test off: the load-diode current over temperature at 3.3 V; the state at the
    # corner's temperature is kept for the line and ripple step
    keep = t_corner if t_corner in (-40.0, 105.0) else None
    values = m.sweep_temp(codes, VDD_NOM, ["i(vload)", "-i(vdd)"], keep_state_at=keep, name="trimmed")
    at_27 = m.t0_snap
    iout, idd = values[T_REF]
    temps = sorted(values)
    out["iout_err_pct"] = (iout / procedure.TARGET_A - 1) * 100
    out["tc_dev_pct"] = measure.tc_deviation_pct(temps, [values[t][0] for t in temps], max_step=1.0)
    out["tc_cold_pct"] = (values[-40.0][0] / iout - 1) * 100
    out["tc_hot_pct"] = (values[105.0][0] / iout - 1) * 100
    out["itest_vs_load_pct"] = (itest_at[level.code] / iout - 1) * 100
    out["idd_op_ua"] = (idd - iout) * 1e6
    out["slope_code"] = slope.code
    out["level_code"] = level.code
    out["iout_27c_ua"] = iout * 1e6

    # line (3.0..3.6 V) at the corner's temperature: the supply in 0.05 V steps, each an operating
    # point from the one before, down from 3.3 V and up from it
    if keep is None:
        m.restore(at_27)
        if t_corner != T_REF:
            raise SystemExit(f"corner temperature {t_corner:g} C is neither 27 C nor an end of the grid")
    at_corner_t = m.snapshot()
    line = {VDD_NOM: values[t_corner][0]} if t_corner in values else {}
    supply = {VDD_NOM: values[t_corner][1] - values[t_corner][0]} if t_corner in values else {}
    chains = {}
    for end in (min(VDD_LINE), max(VDD_LINE)):
        m.restore(at_corner_t)
        for v, (i, i_vdd) in m.supply_to(codes, t_corner, end, prints=("i(vload)", "-i(vdd)"), name="line").items():
            line[v] = i
            supply[v] = i_vdd - i
        chains[end] = m.snapshot()
    vs = sorted(line)
    if len(vs) != len(VDD_LINE) or any(abs(a - b) > 1e-6 for a, b in zip(vs, VDD_LINE)):
        raise steps.StepError(f"the supply points are {vs}, expected {VDD_LINE}")
    out["line_pct"] = measure.line_pct(vs, [line[v] for v in vs], VDD_NOM)
    # supply current less the output at the trimmed codes, test off, at the corner's temperature
    # over the same supply points (R28): at 3.0, 3.3 and 3.6 V, and the largest
    for v in (3.0, VDD_NOM, 3.6):
        out[f"idd_{int(round(v * 10))}_ua"] = supply[v] * 1e6
    out["idd_max_ua"] = max(supply.values()) * 1e6
    # ripple: ac 1 V on VDD at the corner's supply and temperature
    m.restore(chains[vdd_corner] if vdd_corner in chains else at_corner_t)
    step, (i_t,), figs = m.op(codes, t_corner, vdd_corner, ["i(vload)"], ripple(), name="ripple")
    i_dc = steps.need(figs, ["idc"], step)[0]
    r1, r20 = steps.need(figs, ["r1", "r20"], step)
    out["psr_1mhz_pct_per_v"] = measure.ripple_pct_per_v(r1, i_dc)
    out["psr_20mhz_pct_per_v"] = measure.ripple_pct_per_v(r20, i_dc)
    for name in RIPPLE_LINES:
        for sfx in RIPPLE_F:
            out[f"ripple_vsg_{name}{sfx}_mv_per_v"] = steps.need(figs, [f"vsg_{name}{sfx}"], step)[0] * 1e3
    # the wire loads are removed one after another: each share is the change its removal makes,
    # and what is left with all of them removed (the lines, the devices' own capacitance) is the
    # rest, so the shares add up to the total as phasors; at 1 MHz and at 20 MHz alike
    for sfx in RIPPLE_F:
        total = complex(*steps.need(figs, [f"re_total{sfx}", f"im_total{sfx}"], step))
        before = total
        shares = {}
        for name in RIPPLE_CAPS:
            without = complex(*steps.need(figs, [f"re_{name}{sfx}", f"im_{name}{sfx}"], step))
            shares[name] = before - without
            before = without
        shares["rest"] = before
        for name, share in shares.items():
            out[f"ripple_{name}{sfx}_pct_per_v"] = measure.ripple_pct_per_v(share, i_dc)
        out[f"ripple_sum{sfx}_pct_per_v"] = sum(out[f"ripple_{n}{sfx}_pct_per_v"] for n in shares)

    # R9, R25: the chosen codes read again at 27 C in a process of their own, from the 27 C solution
    m.restore(at_27)
    _, (again,), _ = m.op(codes, T_REF, VDD_NOM, ["i(vload)"], name="reread")
    if abs(again / iout - 1) > REREAD:
        raise SystemExit(f"the codes read again give {again!r} A against {iout!r} A: over {REREAD:g} apart")
    out["reread_ppm"] = (again / iout - 1) * 1e6

    print_figures(out)
    print(f"# trim bench: {m.n} ngspice steps, {m.seconds:.1f} s in ngspice, {time.time() - t0:.1f} s in all")


if __name__ == "__main__":
    main(run, "trim")
