"""Durac's blocks measured at their boundaries: the coefficients of the Verilog-A model
(model/durac.va) and the mirrors' bit weights.

The macro runs in its own fixture (benches/fixture.py) with one ammeter added, VISUM, between the
slope mirror's output and the level mirror's input: a copy of netlist/durac_top.sp written in the
run's folder with that one line more. Each figure is one block's transfer, taken in the macro
with its real neighbours as sources and loads:

  generator and slope mirror  I_P(T) = ISUM at SLOPE 0;  I_C(T) = ISUM(SLOPE 64) - ISUM(SLOPE 0)
                              sw_k = (ISUM(SLOPE 2^k) - ISUM(0)) / I_C at the temperature of the step
  level mirror                gain(L) = IOUT / ISUM: lg0 at LEVEL 0, lw_k = gain(2^k) - gain(0),
                              and gain(128) over temperature (lt1, lt2)
  test sense                  r_P(T) = ITEST(ptat) / I_P(T);  r_C(T) = ITEST(ctat) / I_C(T)

Every step is one of benches/macro.py's (a Newton operating point from the last solution, or a
`dc temp` sweep from one), so a failed or fallback analysis is refused there.
"""
import os

import numpy as np

import fixture
import measure
import steps

ISUM = "i(v.xtop.visum)"       # the ammeter's current: ISUM sourced by the slope mirror
LOAD = "i(vload)"
TEST = "i(vtest)"
T_REF = 27.0
VDD_NOM = 3.3
LEVEL_AT = 128                 # the level code of the slope steps
SLOPE_AT = 64                  # the slope code of the level steps (ISUM about 10 uA)
POLY_ORDER = 4                 # I_P(T), I_C(T): relative polynomial in (T - 27 C)
RATIO_ORDER = 2                # gain(T), r_P(T), r_C(T)


def probed_top(folder):
    """netlist/durac_top.sp with VISUM between ISUM and the level mirror's input, written in
    `folder`; returns the parents' paths for Macro.parents."""
    src = os.path.join(fixture.ROOT, "netlist", "durac_top.sp")
    with open(src) as f:
        lines = f.read().splitlines()
    out, done = [], 0
    for line in lines:
        words = line.split()
        if words and words[0].upper() == "XLEVEL":
            if words[3] != "ISUM":
                raise SystemExit(f"netlist/durac_top.sp: XLEVEL's third port is {words[3]}, not ISUM")
            words[3] = "ISUM_L"
            out += ["* the model bench's ammeter: ISUM sourced by the slope mirror into the level mirror",
                    "VISUM ISUM ISUM_L dc 0", " ".join(words)]
            done += 1
        else:
            out.append(line)
    if done != 1:
        raise SystemExit("netlist/durac_top.sp: no single XLEVEL line to probe")
    path = os.path.join(folder, "durac_top_probed.sp")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")
    return [os.path.join(fixture.ROOT, "netlist", "durac_gen.sp"), path]


def rel_poly(temps, values, order):
    """values(T) = v0 (1 + c1 dt + ... + c_order dt^order), dt = T - 27 C, least squares; returns
    (v0, [c1 .. c_order], largest relative residual)."""
    t = np.asarray(temps, dtype=float) - T_REF
    y = np.asarray(values, dtype=float)
    if t.size < order + 2 or not np.all(np.isfinite(y)):
        raise measure.MeasureError(f"a fit of order {order} needs {order + 2} finite points, got {t.size}")
    p = np.polyfit(t, y, order)[::-1]           # lowest power first
    v0 = p[0]
    if v0 == 0:
        raise measure.MeasureError("the fitted value at 27 C is zero")
    resid = float(np.max(np.abs(np.polyval(p[::-1], t) - y) / np.abs(y)))
    return float(v0), [float(c / v0) for c in p[1:]], resid


def codes(slope, level, test="off"):
    return fixture.pin_levels(slope, level, test)


def slope_weights(m, temp, vdd, level=LEVEL_AT, name="slope"):
    """ISUM at SLOPE 0, each single bit and 64 (operating points from the last solution, which must
    be at (temp, vdd)); returns (isum at 0, I_C, [sw_0 .. sw_6]) with sw_6 = 1 by I_C's definition."""
    isum = {}
    for code in [0] + [1 << k for k in range(fixture.SLOPE_BITS)]:
        _, (value,), _ = m.op(codes(code, level), temp, vdd, [ISUM], name=f"{name}{code}")
        isum[code] = value
    i_c = isum[SLOPE_AT] - isum[0]
    if not isum[0] > 0 or not i_c > 0:
        raise steps.StepError(f"ISUM reads {isum[0]!r} A at SLOPE 0 and {isum[SLOPE_AT]!r} A at 64: "
                              "the generators are not live")
    return isum[0], i_c, [(isum[1 << k] - isum[0]) / i_c for k in range(fixture.SLOPE_BITS)]


def level_weights(m, temp, vdd, slope=SLOPE_AT, name="level"):
    """IOUT / ISUM at LEVEL 0, each single bit and 128 (as slope_weights); returns (lg0, [lw_0 .. lw_7])."""
    gain = {}
    for code in [0] + [1 << k for k in range(fixture.LEVEL_BITS)]:
        _, (i_out, i_sum), _ = m.op(codes(slope, code), temp, vdd, [LOAD, ISUM], name=f"{name}{code}")
        if not i_sum > 0:
            raise steps.StepError(f"ISUM reads {i_sum!r} A at LEVEL {code}: the generators are not live")
        gain[code] = i_out / i_sum
    return gain[0], [gain[1 << k] - gain[0] for k in range(fixture.LEVEL_BITS)]


def curves(m, vdd=VDD_NOM, readings=None, name="blk"):
    """The temperature curves, each a `dc temp` sweep over -40..105 C from the last solution (27 C):
    ISUM at SLOPE 0 and 64 with the output at LEVEL 128, and (unless `readings`, the trim bench's
    {mode: {T: ITEST}} from the same state, is given) ITEST in the ptat and ctat modes. Returns
    {T: (I_P, I_C, gain128, ITEST ptat, ITEST ctat, IOUT)}, IOUT being the output at the untrimmed
    codes (SLOPE 64, LEVEL 128), and leaves the state at 27 C."""
    home = m.snapshot()
    found = {}
    for slope in (0, SLOPE_AT):
        m.restore(home)
        found[slope] = m.sweep_temp(codes(slope, LEVEL_AT), vdd, [ISUM, LOAD], name=f"{name}_s{slope}")
    if readings is None:
        readings = {}
        for mode in ("ptat", "ctat"):
            m.restore(home)
            values = m.sweep_temp(codes(SLOPE_AT, LEVEL_AT, mode), vdd, [TEST], name=f"{name}_{mode}")
            readings[mode] = {t: v[0] for t, v in values.items()}
    m.restore(home)
    out = {}
    temps = sorted(found[0])
    for mode in ("ptat", "ctat"):
        if sorted(readings[mode]) != temps:
            raise steps.StepError(f"the {mode} readings are at {len(readings[mode])} temperatures, "
                                  f"the ISUM sweeps at {len(temps)}")
    for t in temps:
        i_p = found[0][t][0]
        i_c = found[SLOPE_AT][t][0] - i_p
        i_sum, i_out = found[SLOPE_AT][t]
        out[t] = (i_p, i_c, i_out / i_sum, readings["ptat"][t], readings["ctat"][t], i_out)
    return out


def coefficients(table, slope_w, level_w):
    """The model's coefficients (model/durac.va's parameter names) from curves() and the weights
    at 27 C; returns (params, fit residuals {name: largest relative residual})."""
    temps = sorted(table)
    col = {name: [table[t][i] for t in temps] for i, name in enumerate(("ip", "ic", "g", "tp", "tc"))}
    params, resid = {}, {}
    for name in ("ip", "ic"):
        v0, c, resid[name] = rel_poly(temps, col[name], POLY_ORDER)
        params[f"{name}0"] = v0
        params.update({f"{name}{k + 1}": ck for k, ck in enumerate(c)})
    _, c, resid["gain"] = rel_poly(temps, col["g"], RATIO_ORDER)
    params.update({f"lt{k + 1}": ck for k, ck in enumerate(c)})
    for name, num, den in (("rp", "tp", "ip"), ("rc", "tc", "ic")):
        v0, c, resid[name] = rel_poly(temps, [a / b for a, b in zip(col[num], col[den])], RATIO_ORDER)
        params[f"{name}0"] = v0
        params.update({f"{name}{k + 1}": ck for k, ck in enumerate(c)})
    params.update({f"sw{k}": w for k, w in enumerate(slope_w)})
    lg0, lw = level_w
    params["lg0"] = lg0
    params.update({f"lw{k}": w for k, w in enumerate(lw)})
    return params, resid
