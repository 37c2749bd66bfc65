"""loop bench: both generator loops of the whole macro, broken at the OTA outputs (Tian's double
injection), at the corner's supply and the run's temperature.

A power-up from zero (untrimmed codes, test off), then one plain deck in which durac_gen is the
parent netlist with a probe between each OTA's output and its gate line: the Miller cap stays on the
OTA side, the line keeps every load of durac_top (cores, mirrors, test sense, cascode bias, wire
estimate). The deck starts Newton from the powered-up solution, refuses a state that is not the live
one (each OTA's inputs within 1 mV, IOUT within 30 % of 10 uA), and runs four ac sweeps:
    T = (Tv Ti - 1) / (Tv + Ti + 2),  Tv = -v(ota side)/v(line side) under voltage injection,
    Ti = -i(into ota side)/i(into line) under current injection; T > 0 at DC is negative feedback.
Prints pm_ptat_deg, pm_ctat_deg, pm_min_deg, ugf_*_hz, dc_gain_*_db, dc_sign_* and gm_*_db (where
the phase reaches -180 degrees), and exits non-zero when a loop has no unity-gain crossing.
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
from macro import UNTRIMMED, main, open_run, print_figures  # noqa: E402

OP_BALANCE_MV = 1.0
OP_IOUT_WINDOW = 0.30
# in durac_gen: each OTA's instance line, its output net, and the probe's new net
LOOPS = {"ptat": ("XOTAP", "PGP", "OUTP"), "ctat": ("XOTAC", "PGC", "OUTC")}


def probed_gen(text):
    """durac_gen with the OTA outputs moved to OUTP/OUTC, the Miller caps with them, and the probes."""
    lines = text.splitlines()
    out = []
    for line in lines:
        words = line.split()
        if words and words[0] in ("XOTAP", "XOTAC"):
            name, line_net, ota_net = next(v for v in LOOPS.values() if v[0] == words[0])
            if words[5] != line_net:
                raise SystemExit(f"durac_gen: {name}'s output is {words[5]}, expected {line_net}")
            words[5] = ota_net
            line = " ".join(words)
        elif words and words[0] == "XCC":
            if words[1:5] != ["CMPP", "PGP", "CMPC", "PGC"]:
                raise SystemExit(f"durac_gen: XCC is wired {words[1:5]}, expected CMPP PGP CMPC PGC")
            words[2], words[4] = "OUTP", "OUTC"
            line = " ".join(words)
        elif line.strip().lower().startswith(".ends"):
            out += ["* loop probes: a 0 V source and a 0 A source at each OTA output",
                    "VPRP OUTP PGP dc 0 ac 0", "IPRP 0 PGP dc 0 ac 0",
                    "VPRC OUTC PGC dc 0 ac 0", "IPRC 0 PGC dc 0 ac 0"]
        out.append(line)
    if sum(1 for x in out if x.startswith("VPR")) != 2:
        raise SystemExit("durac_gen has no .ends line to put the probes before")
    return "\n".join(out) + "\n"


def control(folder):
    body = ["op",
            "let vb_va_mv = 1000*(v(xtop.xgen.vb)-v(xtop.xgen.va))",
            "let vr_vd_mv = 1000*(v(xtop.xgen.vr)-v(xtop.xgen.vd))",
            "let iout_ua = 1e6*i(vload)", "print vb_va_mv", "print vr_vd_mv", "print iout_ua"]
    runs = [("vprp", "tvp", "-v(xtop.xgen.outp)/v(xtop.pgp)"),
            ("iprp", "tip", "-i(v.xtop.xgen.vprp)/(i(v.xtop.xgen.vprp)+1)"),
            ("vprc", "tvc", "-v(xtop.xgen.outc)/v(xtop.pgc)"),
            ("iprc", "tic", "-i(v.xtop.xgen.vprc)/(i(v.xtop.xgen.vprc)+1)")]
    for src, name, expr in runs:
        body += [f"alter @{src[0]}.xtop.xgen.{src}[acmag] = 1", "ac dec 20 1 1e9", f"let {name}_re = real({expr})",
                 f"let {name}_im = imag({expr})", f"wrdata {name}.txt {name}_re {name}_im",
                 f"alter @{src[0]}.xtop.xgen.{src}[acmag] = 0"]
    return body


def tian(tv, ti):
    """The return ratio from the voltage- and current-injection ratios (Tian's double injection)."""
    return (tv * ti - 1) / (tv + ti + 2)


def check_live(vb_va_mv, vr_vd_mv, iout_ua):
    """The loops are measured about the live state only: each OTA's inputs within 1 mV and IOUT
    within 30 % of 10 uA (a dead or still-settling reference is refused, R1, R9)."""
    for name, value in (("vb_va_mv", vb_va_mv), ("vr_vd_mv", vr_vd_mv)):
        if not abs(value) <= OP_BALANCE_MV:
            raise measure.MeasureError(f"operating point not live or not settled: {name} = {value:.3f} mV")
    if not abs(iout_ua / 10.0 - 1) <= OP_IOUT_WINDOW:
        raise measure.MeasureError(f"operating point not live: IOUT {iout_ua:.4f} uA")


def margins(folder):
    """Both loops' figures from the four ac records the deck wrote in `folder`."""
    out = {}
    for loop, (tv, ti) in {"ptat": ("tvp", "tip"), "ctat": ("tvc", "tic")}.items():
        f, a = read_ratio(folder, tv)
        f2, b = read_ratio(folder, ti)
        if f.size != f2.size or not np.allclose(f, f2):
            raise steps.StepError(f"the {loop} sweeps differ in their frequencies")
        r = measure.loop_margins(f, tian(a, b))
        out[f"pm_{loop}_deg"] = r["pm_deg"]
        out[f"ugf_{loop}_hz"] = r["ugf_hz"]
        out[f"dc_gain_{loop}_db"] = r["dc_gain_db"]
        out[f"dc_sign_{loop}"] = r["dc_sign"]
        if np.isfinite(r["gm_db"]):
            out[f"gm_{loop}_db"] = r["gm_db"]
        else:
            print(f"# {loop} loop: the phase never reaches -180 degrees up to 1 GHz (no gain margin to print)")
    out["pm_min_deg"] = min(out["pm_ptat_deg"], out["pm_ctat_deg"])
    return out


def read_ratio(folder, name):
    t = steps.read_table(os.path.join(folder, f"{name}.txt"))
    f = np.asarray(t[next(iter(t))])
    return f, np.asarray(t[f"{name}_re"]) + 1j * np.asarray(t[f"{name}_im"])


def run():
    m, vdd, temp, t0 = open_run()
    folder = m.folder
    codes = fixture.pin_levels(*UNTRIMMED, "off")
    m.reach(codes, temp, vdd)
    with open(os.path.join(fixture.ROOT, "netlist", "durac_gen.sp")) as f:
        gen = probed_gen(f.read())
    gen_path = os.path.join(folder, "durac_gen_probed.sp")
    with open(gen_path, "w") as f:
        f.write(gen)
    parents = [gen_path, os.path.join(fixture.ROOT, "netlist", "durac_top.sp")]
    extra = {"xtop.xgen.outp": m.state["xtop.pgp"], "xtop.xgen.outc": m.state["xtop.pgc"]}
    deck = m._deck("Durac loop bench: probes at the OTA outputs", codes, ["option temp=%g" % temp] + control(folder),
                   f"VDD VDD 0 dc {vdd:g}", vdd=vdd, parents=parents, extra_nodes=extra)
    figs, _, sec = steps.run(folder, "loop", deck)
    print(f"# step loop: {sec:.1f} s")
    vb_va, vr_vd, iout = steps.need(figs, ["vb_va_mv", "vr_vd_mv", "iout_ua"], "loop")
    print(f"vb_va_mv = {vb_va:.6g}\nvr_vd_mv = {vr_vd:.6g}\niout_ua = {iout:.6g}")
    check_live(vb_va, vr_vd, iout)
    out = margins(folder)
    print_figures(out)
    print(f"# loop bench: {m.n + 1} ngspice steps, {time.time() - t0:.1f} s")


if __name__ == "__main__":
    main(run, "loop")
