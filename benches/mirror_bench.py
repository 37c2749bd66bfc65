"""mirror bench: the bit weights of the slope and level mirrors in the whole macro, at the corner's
supply and temperature, and the linearity of each trim code.

The macro (benches/macro.py, with benches/blocks.py's ammeter on ISUM) powers up at 27 C and 3.3 V
at the untrimmed codes and moves to the corner's temperature and supply; then one operating point a
code: SLOPE 0, each single slope bit and 64 at LEVEL 128 (ISUM), and LEVEL 0, each single level bit
and 128 at SLOPE 64 (IOUT / ISUM). The weights are the model's coefficients sw_k and lw_k
(model/durac.va); from them, as signoff reads them ("name = value"):
  slope_dnl_lsb, slope_inl_lsb   largest |DNL| and |INL| of the 7-bit slope mirror, LSB
  level_dnl_lsb, level_inl_lsb   the same of the 8-bit level mirror (its 128-unit base left out)
  slope_w<k>_lsb, level_w<k>_lsb each bit's weight in LSB (ideal 2^k)
  slope_dnl_code, level_dnl_code the code where the largest DNL falls
"""
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))

import blocks  # noqa: E402
import measure  # noqa: E402
from macro import UNTRIMMED, main, open_run, print_figures  # noqa: E402


def weights_figures(prefix, weights):
    """Each weight in LSB and the array's DNL and INL."""
    dnl, dnl_code, inl, _ = measure.binary_dnl_inl(weights)
    lsb = sum(weights) / (2 ** len(weights) - 1)
    out = {f"{prefix}_dnl_lsb": abs(dnl), f"{prefix}_inl_lsb": abs(inl), f"{prefix}_dnl_code": dnl_code}
    out.update({f"{prefix}_w{k}_lsb": w / lsb for k, w in enumerate(weights)})
    return out


def run():
    m, vdd, temp, t0 = open_run()
    m.parents = blocks.probed_top(m.folder)
    m.reach(blocks.codes(*UNTRIMMED), temp, vdd)
    here = m.snapshot()
    _, _, slope_w = blocks.slope_weights(m, temp, vdd)
    m.restore(here)
    _, level_w = blocks.level_weights(m, temp, vdd)
    out = weights_figures("slope", slope_w)
    out.update(weights_figures("level", level_w))
    print_figures(out)
    print(f"# mirror bench: {m.n} ngspice steps, {m.seconds:.1f} s in ngspice, {time.time() - t0:.1f} s in all")


if __name__ == "__main__":
    main(run, "mirror")
