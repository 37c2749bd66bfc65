"""op bench: the whole macro's operating point at the untrimmed codes (slope 64, level 128, test
off), at the corner's supply and the run's temperature (-40, 27, 105 C).

The state is reached by a power-up from zero at 27 C and 3.3 V, `dc temp` in 1 C steps and the
supply in 0.05 V steps (benches/macro.py, reach); then two plain decks, each direct Newton alone
(no gmin or source stepping, and no transient op: benches/fixture.py, NEWTON_ONLY):
  - named: Newton from .nodeset on the plan's named nodes alone (VA VB VD VR PGP PGC VCP and each
    OTA's CMP), at values written as offsets from VDD; prints op_newton = 1 where Newton converged,
    else 0 (design review R16: where the named nodes suffice);
  - full: Newton from every node of the solution reached; prints the OTA input differences
    (vb_va_mv, vr_vd_mv, ota_in_max_mv), I_P and I_C (as the slope mirror's 64-finger PTAT copy
    and its 64-finger bit 6 read them: the drawn core has no single device to probe), IOUT, the
    bias lines' currents (the cascode bias and the OTAs' reference), and the start-up's injection in the live
    state (startup_inj_na: the line pulls, the VCP pull and the injections into VA and VD, summed;
    R20). op_full = 1 where that Newton step converged; where it did not, op_full = 0 and only the
    OTA input differences are printed, taken at the power-up's end.
"""
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))

import fixture  # noqa: E402
import steps  # noqa: E402
from macro import UNTRIMMED, main, open_run, print_figures  # noqa: E402

# named nodes and their values as offsets: (node, expression in vdd)
NAMED = [("xtop.xgen.va", "0.70"), ("xtop.xgen.vb", "0.70"), ("xtop.xgen.vd", "0.70"), ("xtop.xgen.vr", "0.70"),
         ("xtop.pgp", "vdd-0.76"), ("xtop.pgc", "vdd-0.79"), ("xtop.vcp", "vdd-1.53"),
         ("xtop.xgen.cmpp", "vdd-0.57"), ("xtop.xgen.cmpc", "vdd-0.57")]
START = "@n.xtop.xgen.xstart.{}.nsg13_hv_{}[ids]"
INJECTION = [START.format("xmkp", "nmos"), START.format("xmkc", "nmos"), START.format("xmkv1", "nmos"),
             START.format("xmwp", "pmos"), START.format("xmwc", "pmos")]
PRINTS = {
    "vb_va_mv": "1000*(v(xtop.xgen.vb)-v(xtop.xgen.va))",
    "vr_vd_mv": "1000*(v(xtop.xgen.vr)-v(xtop.xgen.vd))",
    "ip_ua": "1e6*abs(@n.xtop.xslope.xmpp.nsg13_hv_pmos[ids])",
    "ic_ua": "1e6*abs(@n.xtop.xslope.xmc6.nsg13_hv_pmos[ids])",
    "iout_ua": "1e6*i(vload)",
    "vcp_line_ua": "1e6*abs(@n.xtop.xcbias.xmb.nsg13_hv_pmos[ids])",
    "vbn_ref_ua": "1e6*abs(@n.xtop.xgen.xstart.xmr12.nsg13_hv_pmos[ids])",
    "startup_inj_na": "1e9*(" + "+".join(f"abs({d})" for d in INJECTION) + ")",
    "idd_ua": "-1e6*i(vdd)",
}


def run():
    m, vdd, temp, t0 = open_run()
    folder = m.folder
    codes = fixture.pin_levels(*UNTRIMMED, "off")
    try:
        m.reach(codes, temp, vdd)
        reached_ok = True
    except steps.StepError as exc:
        print(f"# the state at {temp:g} C, {vdd:g} V was not reached: {exc}")
        reached_ok = False
    reached = dict(m.state)          # the last solution reached (the power-up's end at the least)
    supply = f"VDD VDD 0 dc {vdd:g}"

    # named nodes alone ({vdd} is the header's corner supply, the deck's too)
    sets = [".nodeset " + " ".join(f"v({n})={{{e}}}" for n, e in NAMED)]
    deck = fixture.top_deck("Durac op from the named nodes", m.header, m.netlist, codes,
                            [fixture.NEWTON_ONLY, f"option temp={temp:g}", "op", "print i(vload)"], supply=supply,
                            nodesets=sets)
    try:
        steps.run(folder, "op_named", deck)
        newton = 1
    except steps.StepError as exc:
        print(f"# named nodes alone: {exc}")
        newton = 0
    print(f"op_newton = {newton}")

    # every node from the solution reached; where Newton fails there, op_full = 0 and the OTA
    # input differences come from the state reached, so a circuit that lands in a wrong state still
    # prints the figure that shows it
    exprs = list(PRINTS.values())
    try:
        if not reached_ok:
            raise steps.StepError("no state at the run's temperature and supply to start from")
        step, values, _ = m.op(codes, temp, vdd, exprs, name="op_full", newton_only=True)
        out = dict(zip(PRINTS, values))
        out["op_full"] = 1
    except steps.StepError as exc:
        print(f"# every node from the solution reached: {exc}")
        end = reached
        out = {"vb_va_mv": 1000 * (end["xtop.xgen.vb"] - end["xtop.xgen.va"]),
               "vr_vd_mv": 1000 * (end["xtop.xgen.vr"] - end["xtop.xgen.vd"]), "op_full": 0}
    out["ota_in_max_mv"] = max(abs(out["vb_va_mv"]), abs(out["vr_vd_mv"]))
    print_figures(out)
    print(f"# op bench: {m.n + 1} ngspice steps, {time.time() - t0:.1f} s")


if __name__ == "__main__":
    main(run, "op")
