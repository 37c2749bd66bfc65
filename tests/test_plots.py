"""Short tests of the datasheet plots' generator (docs/plots.py): its readers on a synthetic run
with known answers (tests/cases/plots/make_cases.py), each missing or garbled input refused with
a message naming the file, and the three PNGs written for a complete case."""
import importlib.util
import os
import shutil
import struct
import sys

import pytest

TESTS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TESTS)
CASES = os.path.join(TESTS, "cases", "plots")
sys.path.insert(0, os.path.join(ROOT, "docs"))
import plots as p  # noqa: E402

# the case writer, under a name of its own (tests/cases/trim has a make_cases.py too)
_spec = importlib.util.spec_from_file_location("plots_make_cases", os.path.join(CASES, "make_cases.py"))
make_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_cases)

MODEL = os.path.join(CASES, "model.csv")


@pytest.fixture(scope="module")
def case_run(tmp_path_factory):
    root = tmp_path_factory.mktemp("case") / "spec"
    make_cases.write_run(root)
    return str(root)


@pytest.fixture
def run(case_run, tmp_path):
    """A copy of the synthetic run that a test may break."""
    dst = tmp_path / "spec"
    shutil.copytree(case_run, dst)
    return str(dst)


def trim(run, *parts):
    return os.path.join(run, "trim", *parts)


# -- readers: known answers ---------------------------------------------------------------------

def test_trimmed_curve_known_values(case_run):
    temps, amps = p.read_trimmed(trim(case_run, "tt"))
    assert temps == [float(t) for t in range(-40, 106)]           # 68 + 79 points, 27 C once
    assert amps[0] == pytest.approx(10e-6 * (1 - 67e-4), rel=1e-9)  # -40 C
    assert amps[-1] == pytest.approx(10e-6 * (1 + 78e-4), rel=1e-9)  # 105 C: the order kept
    assert amps[temps.index(27.0)] == pytest.approx(10e-6, rel=1e-9)
    # the trimmed sweep, not the decoy sNN_untrimmed one (12 uA) whose name ends alike
    assert max(amps) < 11e-6


def test_ripple_known_values(case_run):
    assert p.ripple_pct_per_v(1e-7, 10e-6) == pytest.approx(1.0, rel=1e-12)   # 1e-7 A/V on 10 uA
    freq, pct, i_dc = p.read_ripple(trim(case_run, "tt"))
    assert i_dc == pytest.approx(10e-6)
    assert freq[0] == pytest.approx(1e3) and freq[-1] == pytest.approx(1e8) and len(freq) == 51
    assert pct == pytest.approx([1.0] * 51, rel=1e-9)
    _, pct, _ = p.read_ripple(trim(case_run, "slow_cold"))
    assert pct == pytest.approx([2.0] * 51, rel=1e-9)
    freq, pct, _ = p.read_ripple(trim(case_run, "fast_hot"))
    assert pct[0] == pytest.approx(0.1, rel=1e-9) and pct[10] == pytest.approx(1.0, rel=1e-9)
    assert pct[-1] == pytest.approx(1.0, rel=1e-9)


def test_samples_known_values(case_run):
    values = p.read_values(os.path.join(case_run, "values.csv"))
    samples = p.read_samples(case_run, values)
    assert sorted(samples) == [1, 2]
    assert samples[1][0] == pytest.approx(2.5) and samples[2][0] == pytest.approx(-3.25)
    assert samples[1][1] == pytest.approx(0.78, rel=1e-6)     # worst at 105 C: +0.78 %, not -0.67 %
    assert samples[2][1] == pytest.approx(1.0, rel=1e-6)
    assert p.worst_dev_pct([9.9e-6, 10.05e-6]) == pytest.approx(1.0)    # |-1 %| beats +0.5 %
    assert p.worst_dev_pct([10.05e-6, 9.9e-6]) == pytest.approx(1.0)


def test_values_rows_take_precedence_over_the_log(run):
    with open(os.path.join(run, "values.csv"), "a") as f:
        f.write("untrimmed_err_pct,tt sample 1,4.5,%,schematic\nuntrimmed_err_pct,tt sample 2,-1,%,schematic\n")
    samples = p.read_samples(run, p.read_values(os.path.join(run, "values.csv")))
    assert samples[1][0] == pytest.approx(4.5) and samples[2][0] == pytest.approx(-1.0)


def test_model_known_values():
    model = p.read_model(MODEL)
    assert len(model["untrimmed"]) == 10 and len(model["trimmed"]) == 9
    assert model["failed"] == [4]
    assert model["untrimmed"][0] == pytest.approx(-3.0) and model["untrimmed"][3] == pytest.approx(9.5)
    assert model["trimmed"][-1] == pytest.approx(0.6)


# -- missing and garbled inputs -----------------------------------------------------------------

def _rewrite(path, edit):
    with open(path) as f:
        lines = f.read().splitlines()
    with open(path, "w") as f:
        f.write("\n".join(edit(lines)) + "\n")


def _put(lines, n, text):
    lines[n] = text
    return lines


SWEEP0 = ("tt", "s10_trimmed_sweep0.txt")
SWEEP1 = ("tt", "s10_trimmed_sweep1.txt")
RIPPLE = ("slow_cold", "ripple_ac.txt")
RLOG = ("fast_hot", "s23_ripple.log")

BREAKS = {
    "corner folder missing": (lambda r: shutil.rmtree(trim(r, "slow_cold")), r"slow_cold"),
    "sweep0 missing": (lambda r: os.remove(trim(r, *SWEEP0)), r"sNN_trimmed_sweep0\.txt"),
    "sweep1 missing": (lambda r: os.remove(trim(r, *SWEEP1)), r"sNN_trimmed_sweep1\.txt"),
    "sweep twice": (lambda r: shutil.copy(trim(r, *SWEEP0), trim(r, "tt", "s11_trimmed_sweep0.txt")),
                    r"expected one"),
    "sweep one point short": (lambda r: _rewrite(trim(r, *SWEEP0), lambda ls: ls[:-1]), r"67 points, expected 68"),
    "sweep one point long": (lambda r: _rewrite(trim(r, *SWEEP1), lambda ls: ls + [ls[-1]]),
                             r"80 points, expected 79"),
    "sweep garbled number": (lambda r: _rewrite(trim(r, *SWEEP0), lambda ls: _put(ls, 4, ls[4].replace("e-06", "x-06"))),
                             r"s10_trimmed_sweep0\.txt.*line 5"),
    "sweep ragged": (lambda r: _rewrite(trim(r, *SWEEP1), lambda ls: _put(ls, 3, ls[3].rsplit(None, 1)[0])),
                     r"s10_trimmed_sweep1\.txt.*line 4"),
    "sweep NaN": (lambda r: _rewrite(trim(r, *SWEEP1), lambda ls: _put(ls, 7, ls[7].split()[0] + " nan 1e-5")),
                  r"s10_trimmed_sweep1\.txt.*not finite"),
    "sweep temperature skipped": (lambda r: _rewrite(trim(r, *SWEEP1), lambda ls: _put(
        ls, 5, ls[5].replace("3.1000000000e+01", "3.2000000000e+01"))), r"line 6: temperature 32 C"),
    "sweep negative current": (lambda r: _rewrite(trim(r, *SWEEP0), lambda ls: _put(
        ls, 2, ls[2].split()[0] + "  -9.99e-06  1e-5")), r"not positive"),
    "ripple file missing": (lambda r: os.remove(trim(r, *RIPPLE)), r"slow_cold.*ripple_ac\.txt"),
    "ripple short": (lambda r: _rewrite(trim(r, *RIPPLE), lambda ls: ls[:-1]), r"50 points, expected 51"),
    "ripple NaN": (lambda r: _rewrite(trim(r, *RIPPLE), lambda ls: _put(ls, 9, ls[9].split()[0] + " nan")),
                   r"ripple_ac\.txt.*not finite"),
    "ripple wrong column": (lambda r: _rewrite(trim(r, *RIPPLE), lambda ls: _put(ls, 0, " frequency  r1")),
                            r"expected frequency ripple_a_per_v"),
    "ripple log missing": (lambda r: os.remove(trim(r, *RLOG)), r"fast_hot.*sNN_ripple\.log"),
    "ripple log without idc": (lambda r: _rewrite(trim(r, *RLOG), lambda ls: [x for x in ls if "idc" not in x]),
                               r"s23_ripple\.log.*idc"),
    "ripple log garbled idc": (lambda r: _rewrite(trim(r, *RLOG), lambda ls: [
        x.replace("idc = 1", "idc = nan") for x in ls]), r"s23_ripple\.log.*idc"),
    "ripple log of a fallback op": (lambda r: _rewrite(trim(r, *RLOG), lambda ls: ls + ["Transient op started"]),
                                    r"s23_ripple\.log.*transient op"),
    "ripple curve of another step": (lambda r: _rewrite(trim(r, *RLOG), lambda ls: [
        "r1 = 2e-7" if x.startswith("r1 ") else x for x in ls]), r"not the same step"),
    "values.csv missing": (lambda r: os.remove(os.path.join(r, "values.csv")), r"values\.csv"),
    "values.csv garbled": (lambda r: _rewrite(os.path.join(r, "values.csv"), lambda ls: _put(
        ls, 2, "iout_27c_mismatch,tt sample 1,zero,%,schematic")), r"values\.csv line 3"),
    "values.csv short line": (lambda r: _rewrite(os.path.join(r, "values.csv"), lambda ls: _put(ls, 1, "iout_27c,tt")),
                              r"values\.csv line 2"),
    "values.csv of another run": (lambda r: _rewrite(os.path.join(r, "values.csv"), lambda ls: [
        x.replace("tt sample 2,1,", "tt sample 2,0.5,") for x in ls]), r"tt_sample_2.*not the same run"),
    "sample folder missing": (lambda r: shutil.rmtree(trim(r, "tt_sample_2")), r"tt_sample_2"),
    "sample log missing": (lambda r: os.remove(trim(r, "tt_sample_1", "command.log")),
                           r"tt_sample_1.*command\.log"),
    "sample log garbled": (lambda r: _rewrite(trim(r, "tt_sample_1", "command.log"), lambda ls: [
        x.replace("= 2.5", "= two") for x in ls]), r"command\.log line 2: garbled"),
    "sample log disagrees": (lambda r: _rewrite(trim(r, "tt_sample_2", "command.log"), lambda ls: ls + [
        "untrimmed_err_pct = 3.25"]), r"command\.log: untrimmed_err_pct printed as"),
    "sample log without the figure": (lambda r: _rewrite(trim(r, "tt_sample_2", "command.log"), lambda ls: [
        x for x in ls if "untrimmed" not in x]), r"no line 'untrimmed_err_pct"),
}


@pytest.mark.parametrize("name", sorted(BREAKS))
def test_broken_run_is_refused(run, name):
    brk, message = BREAKS[name]
    brk(run)
    with pytest.raises(p.PlotError, match=message):
        p.gather(run, MODEL)


MODEL_BREAKS = {
    "missing": (None, r"missing .*nomodel\.csv"),
    "garbled header": (lambda ls: _put(ls, 0, "sample,untrimmed,trimmed_dev_pct,slope_code,level_code,trimmed"),
                       r"line 1: header"),
    "garbled number": (lambda ls: _put(ls, 2, "2,-2.25,0.2x,72,92,1"), r"line 3: '0\.2x' is not a number"),
    "NaN": (lambda ls: _put(ls, 2, "2,nan,0.2,72,92,1"), r"line 3: 'nan' is not a finite"),
    "short row": (lambda ls: _put(ls, 5, "5,0,0.35,75,95"), r"line 6: 5 fields"),
    "trimmed with no deviation": (lambda ls: _put(ls, 2, "2,-2.25,,72,92,1"), r"line 3: trimmed sample with no"),
    "failed with a deviation": (lambda ls: _put(ls, 4, "4,9.5,0.3,,,0"), r"line 5: a sample that failed trim"),
    "trimmed flag garbled": (lambda ls: _put(ls, 1, "1,-3,0.15,71,91,yes"), r"line 2: trimmed is 'yes'"),
    "sample twice": (lambda ls: _put(ls, 2, "1,-2.25,0.2,72,92,1"), r"line 3: sample 1 twice"),
    "no sample": (lambda ls: ls[:1], r"no sample"),
}


@pytest.mark.parametrize("name", sorted(MODEL_BREAKS))
def test_broken_model_is_refused(case_run, tmp_path, name):
    edit, message = MODEL_BREAKS[name]
    path = tmp_path / ("nomodel.csv" if edit is None else "model.csv")
    if edit is not None:
        shutil.copy(MODEL, path)
        _rewrite(path, edit)
    with pytest.raises(p.PlotError, match=message):
        p.gather(case_run, str(path))


# -- the command --------------------------------------------------------------------------------

def _png_size(path):
    with open(path, "rb") as f:
        head = f.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_complete_case_writes_three_small_pngs(case_run, tmp_path, capsys):
    out = tmp_path / "docs"
    assert p.main([case_run, MODEL, str(out), "--label", "synthetic test case"]) == 0
    for name in p.PLOTS:
        path = out / f"{name}.png"
        assert path.is_file(), name
        assert _png_size(path) == (640, 420)
        assert path.stat().st_size < 80_000
    assert "wrote" in capsys.readouterr().out


def test_a_missing_corner_fails_and_writes_nothing(run, tmp_path, capsys):
    shutil.rmtree(trim(run, "fast_hot"))
    out = tmp_path / "docs"
    assert p.main([run, MODEL, str(out), "--label", "x"]) == 2
    err = capsys.readouterr().err
    assert "plots: error: missing" in err and "fast_hot" in err
    assert not out.exists() or not os.listdir(out)
    # named on purpose, the corners present are drawn, and the footnote says which
    assert p.main([run, MODEL, str(out), "--label", "x", "--corners", "tt,slow_cold",
                   "--only", "ripple_vs_freq"]) == 0
    assert sorted(os.listdir(out)) == ["ripple_vs_freq.png"]


def test_only_the_selected_inputs_are_read(case_run, tmp_path):
    out = tmp_path / "docs"
    # no model record is needed for the temperature plot
    assert p.main([case_run, str(tmp_path / "absent.csv"), str(out), "--label", "x", "--only", "trimmed_vs_temp"]) == 0
    assert p.main([case_run, str(tmp_path / "absent.csv"), str(out), "--label", "x",
                   "--only", "error_histogram"]) == 2


def test_a_label_too_long_for_one_line_is_refused(case_run, tmp_path, capsys):
    out = tmp_path / "docs"
    assert p.main([case_run, MODEL, str(out), "--label", "x" * 300, "--only", "trimmed_vs_temp"]) == 2
    assert "shorten --label" in capsys.readouterr().err
    assert not (out / "trimmed_vs_temp.png").exists()


def test_a_failed_plot_leaves_no_png(case_run, tmp_path, monkeypatch, capsys):
    """A plot that fails after others were drawn leaves no PNG at all."""
    def broken(data, path, footnote):
        raise p.PlotError(f"the footnote does not fit on one line of {path}: shorten --label")
    monkeypatch.setattr(p, "plot_ripple_vs_freq", broken)
    out = tmp_path / "docs"
    assert p.main([case_run, MODEL, str(out), "--label", "x"]) == 2
    assert "shorten --label" in capsys.readouterr().err
    assert os.listdir(out) == []
