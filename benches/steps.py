"""Plain ngspice decks for the command benches: write a deck, run `ngspice -b` on it in the run's
folder (one process a step), and read back what it printed and the state it left.

A step is refused (StepError) when ngspice exits non-zero, when its Newton operating point fell
back to a transient one, when a transient stopped ('timestep too small'), when an analysis did not
finish, or when a figure or a state file that the step must leave is missing or garbled (design
review R9, R16). The state a step leaves (every node's voltage, from `wrdata`) seeds the next
step's .nodeset lines.
"""
import math
import os
import re
import subprocess
import time

# what in an ngspice log means that the step cannot be used
REFUSE = [
    (re.compile(r"Transient op started", re.I), "the Newton operating point failed and fell back to a transient op"),
    (re.compile(r"timestep too small", re.I), "a transient stopped: timestep too small"),
    (re.compile(r"doAnalyses:", re.I), "an analysis failed"),
    (re.compile(r"simulation\(s\) aborted", re.I), "the simulation was aborted"),
    (re.compile(r"no convergence|convergence failed|iteration limit reached", re.I), "Newton did not converge"),
    (re.compile(r"^[ \t]*Error\b|\berror:", re.I | re.M), "ngspice reported an error"),
    (re.compile(r"could not find a valid modelname|unknown subckt|unknown model", re.I), "a device or cell is missing"),
]
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class StepError(RuntimeError):
    pass


def check_log(text, name):
    """Raise StepError if the log of step `name` holds a sign of a failed or fallback analysis."""
    for pattern, why in REFUSE:
        m = pattern.search(text)
        if m:
            line = text[:m.start()].count("\n") + 1
            raise StepError(f"step {name}: {why} (log line {line}: {text.splitlines()[line - 1].strip()!r})")


def figures(text):
    """Every 'name = number' line of a log, as {name: float}; a name printed twice keeps the last."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def read_table(path):
    """A `wrdata` file written with wr_vecnames and wr_singlescale: {name: [values]} (the scale
    first). Refuses a missing, empty, ragged or non-numeric file."""
    if not os.path.isfile(path):
        raise StepError(f"missing {os.path.basename(path)}: the analysis that writes it did not run")
    with open(path) as f:
        lines = [line.split() for line in f if line.strip()]
    if len(lines) < 2:
        raise StepError(f"{os.path.basename(path)} holds no data row")
    names = [n.lower() for n in lines[0]]
    rows = []
    for n, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise StepError(f"{os.path.basename(path)} line {n}: {len(row)} values for {len(names)} names")
        try:
            values = [float(v) for v in row]
        except ValueError:
            raise StepError(f"{os.path.basename(path)} line {n}: not numbers: {' '.join(row)[:80]!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise StepError(f"{os.path.basename(path)} line {n}: a value is not finite")
        rows.append(values)
    table = {}
    for i, name in enumerate(names):
        table.setdefault(name, [r[i] for r in rows])
    return table


def state_of(table, row=-1):
    """Node voltages of one row of a table (default: the last), without branch currents, device
    internal nodes ('#') or the scale: the values a .nodeset can take."""
    scale = next(iter(table))
    return {name: values[row] for name, values in table.items()
            if name != scale and "#" not in name and not name.startswith("@")}


def nodeset_lines(state, override=None, width=8):
    """.nodeset lines for every node of `state`, with `override` {node: value} taking precedence."""
    values = dict(state)
    values.update({k.lower(): v for k, v in (override or {}).items()})
    items = [f"v({name})={value:.9g}" for name, value in sorted(values.items())]
    return [".nodeset " + " ".join(items[i:i + width]) for i in range(0, len(items), width)]


def run(folder, name, deck, timeout=600):
    """Write deck to FOLDER/NAME.cir, run `ngspice -b` there, refuse a failed step; returns
    (figures, log text, seconds)."""
    path = os.path.join(folder, name + ".cir")
    with open(path, "w") as f:
        f.write(deck)
    t0 = time.time()
    try:
        done = subprocess.run(["ngspice", "-b", name + ".cir"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise StepError(f"step {name}: ngspice ran over {timeout} s") from None
    except FileNotFoundError:
        raise StepError("ngspice is not on PATH") from None
    seconds = time.time() - t0
    log = done.stdout + "\n" + done.stderr
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(log)
    if done.returncode != 0:
        raise StepError(f"step {name}: ngspice exited with {done.returncode} (log {name}.log)")
    check_log(log, name)
    return figures(log), log, seconds


def need(figs, names, step):
    """The figures a step must have printed, as floats; refuses a missing one."""
    missing = [n for n in names if n not in figs]
    if missing:
        raise StepError(f"step {step}: it printed no {', '.join(missing)}")
    return [figs[n] for n in names]
