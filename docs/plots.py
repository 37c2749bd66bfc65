"""The datasheet's three plots, from a sign-off run of the trim bench and the model's samples.

    python3 docs/plots.py RUN_DIR MODEL_CSV OUT_DIR --label "TEXT" [--corners tt,slow_cold,fast_hot]
                          [--only NAME ...]

RUN_DIR is a sign-off run's spec folder (build/signoff/durac/spec after `make check`). It reads:
  values.csv                         the run's figures (row,where,value,unit,netlist): the rows
                                     iout_27c_mismatch name the mismatch samples, and their 27 C
                                     values check that each sample's folder is of the same run
  trim/CORNER/sNN_trimmed_sweep0.txt the trimmed output, 27 -> -40 C in 1 C steps (68 points), and
  trim/CORNER/sNN_trimmed_sweep1.txt 27 -> 105 C (79 points); columns temp-sweep, w0 = i(vload),
                                     w1 = -i(vdd) (benches/macro.py, Macro.sweep_temp)
  trim/CORNER/ripple_ac.txt          |i_ac(load)| per volt of VDD, 1 kHz..100 MHz, 10 points a
                                     decade (benches/trim_bench.py, ripple)
  trim/CORNER/sNN_ripple.log         the ripple step's log: its 'idc = ...' line, the dc load
                                     current that the ripple is referred to
  trim/tt_sample_N/command.log       'untrimmed_err_pct = ...' of sample N (unless values.csv
                                     holds rows untrimmed_err_pct), and its trimmed sweeps above
MODEL_CSV is the model bench's record, one line a sample, header
  sample,untrimmed_err_pct,trimmed_dev_pct,slope_code,level_code,trimmed
(trimmed_dev_pct: the trimmed output's largest |I(T)/10 uA - 1| over -40..105 C in %, empty when
the sample failed trim, and then trimmed is 0).

It writes three PNGs into OUT_DIR, each a generated file (commit them, never edit them):
  trimmed_vs_temp.png   the trimmed output against temperature at each corner, with 10 uA +-1.5 %
  error_histogram.png   untrimmed error at 27 C and trimmed worst error over temperature: the
                        model's samples as bars, the transistor samples of RUN_DIR as a line
  ripple_vs_freq.png    100 |i_ac| / I_dc in %/V against frequency at each corner, with 3 %/V
--label is the footnote that names the run and the view (e.g. "sign-off run, commit abc1234,
extracted core"); the generator adds the folders it read. --corners names the corners of the
first and third plot (default all three); --only draws the named plots alone (MODEL_CSV is read
only for error_histogram).

Every input is read and checked before anything is drawn: a missing file, a garbled line, a NaN,
a sweep with the wrong number of points or a sample whose folder disagrees with values.csv exits
with status 2 and a message naming the file (and line), and no PNG is written.
"""
import argparse
import csv
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402  (ripple_pct_per_v, band_dev_pct: the benches' own measurements)
import steps  # noqa: E402  (read_table, figures, check_log: the benches' own readers)

TARGET_A = 10e-6
BAND_PCT = 1.5                  # the trimmed band over -40..105 C (specification: +-1.5 %)
RIPPLE_LIMIT_PCT_PER_V = 3.0    # psr_1mhz (and the psr_20mhz stretch row)
CORNERS = ("tt", "slow_cold", "fast_hot")
T_REF = 27.0
# the trimmed sweeps: index -> (end temperature, points from 27 C in 1 C steps)
SWEEPS = {0: (-40.0, 68), 1: (105.0, 79)}
RIPPLE_FILE = "ripple_ac.txt"
RIPPLE_F = (1e3, 1e8, 51)       # ac dec 10 1k 100meg
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
MODEL_HEADER = ["sample", "untrimmed_err_pct", "trimmed_dev_pct", "slope_code", "level_code", "trimmed"]
PLOTS = ("trimmed_vs_temp", "error_histogram", "ripple_vs_freq")
SIZE_IN, DPI = (6.4, 4.2), 100  # 640 x 420 px
SAMPLE_WHERE = re.compile(r"^tt sample (\d+)$")


class PlotError(Exception):
    """An input that cannot be plotted: the message names the file and, where it can, the line."""


# -- readers ------------------------------------------------------------------------------------

def _table(path):
    try:
        return steps.read_table(path)
    except steps.StepError as exc:
        raise PlotError(f"{path}: {exc}") from None


def step_file(folder, tail):
    """The one file sNN_TAIL in folder (NN a step number): 'trimmed_sweep0.txt' does not match
    'sNN_untrimmed_sweep0.txt'."""
    if not os.path.isdir(folder):
        raise PlotError(f"missing {os.path.join(folder, 'sNN_' + tail)}: there is no folder {folder}")
    pattern = re.compile(r"^s\d+_" + re.escape(tail) + "$")
    found = sorted(n for n in os.listdir(folder) if pattern.match(n))
    if not found:
        raise PlotError(f"missing {os.path.join(folder, 'sNN_' + tail)}")
    if len(found) > 1:
        raise PlotError(f"{folder}: {len(found)} files sNN_{tail} ({', '.join(found)}), expected one")
    return os.path.join(folder, found[0])


def read_sweep(path, end, points):
    """One trimmed sweep: (temperatures, load currents in A), from 27 C to `end` in 1 C steps."""
    table = _table(path)
    names = list(table)
    if names[0] != "temp-sweep" or "w0" not in table:
        raise PlotError(f"{path}: columns {' '.join(names)}, expected temp-sweep w0 ...")
    temps, amps = table["temp-sweep"], table["w0"]
    if len(temps) != points:
        raise PlotError(f"{path}: {len(temps)} points, expected {points} (27 to {end:g} C in 1 C steps)")
    inc = 1.0 if end > T_REF else -1.0
    for k, t in enumerate(temps):
        if abs(t - (T_REF + k * inc)) > 1e-6:
            raise PlotError(f"{path} line {k + 2}: temperature {t:g} C, expected {T_REF + k * inc:g} C")
    for k, i in enumerate(amps):
        if i <= 0:
            raise PlotError(f"{path} line {k + 2}: load current {i:g} A is not positive (wrong column or sign)")
    return temps, amps


def read_trimmed(folder):
    """The trimmed output of one run folder over -40..105 C: (temperatures ascending, amperes)."""
    halves = {}
    for k, (end, points) in SWEEPS.items():
        halves[k] = read_sweep(step_file(folder, f"trimmed_sweep{k}.txt"), end, points)
    (t_cold, i_cold), (t_hot, i_hot) = halves[0], halves[1]
    if abs(i_cold[0] / i_hot[0] - 1) > 1e-6:
        raise PlotError(f"{folder}: the two trimmed sweeps start at 27 C from {i_cold[0]:g} and {i_hot[0]:g} A: "
                        "not one step")
    return list(reversed(t_cold)) + t_hot[1:], list(reversed(i_cold)) + i_hot[1:]


def read_ripple(folder):
    """The ripple curve of one run folder: (frequencies in Hz, %/V, I_dc in A). The dc current is
    the ripple step's own 'idc' (its log); its 'r1' (|i_ac| at 1 MHz), where printed, must match
    the curve at 1 MHz."""
    path = os.path.join(folder, RIPPLE_FILE)
    if not os.path.isdir(folder):
        raise PlotError(f"missing {path}: there is no folder {folder}")
    if not os.path.isfile(path):
        raise PlotError(f"missing {path}: the trim bench that writes it did not run here, or ran before it did")
    table = _table(path)
    if list(table) != ["frequency", "ripple_a_per_v"]:
        raise PlotError(f"{path}: columns {' '.join(table)}, expected frequency ripple_a_per_v")
    freq, amps = table["frequency"], table["ripple_a_per_v"]
    f0, f1, points = RIPPLE_F
    if len(freq) != points:
        raise PlotError(f"{path}: {len(freq)} points, expected {points} ({f0:g} to {f1:g} Hz, 10 a decade)")
    for k, f in enumerate(freq):
        expected = f0 * 10 ** (k / 10)
        if abs(f / expected - 1) > 1e-6:
            raise PlotError(f"{path} line {k + 2}: frequency {f:g} Hz, expected {expected:g} Hz")
    for k, a in enumerate(amps):
        if a < 0:
            raise PlotError(f"{path} line {k + 2}: a magnitude of {a:g} A/V is negative")
    log_path = step_file(folder, "ripple.log")
    with open(log_path) as f:
        text = f.read()
    try:
        steps.check_log(text, os.path.basename(log_path))
    except steps.StepError as exc:
        raise PlotError(f"{log_path}: {exc}") from None
    figs = steps.figures(text)
    if "idc" not in figs:
        raise PlotError(f"{log_path}: no line 'idc = number' (the dc load current)")
    i_dc = figs["idc"]
    if not i_dc > 0:
        raise PlotError(f"{log_path}: idc = {i_dc:g} A is not a positive current")
    if "r1" in figs:
        at_1m = amps[30]
        if abs(at_1m - figs["r1"]) > 1e-5 * max(abs(figs["r1"]), 1e-30):
            raise PlotError(f"{path}: {at_1m:g} A/V at 1 MHz where {os.path.basename(log_path)} printed "
                            f"r1 = {figs['r1']:g}: not the same step")
    return freq, [ripple_pct_per_v(a, i_dc) for a in amps], i_dc


def ripple_pct_per_v(a_per_v, i_dc):
    """|i_ac| per volt of ripple as a share of the dc current, in %/V (measure.ripple_pct_per_v)."""
    try:
        return measure.ripple_pct_per_v(a_per_v, i_dc)
    except measure.MeasureError as exc:
        raise PlotError(f"ripple: {exc}") from None


def read_values(path):
    """values.csv of a sign-off run: a list of {row, where, value (float), unit, netlist}."""
    if not os.path.isfile(path):
        raise PlotError(f"missing {path}")
    with open(path, newline="") as f:
        lines = list(csv.reader(f))
    if not lines or [c.strip() for c in lines[0]] != VALUES_HEADER:
        raise PlotError(f"{path} line 1: header {lines[0] if lines else 'missing'}, expected {','.join(VALUES_HEADER)}")
    out = []
    for n, cells in enumerate(lines[1:], start=2):
        if not cells:
            continue
        if len(cells) != len(VALUES_HEADER):
            raise PlotError(f"{path} line {n}: {len(cells)} fields, expected {len(VALUES_HEADER)}")
        row = dict(zip(VALUES_HEADER, (c.strip() for c in cells)))
        row["value"] = _finite(row["value"], f"{path} line {n}")
        out.append(row)
    return out


def _finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not a finite number")
    return value


def sample_rows(values, row, path="values.csv"):
    """{sample number: value} of the 'tt sample N' entries of one row."""
    out = {}
    for r in values:
        m = SAMPLE_WHERE.match(r["where"])
        if r["row"] == row and m:
            n = int(m.group(1))
            if n in out:
                raise PlotError(f"{path}: two values of {row} at tt sample {n}")
            out[n] = r["value"]
    return out


def read_untrimmed_log(path):
    """'untrimmed_err_pct = x' of one sample's command.log (printed twice by the bench: both must agree)."""
    if not os.path.isfile(path):
        raise PlotError(f"missing {path}")
    found = []
    with open(path) as f:
        for n, line in enumerate(f, start=1):
            if line.strip().lower().startswith("untrimmed_err_pct"):
                figs = steps.figures(line)
                if "untrimmed_err_pct" not in figs:
                    raise PlotError(f"{path} line {n}: garbled: {line.strip()[:80]!r}")
                found.append(figs["untrimmed_err_pct"])
    if not found:
        raise PlotError(f"{path}: no line 'untrimmed_err_pct = number'")
    if max(found) - min(found) > 1e-9:
        raise PlotError(f"{path}: untrimmed_err_pct printed as {found}")
    return found[-1]


def worst_dev_pct(amps):
    """The largest |I(T)/10 uA - 1| in %: the model's trimmed_dev_pct, on a transistor sweep
    (measure.band_dev_pct, as the model bench takes it)."""
    try:
        return measure.band_dev_pct(amps, TARGET_A)
    except measure.MeasureError as exc:
        raise PlotError(f"trimmed sweep: {exc}") from None


def read_samples(run_dir, values):
    """The transistor mismatch samples of a run: {N: (untrimmed_err_pct, trimmed worst dev %)}.
    The samples are those of the rows iout_27c_mismatch; each sample folder's trimmed sweep must
    give that row's value at 27 C (so the folder and values.csv are of one run)."""
    vpath = os.path.join(run_dir, "values.csv")
    at_27 = sample_rows(values, "iout_27c_mismatch", vpath)
    if not at_27:
        raise PlotError(f"{vpath}: no row iout_27c_mismatch at 'tt sample N'")
    untrimmed = sample_rows(values, "untrimmed_err_pct", vpath)
    out = {}
    for n in sorted(at_27):
        folder = os.path.join(run_dir, "trim", f"tt_sample_{n}")
        temps, amps = read_trimmed(folder)
        err_27 = (amps[temps.index(T_REF)] / TARGET_A - 1) * 100
        if abs(err_27 - at_27[n]) > 1e-5 + 1e-5 * abs(at_27[n]):
            raise PlotError(f"{folder}: the trimmed sweep gives {err_27:.6g} % at 27 C where {vpath} gives "
                            f"iout_27c_mismatch {at_27[n]:.6g} % at tt sample {n}: not the same run")
        u = untrimmed[n] if n in untrimmed else read_untrimmed_log(os.path.join(folder, "command.log"))
        out[n] = (u, worst_dev_pct(amps))
    return out


def read_model(path):
    """The model's samples: {'untrimmed': [% at 27 C, every sample], 'trimmed': [worst dev %, trimmed
    samples], 'failed': [sample numbers that failed trim]}."""
    if not os.path.isfile(path):
        raise PlotError(f"missing {path}")
    with open(path, newline="") as f:
        lines = [(n, cells) for n, cells in enumerate(csv.reader(f), start=1) if any(c.strip() for c in cells)]
    if not lines or [c.strip().lower() for c in lines[0][1]] != MODEL_HEADER:
        raise PlotError(f"{path} line 1: header expected {','.join(MODEL_HEADER)}")
    out = {"untrimmed": [], "trimmed": [], "failed": []}
    seen = set()
    for n, cells in lines[1:]:
        where = f"{path} line {n}"
        if len(cells) != len(MODEL_HEADER):
            raise PlotError(f"{where}: {len(cells)} fields, expected {len(MODEL_HEADER)}")
        sample, untrimmed, dev, slope, level, trimmed = (c.strip() for c in cells)
        if not sample.isdigit():
            raise PlotError(f"{where}: sample {sample!r} is not a sample number")
        if sample in seen:
            raise PlotError(f"{where}: sample {sample} twice")
        seen.add(sample)
        if trimmed not in ("0", "1"):
            raise PlotError(f"{where}: trimmed is {trimmed!r}, expected 1 or 0")
        out["untrimmed"].append(_finite(untrimmed, where))
        if trimmed == "1":
            if not dev:
                raise PlotError(f"{where}: trimmed sample with no trimmed_dev_pct")
            value = _finite(dev, where)
            if value < 0:
                raise PlotError(f"{where}: trimmed_dev_pct {value:g} is negative (it is a magnitude)")
            for name, code in (("slope_code", slope), ("level_code", level)):
                if not code.isdigit():
                    raise PlotError(f"{where}: {name} {code!r} is not a code")
            out["trimmed"].append(value)
        else:
            if dev:
                raise PlotError(f"{where}: a sample that failed trim (trimmed 0) with a trimmed_dev_pct")
            out["failed"].append(int(sample))
    if not seen:
        raise PlotError(f"{path}: no sample")
    return out


def gather(run_dir, model_csv, corners=CORNERS, only=PLOTS):
    """Every input of the selected plots, read and checked: {plot name: data}."""
    data = {}
    if "trimmed_vs_temp" in only:
        data["trimmed_vs_temp"] = {c: read_trimmed(os.path.join(run_dir, "trim", c)) for c in corners}
    if "ripple_vs_freq" in only:
        data["ripple_vs_freq"] = {c: read_ripple(os.path.join(run_dir, "trim", c)) for c in corners}
    if "error_histogram" in only:
        values = read_values(os.path.join(run_dir, "values.csv"))
        data["error_histogram"] = {"model": read_model(model_csv), "samples": read_samples(run_dir, values)}
    return data


# -- plots --------------------------------------------------------------------------------------

COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
NAMES = {"tt": "tt", "slow_cold": "slow_cold (ss, wcs)", "fast_hot": "fast_hot (ff, bcs)"}
# the ripple is taken at the corner's own supply and temperature
AT = {"tt": "3.3 V, 27 C", "slow_cold": "3.0 V, -40 C", "fast_hot": "3.6 V, 105 C"}


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _finish(fig, path, footnote):
    """The one-line footnote (smaller type for a long one; refused if it cannot fit), then the PNG."""
    text = fig.text(0.01, 0.012, footnote, fontsize=6.5, color="0.35", ha="left", va="bottom")
    renderer = fig.canvas.get_renderer()
    size = 6.5
    while text.get_window_extent(renderer).width > 0.98 * fig.bbox.width:
        size -= 0.25
        if size < 5.0:
            _pyplot().close(fig)
            raise PlotError(f"the footnote does not fit on one line of {path}: shorten --label ({footnote!r})")
        text.set_fontsize(size)
    # no software version in the file, so a regenerated PNG differs only where the data differ
    fig.savefig(path, dpi=DPI, metadata={"Software": None}, pil_kwargs={"optimize": True})
    _pyplot().close(fig)


def plot_trimmed_vs_temp(curves, path, footnote):
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=SIZE_IN)
    lo, hi = TARGET_A * 1e6 * (1 - BAND_PCT / 100), TARGET_A * 1e6 * (1 + BAND_PCT / 100)
    ax.axhspan(lo, hi, color="0.93", zorder=0, label=f"10 uA \u00b1{BAND_PCT:g} %")
    for y in (lo, hi):
        ax.axhline(y, color="0.6", lw=0.8, ls="--", zorder=1)
    for corner, (temps, amps) in curves.items():
        ax.plot(temps, [i * 1e6 for i in amps], color=COLOURS.get(corner), lw=1.6, label=NAMES.get(corner, corner))
    ax.set_xlim(-40, 105)
    ax.set_ylim(lo - 0.05, hi + 0.05)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("trimmed output current (uA)")
    ax.set_title("Trimmed output against temperature, VDD 3.3 V")
    ax.grid(True, color="0.85", lw=0.5)
    ax.legend(loc="lower center", fontsize=8, ncol=4)
    fig.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.15)
    _finish(fig, path, footnote)


def plot_error_histogram(data, path, footnote):
    plt = _pyplot()
    import numpy as np
    model, samples = data["model"], data["samples"]
    t_untrimmed = [u for u, _ in samples.values()]
    t_trimmed = [d for _, d in samples.values()]
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=SIZE_IN)
    failed = model["failed"]
    panels = ((ax1, model["untrimmed"], t_untrimmed, "untrimmed, at 27 C", "I(27 C) / 10 uA - 1 (%)", None),
              (ax2, model["trimmed"], t_trimmed, "trimmed, -40..105 C", "max |I(T) / 10 uA - 1| (%)", BAND_PCT))
    for ax, m, t, title, xlabel, limit in panels:
        both = list(m) + list(t)
        lo, hi = min(both), max(both)
        if limit is not None:
            lo, hi = 0.0, max(hi, limit * 1.05)
        if hi - lo < 1e-9:
            lo, hi = lo - 0.5, hi + 0.5
        bins = np.linspace(lo, hi, 21)
        model_label = f"model, {len(m)} samples"
        if limit is not None and failed:
            model_label += f" ({len(failed)} failed trim)"
        ax.hist(m, bins=bins, color="tab:blue", alpha=0.55, label=model_label)
        ax.hist(t, bins=bins, histtype="step", color="tab:red", lw=1.8, label=f"transistors, {len(t)} tt mismatch")
        ax.plot(t, [0] * len(t), "|", color="tab:red", ms=10, mew=1.2)
        if limit is not None:
            ax.axvline(limit, color="k", ls="--", lw=1, label=f"limit {limit:g} %")
        ax.set_ylim(0, ax.get_ylim()[1] * 1.3)     # room for the legend
        ax.set_title(title, fontsize=9)
        ax.set_xlabel(xlabel, fontsize=9)
        ax.set_ylabel("samples")
        ax.grid(True, color="0.88", lw=0.5)
        ax.legend(fontsize=7, loc="upper right")
    fig.suptitle("Output error of the samples: untrimmed spread and trimmed error", fontsize=11)
    fig.subplots_adjust(left=0.09, right=0.98, top=0.86, bottom=0.17, wspace=0.28)
    _finish(fig, path, footnote)


def plot_ripple_vs_freq(curves, path, footnote):
    plt = _pyplot()
    from matplotlib.ticker import FixedLocator, FuncFormatter, NullFormatter
    fig, ax = plt.subplots(figsize=SIZE_IN)
    top = RIPPLE_LIMIT_PCT_PER_V
    bottom = top
    for corner, (freq, pct, i_dc) in curves.items():
        ax.loglog(freq, pct, color=COLOURS.get(corner), lw=1.6,
                  label=f"{NAMES.get(corner, corner)}, {AT.get(corner, '')}, I_dc {i_dc * 1e6:.3f} uA")
        top, bottom = max(top, max(pct)), min(bottom, min(p for p in pct if p > 0) if any(pct) else bottom)
    ax.axhline(RIPPLE_LIMIT_PCT_PER_V, color="k", ls="--", lw=1, label=f"limit {RIPPLE_LIMIT_PCT_PER_V:g} %/V")
    for f, text in ((1e6, "1 MHz"), (20e6, "20 MHz")):
        ax.axvline(f, color="0.55", ls=":", lw=1)
        ax.text(f * 1.08, top * 1.45, text, fontsize=7, color="0.4", va="top")
    ax.set_xlim(RIPPLE_F[0], RIPPLE_F[1])
    ax.set_ylim(bottom / 1.5, top * 1.6)
    ticks = [t * 10 ** e for e in range(-4, 3) for t in (1, 2, 5)]
    ax.yaxis.set_major_locator(FixedLocator(ticks))
    ax.yaxis.set_major_formatter(FuncFormatter(lambda y, _: f"{y:g}"))
    ax.yaxis.set_minor_formatter(NullFormatter())
    ax.set_xlabel("supply ripple frequency (Hz)")
    ax.set_ylabel("output ripple, % of I_dc per volt of VDD (%/V)")
    ax.set_title("Supply ripple to output current, 100 |i_ac| / I_dc per volt")
    ax.grid(True, which="both", color="0.88", lw=0.5)
    ax.legend(fontsize=8, loc="lower right")   # the curves rise with frequency: the lower right is free
    fig.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.15)
    _finish(fig, path, footnote)


def write_plots(data, out_dir, label, model_csv):
    """Each gathered plot as OUT_DIR/NAME.png; returns the paths written."""
    os.makedirs(out_dir, exist_ok=True)
    written = []
    for name, func in (("trimmed_vs_temp", plot_trimmed_vs_temp), ("error_histogram", plot_error_histogram),
                       ("ripple_vs_freq", plot_ripple_vs_freq)):
        if name not in data:
            continue
        if name == "error_histogram":
            ns = sorted(data[name]["samples"])
            source = f"transistors: trim bench, trim/tt_sample_{ns[0]}..{ns[-1]}; model: {os.path.basename(model_csv)}"
        else:
            corners = list(data[name])
            source = "trim bench, trim/" + (corners[0] if len(corners) == 1 else "{" + ",".join(corners) + "}")
        written.append(os.path.join(out_dir, name + ".png"))
        try:
            func(data[name], written[-1] + ".part.png", f"{label}  |  {source}")
        except BaseException:
            for path in written:            # all or none: no PNG of a failed call is left behind
                if os.path.exists(path + ".part.png"):
                    os.remove(path + ".part.png")
            raise
    for path in written:
        os.replace(path + ".part.png", path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 docs/plots.py", description=__doc__.split("\n")[0])
    parser.add_argument("run_dir", help="a sign-off run's spec folder (values.csv, trim/CORNER/...)")
    parser.add_argument("model_csv", help="the model bench's per-sample CSV")
    parser.add_argument("out_dir", help="where the PNGs go (docs/)")
    parser.add_argument("--label", required=True, help="footnote: which run and view made the plots")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners of the temperature and ripple plots (default: all three)")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS), help="draw these plots alone")
    args = parser.parse_args(argv)
    corners = [c.strip() for c in args.corners.split(",") if c.strip()]
    unknown = [c for c in corners if c not in CORNERS]
    if unknown or not corners:
        parser.error(f"--corners: {args.corners!r}, expected some of {','.join(CORNERS)}")
    try:
        data = gather(args.run_dir, args.model_csv, corners, args.only)
        for path in write_plots(data, args.out_dir, args.label, args.model_csv):
            print(f"wrote {path} ({os.path.getsize(path)} bytes)")
    except PlotError as exc:
        print(f"plots: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
