# Writes xschem/durac_ota.sch and .sym (generated files: edit this script, then run
# `python3 xschem/gen/durac_ota.py xschem/durac_ota`).
import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ota_schgen import sch, sym
P = dict(NS=8, WIN='6u', LIN='10u', WN='1u', WL='1u', NL=1, W6='40u', L6='0.5u', NG6=4, M7=20,
         WC='2u', LC='1u', MT=4, MB1=3, MB2=1, MB3=4)
P.update(eval(sys.argv[2]) if len(sys.argv) > 2 else {})
ports = [('VDD', 'inout'), ('VSS', 'inout'), ('INP', 'in'), ('INN', 'in'), ('OUT', 'out'), ('CMP', 'inout'), ('VBP', 'in')]
D = []
def p(name, d, g, s, w, l, com, m=1, ng=1): D.append(('p', name, dict(D=d, G=g, S=s, B='VDD'), dict(w=w, l=l, m=m, ng=ng), com))
def n(name, d, g, s, w, l, com, m=1, ng=1): D.append(('n', name, dict(D=d, G=g, S=s, B='VSS'), dict(w=w, l=l, m=m, ng=ng), com))
def nstack(name, top, g, ns, w, com):
    nets = [top] + [f'{name}_{i}' for i in range(1, ns)] + ['VSS']
    for i in range(ns):
        n(f'{name}{i}', nets[i], g, nets[i+1], w, '10u', com if i == 0 else f'stack part {i+1} of {ns}')
def pstack(name, bot, g, ns, w, com):
    nets = ['VDD'] + [f'{name}_{i}' for i in range(1, ns)] + [bot]
    for i in range(ns):
        p(f'{name}{i}', nets[i+1], g, nets[i], w, '10u', com if i == 0 else f'stack part {i+1} of {ns}')
NS, NL = P['NS'], P['NL']
p('MT', 'TAIL', 'VBP', 'VDD', '1u', '4u', f'tail: {P["MT"]} W1 L4 units on VBP (other loop line), 250 nA (PGP) or 375 nA (PGC); m: no matching needed', m=P['MT'])
p('M1A', 'FA', 'INP', 'TAIL', P['WIN'], P['LIN'], f'input INP: W{P["WIN"]} L{P["LIN"]}, 60 um2: pair sigma 0.82 mV, Cgg 0.16 pF (Cin ~0.1 pF, tail bootstrapped); gm/I ~12.6 keeps gm1 low (Cc small)')
p('M1B', 'FB', 'INN', 'TAIL', P['WIN'], P['LIN'], 'input INN: matched to M1A (separate draw)')
nstack('MN3A', 'FA', 'VBN', NS, P['WN'], f'fold sink A: W{P["WN"]} L{10*NS}u as {NS} in series, low gm/I: ~0.5 mV of offset sigma')
nstack('MN3B', 'FB', 'VBN', NS, P['WN'], 'fold sink B: matched to MN3A')
n('MN4A', 'CMP', 'VCN', 'FA', P['WC'], P['LC'], 'cascode A: folds INP side to CMP (OUT rises with INP)')
n('MN4B', 'DA', 'VCN', 'FB', P['WC'], P['LC'], 'cascode B: folds INN side to the load diode')
pstack('MP5A', 'CMP', 'DA', NL, P['WL'], f'load A: W{P["WL"]} L{10*NL}u: small gate cap keeps the mirror pole ~1.4 MHz; ~0.7 mV of offset sigma; VDD-referenced CMP (R3)')
pstack('MP5B', 'DA', 'DA', NL, P['WL'], 'load B (diode): matched to MP5A')
p('M6', 'OUT', 'CMP', 'VDD', P['W6'], P['L6'], f'2nd stage PMOS CS from VDD: W{P["W6"]} L{P["L6"]} ng {P["NG6"]}, gm/I ~17: gm6 ~90 uS sets p2 against the ~5 pF gate line', ng=P['NG6'])
n('MN7', 'OUT', 'VB2', 'VSS', '1u', '10u', f'2nd stage sink: {P["M7"]}x the VB2 diode (5-7.5 uA); m: no matching needed', m=P['M7'])
p('MB1', 'VBN', 'VBP', 'VDD', '1u', '4u', f'VBN branch: {P["MB1"]} units = sink current', m=P['MB1'])
nstack('MNB', 'VBN', 'VBN', NS, P['WN'], 'VBN diode: copy of the sink stack (1:1)')
p('MB2', 'VCN', 'VBP', 'VDD', '1u', '4u', f'VCN branch: {P["MB2"]} unit', m=P['MB2'])
n('MNC', 'VCN', 'VCN', 'XC', P['WC'], P['LC'], 'VCN diode: copy of the cascode')
nstack('MNX', 'XC', 'XC', NS, P['WN'], 'sets the fold nodes ~0.93 V: sink stack at 1/3 its current')
p('MB3', 'VB2', 'VBP', 'VDD', '1u', '4u', f'2nd stage bias: {P["MB3"]} units', m=P['MB3'])
n('MN8', 'VB2', 'VB2', 'VSS', '1u', '10u', 'VB2 diode')
notes = ['durac_ota: two-stage Miller OTA, PMOS pair folded into a VDD-referenced PMOS mirror (CMP),',
         'PMOS common-source 2nd stage from VDD; Miller cap external (durac_miller) OUT->CMP, so OUT follows VDD (R3).',
         'OUT rises with INP (R1). All currents are copies of VBP (the other loop line, R7).']
sch(sys.argv[1] + '.sch', ports, D, notes)
sym(sys.argv[1] + '.sym', ports, 'durac_ota')
