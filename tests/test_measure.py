"""Short tests of the bench measurements: known answers, a factor of 2 or a swapped sign caught,
unequal values in both orders, and missing or garbled inputs refused."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure as m  # noqa: E402


# --- settling --------------------------------------------------------------------------------
def exp_settle(tau):
    t = np.linspace(0, 100e-6, 20001)
    y = np.where(t < 10e-6, 0.0, 10e-6 * (1 - np.exp(-(t - 10e-6) / tau)))
    return t, y


def test_settle_known_answer():
    # first order: within 1 % after tau ln(100) = 4.605 tau
    t, y = exp_settle(4e-6)
    assert m.settle_time(t, y, 10e-6) == pytest.approx(4e-6 * math.log(100), rel=0.01)


def test_settle_factor_two():
    t, y = exp_settle(8e-6)
    assert m.settle_time(t, y, 10e-6) == pytest.approx(8e-6 * math.log(100), rel=0.01)


def test_settle_late_excursion_counts():
    t, y = exp_settle(2e-6)
    y = y.copy()
    y[(t > 50e-6) & (t < 51e-6)] *= 1.05          # a glitch at 50 us: the last exit is after it
    assert m.settle_time(t, y, 10e-6) == pytest.approx(41e-6, abs=0.1e-6)


def test_settle_refuses_bad_input():
    t, y = exp_settle(2e-6)
    with pytest.raises(m.MeasureError):
        m.settle_time(t[:-1], y, 10e-6)
    with pytest.raises(m.MeasureError):
        m.settle_time(t, np.zeros_like(y), 10e-6)          # a dead output never reads as settled
    with pytest.raises(m.MeasureError):
        m.settle_time([], [], 0)
    y2 = y.copy()
    y2[5] = float("nan")
    with pytest.raises(m.MeasureError):
        m.settle_time(t, y2, 10e-6)
    with pytest.raises(m.MeasureError):
        m.settle_time(t, y, 200e-6)


# --- deviation over temperature ---------------------------------------------------------------
GRID = np.arange(-40, 106, 5.0)
GRID = np.union1d(GRID, [27.0, 105.0])


def test_tc_known_answer_and_sign():
    # a parabola, 1 % low at 105 C and 0.74 % low at -40 C against 27 C
    vals = 10e-6 * (1 - 0.01 * ((GRID - 27) / 78) ** 2)
    assert m.tc_deviation_pct(GRID, vals) == pytest.approx(1.0, rel=0.01)
    up = 10e-6 * (1 + 0.02 * ((GRID - 27) / 78) ** 2)
    assert m.tc_deviation_pct(GRID, up) == pytest.approx(2.0, rel=0.01)   # sign does not hide it


def test_tc_largest_at_either_end():
    lin = 10e-6 * (1 + 1e-4 * (GRID - 27))          # -0.67 % at -40, +0.78 % at 105
    assert m.tc_deviation_pct(GRID, lin) == pytest.approx(0.78, abs=0.005)
    assert m.tc_deviation_pct(GRID, 10e-6 * (1 - 1e-4 * (GRID - 27))) == pytest.approx(0.78, abs=0.005)
    # the same readings given in reverse order
    assert m.tc_deviation_pct(GRID[::-1], lin[::-1]) == pytest.approx(0.78, abs=0.005)


def test_tc_refuses_short_grid():
    vals = np.full_like(GRID, 10e-6)
    with pytest.raises(m.MeasureError, match="lacks"):
        m.tc_deviation_pct(GRID[GRID < 100], vals[GRID < 100])       # no 105 C
    coarse = np.array([-40.0, 27.0, 105.0])
    with pytest.raises(m.MeasureError, match="step"):
        m.tc_deviation_pct(coarse, np.full(3, 10e-6))
    with pytest.raises(m.MeasureError):
        m.tc_deviation_pct(GRID, vals[:-1])
    with pytest.raises(m.MeasureError):
        m.tc_deviation_pct(GRID, ["x"] * GRID.size)


# --- line and ripple -----------------------------------------------------------------------------
def test_line_known_answer_both_orders():
    v = [3.0, 3.3, 3.6]
    assert m.line_pct(v, [9.98e-6, 10e-6, 10.03e-6], 3.3) == pytest.approx(0.5, abs=1e-6)
    assert m.line_pct(v[::-1], [10.03e-6, 10e-6, 9.98e-6], 3.3) == pytest.approx(0.5, abs=1e-6)
    with pytest.raises(m.MeasureError):
        m.line_pct([3.0, 3.6], [1e-6, 1e-6], 3.3)


def test_ripple_known_answer():
    assert m.ripple_pct_per_v(0.2e-6 + 0.1e-6j, 10e-6) == pytest.approx(100 * math.hypot(0.2, 0.1) / 10)
    assert m.ripple_pct_per_v(0.4e-6, 10e-6) == pytest.approx(4.0)
    assert m.ripple_pct_per_v(0.4e-6, 10e-6, v_ac=2.0) == pytest.approx(2.0)
    with pytest.raises(m.MeasureError):
        m.ripple_pct_per_v(float("nan"), 10e-6)
    with pytest.raises(m.MeasureError):
        m.ripple_pct_per_v(0.1e-6, 0.0)


# --- loop margins ---------------------------------------------------------------------------
F = np.logspace(0, 9, 901)


def two_pole(a0, p1, p2):
    s = 1j * F
    return a0 / ((1 + s / p1) * (1 + s / p2))


def test_margins_two_pole_known_answer():
    # A0 1e4, p1 10 Hz, p2 1 MHz: crossover ~ 100 kHz * 0.995, phase margin ~ 84.3 deg
    r = m.loop_margins(F, two_pole(1e4, 10.0, 1e6))
    wc = r["ugf_hz"]
    exact = 180 - math.degrees(math.atan(wc / 10) + math.atan(wc / 1e6))
    assert r["pm_deg"] == pytest.approx(exact, abs=0.5)
    assert r["ugf_hz"] == pytest.approx(99.5e3, rel=0.02)
    assert r["dc_sign"] == 1 and r["dc_gain_db"] == pytest.approx(80, abs=0.1)
    assert math.isinf(r["gm_db"])


def test_margins_lower_pm_when_p2_comes_in():
    r = m.loop_margins(F, two_pole(1e4, 10.0, 1e5))
    assert 45 < r["pm_deg"] < 55            # p2 at the crossover gives ~52 deg


def test_margins_gain_margin_three_poles():
    s = 1j * F
    t = 100 / ((1 + s / 1e3) * (1 + s / 1e5) * (1 + s / 1e5))
    r = m.loop_margins(F, t)
    # phase -180 deg at 1e5 (atan(100) + 2 x 45 deg = 179.4 deg, close): |T| = 100 / 100 / 2
    assert r["gm_db"] == pytest.approx(6.0, abs=0.3)
    # ten times the gain: the loop is unstable, the margin negative
    r10 = m.loop_margins(F, 10 * t)
    assert r10["gm_db"] == pytest.approx(-14.0, abs=0.3) and r10["pm_deg"] < 0


def test_margins_swapped_sign_read_as_positive_feedback():
    r = m.loop_margins(F, -two_pole(1e4, 10.0, 1e6))
    assert r["dc_sign"] == -1 and r["pm_deg"] < 55


def test_margins_no_crossing_fails():
    with pytest.raises(m.MeasureError, match="no unity"):
        m.loop_margins(F, two_pole(0.5, 10.0, 1e6))
    with pytest.raises(m.MeasureError):
        m.loop_margins(F[:-1], two_pole(1e4, 10.0, 1e6))
    with pytest.raises(m.MeasureError):
        m.loop_margins([], [])


# --- loop bench: Tian's ratio, the live-state check, the records -------------------------------
import loop_bench  # noqa: E402


def write_ratio(folder, name, f, t):
    (folder / f"{name}.txt").write_text(" frequency {0}_re {0}_im\n".format(name) + "".join(
        f" {a:.10e} {b.real:.10e} {b.imag:.10e}\n" for a, b in zip(f, t)))


def test_tian_recovers_a_known_return_ratio():
    t = two_pole(1e4, 10.0, 1e6)
    assert np.allclose(loop_bench.tian(2 * t + 1, 2 * t + 1), t)         # symmetric injection
    assert np.allclose(loop_bench.tian(t, np.full_like(t, 1e15)), t, rtol=1e-6)   # ideal source side
    assert not np.allclose(loop_bench.tian(t, t), t)                      # not just the voltage ratio


def test_loop_margins_from_records(tmp_path):
    tp, tc = two_pole(1e4, 10.0, 1e6), two_pole(1e4, 10.0, 1e5)
    write_ratio(tmp_path, "tvp", F, 2 * tp + 1)
    write_ratio(tmp_path, "tip", F, 2 * tp + 1)
    write_ratio(tmp_path, "tvc", F, 2 * tc + 1)
    write_ratio(tmp_path, "tic", F, 2 * tc + 1)
    out = loop_bench.margins(str(tmp_path))
    assert out["pm_ptat_deg"] > 80 and 45 < out["pm_ctat_deg"] < 55
    assert out["pm_min_deg"] == out["pm_ctat_deg"] and out["dc_sign_ptat"] == 1
    # the loops the other way round: the smaller margin is still found
    write_ratio(tmp_path, "tvp", F, 2 * tc + 1)
    write_ratio(tmp_path, "tip", F, 2 * tc + 1)
    write_ratio(tmp_path, "tvc", F, 2 * tp + 1)
    write_ratio(tmp_path, "tic", F, 2 * tp + 1)
    out = loop_bench.margins(str(tmp_path))
    assert out["pm_min_deg"] == out["pm_ptat_deg"] and 45 < out["pm_min_deg"] < 55


def test_loop_refuses_a_dead_or_unsettled_point():
    loop_bench.check_live(0.02, -0.03, 10.2)
    with pytest.raises(m.MeasureError, match="not live"):
        loop_bench.check_live(0.02, -337.3, 0.79)          # a dead reference
    with pytest.raises(m.MeasureError, match="not live or not settled"):
        loop_bench.check_live(0.02, 5.0, 10.0)             # loops still settling
    with pytest.raises(m.MeasureError, match="not live or not settled"):
        loop_bench.check_live(-5.0, 0.0, 10.0)             # the other loop, the other sign
    with pytest.raises(m.MeasureError, match="not live"):
        loop_bench.check_live(0.0, 0.0, 20.5)              # twice the current
    with pytest.raises(m.MeasureError):
        loop_bench.check_live(float("nan"), 0.0, 10.0)


def test_loop_records_missing_or_garbled(tmp_path):
    with pytest.raises(loop_bench.steps.StepError, match="missing"):
        loop_bench.margins(str(tmp_path))
    (tmp_path / "tvp.txt").write_text(" f tvp_re tvp_im\n 1 x 2\n")
    with pytest.raises(loop_bench.steps.StepError, match="not numbers"):
        loop_bench.read_ratio(str(tmp_path), "tvp")


# --- switching point ---------------------------------------------------------------------------
def test_crossing_known_answer_both_ways():
    x = np.linspace(0, 3.3, 331)
    inv = 3.3 / (1 + np.exp((x - 1.6) / 0.02))            # an inverter switching at 1.6 V
    assert m.crossing(x, inv, 1.65) == pytest.approx(1.6, abs=2e-3)
    assert m.crossing(x, 3.3 - inv, 1.65) == pytest.approx(1.6, abs=2e-3)   # a rising output too
    late = 3.3 / (1 + np.exp((x - 2.4) / 0.02))
    assert m.crossing(x, late, 1.65) == pytest.approx(2.4, abs=2e-3)        # not a fixed answer


def test_crossing_refuses_bad_input():
    x = np.linspace(0, 3.3, 11)
    with pytest.raises(m.MeasureError, match="never"):
        m.crossing(x, np.full(11, 3.3), 1.65)
    with pytest.raises(m.MeasureError, match="times"):
        m.crossing(x, np.array([0, 3, 0, 3, 0, 3, 0, 3, 0, 3, 0.0]), 1.65)
    with pytest.raises(m.MeasureError):
        m.crossing(x[::-1], np.linspace(0, 3.3, 11), 1.65)
    with pytest.raises(m.MeasureError):
        m.crossing(x, np.linspace(0, 3.3, 10), 1.65)


# --- binary-weighted arrays: DNL and INL ------------------------------------------------------
def test_dnl_ideal_is_zero():
    dnl, _, inl, _ = m.binary_dnl_inl([1, 2, 4, 8, 16, 32, 64])
    assert abs(dnl) < 1e-12 and abs(inl) < 1e-12


def test_dnl_one_unit_short_known_answer():
    # bit 3 with 7 units: LSB = 126/127; the step at 16 is 16 - 14 = 2 units, DNL 2*127/126 - 1;
    # INL at 8 is 7*127/126 - 8
    dnl, code, inl, icode = m.binary_dnl_inl([1, 2, 4, 7, 16, 32, 64])
    assert dnl == pytest.approx(2 * 127 / 126 - 1, rel=1e-9) and code == 16
    assert inl == pytest.approx(7 * 127 / 126 - 8, rel=1e-9) and icode == 8


def test_dnl_factor_two_and_sign():
    # 4 bits with bit 2 doubled: LSB 19/15; steps at 4 (+5 units) and 8 (-3 units):
    # the worst is the falling step, -3*15/19 - 1, negative
    dnl, code, _, _ = m.binary_dnl_inl([1, 2, 8, 8])
    assert dnl == pytest.approx(-3 * 15 / 19 - 1, rel=1e-9) and code == 8


def test_dnl_worst_in_both_orders():
    a = m.binary_dnl_inl([1, 2.3, 4, 8, 15.4, 32])   # small error low, large error high
    b = m.binary_dnl_inl([1, 2.6, 4, 8, 15.7, 32])   # larger error low, smaller high
    brute = []
    for w in ([1, 2.3, 4, 8, 15.4, 32], [1, 2.6, 4, 8, 15.7, 32]):
        out = [sum(wk for k, wk in enumerate(w) if c >> k & 1) for c in range(64)]
        lsb = out[-1] / 63
        steps = [(out[c] - out[c - 1]) / lsb - 1 for c in range(1, 64)]
        brute.append(max(steps, key=abs))
    assert a[0] == pytest.approx(brute[0], rel=1e-9) and b[0] == pytest.approx(brute[1], rel=1e-9)
    assert abs(a[0]) != pytest.approx(abs(b[0]), rel=1e-3)


def test_dnl_refuses_bad_input():
    for bad in ([], [1.0], [1, float("nan"), 4], [0, 0, 0], "abc", [[1, 2], [3, 4]]):
        with pytest.raises(m.MeasureError):
            m.binary_dnl_inl(bad)



# --- the model's agreement and the yield's band -----------------------------------------------
def test_agreement_known_answer_both_orders():
    ref = [10e-6, 10e-6, 10e-6]
    # 0.1 % low at the first point, 0.3 % high at the last, in either order
    assert m.largest_rel_diff_pct([9.99e-6, 10e-6, 10.03e-6], ref) == pytest.approx(0.3, rel=1e-9)
    assert m.largest_rel_diff_pct([10.03e-6, 10e-6, 9.99e-6], ref) == pytest.approx(0.3, rel=1e-9)
    # a factor of 2 reads as 100 %, and a sign flip as 200 %
    assert m.largest_rel_diff_pct([20e-6], [10e-6]) == pytest.approx(100.0)
    assert m.largest_rel_diff_pct([-10e-6], [10e-6]) == pytest.approx(200.0)


def test_agreement_refuses_bad_input():
    for a, b in (([1.0, 2.0], [1.0]), ([], []), ([1.0], [0.0]), ([float("nan")], [1.0]), (["x"], [1.0])):
        with pytest.raises(m.MeasureError):
            m.largest_rel_diff_pct(a, b)


def test_band_known_answer_both_orders():
    assert m.band_dev_pct([9.9e-6, 10.05e-6], 10e-6) == pytest.approx(1.0, rel=1e-9)
    assert m.band_dev_pct([10.05e-6, 9.9e-6], 10e-6) == pytest.approx(1.0, rel=1e-9)
    assert m.band_dev_pct([20e-6], 10e-6) == pytest.approx(100.0)
    assert m.band_dev_pct([-10e-6], 10e-6) == pytest.approx(200.0)


def test_band_refuses_bad_input():
    for values, target in (([], 10e-6), ([float("inf")], 10e-6), ([1e-5], 0.0), ("abc", 1e-5)):
        with pytest.raises(m.MeasureError):
            m.band_dev_pct(values, target)
