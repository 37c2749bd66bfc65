"""model bench: Durac's Verilog-A model (model/durac.va, compiled with OpenVAF) built from block
measurements at the corner, held against the transistors, and its trim yield.

1. Transistors (the whole macro in its fixture, benches/macro.py, with benches/blocks.py's ammeter
   on ISUM): power-up at the untrimmed codes, the trim procedure on ITEST readings (as the trim
   bench), the trimmed output over -40..105 C, the supply at 3.0 and 3.6 V; and the blocks'
   transfers (benches/blocks.py): I_P(T), I_C(T), each bit's weight, the level gain over
   temperature, the test sense's copy ratios. These give the model's coefficients.
2. Model: the same fixture with the model in place of durac_top (model_deck), trimmed by the same
   procedure on its own ITEST readings, and also set to the transistors' codes. Printed:
     agree_pct        largest |I_model(T) / I_transistors(T) - 1| over -40..105 C at 3.3 V, the
                      model at the transistors' trimmed codes, %
     agree_own_pct    the same with the model at the codes its own trim picked
     model_slope_code, model_level_code, and the transistors' slope_code, level_code
   and for the datasheet the model's own figures at its codes (model_iout_err_pct,
   model_tc_dev_pct, model_untrimmed_err_pct, model_line_pct from kv), the transistors'
   iout_err_pct and trimmed_tc_dev_pct, the model against the transistors untrimmed and on the
   two ITEST readings (agree_untrimmed_pct, agree_ptat_read_pct, agree_ctat_read_pct) and each
   fit's largest residual (fit_*_ppm). The model card is written to durac_card.spice.
3. Mismatch: N_MISMATCH runs of the blocks' measurements (step 1 less the trim and the supply),
   each one sample of the kit's mismatch models (the header's corner libraries in their mismatch
   sections, seeds SEED_BASE + 1 ..), each from the nominal solution by Newton. Their coefficient
   sets give a mean and a covariance; N_YIELD model samples are drawn about the nominal
   coefficients with that covariance (a fixed generator seed), each trimmed by the procedure:
     yield_pct        share of the samples trimmed and inside 10 uA +-1.5 % over -40..105 C at
                      3.0, 3.3 and 3.6 V, %
     yield_patterns   the number of block-mismatch runs (patterns) the covariance rests on: the
                      samples span at most yield_patterns - 1 directions of about 45 coefficients
   The per-sample record is written to yield_samples.csv in the run's folder (docs/plots.py):
   untrimmed error at 27 C, trimmed worst deviation from 10 uA, codes, and trimmed (1 when the
   procedure gave codes).
   Supply sensitivity, output-array ratio and supply current keep their nominal values in the
   samples (not measured under mismatch).
Any refused step, a failed compile or a missing figure exits non-zero.
"""
import csv
import math
import multiprocessing
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))

import blocks  # noqa: E402
import fixture  # noqa: E402
import measure  # noqa: E402
import steps  # noqa: E402
from macro import UNTRIMMED, Macro, main, open_run, print_figures  # noqa: E402
from trim import procedure  # noqa: E402
from trim_bench import trim_codes  # noqa: E402

VA = os.path.join(fixture.ROOT, "model", "durac.va")
T_REF = 27.0
VDD_NOM = 3.3
# block-mismatch runs: the number of mismatch patterns the yield's covariance rests on (R31):
# 12 in the sign-off run; `make yield` (outside CI) sets DURAC_YIELD_PATTERNS to 60 or more
N_MISMATCH = int(os.environ.get("DURAC_YIELD_PATTERNS", "12"))
if N_MISMATCH < 2:
    raise SystemExit(f"DURAC_YIELD_PATTERNS = {N_MISMATCH}: a covariance needs two mismatch runs or more")
SEED_BASE = 1000           # their seeds: 1001 .. 1000 + N_MISMATCH (signoff's samples use 1 ..)
N_YIELD = 200              # model samples of the yield
YIELD_SEED = 2026          # numpy generator seed of the draws
WORKERS = int(os.environ.get("DURAC_YIELD_WORKERS", "4"))   # mismatch runs side by side, each in its own folder
BAND = 0.015               # the yield's band about 10 uA
YIELD_VDD = (3.0, 3.3, 3.6)
SUPPLY_STEP = 0.1          # the supply sensitivity's steps from 3.3 V
MISMATCH_LIBS = {"mos_tt", "res_typ", "cap_typ", "hbt_typ"}   # corner sections with a _mismatch twin


class Need(Exception):
    """The model's level step asks for a reading not taken yet."""


# --- the model in the bench's fixture --------------------------------------------------------

def compile_model(folder):
    out = os.path.join(folder, "durac.osdi")
    try:
        done = subprocess.run(["openvaf", VA, "-o", out], capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise steps.StepError("openvaf is not on PATH") from None
    if done.returncode != 0 or not os.path.isfile(out):
        raise steps.StepError(f"openvaf failed on model/durac.va: {(done.stdout + done.stderr).strip()[-400:]}")
    return out


def model_deck(header, osdi, instances, vdd, analysis, reads):
    """Instances of the model, each in the fixture of benches/fixture.py (IOUT into the diode-connected
    hv NMOS with 2 pF, ITEST held at 1.0 V through 1 kOhm; the pins, which draw no current, on a node
    1 kOhm from VDD or from VSS). instances: [(params, codes)]; reads: [(vectors, file)] written by
    wrdata after `analysis`, 40 vectors a file."""
    lines = ["* Durac model in its fixture", f".include {header}", f"VDD vdd 0 dc {vdd:g}",
             "RHI hi vdd 1k", "RLO lo 0 1k"]
    for i, (params, codes) in enumerate(instances):
        card = " ".join(f"{k}={v:.12g}" for k, v in sorted(params.items()))
        pins = " ".join("hi" if codes[p] else "lo" for p in fixture.CODE_PINS)
        lines += [f".model dm{i} durac {card}",
                  f"N{i} vdd 0 io{i} it{i} {pins} dm{i}",
                  f"VL{i} io{i} nl{i} dc 0", f"XML{i} nl{i} nl{i} 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1",
                  f"CL{i} io{i} 0 2p", f"RT{i} it{i} nt{i} 1k", f"VT{i} nt{i} 0 dc 1.0"]
    lines += [".control", f"pre_osdi {osdi}", "set wr_singlescale", "set wr_vecnames",
              fixture.OP_STEPPING, analysis]
    for vectors, name in reads:
        for k in range(0, len(vectors), 40):
            lines.append(f"wrdata {name}_{k // 40}.txt {' '.join(vectors[k:k + 40])}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


class ModelRun:
    """Steps of the model, one `ngspice -b` process each, in the run's folder."""

    def __init__(self, folder, header, osdi):
        self.folder, self.header, self.osdi, self.n = folder, header, osdi, 0

    def sweep(self, instances, vdd, name, t_range=(-40, 105)):
        """`dc temp` over t_range in 1 C steps; returns, per instance, {"load": {T: IOUT's current
        into the load}, "test": {T: ITEST's current into the tester}}."""
        self.n += 1
        step = f"m{self.n:02d}_{name}"
        n = len(instances)
        vec = [f"i(vl{i})" for i in range(n)] + [f"i(vt{i})" for i in range(n)]
        deck = model_deck(self.header, self.osdi, instances, vdd, f"dc temp {t_range[0]} {t_range[1]} 1",
                          [(vec, step)])
        _, log, _ = steps.run(self.folder, step, deck)
        if re.search(r"unrecognized parameter", log, re.I):
            # ngspice ignores an unknown .model parameter with a warning and keeps its default
            raise steps.StepError(f"step {step}: a model parameter is not the model's (log {step}.log)")
        table = {}
        for k in range(0, len(vec), 40):
            table.update(steps.read_table(os.path.join(self.folder, f"{step}_{k // 40}.txt")))
        temps = next(iter(table.values()))
        if len(temps) != t_range[1] - t_range[0] + 1:
            raise steps.StepError(f"step {step}: {len(temps)} temperatures, expected {t_range[1] - t_range[0] + 1}")
        missing = [v for v in vec if v not in table]
        if missing:
            raise steps.StepError(f"step {step}: no column {missing[0]}")
        return [{what: {round(t, 6): x for t, x in zip(temps, table[f"i({pre}{i})"])}
                 for what, pre in (("load", "vl"), ("test", "vt"))} for i in range(n)]


def model_trim(run, params_list, name="trim"):
    """The procedure on each model sample's ITEST readings; returns one dict a sample: slope, level
    (None when the procedure refused it, with 'why'), untrimmed {T: IOUT} at the untrimmed codes
    and 3.3 V, readings {mode: {T: ITEST}}."""
    n = len(params_list)
    inst = []
    for p in params_list:
        inst += [(p, fixture.pin_levels(*UNTRIMMED, "ptat")), (p, fixture.pin_levels(*UNTRIMMED, "ctat")),
                 (p, fixture.pin_levels(*UNTRIMMED, "off"))]
    got = run.sweep(inst, VDD_NOM, f"{name}_read")
    out = []
    for i in range(n):
        r = {"ptat": got[3 * i]["test"], "ctat": got[3 * i + 1]["test"]}
        rec = {"readings": r, "untrimmed": got[3 * i + 2]["load"], "slope": None, "level": None, "why": ""}
        try:
            rows = [(t, r["ptat"][t], r["ctat"][t]) for t in procedure.T_POINTS]
            rec["slope"] = procedure.slope_code(procedure.check_readings(rows)).code
        except procedure.TrimError as exc:
            rec["why"] = f"slope: {exc}"
        out.append(rec)
    # the level step: the procedure asks for readings; a round reads, for every sample still open,
    # the code it asks for and the two above it (its neighbours), in one process
    cache = [dict() for _ in range(n)]
    for round_ in range(5):
        wanted = []
        for i, rec in enumerate(out):
            if rec["slope"] is None or rec["level"] is not None or rec["why"]:
                continue

            def reader(code, i=i):
                if code not in cache[i]:
                    raise Need(code)
                return cache[i][code]
            try:
                rec["level"] = procedure.level_code(reader).code
            except Need as need:
                code = need.args[0]
                wanted += [(i, c) for c in (code, code + 1, code + 2) if 0 <= c <= 255 and c not in cache[i]]
            except procedure.TrimError as exc:
                rec["why"] = f"level: {exc}"
        if not wanted:
            break
        inst = [(params_list[i], fixture.pin_levels(out[i]["slope"], c, "out")) for i, c in wanted]
        values = run.sweep(inst, VDD_NOM, f"{name}_level{round_}", t_range=(27, 27))
        for (i, c), v in zip(wanted, values):
            cache[i][c] = v["test"][T_REF]
    else:
        raise steps.StepError("the model's level step did not finish in 5 rounds")
    return out


def trimmed_curves(run, params_list, codes_list, vdd, name):
    """The output over -40..105 C at `vdd`, each sample at its (slope, level) codes."""
    inst = [(p, fixture.pin_levels(s, lv, "off")) for p, (s, lv) in zip(params_list, codes_list)]
    return [got["load"] for got in run.sweep(inst, vdd, name)]


# --- the kit's mismatch, one sample a process ---------------------------------------------------

def sample_header(text, seed):
    """The corner's header with its MOS, resistor, capacitor and HBT libraries in their mismatch
    sections and the given seed (as signoff writes a sample's header)."""
    out, swapped, seeds = [], 0, 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".lib":
            if words[-1].endswith("_mismatch"):
                raise steps.StepError("the corner's header is already a mismatch sample")
            if words[-1] in MISMATCH_LIBS:
                words[-1] += "_mismatch"
                swapped += 1
            line = " ".join(words)
        elif words and words[0].lower() == ".option" and "seed=" in line:
            line, k = re.subn(r"\bseed=\d+", f"seed={seed}", line)
            seeds += k
        out.append(line)
    if swapped != 5 or seeds != 1:
        raise steps.StepError(f"the corner's header has {swapped} corner libraries with a mismatch section "
                              f"(5 expected) and {seeds} seed options (1 expected)")
    return "\n".join(out) + "\n"


def characterise(m, readings=None, name="blk"):
    """The blocks' coefficients from the last solution (27 C, 3.3 V, untrimmed codes); returns
    (params, fit residuals, the untrimmed output {T: IOUT} from the same sweeps)."""
    home = m.snapshot()
    table = blocks.curves(m, VDD_NOM, readings, name=name)
    m.restore(home)
    _, _, slope_w = blocks.slope_weights(m, T_REF, VDD_NOM)
    m.restore(home)
    level_w = blocks.level_weights(m, T_REF, VDD_NOM)
    m.restore(home)
    params, resid = blocks.coefficients(table, slope_w, level_w)
    return params, resid, {t: row[5] for t, row in table.items()}


def mismatch_run(args):
    """One mismatch sample's coefficients, in its own folder; from the nominal state by Newton."""
    seed, base, header_text, netlist, parents, home = args
    folder = os.path.join(base, f"mismatch_{seed}")
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as f:
        f.write(sample_header(header_text, seed))
    logf = open(os.path.join(folder, "steps.log"), "w")
    m = Macro(folder, header, netlist, log=lambda s: print(s, file=logf, flush=True))
    m.parents = parents
    m.restore(home)
    try:
        _, first, _ = m.op(fixture.pin_levels(*UNTRIMMED, "off"), T_REF, VDD_NOM, [blocks.ISUM, blocks.LOAD],
                           name="start")
        params, _, _ = characterise(m, name="blk")
        # R25: the same codes read again at the end, in a process of its own, give the same draw
        _, again, _ = m.op(fixture.pin_levels(*UNTRIMMED, "off"), T_REF, VDD_NOM, [blocks.ISUM, blocks.LOAD],
                           name="again")
        if max(abs(a / b - 1) for a, b in zip(again, first)) > 1e-6:
            raise steps.StepError(f"seed {seed}: the untrimmed codes read {again} then {first}: two draws")
        return seed, params, None
    except (steps.StepError, measure.MeasureError) as exc:
        return seed, None, str(exc)
    finally:
        logf.close()


# --- the bench ----------------------------------------------------------------------------------

def agree(model, transistors, temps):
    """The model against the transistors on the temperature grid, % (measure.largest_rel_diff_pct)."""
    return measure.largest_rel_diff_pct([model[t] for t in temps], [transistors[t] for t in temps])


def run():
    m, vdd_corner, t_corner, t0 = open_run()
    folder = m.folder
    m.parents = blocks.probed_top(folder)
    out = {}

    # 1. transistors
    base = fixture.pin_levels(*UNTRIMMED, "off")
    m.power_up(base, VDD_NOM, T_REF, 40e-6)
    home = m.snapshot()
    slope, level, itest_at, readings = trim_codes(m)
    codes_tr = (slope.code, level.code)
    m.restore(home)
    params, resid, i_untrimmed = characterise(m, readings)
    m.restore(home)
    values = m.sweep_temp(fixture.pin_levels(*codes_tr, "off"), VDD_NOM, [blocks.LOAD, "-i(vdd)"], name="trimmed")
    at_27 = m.t0_snap
    temps = sorted(values)
    i_tr = {t: values[t][0] for t in temps}
    i33 = i_tr[T_REF]
    ends = {}
    for end in (3.0, 3.6):
        m.restore(at_27)
        ends[end] = m.supply_to(fixture.pin_levels(*codes_tr, "off"), T_REF, end, step=SUPPLY_STEP,
                                name="supply")[end][0]
    params["kv"] = (ends[3.6] - ends[3.0]) / (0.6 * i33)
    params["ro0"] = itest_at[level.code] / i33
    params["idd0"] = values[T_REF][1] - i33
    params["vnom"] = VDD_NOM
    for k, v in sorted(params.items()):
        print(f"# model coefficient {k} = {v:.8g}")
    write_card(os.path.join(folder, "durac_card.spice"), params)
    for k, v in resid.items():
        out[f"fit_{k}_ppm"] = v * 1e6

    # 2. the model, nominal
    osdi = compile_model(folder)
    mr = ModelRun(folder, m.header, osdi)
    own = model_trim(mr, [params], name="nominal")[0]
    if own["level"] is None:
        raise steps.StepError(f"the procedure refused the nominal model: {own['why']}")
    at_tr, at_own = trimmed_curves(mr, [params, params], [codes_tr, (own["slope"], own["level"])], VDD_NOM,
                                   "nominal_trimmed")
    out["agree_pct"] = agree(at_tr, i_tr, temps)
    out["agree_own_pct"] = agree(at_own, i_tr, temps)
    out["agree_untrimmed_pct"] = agree(own["untrimmed"], i_untrimmed, temps)
    for mode in ("ptat", "ctat"):
        out[f"agree_{mode}_read_pct"] = agree(own["readings"][mode], readings[mode], temps)
    out["slope_code"], out["level_code"] = codes_tr
    out["model_slope_code"], out["model_level_code"] = own["slope"], own["level"]
    out["trimmed_tc_dev_pct"] = measure.tc_deviation_pct(temps, [i_tr[t] for t in temps], max_step=1.0)
    out["model_tc_dev_pct"] = measure.tc_deviation_pct(temps, [at_own[t] for t in temps], max_step=1.0)
    out["iout_err_pct"] = (i_tr[T_REF] / procedure.TARGET_A - 1) * 100
    out["model_iout_err_pct"] = (at_own[T_REF] / procedure.TARGET_A - 1) * 100
    out["model_untrimmed_err_pct"] = (own["untrimmed"][T_REF] / procedure.TARGET_A - 1) * 100
    out["model_line_pct"] = abs(params["kv"]) * 0.6 * 100

    # 3. mismatch of the blocks, then the model's yield
    with open(m.header) as f:
        header_text = f.read()
    jobs = [(SEED_BASE + k + 1, folder, header_text, m.netlist, m.parents, home) for k in range(N_MISMATCH)]
    with multiprocessing.get_context("fork").Pool(WORKERS) as pool:
        done = pool.map(mismatch_run, jobs)
    failed = [(s, why) for s, p, why in done if p is None]
    if failed:
        raise steps.StepError(f"mismatch runs failed: {failed}")
    keys = sorted(params)
    varied = [k for k in keys if k in done[0][1]]
    x = np.array([[p[k] for k in varied] for _, p, _ in done])
    for k, col in zip(varied, x.T):
        print(f"# mismatch {k}: mean {np.mean(col):.6g}, sigma {np.std(col, ddof=1):.4g}")
    dev = x - x.mean(axis=0)
    rng = np.random.default_rng(YIELD_SEED)
    z = rng.standard_normal((N_YIELD, N_MISMATCH))
    draws = []
    for row in z @ dev / math.sqrt(N_MISMATCH - 1):
        p = dict(params)
        p.update({k: params[k] + d for k, d in zip(varied, row)})
        draws.append(p)
    recs = model_trim(mr, draws, name="yield")
    ok = [i for i, r in enumerate(recs) if r["level"] is not None]
    curves = {}
    for v in YIELD_VDD:
        got = trimmed_curves(mr, [draws[i] for i in ok], [(recs[i]["slope"], recs[i]["level"]) for i in ok], v,
                             f"yield_trimmed_{v:g}")
        for i, c in zip(ok, got):
            curves.setdefault(i, []).append(c)
    passed = 0
    rows = []
    for i, r in enumerate(recs):
        err_u = (r["untrimmed"][T_REF] / procedure.TARGET_A - 1) * 100
        worst = None
        if i in curves:
            worst = measure.band_dev_pct([c[t] for c in curves[i] for t in temps], procedure.TARGET_A)
            passed += worst <= BAND * 100
        rows.append([i + 1, f"{err_u:.5f}", "" if worst is None else f"{worst:.5f}",
                     "" if r["slope"] is None else r["slope"], "" if r["level"] is None else r["level"],
                     int(worst is not None)])
        if r["why"]:
            print(f"# yield sample {i + 1}: refused by the procedure: {r['why']}")
    with open(os.path.join(folder, "yield_samples.csv"), "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["sample", "untrimmed_err_pct", "trimmed_dev_pct", "slope_code", "level_code", "trimmed"])
        w.writerows(rows)
    worst_all = [float(r[2]) for r in rows if r[2] != ""]
    out["yield_pct"] = passed / N_YIELD * 100
    out["yield_patterns"] = N_MISMATCH
    out["yield_trim_refused"] = N_YIELD - len(ok)
    out["yield_worst_dev_pct"] = max(worst_all) if worst_all else float("nan")
    print_figures(out)
    print(f"# model bench: {m.n} transistor steps, {mr.n} model steps, {time.time() - t0:.1f} s in all")


def write_card(path, params):
    """The model card of this corner, for an integrator (model/README.md)."""
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    lines = [f"* Durac model card, corner {corner} ({os.environ.get('SIGNOFF_PROCESS', '?')}, "
             f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C): generated by",
             "* benches/model_bench.py from block measurements of the transistors in the run's netlist; do not edit",
             f".model durac_{corner} durac"]
    lines += [f"+ {k}={v:.10g}" for k, v in sorted(params.items())]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(run, "model")
