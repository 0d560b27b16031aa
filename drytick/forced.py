"""Forced-code benches of the whole analog macro on transistors.

    python3 -m drytick.forced search|tempco|supply

Run by the sign-off tool as command benches: each transient includes $SIGNOFF_HEADER (models,
corner, seed) and $SIGNOFF_NETLIST (the leaf cells), instantiates dt_analog with its code pins
forced, starts the supply with a 1 us ramp (so both start-ups fire), and lets the macro settle
before the clock is measured by drytick.measure over whole periods. The search is the logic's,
replayed by drytick.model on the measured frequencies (the architecture's sign-off map: only
startup runs real windows).

    search   the calibrated code and its error at this corner or mismatch sample (trim_mc)
    tempco   typical corner: search at 27 C, then the held code at -10 and 80 C (temp_drift)
    supply   search at the corner's supply, then the held code at vdd_min and vdd_max
             (supply_drift)

Each run uses one ngspice process of one thread, in $SIGNOFF_DIR; the same seed gives the same
mismatch draw in every run of a sample. A failed simulation or an unmeasurable trace exits
non-zero.
"""
from __future__ import annotations

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from drytick import measure, model
from drytick.measure import TraceError, fmt

ROOT = Path(__file__).resolve().parent.parent
T_SETTLE = 15e-6          # the bias lines and ring settle well inside this (bias_start, wake)
T_STOP = 40e-6            # 25 us measured: ~8 whole periods at 320 kHz, 4 at code 1 at slow


class SimError(RuntimeError):
    """An ngspice run that failed."""


def _env(name: str) -> str:
    v = os.environ.get(name)
    if not v:
        raise SimError(f"{name} is not set: run under the sign-off tool")
    return v


def deck(code: int, vsup: float, temp: float | None, tag: str) -> str:
    bits = "\n".join(f"Vd{b} d{b} 0 {vsup if code >> b & 1 else 0}" for b in range(6))
    temp_line = f".temp {temp}" if temp is not None else ""
    return f"""Drytick forced code {code} ({tag})
.include {_env('SIGNOFF_HEADER')}
.include {_env('SIGNOFF_NETLIST')}
.include {ROOT}/cells/dt_bias.spice
.include {ROOT}/cells/dt_analog.spice
{temp_line}
Vdd vdd 0 PWL(0 0 1u {vsup})
Vpd pd 0 0
{bits}
Xa vdd 0 pd d0 d1 d2 d3 d4 d5 clk dt_analog
.option method=gear reltol=1e-4 chgtol=1e-16
.save v(clk)
.control
tran 20n {T_STOP} 0 50n
wrdata {tag}.txt v(clk)
.endc
.end
"""


def frequency_at(code: int, vsup: float, temp: float | None = None) -> float:
    """Run one forced-code transient and return the clock's frequency in Hz."""
    run = Path(_env("SIGNOFF_DIR"))
    tag = f"c{code}_v{vsup:.3f}_t{'corner' if temp is None else temp}"
    sp = run / f"{tag}.sp"
    sp.write_text(deck(code, vsup, temp, tag))
    trace = run / f"{tag}.txt"
    if trace.exists():
        trace.unlink()
    log = run / f"{tag}.log"
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", sp.name], cwd=run, stdout=fh, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        raise SimError(f"ngspice failed on {sp.name} (exit {r.returncode}); see {log}")
    tr = measure.read_wrdata(trace)
    return measure.frequency(tr[:, 0], tr[:, 1], vsup / 2, T_SETTLE, T_STOP, min_periods=3)


def search(vsup: float, temp: float | None = None) -> tuple[int, float, list]:
    """The six trials at forced codes, replayed; returns (code, f(code), trials)."""
    cache: dict[int, float] = {}

    def f_of(code: int) -> float:
        if code not in cache:
            cache[code] = frequency_at(code, vsup, temp)
        return cache[code]

    code, trials = model.replay_search(f_of)
    return code, f_of(code), trials


def main(argv: list[str]) -> int:
    if len(argv) != 1 or argv[0] not in ("search", "tempco", "supply"):
        print("usage: python3 -m drytick.forced search|tempco|supply", file=sys.stderr)
        return 2
    what = argv[0]
    try:
        vdd = float(_env("SIGNOFF_VDD"))
        lines = []
        if what == "tempco" and os.environ.get("SIGNOFF_CORNER") != "typ":
            # the specification holds temperature drift at typical process and 1.2 V only
            print(f"tempco runs at the typical corner only, not at {os.environ.get('SIGNOFF_CORNER')}",
                  file=sys.stderr)
            return 1
        code, f, trials = search(vdd, 27.0 if what == "tempco" else None)
        for trial, ft, n, kept in trials:
            print(f"trial {trial:2d}: {ft / 1e3:8.3f} kHz, count {n}, {'kept' if kept else 'cleared'}",
                  file=sys.stderr)
        lines.append(fmt("code", code))
        lines.append(fmt("f_khz", f / 1e3))
        if what == "search":
            lines.append(fmt("freq_err_pct", (f / model.F_TARGET - 1) * 100))
        elif what == "tempco":
            temps = (-10.0, 80.0)
            with ThreadPoolExecutor(max_workers=2) as ex:     # two ngspice runs of one thread
                fts = list(ex.map(lambda t: frequency_at(code, vdd, t), temps))
            for t, ft in zip(temps, fts):
                lines.append(fmt("drift_pct", (ft / f - 1) * 100))
                lines.append(fmt(f"f_{'m10' if t < 0 else '80'}c_khz", ft / 1e3))
        else:
            vs = [v for v in (float(_env("SIGNOFF_VDD_MIN")), float(_env("SIGNOFF_VDD_MAX")))
                  if abs(v - vdd) > 1e-9]
            with ThreadPoolExecutor(max_workers=2) as ex:     # two ngspice runs of one thread
                fvs = list(ex.map(lambda v: frequency_at(code, v), vs))
            for v, fv in zip(vs, fvs):
                lines.append(fmt("drift_pct", (fv / f - 1) * 100))
                lines.append(fmt(f"f_{v:.2f}v_khz".replace(".", "p"), fv / 1e3))
    except (SimError, TraceError) as exc:
        print(f"drytick.forced {what}: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
