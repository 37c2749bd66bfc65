"""Short tests of the plain-deck step reader (benches/steps.py): figures and tables with known
values, a factor of 2 or a swapped sign caught, the last row taken and not the first, and every
missing, garbled or fallback log refused."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import steps as s  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "steps")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_figures_known_values():
    figs = s.figures(case("good_log.txt"))
    assert figs["iout_ua"] == pytest.approx(10.0123)
    assert figs["p0"] == pytest.approx(-4.0e-6)          # the sign is kept
    assert figs["vb_va_mv"] == pytest.approx(0.0125)
    assert "doing" not in figs                           # prose lines are not figures
    assert s.need(figs, ["iout_ua", "p0"], "t") == [pytest.approx(10.0123), pytest.approx(-4e-6)]


def test_need_refuses_missing_figure():
    with pytest.raises(s.StepError, match="printed no iout_end"):
        s.need(s.figures(case("good_log.txt")), ["iout_end"], "t")


def test_good_log_passes_and_fallbacks_are_refused():
    s.check_log(case("good_log.txt"), "t")
    with pytest.raises(s.StepError, match="transient op"):
        s.check_log(case("fallback_log.txt"), "t")
    with pytest.raises(s.StepError, match="timestep too small"):
        s.check_log(case("stopped_log.txt"), "t")
    with pytest.raises(s.StepError, match="aborted|failed"):
        s.check_log(case("aborted_log.txt"), "t")


def test_table_last_row_and_names():
    table = s.read_table(os.path.join(CASES, "state.txt"))
    state = s.state_of(table)
    # the last row, not the first; internal '#' nodes and the scale left out
    assert state["xtop.pgp"] == pytest.approx(2.55)
    assert state["xtop.xgen.va"] == pytest.approx(0.7)
    assert not any("#" in k for k in state)
    assert "time" not in state
    first = s.state_of(table, row=0)
    assert first["xtop.pgp"] == pytest.approx(3.3)


def test_nodeset_lines_carry_every_value_and_overrides():
    lines = s.nodeset_lines({"a": 1.0, "b": -2.5}, override={"B": 0.25}, width=1)
    assert lines == [".nodeset v(a)=1", ".nodeset v(b)=0.25"]


@pytest.mark.parametrize("name, why", [("missing.txt", "missing"), ("ragged.txt", "values for"),
                                       ("garbled.txt", "not numbers"), ("empty.txt", "no data row"),
                                       ("nan.txt", "not finite")])
def test_table_refuses_bad_files(name, why):
    with pytest.raises(s.StepError, match=why):
        s.read_table(os.path.join(CASES, name))
