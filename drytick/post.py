"""Figures from the traces that Drytick's decks write, measured with drytick.measure.

    python3 -m drytick.post startup|wake|osc_start|power

runs after a deck (the sign-off tool's `post`), in the project's root, with SIGNOFF_DIR set to
the deck's run folder and SIGNOFF_VDD to the corner's supply. It prints "name = number" lines.
A trace that is missing, truncated or cannot be measured exits non-zero with the reason.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from drytick import measure
from drytick.measure import TraceError, fmt

F_TARGET = 320e3

# The bench's windows (the architecture, "Calibration and its timing"): first WIN rise at
# 120 us, six pulses of 200 us with 15 us gaps.
WIN_FIRST = 120e-6
WIN_HIGH = 200e-6
WIN_PERIOD = 215e-6
N_TRIALS = 6

# held codes of the wake bench: near both ends of the range
WAKE_CODES = (4, 59)


def _run_dir() -> Path:
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise TraceError("SIGNOFF_DIR is not set: run under the sign-off tool's post")
    return Path(d)


def _vdd() -> float:
    v = os.environ.get("SIGNOFF_VDD")
    if not v:
        raise TraceError("SIGNOFF_VDD is not set")
    return float(v)


def code_at(tr: np.ndarray, t: float, vdd: float, first_col: int) -> int:
    """The 6-bit code d5..d0 read at time t from columns first_col..first_col+5 (d0 first)."""
    k = int(np.searchsorted(tr[:, 0], t))
    k = min(k, tr.shape[0] - 1)
    bits = [tr[k, first_col + b] > vdd / 2 for b in range(6)]
    return sum(1 << b for b, on in enumerate(bits) if on)


def startup() -> list[str]:
    """Columns: t, clk, busy, done, win, d0..d5."""
    vdd = _vdd()
    tr = measure.read_wrdata(_run_dir() / "startup.txt")
    if tr.shape[1] != 11:
        raise TraceError(f"startup.txt has {tr.shape[1] - 1} vectors, expected 10")
    t, clk, busy, done, win = tr[:, 0], tr[:, 1], tr[:, 2], tr[:, 3], tr[:, 4]
    half = vdd / 2
    t_armed = measure.first_crossing(t, busy, half, "rise")
    t_done = measure.first_crossing(t, done, half, "rise")
    win_rises = measure.crossings(t, win, half, "rise")
    used = int(np.count_nonzero((win_rises > t_armed) & (win_rises < t_done)))
    code = code_at(tr, t[-1], vdd, 5)
    # calibrated frequency: whole periods from 5 us after DONE to the end of the trace
    f_cal = measure.frequency(t, clk, half, t_done + 5e-6, t[-1], min_periods=8)
    # the clock at the first WIN rise (code 32, the first trial) against the same trial's clock
    # at the end of its window: shows whether the ring had settled when counting began
    f_w1 = measure.frequency(t, clk, half, WIN_FIRST - 20e-6, WIN_FIRST, min_periods=4)
    f_w1_end = measure.frequency(t, clk, half, WIN_FIRST + WIN_HIGH - 20e-6,
                                 WIN_FIRST + WIN_HIGH, min_periods=4)
    return [
        fmt("freq_err_pct", (f_cal / F_TARGET - 1) * 100),
        fmt("f_cal_khz", f_cal / 1e3),
        fmt("t_done_us", t_done * 1e6),
        fmt("armed_us", t_armed * 1e6),
        fmt("armed_slack_us", (WIN_FIRST - t_armed) * 1e6),
        fmt("windows_used", used),
        fmt("f_win1_err_pct", (f_w1 / f_w1_end - 1) * 100),
        fmt("f_win1_khz", f_w1 / 1e3),
        fmt("code", code),
    ]


def wake(deck: str = "wake") -> list[str]:
    """Traces DECK_c4.txt and DECK_c59.txt, columns t, clk, pd. The settle time runs from PD's
    fall to the start of the first period from which every period lies within 5% of the settled
    frequency (the last periods). Both codes print under the same names."""
    vdd = _vdd()
    lines = []
    for code in WAKE_CODES:
        tr = measure.read_wrdata(_run_dir() / f"{deck}_c{code}.txt")
        t, clk, pd = tr[:, 0], tr[:, 1], tr[:, 2]
        t_rel = measure.first_crossing(t, pd, vdd / 2, "fall")
        edges = measure.crossings(t, clk, vdd / 2, "rise", t_rel, t[-1])
        if edges.size < 10:
            raise TraceError(f"code {code}: only {edges.size} clock edges after PD release")
        p = measure.periods(edges)
        f_settled = 1.0 / np.mean(p[-4:])
        t_settle = measure.settle_time(edges, f_settled, 0.05, t_rel)
        lines += [
            fmt("t_settle_us", t_settle * 1e6),
            fmt(f"t_settle_c{code}_us", t_settle * 1e6),
            fmt(f"first_period_err_c{code}_pct", (1.0 / p[0] / f_settled - 1) * 100),
            fmt(f"f_settled_c{code}_khz", f_settled / 1e3),
        ]
    return lines


def power() -> list[str]:
    """Columns: t, clk, i(vdd), pd, the pins' current (pd and the code pins); currents into the
    macro are positive. Active: supply current averaged over whole clock periods before PD. PD
    current: every pin's current averaged over the last 5 us, at least 50 us after PD rose."""
    vdd = _vdd()
    tr = measure.read_wrdata(_run_dir() / "power.txt")
    t, clk, i_dd, pd, i_pin = tr[:, 0], tr[:, 1], tr[:, 2], tr[:, 3], tr[:, 4]
    t_pd = measure.first_crossing(t, pd, vdd / 2, "rise")
    edges = measure.crossings(t, clk, vdd / 2, "rise", 0.0, t_pd)
    edges = edges[edges > 15e-6]
    if edges.size < 6:
        raise TraceError(f"only {edges.size} whole clock periods before PD")
    e0, e1 = edges[0], edges[-1]
    m = (t >= e0) & (t <= e1)
    i_act = _integral(i_dd[m], t[m]) / (t[m][-1] - t[m][0])
    if t[-1] < t_pd + 55e-6:
        raise TraceError("truncated trace: PD current needs 55 us after PD")
    m2 = (t >= t[-1] - 5e-6)
    span = t[m2][-1] - t[m2][0]
    i_pd_vdd = _integral(i_dd[m2], t[m2]) / span
    i_pd_pin = _integral(i_pin[m2], t[m2]) / span
    return [
        fmt("active_uw", i_act * vdd * 1e6),
        fmt("active_na", i_act * 1e9),
        fmt("pd_na", (i_pd_vdd + i_pd_pin) * 1e9),
        fmt("pd_vdd_na", i_pd_vdd * 1e9),
        fmt("pd_pin_na", i_pd_pin * 1e9),
        fmt("periods_averaged", edges.size - 1),
    ]


def _integral(y: np.ndarray, x: np.ndarray) -> float:
    """Trapezoidal integral of y over x."""
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2)


def osc_start() -> list[str]:
    """The wake deck's figures for the drawn ring and buffer (benches/osc_start.sp)."""
    return wake("osc_start")


BENCHES = {"startup": startup, "wake": wake, "osc_start": osc_start, "power": power}


def main(argv: list[str]) -> int:
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m drytick.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        lines = BENCHES[argv[0]]()
    except TraceError as exc:
        print(f"drytick.post {argv[0]}: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
