"""Measurements of the Durac benches: settling, deviation over temperature, line, ripple, loop margins,
switching points, trim-array linearity, the model's agreement and the yield's band.

Each function refuses a missing, empty, non-finite or mis-shaped input with MeasureError, so a
failed simulation never reads as a met figure (design review R9).
"""
import numpy as np


class MeasureError(ValueError):
    pass


def _array(x, name, complex_ok=False):
    try:
        a = np.asarray(x, dtype=complex if complex_ok else float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: not numbers ({exc})")
    if a.ndim != 1 or a.size == 0:
        raise MeasureError(f"{name}: expected a non-empty list of numbers")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name}: holds a non-finite value")
    return a


def _record(x, y, xname, n_min):
    """A record of y against an increasing x: both finite, equal in length, at least n_min points."""
    x = _array(x, xname)
    y = _array(y, "signal")
    if x.size != y.size or x.size < n_min:
        raise MeasureError(f"{xname} and signal differ in length or hold under {n_min} points")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"the {xname} is not increasing")
    return x, y


def settle_time(t, y, t_start, tol=0.01):
    """Time after t_start of the last exit from a band of +-tol (share) about the end value.

    Returns 0 if y never leaves the band after t_start. Needs y's end value to be non-zero."""
    t, y = _record(t, y, "time", 3)
    if not t[0] <= t_start < t[-1]:
        raise MeasureError(f"start {t_start} outside the record {t[0]}..{t[-1]}")
    end = y[-1]
    if end == 0:
        raise MeasureError("end value is zero: nothing settled")
    outside = np.abs(y - end) > tol * abs(end)
    after = t >= t_start
    idx = np.nonzero(outside & after)[0]
    if idx.size == 0:
        return 0.0
    last = idx[-1]
    if last + 1 >= t.size:
        raise MeasureError("signal is outside the band at the end of the record")
    # interpolate the crossing back into the band between the last outside point and the next
    y0, y1 = abs(y[last] - end), abs(y[last + 1] - end)
    band = tol * abs(end)
    frac = (y0 - band) / (y0 - y1) if y0 != y1 else 0.0
    return float(t[last] + frac * (t[last + 1] - t[last]) - t_start)


def tc_deviation_pct(temps, values, t_ref=27.0, ends=(-40.0, 105.0), max_step=5.0):
    """Largest |I(T) - I(t_ref)| / I(t_ref) in %, on a grid that must hold both ends and t_ref."""
    temps = _array(temps, "temperatures")
    values = _array(values, "values")
    if temps.size != values.size:
        raise MeasureError("temperatures and values differ in length")
    order = np.argsort(temps)
    temps, values = temps[order], values[order]
    if np.any(np.diff(temps) <= 0):
        raise MeasureError("a temperature appears twice")
    for need in (ends[0], t_ref, ends[1]):
        if not np.any(np.isclose(temps, need)):
            raise MeasureError(f"the grid lacks {need} C")
    if temps[0] > ends[0] + 1e-9 or temps[-1] < ends[1] - 1e-9:
        raise MeasureError("the grid does not span the range")
    if np.max(np.diff(temps)) > max_step + 1e-9:
        raise MeasureError(f"grid step over {max_step} C")
    ref = values[np.isclose(temps, t_ref)][0]
    if ref == 0:
        raise MeasureError("reference value is zero")
    return float(np.max(np.abs(values - ref)) / abs(ref) * 100)


def line_pct(vdds, values, v_ref):
    """(max - min) / I(v_ref) in %, over the supply points."""
    vdds = _array(vdds, "supplies")
    values = _array(values, "values")
    if vdds.size != values.size or vdds.size < 2:
        raise MeasureError("supplies and values differ in length or hold under 2 points")
    at = np.isclose(vdds, v_ref)
    if not np.any(at):
        raise MeasureError(f"no point at {v_ref} V")
    ref = values[at][0]
    if ref == 0:
        raise MeasureError("reference value is zero")
    return float((values.max() - values.min()) / abs(ref) * 100)


def ripple_pct_per_v(i_ac, i_dc, v_ac=1.0):
    """|i_ac| / |i_dc| / v_ac in % per volt of supply ripple."""
    i_ac = _array([i_ac], "ripple current", complex_ok=True)[0]
    i_dc = _array([i_dc], "output current")[0]
    if i_dc == 0 or v_ac <= 0:
        raise MeasureError("zero output current or ripple amplitude")
    return float(abs(i_ac) / abs(i_dc) / v_ac * 100)


def loop_margins(freq, loop_gain):
    """Margins of a return ratio T(f) (negative feedback: T > 0 at low frequency).

    Returns dict: ugf_hz, pm_deg, dc_gain_db, dc_sign (+1 negative feedback, -1 positive),
    gm_db (gain margin; inf where the phase never reaches -180 deg). Fails with no unity crossing."""
    f = _array(freq, "frequency")
    t = _array(loop_gain, "loop gain", complex_ok=True)
    if f.size != t.size or f.size < 3:
        raise MeasureError("frequency and loop gain differ in length or hold under 3 points")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("frequency is not positive and increasing")
    mag = np.abs(t)
    if np.any(mag == 0):
        raise MeasureError("loop gain is zero somewhere")
    sign = 1 if t[0].real > 0 else -1
    phase = np.unwrap(np.angle(sign * t)) * 180 / np.pi
    phase -= 360 * np.round(phase[0] / 360)            # start near 0 degrees
    db = 20 * np.log10(mag)
    down = np.nonzero((db[:-1] >= 0) & (db[1:] < 0))[0]
    if db[0] < 0 or down.size == 0:
        raise MeasureError("no unity-gain crossing in the swept range")
    k = down[-1]
    x = db[k] / (db[k] - db[k + 1])
    lf = np.log10(f[k]) + x * (np.log10(f[k + 1]) - np.log10(f[k]))
    ugf = 10 ** lf
    ph = phase[k] + x * (phase[k + 1] - phase[k])
    pm = 180 + ph if sign > 0 else ph      # positive feedback: no margin to speak of
    cross = np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]
    if cross.size:
        j = cross[0]
        y = (phase[j] + 180) / (phase[j] - phase[j + 1])
        gm = -(db[j] + y * (db[j + 1] - db[j]))
    else:
        gm = float("inf")
    return {"ugf_hz": float(ugf), "pm_deg": float(pm), "dc_gain_db": float(db[0]),
            "dc_sign": sign, "gm_db": float(gm)}


def switching_point(t, pin_v, out_v, level, t_from, t_to):
    """A pin's voltage where an inverter's output crosses `level` once between t_from and t_to of a
    transient record (time t, the pin's and the output's voltages)."""
    t, out_v = _record(t, out_v, "time", 2)
    pin_v = _array(pin_v, "pin")
    if pin_v.size != t.size:
        raise MeasureError(f"time and pin hold {t.size} and {pin_v.size} points")
    seg = (t >= t_from) & (t <= t_to)
    return float(np.interp(crossing(t[seg], out_v[seg], level), t, pin_v))


def crossing(x, y, level):
    """The x at which y first crosses `level` (either way), by linear interpolation; fails where
    y never crosses it or crosses it more than once (a switching point must be single)."""
    x, y = _record(x, y, "sweep", 2)
    above = y > level
    idx = np.nonzero(above[:-1] != above[1:])[0]
    if idx.size == 0:
        raise MeasureError(f"the signal never crosses {level:g}")
    if idx.size > 1:
        raise MeasureError(f"the signal crosses {level:g} {idx.size} times")
    k = idx[0]
    return float(x[k] + (level - y[k]) / (y[k + 1] - y[k]) * (x[k + 1] - x[k]))


def binary_dnl_inl(weights):
    """Largest |DNL| and |INL|, in LSB, of a binary-weighted array whose bit k adds weights[k]
    (bit 0 first): out(c) is the sum of the weights of c's set bits, LSB = out(2^n - 1) / (2^n - 1),
    DNL(c) = (out(c) - out(c - 1)) / LSB - 1 for c = 1 .. 2^n - 1, INL(c) = out(c) / LSB - c
    (the line through codes 0 and 2^n - 1). Returns (dnl, dnl_code, inl, inl_code), each the
    signed value of largest magnitude and the code where it falls."""
    w = _array(weights, "weights")
    if w.size < 2:
        raise MeasureError("weights: an array of two bits or more is needed")
    n = w.size
    code = np.arange(2 ** n)
    out = ((code[:, None] >> np.arange(n)) & 1) @ w
    lsb = out[-1] / (2 ** n - 1)
    if not lsb > 0:
        raise MeasureError(f"weights: the full-scale output {out[-1]!r} is not positive")
    dnl = np.diff(out) / lsb - 1
    inl = out / lsb - code
    i, j = int(np.argmax(np.abs(dnl))), int(np.argmax(np.abs(inl)))
    return float(dnl[i]), i + 1, float(inl[j]), j


def largest_rel_diff_pct(values, reference):
    """Largest |values / reference - 1| in %, point by point (the model against the transistors on
    one temperature grid)."""
    v = _array(values, "values")
    r = _array(reference, "reference")
    if v.size != r.size:
        raise MeasureError(f"values and reference hold {v.size} and {r.size} points")
    if np.any(r == 0):
        raise MeasureError("reference holds a zero")
    return float(np.max(np.abs(v / r - 1)) * 100)


def band_dev_pct(values, target):
    """Largest |value / target - 1| in %: how far a trimmed output strays from its target."""
    v = _array(values, "values")
    if not target > 0:
        raise MeasureError(f"target {target!r} is not positive")
    return float(np.max(np.abs(v / target - 1)) * 100)
