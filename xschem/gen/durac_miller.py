# Writes xschem/durac_miller.sch and .sym (generated files: edit this script, then run
# `python3 xschem/gen/durac_miller.py xschem/durac_miller 40.8 73`).
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ota_schgen import sch, sym
# Cc_P 0.9 pF, Cc_C 3.6 pF (ratio 4, R2): 1.5 fF/um2
WP, WC = sys.argv[2], sys.argv[3]
ports = [('CMPP', 'inout'), ('OUTP', 'inout'), ('CMPC', 'inout'), ('OUTC', 'inout')]
cp = 1.5e-3 * float(WP) ** 2; cc = 1.5e-3 * float(WC) ** 2
D = [('c', 'CCP', dict(P='CMPP', M='OUTP'), dict(w=f'{WP}u', l=f'{WP}u'),
      f'Cc_P {cp:.2f} pF: PTAT crossover >= 60 kHz at -40 C; top plate on CMP, bottom on OUT'),
     ('c', 'CCC', dict(P='CMPC', M='OUTC'), dict(w=f'{WC}u', l=f'{WC}u'),
      f'Cc_C {cc:.2f} pF ({cc/cp:.1f}x Cc_P, R2): CTAT crossover below p2/2.5 and p_R/4')]
sch(sys.argv[1] + '.sch', ports, D, ['durac_miller: one Miller MIM cap a loop (R2), OUT -> CMP of each durac_ota (R3).'])
sym(sys.argv[1] + '.sym', ports, 'durac_miller')
