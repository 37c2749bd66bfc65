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
