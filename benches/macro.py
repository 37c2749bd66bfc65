"""The whole Durac macro in its fixture, moved from step to step by plain ngspice decks.

One run powers the macro up from zero once (a transient), and every later step is one
`ngspice -b` process whose deck carries .nodeset lines for every node from the last solution
(design review R16): a step changes codes, temperature or supply, solves a Newton operating point
and writes its state for the next. A step that fell back to a transient op or did not finish is
refused (steps.StepError). Temperature moves inside a step by `dc temp` in 1 C steps from the
step's own operating point, so the state at a temperature end comes from that sweep.
"""
import math
import os

import fixture
import steps

T_RAMP = 10e-6          # the supply ramp of a power-up
T_MAXSTEP = 10e-9       # its largest time step (with 20 ns the tt power-up stopped at 10.9 us: docs/failures.md)
UNTRIMMED = (64, 128)   # slope and level codes before trim (share 1, gain 1/2 + 1/2)
# the named nodes of the plan (Benches): each generator node and each OTA's first-stage node
NAMED = ["xtop.xgen.va", "xtop.xgen.vb", "xtop.xgen.vd", "xtop.xgen.vr", "xtop.pgp", "xtop.pgc", "xtop.vcp",
         "xtop.xgen.cmpp", "xtop.xgen.cmpc"]


def code_change(state, old, new, vdd):
    """Nodeset values that a code change moves (R16): each changed pin and its inverters' rail
    levels, each switched unit group's cascode gate (its line when on, VDD when off) and the unit's
    source node (an on unit's value when on, VDD when off), and the test decode's rail levels.
    Nodes that the state does not hold are left out, so a renamed net costs convergence help only."""
    if old == new:
        return {}
    out = {}

    def rail(bit):
        return vdd if bit else 0.0

    def put(node, value):
        if node in state and value is not None:
            out[node] = value
    groups = {"SLOPE": ("xtop.xslope", fixture.SLOPE_BITS, "nc", "xtop.xslope.np", "xtop.vcp"),
              "LEVEL": ("xtop.xlevel", fixture.LEVEL_BITS, "no", "xtop.xlevel.nf", "xtop.xlevel.vcl")}
    for prefix, (inst, n, unit, on_unit, line) in groups.items():
        for k in range(n):
            pin = f"{prefix}{k}"
            if old[pin] == new[pin]:
                continue
            b = new[pin]
            put(pin.lower(), rail(b))
            put(f"{inst}.{pin.lower()}_b", rail(not b))
            put(f"{inst}.{pin.lower()}_u", rail(not b))
            put(f"{inst}.{pin.lower()}_t", rail(b))
            put(f"{inst}.cg{k}", state.get(line) if b else vdd)
            put(f"{inst}.{unit}{k}", state.get(on_unit) if b else vdd)
    if any(old[p] != new[p] for p in fixture.TEST_PINS):
        en, s1, s0 = (new[p] for p in ("TEST_EN", "TEST_SEL1", "TEST_SEL0"))
        for p in fixture.TEST_PINS:
            put(p.lower(), rail(new[p]))
            for inst in ("xtop.xtest", "xtop.xlevel"):
                put(f"{inst}.{p.lower()}_b", rail(not new[p]))
                put(f"{inst}.{p.lower()}_t", rail(new[p]))
        selp, selc, tson = en and not s1 and not s0, en and not s1 and s0, en and not s1
        out_mode = en and s1
        vcp, vbl = state.get("xtop.vcp"), state.get("xtop.xlevel.vbl")
        for node, value in (("selp", rail(selp)), ("selp_b", rail(not selp)), ("selc", rail(selc)),
                            ("selc_b", rail(not selc)), ("tson", rail(tson)), ("tson_b", rail(not tson)),
                            ("selp_n", rail(not selp)), ("selc_n", rail(not selc)), ("selp_l", rail(selp)),
                            ("selc_l", rail(selc)), ("tson_u", rail(tson)),
                            ("cgp", vcp if selp else vdd), ("cgc", vcp if selc else vdd)):
            put(f"xtop.xtest.{node}", value)
        put("xtop.xtest.ts", state.get("itest") if (selp or selc) else vdd)
        # the copies' unit nodes: a core branch's unit node when on (n1 PTAT, n4 CTAT), VDD when off
        put("xtop.xtest.ntp", state.get("xtop.xgen.xcores.n1") if selp else vdd)
        put("xtop.xtest.ntc", state.get("xtop.xgen.xcores.n4") if selc else vdd)
        for node, value in (("sel", rail(out_mode)), ("sel_b", rail(not out_mode)), ("ei", rail(not out_mode)),
                            ("ei_b", rail(out_mode)), ("et", rail(out_mode)), ("et_b", rail(not out_mode)),
                            ("gi", vdd if out_mode else vbl), ("gt", vbl if out_mode else vdd)):
            put(f"xtop.xlevel.{node}", value)
        if out_mode:
            put("iout", 0.0)
    return out


class Macro:
    def __init__(self, folder, header, netlist, log=print):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.state = None           # node voltages of the last solution
        self.where = None           # (codes, temperature, supply) of that solution
        self.n = 0
        self.log = log
        self.seconds = 0.0
        self.parents = None         # parent netlists in place of netlist/ (benches/blocks.py's probed top)

    def snapshot(self):
        """The last solution and where it was taken, to start a later step from."""
        return dict(self.state), self.where

    def restore(self, snap):
        self.state, self.where = dict(snap[0]), snap[1]

    # -- decks ----------------------------------------------------------------------------
    def _deck(self, title, codes, body, supply, tester="VTEST NTEST 0 dc 1.0", nodeset=True, vdd=None,
              parents=None, extra_nodes=None, options=()):
        sets = []
        if nodeset and self.state:
            change = {}
            if vdd is not None and abs(vdd - self.where[2]) > 1e-9:
                # a supply step: the VDD-referred nodes (above half the old supply) move with it
                dv = vdd - self.where[2]
                change = {n: v + dv for n, v in self.state.items() if v > self.where[2] / 2}
            change.update(code_change(self.state, self.where[0], codes, vdd))
            change.update(extra_nodes or {})
            sets = steps.nodeset_lines(self.state, change)
        return fixture.top_deck(title, self.header, self.netlist, codes, body, supply=supply, tester=tester,
                                nodesets=sets, parents=parents or self.parents, options=options)

    def _run(self, name, deck, timeout=600):
        self.n += 1
        name = f"s{self.n:02d}_{name}"
        figs, log, sec = steps.run(self.folder, name, deck, timeout=timeout)
        self.seconds += sec
        self.log(f"# step {name}: {sec:.1f} s")
        return name, figs

    def _path(self, name, what):
        return os.path.join(self.folder, f"{name}_{what}.txt")

    # -- steps ----------------------------------------------------------------------------
    def supply_to(self, codes, temp, vdd, step=0.05, prints=("i(vload)",), name="vdd"):
        """Operating points from the last solution's supply to vdd in steps of at most `step`
        volts, each a process from the one before (R16); returns {supply: printed values}."""
        v0 = self.where[2]
        n = max(1, math.ceil(abs(vdd - v0) / step - 1e-9))
        out = {}
        for k in range(1, n + 1):
            v = round(v0 + (vdd - v0) * k / n, 6)
            _, values, _ = self.op(codes, temp, v, list(prints), name=f"{name}{v:g}")
            out[v] = values
        return out

    def reach(self, codes, temp, vdd, t_ref=27.0, vdd_ref=3.3):
        """The live state at (temp, vdd): a power-up at t_ref and vdd_ref, then temperature by
        `dc temp` in 1 C steps and the supply in 0.05 V steps."""
        self.power_up(codes, vdd_ref, t_ref, 40e-6)
        if abs(temp - t_ref) > 1e-9:
            ends = (temp,)
            self.sweep_temp(codes, vdd_ref, ["i(vload)"], ends=ends, t0=t_ref, keep_state_at=temp, name="to_temp")
        else:
            self.op(codes, t_ref, vdd_ref, name="at_ref")
        if abs(vdd - vdd_ref) > 1e-9:
            self.supply_to(codes, temp, vdd)

    def node_names(self, codes):
        """Every node of the macro in its fixture, from an operating point with the supply at 0 V."""
        step = f"s{self.n + 1:02d}_nodes"
        body = ["op", f"wrdata {step}_state.txt all"]
        step, _ = self._run("nodes", self._deck("Durac nodes at zero supply", codes, body, "VDD VDD 0 dc 0",
                                                "VTEST NTEST 0 dc 0", nodeset=False))
        return sorted(steps.state_of(steps.read_table(self._path(step, "state"))))

    def power_up(self, codes, vdd, temp, t_stop, tester_v=1.0, ramp=T_RAMP):
        """Transient from zero: VDD (and the tester's pin) ramp in `ramp` (the plan's T_RAMP unless
        a bench asks for a slower one); 1 ns first step. Returns
        the table over time of i(vload), i(vdd), v(vdd) and the named nodes; every node's end
        value seeds the next step."""
        names = self.node_names(codes)
        supply = f"VDD VDD 0 dc 0 pwl(0 0 {ramp:g} {vdd:g})"
        tester = f"VTEST NTEST 0 dc 0 pwl(0 0 {ramp:g} {tester_v:g})"
        name = f"s{self.n + 1:02d}_powerup"
        wave = ["i(vload)", "i(vdd)", "v(vdd)"] + [f"v({n})" for n in NAMED]
        body = [f"option temp={temp:g}"]
        every = wave + [f"v({n})" for n in names]
        body += [f"save {' '.join(every[i:i + 8])}" for i in range(0, len(every), 8)]
        body += [f"tran 1n {t_stop:g} 0 {T_MAXSTEP:g}", f"wrdata {name}_wave.txt {' '.join(wave)}",
                 "let nl = length(time) - 1"]
        for k, n in enumerate(names):
            body += [f"let e{k} = v({n})[$&nl]", f"print e{k}"]
        # KLU: with the default sparse solver the ordering chosen at this deck's first (all-zero)
        # matrix filled it 12 times over for some codes and the transient stopped (docs/failures.md,
        # item 41); a power-up carries no .nodeset, which KLU cannot place on every node
        # the time allowed grows with the time simulated: 600 s for the plan's 100 us run
        allowed = 600 * max(1.0, t_stop / 100e-6)
        name, figs = self._run("powerup", self._deck("Durac power-up from zero", codes, body, supply, tester,
                                                     nodeset=False, options=[".option klu"]), timeout=allowed)
        table = steps.read_table(self._path(name, "wave"))
        t = table[next(iter(table))]
        if abs(t[-1] - t_stop) > 1e-3 * t_stop:
            raise steps.StepError(f"power-up stopped at {t[-1]:.4g} s of {t_stop:g} s")
        ends = steps.need(figs, [f"e{k}" for k in range(len(names))], name)
        self.state = dict(zip(names, ends))
        self.where = (dict(codes), temp, vdd)
        return table

    def op(self, codes, temp, vdd, prints=(), body_after=(), name="op", newton_only=False):
        """A Newton operating point from the last solution; returns the printed figures.
        prints: expressions printed as figures p0, p1 ...; body_after: more .control lines;
        newton_only: no gmin or source stepping after a failed Newton (fixture.NEWTON_ONLY)."""
        if self.state is None:
            raise steps.StepError("no state to start from: power the macro up first")
        step = f"s{self.n + 1:02d}_{name}"
        body = [fixture.NEWTON_ONLY] if newton_only else []
        body += [f"option temp={temp:g}", "op", f"wrdata {step}_state.txt all"]
        body += [f"let p{i} = {expr}" for i, expr in enumerate(prints)]
        body += [f"print p{i}" for i in range(len(prints))]
        body += list(body_after)
        step, figs = self._run(name, self._deck(f"Durac step {step}", codes, body, f"VDD VDD 0 dc {vdd:g} ac 1",
                                                vdd=vdd))
        self.state = steps.state_of(steps.read_table(self._path(step, "state")))
        self.where = (dict(codes), temp, vdd)
        return step, [steps.need(figs, [f"p{i}"], step)[0] for i in range(len(prints))], figs

    def sweep_temp(self, codes, vdd, exprs, ends=(-40.0, 105.0), t0=27.0, keep_state_at=None, name="temp"):
        """Operating point at t0, then `dc temp` from t0 to each end in 1 C steps. Returns
        {temperature: [values of exprs]}, t0 included from the operating point; with keep_state_at
        (an end), the state there is kept for the next step."""
        step = f"s{self.n + 1:02d}_{name}"
        body = [f"option temp={t0:g}", "op", f"wrdata {step}_state.txt all"]
        body += [f"let q{i} = {e}" for i, e in enumerate(exprs)] + [f"print q{i}" for i in range(len(exprs))]
        for k, end in enumerate(ends):
            inc = 1 if end > t0 else -1
            body += [f"dc temp {t0:g} {end:g} {inc}"]
            if keep_state_at is not None and end == keep_state_at:
                body += [f"wrdata {step}_end{k}.txt all"]
            body += [f"let w{i} = {e}" for i, e in enumerate(exprs)]
            body += [f"wrdata {step}_sweep{k}.txt {' '.join(f'w{i}' for i in range(len(exprs)))}"]
        step, figs = self._run(name, self._deck(f"Durac step {step}", codes, body, f"VDD VDD 0 dc {vdd:g} ac 1",
                                                vdd=vdd))
        out = {}
        at_t0 = [steps.need(figs, [f"q{i}"], step)[0] for i in range(len(exprs))]
        for k, end in enumerate(ends):
            table = steps.read_table(self._path(step, f"sweep{k}"))
            temps = table[next(iter(table))]
            expected = abs(int(round(end - t0))) + 1
            if len(temps) != expected or abs(temps[-1] - end) > 1e-6 or abs(temps[0] - t0) > 1e-6:
                raise steps.StepError(f"step {step}: the sweep to {end:g} C holds {len(temps)} points "
                                      f"from {temps[0]:g} to {temps[-1]:g} C, expected {expected}")
            cols = list(table.values())[1:]
            if len(cols) != len(exprs):
                raise steps.StepError(f"step {step}: the sweep wrote {len(cols)} columns for {len(exprs)}")
            for i, t in enumerate(temps):
                out[round(t, 6)] = [c[i] for c in cols]
            if keep_state_at is not None and end == keep_state_at:
                self.state = steps.state_of(steps.read_table(self._path(step, f"end{k}")))
                self.where = (dict(codes), end, vdd)
            if max(abs(a - b) for a, b in zip(out[round(t0, 6)], at_t0)) > 1e-6 * max(map(abs, at_t0)):
                raise steps.StepError(f"step {step}: the sweep's first point differs from the operating point at "
                                      f"{t0:g} C: {out[round(t0, 6)]} against {at_t0}")
        at_start = steps.state_of(steps.read_table(self._path(step, "state")))
        self.t0_snap = (at_start, (dict(codes), t0, vdd))
        if keep_state_at is None or keep_state_at == t0:
            self.state, self.where = dict(at_start), (dict(codes), t0, vdd)
        return out


def open_run():
    """The run's Macro, its corner supply and temperature and its start time, from signoff's
    environment ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_VDD, $SIGNOFF_TEMP, $SIGNOFF_DIR)."""
    import time
    header, netlist = fixture.signoff_files()
    vdd, temp = fixture.corner()
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    return Macro(folder, header, netlist), vdd, temp, time.time()


def print_figures(out):
    """Each figure as signoff reads it: 'name = value'."""
    for k, v in out.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")


def main(run, bench):
    """Run a bench; a refused step, a refused trim or a refused measurement exits non-zero."""
    import sys
    import measure
    from trim import procedure
    try:
        run()
    except (steps.StepError, measure.MeasureError, procedure.TrimError) as exc:
        print(f"{bench} bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
