"""Short tests of the model bench's own parts (benches/model_bench.py, benches/blocks.py): the
relative polynomial fit, the probed top, the mismatch header, and the model's trim on a stand-in
for ngspice that evaluates the model's equations, with known codes."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import blocks  # noqa: E402
import fixture  # noqa: E402
import measure  # noqa: E402
import model_bench as mb  # noqa: E402
import steps  # noqa: E402

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.include /kit/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=3.3
"""


def test_rel_poly_known_answer_and_sign():
    t = np.arange(-40.0, 106.0)
    y = 4e-6 * (1 + 3.3e-3 * (t - 27) - 2e-6 * (t - 27) ** 2)
    v0, c, resid = blocks.rel_poly(t, y, 2)
    assert v0 == pytest.approx(4e-6, rel=1e-9)
    assert c[0] == pytest.approx(3.3e-3, rel=1e-6) and c[1] == pytest.approx(-2e-6, rel=1e-5)
    assert resid < 1e-9
    _, c_neg, _ = blocks.rel_poly(t, 4e-6 * (1 - 3.3e-3 * (t - 27)), 2)
    assert c_neg[0] == pytest.approx(-3.3e-3, rel=1e-6)


def test_rel_poly_refuses_short_or_garbled():
    with pytest.raises(measure.MeasureError):
        blocks.rel_poly([0, 1, 2], [1, 2, 3], 2)
    with pytest.raises(measure.MeasureError):
        blocks.rel_poly(range(10), [1.0] * 9 + [float("nan")], 2)


def test_probed_top_puts_the_ammeter_between_the_mirrors(tmp_path):
    gen, top = blocks.probed_top(str(tmp_path))
    text = open(top).read()
    assert "VISUM ISUM ISUM_L dc 0" in text
    level = [line for line in text.splitlines() if line.startswith("XLEVEL")][0]
    assert level.split()[3] == "ISUM_L"
    slope = [line for line in text.splitlines() if line.startswith("XSLOPE")][0]
    assert "ISUM" in slope.split() and "ISUM_L" not in slope
    assert os.path.isfile(gen)


def test_sample_header_swaps_the_corner_libraries_and_the_seed():
    out = mb.sample_header(HEADER, 1007)
    libs = [line.split()[-1] for line in out.splitlines() if line.startswith(".lib")]
    assert libs == ["mos_tt_mismatch", "mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch",
                    "hbt_typ_mismatch", "dio_tt"]
    assert ".option seed=1007 method=gear reltol=1e-4" in out
    assert "seed=1 " not in out


def test_sample_header_refuses_a_sample_or_a_header_without_seed():
    with pytest.raises(steps.StepError):
        mb.sample_header(mb.sample_header(HEADER, 3), 4)
    with pytest.raises(steps.StepError):
        mb.sample_header(HEADER.replace("seed=1 ", ""), 4)
    with pytest.raises(steps.StepError):
        mb.sample_header(HEADER.replace(".lib /kit/models/cornerCAP.lib cap_typ\n", ""), 4)


class EquationRun:
    """Stands in for ngspice: the model's equations (model/durac.va) at 3.3 V in Python."""

    def __init__(self):
        self.n = 0

    @staticmethod
    def current(p, codes, t, what):
        """IOUT's current into the load ('load') or ITEST's into the tester ('test')."""
        dt = t - 27.0
        i_p = p["ip0"] * (1 + p["ip1"] * dt)
        i_c = p["ic0"] * (1 + p["ic1"] * dt)
        share = sum(p[f"sw{k}"] * codes[f"SLOPE{k}"] for k in range(7))
        gain = p["lg0"] + sum(p[f"lw{k}"] * codes[f"LEVEL{k}"] for k in range(8))
        i_a = (i_p + share * i_c) * gain
        en, s1, s0 = codes["TEST_EN"], codes["TEST_SEL1"], codes["TEST_SEL0"]
        if what == "load":
            return i_a * (1 - en * s1)
        return en * ((1 - s1) * ((1 - s0) * i_p + s0 * i_c) + s1 * i_a)

    def sweep(self, instances, vdd, name, t_range=(-40, 105)):
        self.n += 1
        temps = range(t_range[0], t_range[1] + 1)
        return [{what: {float(t): self.current(p, c, t, what) for t in temps} for what in ("load", "test")}
                for p, c in instances]


def ideal(**kw):
    p = {"ip0": 4e-6, "ip1": 3.3e-3, "ic0": 6e-6, "ic1": -2e-3, "lg0": 0.5}
    p.update({f"sw{k}": 2 ** k / 64 for k in range(7)})
    p.update({f"lw{k}": 2 ** k / 256 for k in range(8)})
    p.update(kw)
    return p


def test_model_trim_known_codes():
    # k = (4e-6 * 3.3e-3) / (6e-6 * 2e-3) = 1.1: slope 70 (70.4); ISUM(70) = 10.5625 uA, so the
    # level code is 114 (9.985 uA; 115 gives 10.026 uA)
    run = EquationRun()
    recs = mb.model_trim(run, [ideal(), ideal(ip0=4.2e-6)])
    assert (recs[0]["slope"], recs[0]["level"]) == (70, 114)
    # 5 % more I_P: k = 1.155 (code 73.9, so 74), ISUM(74) = 11.1375 uA, level 102 (10.006 uA;
    # 101 gives 9.963 uA, 103 10.050 uA)
    assert recs[1]["slope"] == 74 and recs[1]["level"] == 102
    assert recs[0]["untrimmed"][27.0] == pytest.approx(10e-6, rel=1e-12)
    # one sweep for the readings and the untrimmed output, two level rounds (128, then the neighbours)
    assert run.n == 3


def test_model_trim_records_a_refused_part():
    recs = mb.model_trim(EquationRun(), [ideal(ip0=8e-6), ideal()])
    assert recs[0]["level"] is None and recs[0]["why"].startswith("slope:")
    assert recs[1]["level"] == 114
