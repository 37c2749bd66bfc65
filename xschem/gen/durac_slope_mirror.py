"""Writes durac_slope_mirror.sch and durac_slope_mirror.sym (xschem leaf; the .sch is generated, edit here).
Usage: python3 durac_slope_mirror.py [OUTDIR]  (default: the xschem/ folder above this script)."""
import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schlib import Sch, sym
OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
c = "durac_slope_mirror"
s = Sch(c)
ports = [("VDD","inout"),("VSS","inout"),("PGP","in"),("PGC","in"),("VCP","in")] + \
        [(f"SLOPE{k}","in") for k in range(7)] + [("ISUM","out")]
for i,(p,d) in enumerate(ports):
    s.pin({"in":"i","out":"o","inout":"io"}[d], p, -400, 20*i)
s.text("durac_slope_mirror: ISUM = I_P + SLOPE/64 x I_C (about 10 uA at SLOPE 64), sourced out of ISUM.", -400, -200, 0.3)
s.text("Every unit: PMOS W 1u L 4u on the gate line (the cores' unit, so a copy tracks its core) with its own cascode W 1u L 1u on VCP.", -400, -160, 0.22)
s.text("Bits switch at the cascode gates only (R4): no switch in series with ISUM. SLOPEk = 1 turns bit k on.", -400, -135, 0.22)
s.text("Unit groups are ONE instance of N fingers (w=N u, ng=N): the kit's mismatch draw scales with 1/sqrt(m w l), so an N-finger device draws as N averaged units,", -400, -110, 0.22)
s.text("while each group (PTAT copy, each CTAT bit) stays a separate instance with its own draw. ~40 devices instead of ~400 keeps an operating point fast.", -400, -85, 0.22)
s.text("Ripple (R4): the arrays sum on AS, held by the common-gate MCG from the VDD-referenced bias VBC, so AS follows VDD and the array's drain capacitance", -400, -60, 0.22)
s.text("carries no 1 MHz ripple; only MCG's drain and the wire (CW_ISUM) sit on the VSS-held ISUM node.", -400, -35, 0.22)
# PTAT copy
x, y = 0, 400
s.text("PTAT copy, always on: 64 units on PGP, 4 uA", x, y - 80, 0.22)
s.mos("p", "MPP", "np", "PGP", "VDD", "VDD", "64u", "4u", x, y, "w 64u ng 64: 64 core units (W 1u L 4u, 62.5 nA each) in one instance, one averaged mismatch draw", ng=64)
s.mos("p", "MPPC", "AS", "VCP", "np", "VDD", "64u", "1u", x, y + 120, "64 unit cascodes W 1u L 1u on VCP: unit VSD ~0.3-0.4 V as in the core (R5)", ng=64)
# CTAT bits
for k in range(7):
    n = 2 ** k
    xx = 900 + (k % 4) * 900
    yy = 400 + (k // 4) * 700
    s.text(f"CTAT bit {k}: {n} unit{'s' if n > 1 else ''} on PGC, {n} x I_C/64", xx, yy - 80, 0.22)
    s.mos("p", f"MC{k}", f"nc{k}", "PGC", "VDD", "VDD", f"{n}u", "4u", xx, yy, f"w {n}u ng {n}: {n} core unit{'s' if n > 1 else ''} (93.75 nA each), own mismatch draw per bit", ng=n)
    s.mos("p", f"MCC{k}", "AS", f"cg{k}", f"nc{k}", "VDD", f"{n}u", "1u", xx, yy + 120, "unit cascodes W 1u L 1u, gate cg: VCP on, VDD off" if k == 6 else f"bit {k} cascodes, {n} fingers of the unit cascode", ng=n)
    s.mos("p", f"MIP{k}", f"cg{k}", f"SLOPE{k}", "VDD", "VDD", "1u", "1u", xx, yy + 300, "inverter P W 1u L 1u: off-state pull-up to VDD; long L keeps its leakage below the N side's" if k == 6 else f"bit {k} driver, sized as bit 6's")
    s.mos("n", f"MIN{k}", f"cg{k}", f"SLOPE{k}", "VCP", "VSS", "2u", "0.5u", xx, yy + 420, "inverter N W 2u L 0.5u, source on VCP: gate-only load, pulls cg to VCP" if k == 6 else f"bit {k} driver, sized as bit 6's")
# common-gate stage
x, y = 0, 1900
s.text("Common-gate PMOS between the array node AS and ISUM (ripple fix, R4)", x, y - 90, 0.22)
s.mos("p", "MCG", "ISUM", "VBC", "AS", "VDD", "8u", "1u", x, y, "W 8u L 1u ng 4: VSDsat ~0.15 V at 16 uA; small, so its drain adds only ~2 fF to the VSS-held ISUM node", ng=4)
s.cap("CW_ISUM", "ISUM", "VDD", "2.8u", "2.8u", 600, y, "CW_ISUM ~12 fF ISUM to VDD: wire load, estimate, until drawn")
# bias for the CG gate
x, y = 0, 2300
s.text("VBC = VDD - VSG(MBD1) - VSG(MBD2), about VDD-2.1 V: AS = VBC + VSG(MCG) ~ VDD - VSG(MBD1) ~ VDD-1.0 V, since MBD2 is MCG scaled to the same current density.", x, y - 110, 0.2)
s.text("Bias current 250 nA = 4 PTAT units copied (MBU) and turned round by MBN1/MBN2; the PMOS stack keeps VBC on VDD at 1 MHz (pole ~100 MHz).", x, y - 85, 0.2)
s.mos("p", "MBU", "nb1", "PGP", "VDD", "VDD", "4u", "4u", x, y, "4 core units, 250 nA (bias only: no cascode needed)", ng=4)
s.mos("n", "MBN1", "nb1", "nb1", "VSS", "VSS", "1u", "4u", x, y + 200, "NMOS diode W 1u L 4u")
s.mos("n", "MBN2", "VBC", "nb1", "VSS", "VSS", "1u", "4u", x + 500, y + 200, "sink W 1u L 4u: small drain on VBC")
s.mos("p", "MBD1", "nbm", "nbm", "VDD", "VDD", "1u", "4u", x + 1000, y, "diode W 1u L 4u at 250 nA: VSG ~1.0-1.2 V sets AS below the cascode sources at every corner")
s.cap("CBC", "VBC", "VDD", "12u", "12u", x + 1600, y + 100, "CBC ~216 fF MIM VBC to VDD: holds VBC (and so AS) on VDD at 1 MHz")
s.mos("p", "MBD2", "VBC", "VBC", "nbm", "VDD", "0.3u", "1.5u", x + 1000, y + 200, "W 0.3u L 1.5u: MCG (W/L 8) scaled to 250 nA at ISUM 10 uA, so VSG(MCG) cancels")
s.write(f"{OUT}/{c}.sch")
sym(f"{OUT}/{c}.sym", ports, c)
print(c, s.count)
