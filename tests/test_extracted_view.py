"""Short tests of the extracted view (layout/extracted_view.py): parallel fingers merged with known
sums, a swapped finger's areas swapped, other lengths kept apart, selft=0 on the npn13G2 and
nothing else changed; refused inputs fail."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import extracted_view as ev  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "extract")


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def params(line):
    return dict(w.split("=") for w in line.split()[6:])


def test_fingers_merge_with_known_sums():
    text, n_npn, n_groups, n_fingers, n_dummy, named = ev.view(read("fingers.spice"))
    assert (n_npn, n_groups, n_fingers, n_dummy, named) == (1, 2, 3, 1, 0)
    mos = [line for line in text.splitlines() if "sg13_hv_pmos" in line]
    assert len(mos) == 2
    first = mos[0].split()
    assert first[1:5] == ["A", "G", "VDD", "VDD"]              # the first finger's orientation
    p = params(mos[0])
    assert p["ng"] == "2" and float(p["w"]) == pytest.approx(2e-6)
    # X1 is drawn VDD..A: its source area joins the drain side, its drain area the source side
    assert float(p["ad"]) == pytest.approx(0.7e-12) and float(p["as"]) == pytest.approx(0.3e-12)
    assert float(p["pd"]) == pytest.approx(5e-6) and float(p["ps"]) == pytest.approx(2.5e-6)
    assert params(mos[1])["l"] == "2u" and params(mos[1])["ng"] == "1"   # another length kept apart


def test_npn_gets_selft_and_the_rest_stays():
    text, *_ = ev.view(read("fingers.spice"))
    assert "X4 B B VSS VSS npn13g2 nx=1 selft=0" in text
    assert "X3 A B VSS rppd l=17u w=1u" in text and "C0 A VSS 1.5f" in text
    assert "X5" not in text                                  # the shorted dummy is left out


def test_schematic_names_and_orientation():
    text, *_, named = ev.view(read("fingers.spice"), read("fingers_schematic.spice"))
    assert named == 2
    mos = {line.split()[0]: line for line in text.splitlines() if "sg13_hv_pmos" in line}
    assert set(mos) == {"XMPA", "XMPB"}
    # MPA is drawn VDD..A in the schematic: the merged device takes that order, its areas with it
    assert mos["XMPA"].split()[1:5] == ["VDD", "G", "A", "VDD"]
    p = params(mos["XMPA"])
    assert float(p["ad"]) == pytest.approx(0.3e-12) and float(p["as"]) == pytest.approx(0.7e-12)
    assert float(p["pd"]) == pytest.approx(2.5e-6) and float(p["ps"]) == pytest.approx(5e-6)
    assert mos["XMPB"].split()[1:5] == ["A", "G", "VDD", "VDD"]


def test_schematic_name_taken_only_when_one_device_matches():
    text, *_, named = ev.view(read("fingers.spice"), read("fingers_schematic_twice.spice"))
    assert named == 1
    names = [line.split()[0] for line in text.splitlines() if "sg13_hv_pmos" in line]
    assert names == ["X0", "XMPB"]


@pytest.mark.parametrize("name, why", [("npn_selft.spice", "unexpected form"), ("mos_m.spice", "with m"),
                                       ("no_subckt.spice", "no .subckt"), ("garbled.spice", "unknown scale|not a number")])
def test_refused_inputs(name, why):
    with pytest.raises(SystemExit, match=why):
        ev.view(read(name))
