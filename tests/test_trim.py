"""Tests of the trim procedure: known codes, either order, and every refusal (finding R8)."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from trim import procedure as p  # noqa: E402
from trim.__main__ import main  # noqa: E402

CASES = ROOT / "tests" / "cases" / "trim"


def slope_of(name):
    return p.slope_code(p.check_readings(p.parse_csv((CASES / f"{name}.csv").read_text())))


# ---- step 2: known codes -------------------------------------------------------------------

@pytest.mark.parametrize("name, code", [("code64", 64), ("code71", 71)])
def test_known_slope_code(name, code):
    result = slope_of(name)
    assert result.code == code
    # Straight lines: the best share flattens the sum exactly.
    assert result.k_best == pytest.approx({64: 1.0, 71: 4.2 * 3200 / (5.5 * 2200)}[code], abs=2e-4)
    assert result.predicted_dev < 2e-4


def test_factor_two_and_sign_move_the_code():
    good = p.check_readings([(t, 4e-6 * (1 + 3e-3 * (t - 27)), 6e-6 * (1 - 2e-3 * (t - 27))) for t in p.T_POINTS])
    assert p.slope_code(good).code == 64
    # I_C twice as steep (relative): half the share is needed.
    steep = p.check_readings([(t, 4e-6 * (1 + 3e-3 * (t - 27)), 6e-6 * (1 - 2.7e-3 * (t - 27))) for t in p.T_POINTS])
    assert p.slope_code(steep).code == round(64 * 12 / (6 * 2.7)) == 47
    # A current half as large needs twice the share: caught by the code, not absorbed.
    half = [(t, 2e-6 * (1 + 3e-3 * (t - 27)), 6e-6 * (1 - 2e-3 * (t - 27))) for t in p.T_POINTS]
    with pytest.raises(p.TrimError, match="I_PTAT out of window"):
        p.check_readings(half)


def test_deviation_known_answer():
    # S = I_P + k I_C with I_P = 1 + 0.01 (T-27), I_C = 1 - 0.01 (T-27): k = 0.5 leaves a slope of
    # 0.005/K relative to 1.5 -> at 105 C: 0.39 / 1.5 = 26 %; k = 1 is flat.
    fp, fc = (0.0, 0.01, 1.0), (0.0, -0.01, 1.0)
    assert p.deviation(fp, fc, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert p.deviation(fp, fc, 0.5) == pytest.approx(0.005 * 78 / 1.5, rel=1e-9)
    # The worst end is picked whichever side it is on (unequal ends, both orders).
    bowed = (1e-5, 0.01, 1.0)
    assert p.deviation(bowed, fc, 1.0) == pytest.approx(1e-5 * 78 ** 2 / 2.0, rel=1e-9)       # at 105 C
    assert p.deviation(bowed, fc, 1.2) == pytest.approx((0.002 * 67 + 1e-5 * 67 ** 2) / 2.2, rel=1e-9)  # at -40 C


# ---- step 1: either order -------------------------------------------------------------------

@pytest.mark.parametrize("name, code", [("code64_rows_reversed", 64), ("code64_columns_swapped", 64),
                                        ("code64_temp_middle", 64), ("code71_shuffled_swapped", 71)])
def test_either_order_gives_the_same_code(name, code):
    assert slope_of(name).code == code


# ---- step 1 and 2: refusals (R8) ------------------------------------------------------------

REFUSED = {
    "bad_missing_row": "missing reading",
    "bad_missing_field": "missing reading on line",
    "bad_duplicated_row": "duplicated reading",
    "bad_garbled_number": "garbled reading",
    "bad_nan": "not a finite number",
    "bad_short_row": "garbled reading on line",
    "bad_wrong_temperature": "missing reading: nothing read at 27 C",
    "bad_ptat_out_of_window": "I_PTAT out of window",
    "bad_ctat_out_of_window": "I_CTAT out of window",
    "bad_ptat_slope": "I_PTAT slope out of window",
    "bad_ctat_slope": "I_CTAT slope out of window",
    "bad_column_read_twice": "both current columns slope the same way",
    "bad_both_ctat": "both current columns slope the same way",
    "bad_one_reading_5pct_high": "curvature out of window",
    "bad_one_end_5pct_low": "curvature out of window",
    "bad_code_out_of_range": "out of trim range",
    "bad_garbled_header": "garbled header",
}


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_refused(name):
    with pytest.raises(p.TrimError, match=REFUSED[name]):
        slope_of(name)


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_command_line_refuses_with_a_message(name, capsys):
    assert main(["slope", str(CASES / f"{name}.csv")]) == 2
    err = capsys.readouterr().err
    assert err.startswith("trim: error: ") and REFUSED[name] in err


def test_command_line_missing_file(capsys):
    assert main(["slope", str(CASES / "no_such_file.csv")]) == 2
    assert "missing readings" in capsys.readouterr().err


def test_command_line_prints_the_code():
    done = subprocess.run([sys.executable, "-m", "trim", "slope", str(CASES / "code71.csv")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert "slope_code = 71" in done.stdout


def test_residual_over_limit_is_refused():
    # Within step 1's curvature windows the residual stays near 0.3 %, so this guard is reached
    # only by readings that skipped step 1: 3 % of bow in I_P at the ends.
    temps = p.T_POINTS
    readings = p.Readings(temps, tuple(4e-6 * (1 + 3e-3 * (t - 27) + 0.03 * ((t - 27) / 78) ** 2) for t in temps),
                          tuple(6e-6 * (1 - 2e-3 * (t - 27)) for t in temps))
    with pytest.raises(p.TrimError, match="predicted deviation"):
        p.slope_code(readings)


def test_empty_and_too_few():
    with pytest.raises(p.TrimError, match="empty"):
        p.parse_csv("")
    with pytest.raises(p.TrimError, match="missing reading"):
        p.check_readings([(27.0, 4e-6, 6e-6)])


# ---- step 3: the level code -----------------------------------------------------------------

def mirror(isum, error=0.0):
    """An ideal level mirror read on ITEST: ISUM (128+LEVEL)/256 times (1 + error)."""
    seen = []

    def read(code):
        seen.append(code)
        return isum * (128 + code) / 256 * (1 + error)
    read.seen = seen
    return read


@pytest.mark.parametrize("isum, code", [(9.8e-6, 133), (10.0e-6, 128), (12.0e-6, 85), (7.0e-6, 238)])
def test_known_level_code(isum, code):
    reader = mirror(isum)
    result = p.level_code(reader)
    assert result.code == code == round(10e-6 / isum * 256 - 128)
    assert reader.seen == [128, code - 1, code, code + 1]
    assert abs(result.error) < 0.5 / 256 * 1.5


def test_level_keeps_the_closest_either_side():
    # ISUM 9.81 uA: the gain law predicts 133; a DNL step makes 133 and 134 read high, so the
    # lower neighbour is closest: 132 -0.37 %, 133 +0.62 %, 134 +0.70 %.
    base = mirror(9.81e-6)

    def read(code):
        return base(code) * {133: 1.006, 134: 1.003}.get(code, 1.0)
    assert p.level_code(read).code == 132
    # ISUM 9.79 uA, predicted 133 again; the step makes 133 read low, so the upper neighbour
    # wins: 132 -0.57 %, 133 -0.79 %, 134 +0.18 %.
    base_low = mirror(9.79e-6)

    def read_low(code):
        return base_low(code) * (0.994 if code == 133 else 1.0)
    assert p.level_code(read_low).code == 134


def test_level_factor_two_caught():
    # A reader that returns half the current predicts a code out of range.
    with pytest.raises(p.TrimError, match="out of window|out of trim range"):
        p.level_code(mirror(9.8e-6, error=-0.5))


def test_level_garbled_first_reading_second_review_case():
    # True output at LEVEL=128 is 10.0 uA but the tester returns 8.0 uA: the gain law predicts
    # 192, whose readings (12.46..12.54 uA) are far from the prediction: refused.
    def read(code):
        return 8.0e-6 if code == 128 else 10.0e-6 * (128 + code) / 256
    with pytest.raises(p.TrimError, match="out of window"):
        p.level_code(read)


@pytest.mark.parametrize("bad", [None, "", "garbled", float("nan"), float("inf"), "nan"])
def test_level_missing_or_garbled_reading(bad):
    base = mirror(9.8e-6)

    def read(code):
        return bad if code == 134 else base(code)
    with pytest.raises(p.TrimError, match="missing|garbled|not a"):
        p.level_code(read)


def test_level_out_of_range():
    with pytest.raises(p.TrimError, match="out of window|out of trim range"):
        p.level_code(mirror(5.0e-6))
    with pytest.raises(p.TrimError, match="out of trim range"):
        p.level_code(mirror(10e-6 / p.gain(254.6)))


def test_level_kept_reading_too_far_is_refused():
    # Every reading 1.5 % off the gain law in the same direction at the chosen codes: within the
    # reading window, but the kept one (132, +1.03 %) is outside +-0.45 % of 10 uA.
    base = mirror(9.8e-6)

    def read(code):
        return base(code) * (1.0 if code == 128 else 1.015)
    with pytest.raises(p.TrimError, match="level trim failed"):
        p.level_code(read)


def test_level_table_command_line(tmp_path, capsys):
    table = tmp_path / "level.csv"
    rows = ["level,i_out_a"] + [f"{c},{9.8e-6 * (128 + c) / 256}" for c in (128, 132, 133, 134)]
    table.write_text("\n".join(rows) + "\n")
    assert main(["level", "--table", str(table)]) == 0
    assert "level_code = 133" in capsys.readouterr().out
    table.write_text("\n".join(rows[:-1]) + "\n")        # the reading at 134 is missing
    assert main(["level", "--table", str(table)]) == 2
    assert "missing output reading at LEVEL=134" in capsys.readouterr().err


def test_gain_law():
    assert p.gain(0) == 0.5 and p.gain(128) == 1.0 and math.isclose(p.gain(255), 383 / 256)
