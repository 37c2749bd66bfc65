"""Operating points of the whole macro by continuation from a powered-up state.

A plain Newton operating point of Durac from nothing does not converge: the two generator loops
with their high-gain OTAs have a narrow basin, gmin and source stepping fail, and ngspice's
fallback (a transient operating point) leaves the loops unsettled. What does converge is Newton
started from a nearby solution. So a bench:

1. powers the macro up in a transient from VDD = 0 (every node at zero) at 27 C, test mode off;
2. loads the circuit again with a .nodeset on every node, each valued by a parameter set to the
   powered-up state (one mismatch draw serves every step from here: signoff keeps a run's
   mismatch across alterparam and reset);
3. moves to each new condition in small steps - a code change at the present temperature, a
   temperature step of at most 10 C (halved on a failure, down to 0.3125 C), a supply step of at
   most 0.15 V - each an `op` whose nodesets are the previous solution (alterparam, reset).

`.option rshunt=1e10` ties every node to ground through 10 GOhm: the OSDI MOS models add no gmin,
so a node between two off devices (a switched unit's cascode source) leaves the matrix singular
('Pivot not found'). It moved IOUT at tt, 27 C by about +0.03 % in a development run (10.2395 to
10.2425 uA); the benches do not yet measure its effect themselves.
"""
import os
import re

from spice import SpiceError

T_STEP = 10.0
T_MIN_STEP = 0.3125
V_STEP = 0.15
F_STEP = 0.25
F_MIN_STEP = 1.0 / 4096
# Newton alone: no gmin or source stepping, and a 2 ns transient fallback that the driver refuses,
# so a step that does not converge fails at once and is halved
NEWTON_ONLY = "optran 1 0 0 1n 2n 0"
# a bench run's budget of operating points after the power-up (a limit by count, not by time)
MAX_OPS = 300
RSHUNT = "1e10"


class Walker:
    def __init__(self, ng, deck_text, work, log=print, deck_pass1=None):
        """deck_text(extra_lines) returns the bench deck with extra lines before .end;
        deck_pass1 the same for the power-up (default: deck_text)."""
        self.ng = ng
        self.deck_text = deck_text
        self.deck_pass1 = deck_pass1 or deck_text
        self.work = work
        self.log = log
        self.names = []
        self.codes = {}
        self.temp = 27.0
        self.vdd = None
        self.set_code = None      # set_code(ng, {pin: value}) from the fixture
        self.set_fraction = None  # set_fraction(ng, pin, share of VDD) from the fixture
        self.ops = 0

    # --- loading -----------------------------------------------------------------------------
    def power_up(self, t_stop="80u", t_max="50n"):
        """Pass 1: the powered-up state at 27 C, with the present codes (test mode off)."""
        deck = os.path.join(self.work, "walk_pass1.cir")
        with open(deck, "w") as f:
            f.write(self.deck_pass1([f".option rshunt={RSHUNT}"]))
        self.ng.cmd(f"source {deck}")
        if self.codes:
            self.set_code(self.ng, self.codes)
        self.ng.cmd("option temp=27")
        self.ng.analysis(f"tran 1n {t_stop} 0 {t_max}", "tran")
        names = [ln.split(":")[0].strip() for ln in self.ng.cmd("display")
                 if re.match(r"\s*\S+\s*:\s*voltage", ln)]
        names = [n for n in names if "#" not in n and n.lower() not in ("vdd", "time")
                 and not n.lower().startswith(("n.", "q."))]
        if len(names) < 50:
            raise SpiceError(f"power-up transient left only {len(names)} node voltages")
        values = {n: float(self.ng.vec(f"v({n})")[-1]) for n in names}
        self.ng.cmd("remcirc")
        return values

    def load(self, values):
        """Pass 2: the circuit with a parameterised .nodeset on every node."""
        self.names = list(values)
        extra = [f".option rshunt={RSHUNT}"]
        extra += [f".param ns{i}={values[n]:.6f}" for i, n in enumerate(self.names)]
        extra += [f".nodeset v({n})={{ns{i}}}" for i, n in enumerate(self.names)]
        deck = os.path.join(self.work, "walk_pass2.cir")
        with open(deck, "w") as f:
            f.write(self.deck_text(extra))
        self.ng.cmd(f"source {deck}")
        self._reapply()

    # --- state ---------------------------------------------------------------------------------
    def _reapply(self):
        """reset restores the deck's values: codes, temperature and supply again."""
        self.ng.cmd(NEWTON_ONLY)
        if self.codes:
            self.set_code(self.ng, self.codes)
        self.ng.cmd(f"option temp={self.temp}")
        if self.vdd is not None:
            self.ng.cmd(f"alter vdd dc={self.vdd}")

    def _renode(self):
        """Nodesets := the last solution (an operating point, or a transient's last point)."""
        for i, n in enumerate(self.names):
            self.ng.cmd(f"alterparam ns{i}={float(self.ng.vec(f'v({n})')[-1]):.6f}")
        self.ng.cmd("reset")
        self._reapply()

    def _op(self):
        self.ops += 1
        if self.ops > MAX_OPS:
            raise SpiceError(f"the budget of {MAX_OPS} operating points is used up")
        self.ng.op()

    def solve(self):
        """An operating point at the present state from the present nodesets."""
        self._op()

    def codes_to(self, values):
        """Apply code pins {pin: 0/1} at the present temperature and supply, from the last solution.

        A code switches units on or off, too far a move for Newton in one step: the changed pins
        travel together from their old to their new level in steps (each an op whose nodesets
        are the last solution), a step halved on a failure down to F_MIN_STEP."""
        changed = {k: v for k, v in values.items() if self.codes.get(k) != v}
        if not changed:
            return
        done, step = 0.0, F_STEP
        while done < 1.0:
            trial = min(1.0, done + step)
            self._renode()
            for pin, new in changed.items():
                self.set_fraction(self.ng, pin, trial if new else 1.0 - trial)
            try:
                self._op()
            except SpiceError:
                if step / 2 < F_MIN_STEP:
                    raise
                step /= 2
                for pin, new in changed.items():
                    self.set_fraction(self.ng, pin, done if new else 1.0 - done)
                self._op()               # back to the last good point
                continue
            done = trial
            step = min(F_STEP, step * 1.5)
        self.codes.update(changed)

    def temp_to(self, t):
        t = float(t)
        while abs(t - self.temp) > 1e-9:
            step = max(-T_STEP, min(T_STEP, t - self.temp))
            while True:
                self._renode()
                trial = self.temp + step
                self.ng.cmd(f"option temp={trial}")
                try:
                    self._op()
                except SpiceError:
                    if abs(step) / 2 < T_MIN_STEP:
                        raise
                    step /= 2
                    self.ng.cmd(f"option temp={self.temp}")
                    self._op()           # back to the last good point
                    continue
                self.temp = trial
                break

    def vdd_to(self, v):
        v = float(v)
        if self.vdd is None:
            raise SpiceError("supply unknown: set walker.vdd to the deck's dc value first")
        while abs(v - self.vdd) > 1e-9:
            step = max(-V_STEP, min(V_STEP, v - self.vdd))
            self._renode()
            self.ng.cmd(f"alter vdd dc={self.vdd + step}")
            self._op()
            self.vdd += step
