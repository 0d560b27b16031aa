"""Drytick's behavioural model (first piece: the calibration search).

The calibration logic (rtl/dt_cal.sv) runs six trials, b = 5 ... 0. Trial b sets bit b of the
code found so far, counts rising CLK edges over one 200 us window, and clears the bit again if
the count is above 64 (the clock is too fast):

    count(f)  = min(255, floor(f * T_WIN + phase))       phase in [0, 1): the window's start
                                                          against the clock, 0.5 on average
    too_fast  = count(f(trial)) > 64
    code      = trial with bit b cleared if too_fast

replay_search() replays that rule on frequencies measured (or predicted) at forced codes, so a
bench can find the code a search would find without running 1.4 ms of windows.

The rest of the model (f(code, T, VDD) from block simulations, and the jitter estimate) is not
built yet: it is on the pending list.
"""
from __future__ import annotations

import math
from typing import Callable

F_TARGET = 320e3          # Hz
T_WIN = 200e-6            # s, the reader's window
TARGET_COUNT = 64         # counts in one window at F_TARGET
COUNT_MAX = 255           # the 8-bit counter saturates
N_BITS = 6
CODE_OFFSET = 38          # idrv = I_ref * (38 + code) / 63


def count(f: float, phase: float = 0.5) -> int:
    """Rising clock edges in one window at frequency f (the logic's saturating counter)."""
    if not (0.0 <= phase < 1.0):
        raise ValueError("phase must lie in [0, 1)")
    if f < 0 or not math.isfinite(f):
        raise ValueError(f"frequency {f!r} cannot be counted")
    return min(COUNT_MAX, math.floor(f * T_WIN + phase))


def replay_search(f_of_code: Callable[[int], float], phase: float = 0.5) -> tuple[int, list]:
    """Six trials as dt_cal runs them. Returns (code, [(trial, f, count, kept), ...])."""
    code = 0
    trials = []
    for b in range(N_BITS - 1, -1, -1):
        trial = code | (1 << b)
        f = f_of_code(trial)
        n = count(f, phase)
        too_fast = n > TARGET_COUNT
        if not too_fast:
            code = trial
        trials.append((trial, f, n, not too_fast))
    return code, trials


def gain(code: int) -> float:
    """The trim mirror's nominal gain g(code) = (38 + code) / 63."""
    if not 0 <= code < 2 ** N_BITS:
        raise ValueError(f"code {code} outside 0..63")
    return (CODE_OFFSET + code) / 63.0
