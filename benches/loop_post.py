"""loop bench, after the deck: margins of both generator loops from the return ratios it wrote.

The deck (benches/loop.sp) writes loop_ptat.txt and loop_ctat.txt in its run folder
($SIGNOFF_DIR): frequency, Re T, frequency, Im T per line (ngspice wrdata). This prints, for
each loop, the phase margin, unity-gain frequency, DC loop gain and its sign (+1: negative
feedback), and the gain margin, and exits non-zero when a file is missing or garbled or a loop
has no unity-gain crossing.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, loop_margins  # noqa: E402


def read_return_ratio(path):
    if not os.path.isfile(path):
        raise MeasureError(f"missing {os.path.basename(path)}: the deck's ac sweeps did not finish")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise MeasureError(f"garbled {os.path.basename(path)}: {exc}")
    if data.shape[1] != 4 or not np.allclose(data[:, 0], data[:, 2]):
        raise MeasureError(f"{os.path.basename(path)}: expected columns f, Re T, f, Im T")
    return data[:, 0], data[:, 1] + 1j * data[:, 3]


OP_BALANCE_MV = 1.0     # each OTA's inputs within 1 mV: both loops closed and settled (R1)
OP_IOUT_WINDOW = 0.30   # the output within 30 % of 10 uA at the deck's codes (slope 64, level 128)


def check_operating_point(path):
    """The deck's operating point must be the live one: inputs balanced, output near 10 uA."""
    if not os.path.isfile(path):
        raise MeasureError("missing loop_op.txt: the deck's operating point was not written")
    values = {}
    for line in open(path):
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("vb_va_mv", "vr_vd_mv", "iout_ua"):
            try:
                values[parts[0].strip()] = float(parts[1])
            except ValueError:
                raise MeasureError(f"garbled loop_op.txt line: {line.strip()!r}")
    if set(values) != {"vb_va_mv", "vr_vd_mv", "iout_ua"}:
        raise MeasureError(f"loop_op.txt lacks a value: found {sorted(values)}")
    for key in ("vb_va_mv", "vr_vd_mv"):
        if abs(values[key]) > OP_BALANCE_MV:
            raise MeasureError(f"operating point not live or not settled: {key} = {values[key]:.3f} mV "
                               f"(allowed +-{OP_BALANCE_MV} mV)")
    if abs(values["iout_ua"] / 10.0 - 1) > OP_IOUT_WINDOW:
        raise MeasureError(f"operating point not live: IOUT {values['iout_ua']:.4f} uA")
    return values


def main(folder):
    out = {}
    check_operating_point(os.path.join(folder, "loop_op.txt"))
    for loop in ("ptat", "ctat"):
        f, t = read_return_ratio(os.path.join(folder, f"loop_{loop}.txt"))
        r = loop_margins(f, t)
        out[f"pm_{loop}_deg"] = r["pm_deg"]
        out[f"ugf_{loop}_hz"] = r["ugf_hz"]
        out[f"dc_gain_{loop}_db"] = r["dc_gain_db"]
        out[f"dc_sign_{loop}"] = r["dc_sign"]
        if np.isfinite(r["gm_db"]):
            out[f"gm_{loop}_db"] = r["gm_db"]
        else:
            print(f"# {loop} loop: the phase never reaches -180 degrees in the sweep (no gain margin to print)")
    for k, v in out.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR") or os.getcwd())
    except MeasureError as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
