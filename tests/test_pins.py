"""The pins bench's switching point (benches/measure.py, switching_point): a ramp read against an
inverter."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import measure  # noqa: E402

VDD = 3.3


def ramp_record(v_sw, n=2001):
    """Pin up from 0 to VDD over t 1..2, down over 3..4; an inverter switching at v_sw."""
    t = np.linspace(0.0, 5.0, n)
    pin = np.interp(t, [0, 1, 2, 3, 4, 5], [0, 0, VDD, VDD, 0, 0])
    out = VDD / (1 + np.exp((pin - v_sw) / 0.01))
    return t, pin, out


@pytest.mark.parametrize("v_sw", [1.2, 2.0])
def test_switching_point_both_ramps(v_sw):
    t, pin, out = ramp_record(v_sw)
    up = measure.switching_point(t, pin, out, VDD / 2, 1.0, 2.0)
    down = measure.switching_point(t, pin, out, VDD / 2, 3.0, 4.0)
    assert up == pytest.approx(v_sw, abs=2e-3)
    assert down == pytest.approx(v_sw, abs=2e-3)


def test_switching_point_reads_the_pin_not_the_time():
    # the same inverter on a pin that ramps at half the rate reads the same voltage
    t, pin, out = ramp_record(1.2)
    slow = pin / 2
    out_slow = VDD / (1 + np.exp((slow - 1.2) / 0.01))
    assert measure.switching_point(t, slow, out_slow, VDD / 2, 1.0, 2.0) == pytest.approx(1.2, abs=2e-3)


def test_switching_point_refuses_no_crossing():
    t, pin, out = ramp_record(4.0)      # above the pin's top: never switches
    with pytest.raises(measure.MeasureError):
        measure.switching_point(t, pin, out, VDD / 2, 1.0, 2.0)


def test_switching_point_refuses_two_crossings():
    t, pin, out = ramp_record(1.2)
    with pytest.raises(measure.MeasureError):   # the segment holds both ramps
        measure.switching_point(t, pin, out, VDD / 2, 1.0, 4.0)


def test_switching_point_refuses_garbled_record():
    t, pin, out = ramp_record(1.2)
    out = out.copy()
    out[600] = np.nan                   # t = 1.5, inside the rising ramp
    with pytest.raises(measure.MeasureError):
        measure.switching_point(t, pin, out, VDD / 2, 1.0, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.switching_point(t[:-5], pin, out, VDD / 2, 1.0, 2.0)


def test_open_pins_get_their_pad_and_no_drive(tmp_path):
    # a pin given None (R30): no drive resistor, its pad to each rail; the other pins keep their drive
    import fixture
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt durac_cores VDD VSS\nXQ1 VSS VSS VSS VSS npn13G2 Nx=1 selft=0\n.ends\n")
    codes = dict(fixture.pin_levels(64, 128, "off"), TEST_EN=None, TEST_SEL0=None)
    deck = fixture.top_deck("t", str(netlist), str(netlist), codes, ["op"]).splitlines()
    for pin in ("TEST_EN", "TEST_SEL0"):
        assert not any(line.startswith(f"R_{pin} ") for line in deck)
        assert f"CPAD_{pin}_H {pin} VDD {fixture.PAD_C_RAIL}" in deck
        assert f"CPAD_{pin}_L {pin} 0 {fixture.PAD_C_RAIL}" in deck
    assert "R_TEST_SEL1 TEST_SEL1 0 1k" in deck
    assert "R_SLOPE6 SLOPE6 VDD 1k" in deck
    assert not any(line.startswith("CPAD_SLOPE") for line in deck)


@pytest.mark.parametrize("body,header_temp,marked", [
    (["option temp=105", "op"], None, True),
    (["option temp=-40", "op"], None, False),
    (["option temp=27", "op"], "105", False),
    (["op"], "105", True),
    (["op"], "-40", False),
    (["op"], None, False),
])
def test_npn_marked_off_only_when_hot(tmp_path, body, header_temp, marked):
    # R27's start at Vbe = 0 where the deck solves hot; at -40 C it broke every Newton step
    import fixture
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt durac_cores VDD VSS\nXQ1 VSS VSS VSS VSS npn13G2 Nx=1 selft=0\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(f".temp {header_temp}\n" if header_temp else "* no temperature\n")
    deck = fixture.top_deck("t", str(header), str(netlist), fixture.pin_levels(64, 128, "off"), body)
    assert ("alter @q.xtop.xgen.xcores.xq1.qnpn13g2[off]=1" in deck) == marked


def test_nodesets_under_vntol_are_written_as_zero():
    import fixture
    line = ".nodeset v(test_en)=3.65974277e-10 v(xtop.isum)=1.04408962 v(a)=-2e-07 v(b)=1e-06"
    assert fixture.quiet_nodesets(line) == ".nodeset v(test_en)=0 v(xtop.isum)=1.04408962 v(a)=0 v(b)=1e-06"
    assert fixture.quiet_nodesets("R_X X 0 1k") == "R_X X 0 1k"
