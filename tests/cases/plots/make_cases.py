"""The datasheet plots' synthetic cases, with closed-form values whose answers tests/test_plots.py
knows: a sign-off run folder (write_run) and a model record (write_model, kept as
tests/cases/plots/model.csv).

    python3 tests/cases/plots/make_cases.py [RUN_DIR]
writes model.csv beside this file and, given RUN_DIR, the synthetic run there (the tests write it
into a temporary folder: its logs are *.log files, which the repository does not keep). The files
are in the formats of the trim bench and the model bench; ngspice wrdata tables carry no comment
line, so this docstring is where they say that they are generated:
  tt         I(T) = 10 uA (1 + 1e-4 (T - 27)): 9.933 uA at -40 C, 10.078 uA at 105 C;
             ripple 1e-7 A/V flat on idc 10 uA: 1 %/V
  slow_cold  10.01 uA flat; ripple 2e-7 A/V on 10 uA: 2 %/V
  fast_hot   I(T) = 10 uA (1 - 5e-5 (T - 27)); ripple 1e-8 A/V at 1 kHz rising 10x a decade up to
             1e-7 A/V at 10 kHz and flat from there: 0.1..1 %/V
  tt has a decoy untrimmed sweep (12 uA) that a reader must not take for the trimmed one.
  tt_sample_1  the tt curve: 0 % at 27 C, worst |I/10 uA - 1| 0.78 %, untrimmed_err_pct 2.5
  tt_sample_2  10.1 uA flat: 1 % at 27 C and worst 1 %, untrimmed_err_pct -3.25
model.csv: ten samples, sample 4 failed trim.
"""
import sys
from pathlib import Path

HERE = Path(__file__).parent


def table(path, names, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    text = [" " + "".join(f"{n:<18}" for n in names)]
    text += [" " + "".join(f"{v:.10e}  " for v in row) for row in rows]
    path.write_text("\n".join(text) + "\n")


def sweeps(folder, current, step="s10_trimmed"):
    for k, end in enumerate((-40, 105)):
        inc = 1 if end > 27 else -1
        temps = list(range(27, end + inc, inc))
        table(folder / f"{step}_sweep{k}.txt", ["temp-sweep", "w0", "w1"],
              [(t, current(t), current(t) + 80e-6) for t in temps])


def ripple(folder, a_per_v, idc=10e-6):
    freqs = [1e3 * 10 ** (k / 10) for k in range(51)]
    table(folder / "ripple_ac.txt", ["frequency", "ripple_a_per_v"], [(f, a_per_v(f)) for f in freqs])
    (folder / "s23_ripple.log").write_text(
        "\nNo. of Data Rows : 1\n"
        f"idc = {idc:.10e}\n"
        "No. of Data Rows : 20\n"
        f"r1 = {a_per_v(1e6):.10e}\n"
        f"r20 = {a_per_v(20e6):.10e}\n")


def write_run(root):
    """The synthetic spec folder of a sign-off run, in root (a Path)."""
    run = Path(root)
    tt = lambda t: 10e-6 * (1 + 1e-4 * (t - 27))          # noqa: E731
    sweeps(run / "trim" / "tt", tt)
    sweeps(run / "trim" / "tt", lambda t: 12e-6, step="s03_untrimmed")
    sweeps(run / "trim" / "slow_cold", lambda t: 10.01e-6)
    sweeps(run / "trim" / "fast_hot", lambda t: 10e-6 * (1 - 5e-5 * (t - 27)))
    ripple(run / "trim" / "tt", lambda f: 1e-7)
    ripple(run / "trim" / "slow_cold", lambda f: 2e-7)
    ripple(run / "trim" / "fast_hot", lambda f: min(1e-8 * f / 1e3, 1e-7))
    for n, current, untrimmed in ((1, tt, 2.5), (2, lambda t: 10.1e-6, -3.25)):
        folder = run / "trim" / f"tt_sample_{n}"
        sweeps(folder, current)
        (folder / "command.log").write_text(
            f"# step s02_powerup: 30.0 s\nuntrimmed_err_pct = {untrimmed:g}\n# step s10_trimmed: 6.0 s\n"
            f"iout_err_pct = {(current(27) / 10e-6 - 1) * 100:.6g}\nuntrimmed_err_pct = {untrimmed:g}\n")
    (run / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "iout_27c,tt,0,%,schematic\n"
        "iout_27c_mismatch,tt sample 1,0,%,schematic\n"
        "iout_27c_mismatch,tt sample 2,1,%,schematic\n"
        "tempco_mismatch,tt sample 1,0.78,%,schematic\n"
        "tempco_mismatch,tt sample 2,0,%,schematic\n"
        "op_newton,tt temp=27,1.0,1 = Newton,schematic\n")


def write_model(path):
    """The synthetic model record: ten samples, sample 4 failed trim."""
    rows = ["sample,untrimmed_err_pct,trimmed_dev_pct,slope_code,level_code,trimmed"]
    for n in range(1, 11):
        if n == 4:
            rows.append(f"{n},9.5,,,,0")
        else:
            rows.append(f"{n},{(n - 5) * 0.75:g},{0.1 + 0.05 * n:g},{70 + n},{90 + n},1")
    Path(path).write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    write_model(HERE / "model.csv")
    if len(sys.argv) > 1:
        write_run(sys.argv[1])
