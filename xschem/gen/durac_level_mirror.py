"""Writes durac_level_mirror.sch and durac_level_mirror.sym (xschem leaf; the .sch is generated, edit here).
Usage: python3 durac_level_mirror.py [OUTDIR]  (default: the xschem/ folder above this script)."""
import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schlib import Sch, sym
OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
c = "durac_level_mirror"
s = Sch(c)
ports = [("VDD","inout"),("VSS","inout"),("ISUM","in")] + [(f"LEVEL{k}","in") for k in range(8)] + \
        [("TEST_EN","in"),("TEST_SEL1","in"),("IOUT","out"),("ITEST","out")]
for i,(p,d) in enumerate(ports):
    s.pin({"in":"i","out":"o","inout":"io"}[d], p, -400, 20*i)
s.text("durac_level_mirror: IOUT = ISUM x (128+LEVEL)/256; TEST_EN=TEST_SEL1=1 steers the whole output array to ITEST (R6).", -400, -230, 0.3)
s.text("ISUM (6..16 uA, into this port) -> wide-swing cascoded NMOS diode -> matched copy 1:1 -> cascoded PMOS diode line of 256 units -> output array 128 fixed + LEVEL units -> common-gate steering pair.", -400, -190, 0.22)
s.text("Level unit: PMOS W 1u L 8u at ISUM/256 (~39 nA): ~1.7 % current sigma (W1 L4 would give ~3.4 %), which halves the sigma of the 127->128 carry step.", -400, -165, 0.22)
s.text("Unit groups are ONE instance of N fingers (w=N u, ng=N): the kit's mismatch draw scales with 1/sqrt(m w l), so an N-finger device draws as N averaged units;", -400, -140, 0.22)
s.text("the diode line, the fixed 128 and each LEVEL bit stay separate instances, each with its own draw (about 60 devices instead of ~1300).", -400, -115, 0.22)
s.text("Ripple (R4): the array sums on AR, the source of the steering pair MSI/MST, whose ON gate level is the VDD-referenced VBL: AR follows VDD,", -400, -90, 0.22)
s.text("so the array's drains carry no 1 MHz ripple; only MSI's drain sits on the VSS-held IOUT node. The copy cascode MN4 is small (W 16u L 2u ng 2) to keep VCL-to-VSS capacitance low.", -400, -65, 0.22)
# NMOS input: wide-swing cascoded diode, cascode gates on a separate bias VB
x, y = 0, 400
s.text("NMOS input: wide-swing cascoded diode. MN1 = MN3 = W 48u L 10u (480 um2, > 270 um2 of R11): pair sigma < 0.3 %. Their gates sit on ISUM itself (ISUM = VGS1, 0.6..0.93 V).", x, y - 165, 0.2)
s.text("Cascode gates on VB from the bias diode MNB: VDS(MN1) = VB - VGS(MN2) and VDS(MN3) = VB - VGS(MN4), equal by construction over temperature and ISUM;", x, y - 140, 0.2)
s.text("MNB in strong inversion (k = 16 level units into W 0.3u L 10u) puts VB - VGS2 at ~0.35..0.55 V, inside VGS1 - VDSsat2 at every corner (ff/105 C the tightest).", x, y - 115, 0.2)
s.mos("n", "MN2", "ISUM", "VB", "nx", "VSS", "16u", "2u", x, y, "MN2 = MN4 W 16u L 2u ng 2: cascode; L 2u keeps MN4's DIBL (drain at VCL, 1.5..2.4 V) off MN3's VDS", ng=2)
s.mos("n", "MN1", "nx", "ISUM", "VSS", "VSS", "48u", "10u", x, y + 150, "MN1 W 48u L 10u ng 4: input diode (gate on ISUM)", ng=4)
x = 900
s.mos("n", "MN4", "VCL", "VB", "ny", "VSS", "16u", "2u", x, y, "MN4 = MN2: copy cascode, shared drain (ng 2), a few fF on the diode line", ng=2)
s.mos("n", "MN3", "ny", "ISUM", "VSS", "VSS", "48u", "10u", x, y + 150, "MN3 = MN1: matched 1:1 copy, own draw", ng=4)
x = 1800
s.mos("p", "MPB", "VB", "PGL", "VDD", "VDD", "16u", "8u", x, y - 150, "MPB 16 level units on PGL: ISUM x 16/256 (0.63 uA at 10 uA), bias only, no cascode needed", ng=16)
s.mos("n", "MNB", "VB", "VB", "VSS", "VSS", "0.3u", "10u", x, y, "MNB W 0.3u L 10u diode: strong inversion, VB ~ VGS2 + 0.4 V; its density tracks ISUM through MPB")
s.mos("n", "MS", "VDD", "ISUM", "VB", "VSS", "0.5u", "4u", x + 500, y, "MS W 0.5u L 4u start-up: lifts VB while ISUM is high and the line is off (else a zero-current state); VGS ~ -0.4 V in use, fA")
# PMOS diode line
x, y = 0, 1100
s.text("PMOS diode line (256 units): unit gates on PGL (the cascodes' drain), cascode gates on VCL = PGL - ISUM x RL (the copy's drain).", x, y - 135, 0.2)
s.text("Unit VSD = VSG(unit) - VSG(cascode) + ISUM x RL ~0.18..0.55 V over corners and ISUM 6..16 uA; cascode VSD = VSG(cascode) - ISUM x RL >= 0.15 V.", x, y - 110, 0.2)
s.text("Output units and cascodes copy these VSDs exactly because AR is held at ~PGL (VBL stack), so the ratio is exact with a low drop.", x, y - 85, 0.2)
s.mos("p", "MPL", "xl", "PGL", "VDD", "VDD", "256u", "8u", x, y, "w 256u ng 256: 256 level units W 1u L 8u, ISUM/256 each", ng=256)
s.mos("p", "MPLC", "PGL", "VCL", "xl", "VDD", "256u", "2u", x, y + 120, "256 unit cascodes W 1u L 2u: an off bit's cascode (gate VDD) leaks < 4 pA a unit at ff/105 C (W 2u L 0.5u: 48 pA)", ng=256)
s.res("RL", "PGL", "VCL", "0.5e-6", "72e-6", x + 500, y + 60, "RL rppd W 0.5u L 72u ~37 kOhm: 0.37 V at 10 uA, the W1 L2 cascodes' extra VSG")
s.cap("CW_DIODE", "VCL", "VSS", "2.8u", "2.8u", x + 900, y + 60, "CW_DIODE ~12 fF diode line (VCL, the copy's drain) to VSS: wire load, estimate, until drawn")
# output array
x, y = 0, 1600
s.text("Output array: 128 fixed units + bit k = 2^k units (LEVELk = 1 on), each unit with its own cascode; bits switched at the cascode gates (R4).", x, y - 100, 0.2)
s.mos("p", "MPF", "nf", "PGL", "VDD", "VDD", "128u", "8u", x, y, "fixed half: 128 units, one instance, own draw", ng=128)
s.mos("p", "MPFC", "AR", "VCL", "nf", "VDD", "128u", "2u", x, y + 120, "128 unit cascodes W 1u L 2u (= the line's)", ng=128)
for k in range(8):
    n = 2 ** k
    xx = 900 + (k % 4) * 900
    yy = 1600 + (k // 4) * 700
    s.text(f"LEVEL bit {k}: {n} unit{'s' if n > 1 else ''}", xx, yy - 80, 0.22)
    s.mos("p", f"MO{k}", f"no{k}", "PGL", "VDD", "VDD", f"{n}u", "8u", xx, yy, f"w {n}u ng {n}: {n} level unit{'s' if n > 1 else ''}, own draw" if k in (0, 7) else f"bit {k}: {n} level units, own draw", ng=n)
    s.mos("p", f"MOC{k}", "AR", f"cg{k}", f"no{k}", "VDD", f"{n}u", "2u", xx, yy + 120, "unit cascodes W 1u L 2u, gate cg: VCL on, VDD off (off leak < 1 nA for all 255 units at ff/105 C)" if k == 7 else f"bit {k} cascodes, {n} fingers of the unit cascode", ng=n)
    s.mos("p", f"MIP{k}", f"cg{k}", f"LEVEL{k}", "VDD", "VDD", "1u", "1u", xx, yy + 300, "inverter P W 1u L 1u: off-state pull-up; long L keeps its leakage low" if k == 7 else f"bit {k} driver, sized as bit 7's")
    s.mos("n", f"MIN{k}", f"cg{k}", f"LEVEL{k}", "VCL", "VSS", "0.5u", "0.5u", xx, yy + 420, "inverter N W 0.5u L 0.5u, source on VCL (gate-only load); narrow: its source junction is VCL-to-VSS capacitance" if k == 7 else f"bit {k} driver, sized as bit 7's")
s.cap("CW_IOUT", "AR", "VDD", "2.25u", "2.25u", 600, 1900, "CW_IOUT ~8 fF output array drain node AR to VDD: wire load, estimate, until drawn")
# steering = common-gate stage
x, y = 0, 3200
s.text("Steering (R6) and common gate (R4): break-before-make PMOS pair on AR; gate VBL = on, VDD = off. gI = NAND(nsel, gT), gT = NAND(sel, gI), N stacks on VBL.", x, y - 110, 0.2)
s.mos("p", "MSI", "IOUT", "gI", "AR", "VDD", "8u", "1u", x, y, "W 8u L 1u ng 4: VSDsat ~0.15-0.2 V at 24 uA; small drain on the VSS-held IOUT node", ng=4)
s.mos("p", "MST", "ITEST", "gT", "AR", "VDD", "8u", "1u", x + 400, y, "same as MSI, so both paths see the same AR (ITEST = IOUT)", ng=4)
# VBL bias
x, y = 0, 3550
s.text("VBL = VDD - VSG(MBD1) - VSG(MBD2): MBD1 = 6 level units at the line's density (ISUM x 6/256 from MBN, gate on ISUM like MN1), MBD2 = MSI scaled to that current,", x, y - 110, 0.2)
s.text("so AR = VBL + VSG(MSI) ~ PGL at code 128 and tracks the line over corners and ISUM; the PMOS stack keeps VBL on VDD at 1 MHz.", x, y - 85, 0.2)
s.mos("n", "MBN", "VBL", "ISUM", "VSS", "VSS", "1.125u", "10u", x, y + 200, "W 1.125u L 10u: MN1 / 42.7 = ISUM x 6/256 (~0.23 uA at 10 uA)")
s.mos("p", "MBD1", "nb", "nb", "VDD", "VDD", "6u", "8u", x + 600, y, "6 level units, diode", ng=6)
s.cap("CBL", "VBL", "VDD", "12u", "12u", x + 1200, y + 100, "CBL ~216 fF MIM VBL to VDD: holds VBL (and so AR) on VDD at 1 MHz against the driver and gate loads")
s.mos("p", "MBD2", "VBL", "VBL", "nb", "VDD", "0.4u", "2u", x + 600, y + 200, "W 0.4u L 2u: MSI (W/L 8 at ISUM) scaled to ISUM x 6/256")
# decode: nsel = NAND(TEST_EN, TEST_SEL1)
def nand(pre, a, b, out, xx, yy, low="VSS", note=None):
    s.mos("p", f"{pre}PA", out, a, "VDD", "VDD", "1u", "0.5u", xx, yy, note)
    s.mos("p", f"{pre}PB", out, b, "VDD", "VDD", "1u", "0.5u", xx + 300, yy)
    s.mos("n", f"{pre}NA", out, a, f"{pre.lower()}m", "VSS", "1u", "0.5u", xx, yy + 150)
    s.mos("n", f"{pre}NB", f"{pre.lower()}m", b, low, "VSS", "1u", "0.5u", xx, yy + 270)
y = 3900
nand("MD1", "TEST_EN", "TEST_SEL1", "nsel", 0, y, note="decode: 3.3 V gates, W 1u L 0.5u (static; gate loads only)")
s.mos("p", "MD2P", "sel", "nsel", "VDD", "VDD", "1u", "0.5u", 700, y)
s.mos("n", "MD2N", "sel", "nsel", "VSS", "VSS", "1u", "0.5u", 700, y + 150)
nand("MD3", "sel", "gI", "gT", 1100, y, low="VBL", note="low rail VBL: gT is VBL (on) or VDD (off)")
nand("MD4", "nsel", "gT", "gI", 1800, y, low="VBL")
s.write(f"{OUT}/{c}.sch")
sym(f"{OUT}/{c}.sym", ports, c)
print(c, s.count)
