"""Writes durac_test_sense.sch and durac_test_sense.sym (xschem leaf; the .sch is generated, edit here).
Usage: python3 durac_test_sense.py [OUTDIR]  (default: the xschem/ folder above this script)."""
import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schlib import Sch, sym
OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
c = "durac_test_sense"
s = Sch(c)
ports = [("VDD","inout"),("VSS","inout"),("PGP","in"),("PGC","in"),("VCP","in"),("TEST_EN","in"),("TEST_SEL0","in"),("TEST_SEL1","in"),("ITEST","out")]
for i,(p,d) in enumerate(ports):
    s.pin({"in":"i","out":"o","inout":"io"}[d], p, -400, 20*i)
s.text("durac_test_sense: TEST_EN=1, SEL1=0: SEL0=0 a copy of I_P, SEL0=1 a copy of I_C to ITEST; otherwise both off (ITEST open).", -400, -200, 0.3)
s.text("Copies are the slope mirror's unit cell (PMOS W 1u L 4u + cascode W 1u L 1u), switched at the cascode gates (VCP on, VDD off), summed on ts, then MTS to ITEST.", -400, -160, 0.22)
s.text("Each copy is ONE instance of 64 fingers (w=64u, ng=64): the kit's mismatch draw scales with 1/sqrt(m w l), so it draws as 64 averaged units,", -400, -135, 0.22)
s.text("and the two copies stay separate instances with their own draws.", -400, -110, 0.22)
x, y = 0, 400
s.text("I_P copy: 64 units on PGP", x, y - 80, 0.22)
s.mos("p", "MTP", "ntp", "PGP", "VDD", "VDD", "64u", "4u", x, y, "w 64u ng 64: 64 core units W 1u L 4u", ng=64)
s.mos("p", "MTPC", "ts", "cgp", "ntp", "VDD", "64u", "1u", x, y + 120, "64 unit cascodes W 1u L 1u, gate cgp: the slope mirror's unit exactly, so the reading tracks the copy in ISUM", ng=64)
x = 900
s.text("I_C copy: 64 units on PGC", x, y - 80, 0.22)
s.mos("p", "MTC", "ntc", "PGC", "VDD", "VDD", "64u", "4u", x, y, ng=64)
s.mos("p", "MTCC", "ts", "cgc", "ntc", "VDD", "64u", "1u", x, y + 120, "64 unit cascodes, gate cgc", ng=64)
s.text("Series switch MTS between the copies' common drain ts and ITEST, on only while TEST_EN & !SEL1: with test off the 128 off cascodes", 0, 700, 0.2)
s.text("(VSG 0) only lift ts toward VDD, and MTS, with its gate on VDD and its source below it, blocks them (stack effect): ITEST leak 1.65 nA -> pA at ff/105 C.", 0, 725, 0.2)
s.mos("p", "MTS", "ITEST", "gs", "ts", "VDD", "4u", "1u", 0, 850, "MTS W 4u L 1u: its drop sits across the cascodes, not the units, so the readings do not move")
s.mos("p", "MGSA", "gs", "TEST_EN", "VDD", "VDD", "1u", "0.5u", 900, 850, "gs = NAND(TEST_EN, nsel1): VSS (on) / VDD (off); W 1u L 0.5u static")
s.mos("p", "MGSB", "gs", "nsel1", "VDD", "VDD", "1u", "0.5u", 1200, 850)
s.mos("n", "MGNA", "gs", "TEST_EN", "gm", "VSS", "1u", "0.5u", 900, 1000)
s.mos("n", "MGNB", "gm", "nsel1", "VSS", "VSS", "1u", "0.5u", 900, 1120)
# decode
y = 1400
s.text("Decode: cgp = VCP iff TEST_EN & !SEL1 & !SEL0, cgc = VCP iff TEST_EN & !SEL1 & SEL0, else VDD. N tree to VCP (gate loads only), P pull-ups L 1u (low leakage).", 0, y - 80, 0.2)
def inv(pre, a, out, xx, yy):
    s.mos("p", f"{pre}P", out, a, "VDD", "VDD", "1u", "0.5u", xx, yy)
    s.mos("n", f"{pre}N", out, a, "VSS", "VSS", "1u", "0.5u", xx, yy + 150)
inv("MD1", "TEST_SEL1", "nsel1", 0, y)
inv("MD2", "TEST_SEL0", "nsel0", 400, y)
s.text("inverters W 1u L 0.5u (static)", 0, y + 250, 0.18)
y = 1900
s.mos("n", "MNE", "m1", "TEST_EN", "VCP", "VSS", "2u", "0.5u", 0, y + 360, "N tree W 2u L 0.5u, source on VCP")
s.mos("n", "MNS", "m2", "nsel1", "m1", "VSS", "2u", "0.5u", 0, y + 240)
s.mos("n", "MNP", "cgp", "nsel0", "m2", "VSS", "2u", "0.5u", 0, y + 120)
s.mos("n", "MNC", "cgc", "TEST_SEL0", "m2", "VSS", "2u", "0.5u", 400, y + 120)
for i, g in enumerate(("TEST_EN", "nsel1", "nsel0")):
    s.mos("p", f"MUP{i}", "cgp", g, "VDD", "VDD", "1u", "1u", 900 + 300 * i, y, "pull-ups W 1u L 1u" if i == 0 else "pull-up, as the first")
for i, g in enumerate(("TEST_EN", "nsel1", "TEST_SEL0")):
    s.mos("p", f"MUC{i}", "cgc", g, "VDD", "VDD", "1u", "1u", 900 + 300 * i, y + 300)
s.write(f"{OUT}/{c}.sch")
sym(f"{OUT}/{c}.sym", ports, c)
print(c, s.count)
