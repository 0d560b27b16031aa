"""Forced-code benches of the whole analog macro on transistors.

    python3 -m drytick.forced search|tempco|supply|codestep|tempco_codes|stepbias

The sign-off tool runs these as command benches, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST. A
search runs the macro from a 1 us supply ramp in one transient, steps its code pins through the
six trials and measures the clock over whole periods at each; drytick.model replays the logic's
count rule on those frequencies. tempco searches at 27 C with the corner's process, passives and
supply, then holds the found code at HOLD_TEMPS; supply holds it at the range's ends. Each hold is
a transient of its own. codestep times the clock's settling after the code steps of review R1.
"""
from __future__ import annotations

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from drytick import measure, model
from drytick.measure import TraceError, fmt

ROOT = Path(__file__).resolve().parent.parent
T_SETTLE = 25e-6          # from the 1 us ramp: the drawn core settles in 20 us at fast
N_SKIP = 2                # periods left out after a code step: the first still reads up to 0.27% off (stepbias)
N_MEAS = 1                # whole periods measured at each code
T_CHUNK = 2e-6            # the transient is resumed in steps of this until enough edges exist
T_GIVE_UP = 60e-6         # no clock for this long after a step: the run has failed
T_MAX = 2e-3              # the transient's nominal end, never reached

# the mid-range carry step of each mismatch sample (review L5)
STEP_CODES = (31, 32)

# review L2: the held-code drift across the range, at five temperatures
DRIFT_CODES = (10, 30, 50)
DRIFT_TEMPS = (-10.0, 10.0, 27.0, 50.0, 80.0)

# the settled reference of stepbias: periods skipped, periods measured
STEP_BIAS_REF = (5, 2)
# the windows stepbias compares with it: (skipped, measured)
STEP_BIAS_WINDOWS = ((1, 1), (1, 2), (2, 1), (3, 1))

# review D1: the searched code held over the range at every corner
SEARCH_TEMP = 27.0
HOLD_TEMPS = (-10.0, 10.0, 50.0, 80.0)
WORKERS = 2               # two ngspice runs of one thread

# review R1's code step, settled to 0.5%
CODE_STEPS = (32, 16, 24)
CODE_STEP_PERIODS = 5
CODE_STEP_TOL = 0.005


class SimError(RuntimeError):
    """An ngspice run that failed."""


class SearchError(RuntimeError):
    """A search that ended where its figure means nothing."""


def _env(name: str) -> str:
    v = os.environ.get(name)
    if not v:
        raise SimError(f"{name} is not set: run under the sign-off tool")
    return v


def deck(code: int, vsup: float, temp: float | None, tag: str) -> str:
    """The whole macro with its code pins on sources; the session drives the transient."""
    bits = "\n".join(f"Vd{b} d{b} 0 {vsup if code >> b & 1 else 0}" for b in range(6))
    temp_line = f".temp {temp}" if temp is not None else ""
    return f"""Drytick forced codes ({tag})
.include {_env('SIGNOFF_HEADER')}
.include {_env('SIGNOFF_NETLIST')}
.include {ROOT}/cells/dt_bias.spice
.include {ROOT}/cells/dt_analog.spice
{temp_line}
Vdd vdd 0 PWL(0 0 1u {vsup})
Vpd pd 0 0
{bits}
Xa vdd 0 pd d0 d1 d2 d3 d4 d5 clk dt_analog
* abstol 1e-13: with the default 1e-12 this reltol stops at dt_ptat's node nr, in the rppd model
.option method=gear reltol=2e-4 chgtol=1e-16 abstol=1e-13
.save v(clk)
.end
"""


class Session:
    """One ngspice process in pipe mode running one transient of the macro, paused and resumed.

    The code pins are altered while the transient is paused, so every code of a search is
    measured in one run: one mismatch draw, and no restart from the supply ramp.
    """

    def __init__(self, code: int, vsup: float, temp: float | None, tag: str):
        self.run = Path(_env("SIGNOFF_DIR"))
        self.vsup, self.tag, self.code = vsup, tag, code
        self.trace_path = self.run / f"{tag}.txt"
        (self.run / f"{tag}.sp").write_text(deck(code, vsup, temp, tag))
        self.log = open(self.run / f"{tag}.log", "w")
        self.proc = subprocess.Popen(["ngspice", "-p", f"{tag}.sp"], cwd=self.run, text=True,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, bufsize=1)
        self.marks = 0
        self.started = False
        self.t_now = 0.0
        self.t_code = 0.0

    def send(self, *commands: str) -> list[str]:
        """Send commands, then wait for an echoed mark; everything printed goes to the log."""
        self.marks += 1
        mark = f"drytick_mark_{self.marks}"
        try:
            self.proc.stdin.write("\n".join(commands) + f"\necho {mark}\n")
            self.proc.stdin.flush()
        except BrokenPipeError as exc:
            raise SimError(f"ngspice on {self.tag}.sp has exited; see {self.log.name}") from exc
        out = []
        for line in self.proc.stdout:
            self.log.write(line)
            if line.strip() == mark:
                self.log.flush()
                return out
            out.append(line)
        raise SimError(f"ngspice on {self.tag}.sp ended before answering; see {self.log.name}")

    def trace(self) -> np.ndarray:
        if self.trace_path.exists():
            self.trace_path.unlink()
        self.send(f"wrdata {self.trace_path.name} v(clk)")
        return measure.read_wrdata(self.trace_path)

    def advance(self, t: float) -> np.ndarray:
        """Run the transient on to time t and return the trace so far."""
        # the clock alone is kept: a paused run otherwise stores every node at every step
        go = ["resume"] if self.started else ["save v(clk)", f"tran 20n {T_MAX} 0 50n"]
        out = self.send("delete all", f"stop when time > {t:.9g}", *go)
        self.started = True
        bad = [ln for ln in out if "rror" in ln or "too small" in ln or "aborted" in ln]
        tr = self.trace()
        if bad or tr[-1, 0] < t:
            why = bad[0].strip() if bad else f"the trace ends at {tr[-1, 0]:.6g} s"
            raise SimError(f"{self.tag}.sp stopped short of {t:.6g} s: {why}")
        self.t_now = float(tr[-1, 0])
        return tr

    def set_code(self, code: int) -> None:
        if code == self.code:
            return
        self.send(*(f"alter vd{b} dc = {self.vsup if code >> b & 1 else 0}" for b in range(6)))
        self.code, self.t_code = code, self.t_now

    def edges(self, t_from: float, need: int) -> np.ndarray:
        """Run on until `need` rising clock edges lie after t_from; return them."""
        t_goal = max(t_from + need * 3.2e-6, self.t_now + T_CHUNK)
        while True:
            tr = self.advance(t_goal)
            e = measure.crossings(tr[:, 0], tr[:, 1], self.vsup / 2, "rise", t_from, self.t_now)
            if e.size >= need:
                return e[:need]
            if self.t_now - t_from > T_GIVE_UP:
                raise SimError(f"{self.tag}: {e.size} clock edges in {T_GIVE_UP * 1e6:.0f} us "
                               f"at code {self.code}")
            t_goal = self.t_now + T_CHUNK

    def frequency(self, code: int, n_meas: int = N_MEAS) -> float:
        """Frequency at this code: n_meas whole periods, after T_SETTLE from the ramp or
        N_SKIP periods after the code step."""
        self.set_code(code)
        t_from, skip = (T_SETTLE, 0) if self.t_code == 0.0 else (self.t_code, N_SKIP)
        e = self.edges(t_from, skip + n_meas + 1)[skip:]
        return n_meas / float(e[-1] - e[0])

    def close(self) -> None:
        try:
            self.send(f"rusage time > {self.tag}.usage")
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
        except (BrokenPipeError, SimError):
            pass
        rest, _ = self.proc.communicate(timeout=None)
        self.log.write(rest or "")
        self.log.close()


def frequency_at(code: int, vsup: float, temp: float | None = None) -> float:
    """One transient at one held code: the clock's frequency in Hz."""
    tag = f"c{code}_v{vsup:.3f}_t{'corner' if temp is None else temp}"
    s = Session(code, vsup, temp, tag)
    try:
        return s.frequency(code)
    finally:
        s.close()


def search(vsup: float, temp: float | None = None,
           extra: tuple[int, ...] = ()) -> tuple[int, float, list, dict[int, float]]:
    """The six trials at forced codes in one transient, replayed by the logic's count rule,
    then the extra codes in the same transient; returns (code, f(code), trials, f by code)."""
    first = 1 << (model.N_BITS - 1)
    s = Session(first, vsup, temp, f"search_v{vsup:.3f}_t{'corner' if temp is None else temp}")
    cache: dict[int, float] = {}

    def f_of(code: int) -> float:
        if code not in cache:
            cache[code] = s.frequency(code)
        return cache[code]

    try:
        code, trials = model.replay_search(f_of)
        f_code = f_of(code)
        for c in extra:
            f_of(c)
        return code, f_code, trials, cache
    finally:
        s.close()


def code_step(vsup: float) -> list[str]:
    """Code steps 32 -> 16 -> 24 in one transient: the time from each step to the start of the
    first period from which every period lies within CODE_STEP_TOL of the new code's clock,
    taken as the mean of the last three of CODE_STEP_PERIODS periods. The first step comes once
    the macro has settled from its supply ramp."""
    first, steps = CODE_STEPS[0], CODE_STEPS[1:]
    s = Session(first, vsup, None, "codestep")
    lines = []
    try:
        s.advance(T_SETTLE)
        for code in steps:
            s.set_code(code)
            e = s.edges(s.t_code, CODE_STEP_PERIODS + 1)
            p = measure.periods(e)
            f_new = 1.0 / float(np.mean(p[-3:]))
            t = measure.settle_time(e, f_new, CODE_STEP_TOL, s.t_code)
            lines += [fmt("t_settle_us", t * 1e6), fmt(f"t_settle_c{code}_us", t * 1e6),
                      fmt(f"f_c{code}_khz", f_new / 1e3)]
    finally:
        s.close()
    return lines


def step_bias(vsup: float) -> list[str]:
    """The search's trials in one transient, each measured over several windows of the periods
    after its code step, against a window that starts STEP_BIAS_REF[0] periods after the step.
    The search is steered by the reference, so its trials are those of a settled clock."""
    skip_ref, meas_ref = STEP_BIAS_REF
    need = max([skip_ref + meas_ref] + [a + b for a, b in STEP_BIAS_WINDOWS]) + 1
    first = 1 << (model.N_BITS - 1)
    s = Session(first, vsup, None, "stepbias")
    bias: dict[tuple[int, int], list[float]] = {w: [] for w in STEP_BIAS_WINDOWS}
    lines = []

    def window(e: np.ndarray, skip: int, meas: int) -> float:
        return meas / float(e[skip + meas] - e[skip])

    def f_of(code: int) -> float:
        # the first trial runs from the supply ramp, as in a search
        s.set_code(code)
        e = s.edges(T_SETTLE if s.t_code == 0.0 else s.t_code, need)
        f_ref = window(e, skip_ref, meas_ref)
        for w in STEP_BIAS_WINDOWS:
            bias[w].append((window(e, *w) / f_ref - 1) * 100)
        lines.append(fmt(f"f_ref_c{code}_khz", f_ref / 1e3))
        return f_ref

    try:
        code, _ = model.replay_search(f_of)
    finally:
        s.close()
    lines.append(fmt("code", code))
    for (skip, meas), values in bias.items():
        for v in values:
            lines.append(fmt(f"bias_skip{skip}_meas{meas}_pct", v))
        lines.append(fmt(f"bias_skip{skip}_meas{meas}_max_pct", max(abs(v) for v in values)))
    return lines


def drift_by_code(vsup: float) -> list[str]:
    """Each of DRIFT_CODES held at DRIFT_TEMPS, one transient each, against its 27 C clock."""
    points = [(c, t) for c in DRIFT_CODES for t in DRIFT_TEMPS]
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        freqs = dict(zip(points, ex.map(lambda p: frequency_at(p[0], vsup, p[1]), points)))
    lines = []
    for c in DRIFT_CODES:
        ref = freqs[(c, 27.0)]
        for t in DRIFT_TEMPS:
            name = f"c{c}_{'m10' if t < 0 else f'{t:g}'}c"
            lines += [fmt(f"f_{name}_khz", freqs[(c, t)] / 1e3),
                      fmt(f"drift_{name}_pct", (freqs[(c, t)] / ref - 1) * 100)]
        drifts = [(freqs[(c, t)] / ref - 1) * 100 for t in DRIFT_TEMPS]
        lines.append(fmt(f"drift_c{c}_span_pct", max(drifts) - min(drifts)))
    return lines


def main(argv: list[str]) -> int:
    modes = ("search", "tempco", "supply", "codestep", "tempco_codes", "stepbias")
    if len(argv) != 1 or argv[0] not in modes:
        print(f"usage: python3 -m drytick.forced {'|'.join(modes)}", file=sys.stderr)
        return 2
    what = argv[0]
    try:
        vdd = float(_env("SIGNOFF_VDD"))
        if what == "codestep":
            print("\n".join(code_step(vdd)))
            return 0
        if what == "tempco_codes":
            print("\n".join(drift_by_code(vdd)))
            return 0
        if what == "stepbias":
            print("\n".join(step_bias(vdd)))
            return 0
        lines = []
        extra = STEP_CODES if what == "search" else ()
        code, f, trials, f_by_code = search(vdd, SEARCH_TEMP if what == "tempco" else None, extra)
        for trial, ft, n, kept in trials:
            print(f"trial {trial:2d}: {ft / 1e3:8.3f} kHz, count {n}, {'kept' if kept else 'cleared'}",
                  file=sys.stderr)
        if code in (0, 2 ** model.N_BITS - 1):
            # a search at an end of the range gives no figure: the clock was out of the trim's reach
            raise SearchError(f"the search ended at code {code}, the end of the trim range "
                              f"({f / 1e3:.3f} kHz there): no figure")
        lines.append(fmt("code", code))
        lines.append(fmt("f_khz", f / 1e3))
        if what == "search":
            lines.append(fmt("freq_err_pct", (f / model.F_TARGET - 1) * 100))
            # the mid-range carry step in units of its nominal size, 1 / (38 + 31)
            lo, hi = STEP_CODES
            lsb = model.gain(hi) / model.gain(lo) - 1
            lines.append(fmt("step_31_32_lsb", (f_by_code[hi] / f_by_code[lo] - 1) / lsb))
        elif what == "tempco":
            with ThreadPoolExecutor(max_workers=WORKERS) as ex:
                fts = list(ex.map(lambda t: frequency_at(code, vdd, t), HOLD_TEMPS))
            for t, ft in zip(HOLD_TEMPS, fts):
                lines.append(fmt("drift_pct", (ft / f - 1) * 100))
                lines.append(fmt(f"f_{'m' if t < 0 else ''}{abs(t):g}c_khz", ft / 1e3))
        else:
            vs = [v for v in (float(_env("SIGNOFF_VDD_MIN")), float(_env("SIGNOFF_VDD_MAX")))
                  if abs(v - vdd) > 1e-9]
            with ThreadPoolExecutor(max_workers=WORKERS) as ex:
                fvs = list(ex.map(lambda v: frequency_at(code, v), vs))
            for v, fv in zip(vs, fvs):
                lines.append(fmt("drift_pct", (fv / f - 1) * 100))
                lines.append(fmt(f"f_{v:.2f}v_khz".replace(".", "p"), fv / 1e3))
    except (SimError, SearchError, TraceError) as exc:
        print(f"drytick.forced {what}: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
