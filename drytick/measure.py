"""Edges, periods and frequency from a simulated trace.

Every edge-time figure of Drytick's benches comes from here. A trace is a time column and a
value column, as ngspice's `wrdata` writes them. The functions refuse what they cannot measure:
a trace that ends before the span asked for (truncated), times that go backwards, and edge lists
that are out of order, each with a TraceError that says which.

    crossings(t, v, level, "rise")      times where v crosses level, interpolated linearly
    periods(edges)                       differences of successive edges, edges strictly rising
    frequency(t, v, level, t0, t1)       whole periods between t0 and t1: f = N / (t_N - t_0)
    pulse_widths(rises, falls)           high times; each rise must be followed by its fall
"""
from __future__ import annotations

import math
from pathlib import Path
from typing import Sequence

import numpy as np


class TraceError(ValueError):
    """A trace or an edge list that cannot be measured."""


def read_wrdata(path: str | Path) -> np.ndarray:
    """Read an ngspice `wrdata` file: columns t, v1, t, v2, ... -> array [t, v1, v2, ...].

    A missing or empty file, a row of another width or a non-number is a TraceError.
    """
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path}: no trace file")
    rows = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError as exc:
            raise TraceError(f"{path}:{n}: unparsed line {line!r}") from exc
    if not rows:
        raise TraceError(f"{path}: empty trace")
    width = len(rows[0])
    if width < 2 or width % 2 or any(len(r) != width for r in rows):
        raise TraceError(f"{path}: rows of unequal or odd width")
    a = np.asarray(rows)
    # wrdata repeats the time column before every vector: keep one
    a = np.column_stack([a[:, 0]] + [a[:, k] for k in range(1, width, 2)])
    # Two time points closer than the printed digits show the same time: keep the later row.
    # A time that goes backwards is still refused, by the measuring functions.
    same = np.nonzero(np.diff(a[:, 0]) == 0)[0]
    return np.delete(a, same, axis=0)


def _check_time(t: np.ndarray) -> None:
    if t.ndim != 1 or t.size < 2:
        raise TraceError("a trace needs at least two points")
    if not np.all(np.isfinite(t)):
        raise TraceError("trace time holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        k = int(np.argmax(np.diff(t) <= 0))
        raise TraceError(f"trace time does not increase at point {k + 1} (t = {t[k + 1]:.6g})")


def crossings(t: Sequence[float], v: Sequence[float], level: float, direction: str = "rise",
              t0: float | None = None, t1: float | None = None) -> np.ndarray:
    """Times where v crosses level in the given direction ("rise" or "fall"), in [t0, t1]."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    _check_time(t)
    if v.shape != t.shape:
        raise TraceError("time and value columns differ in length")
    if not np.all(np.isfinite(v)):
        raise TraceError("trace value holds a non-finite value")
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    if t0 is not None and t0 < t[0]:
        raise TraceError(f"trace starts at {t[0]:.6g}, after the span's start {t0:.6g}")
    if t1 is not None and t1 > t[-1]:
        raise TraceError(f"truncated trace: it ends at {t[-1]:.6g}, before the span's end {t1:.6g}")
    below = v < level
    if direction == "rise":
        idx = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        idx = np.nonzero(~below[:-1] & below[1:])[0]
    tc = t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])
    if t0 is not None:
        tc = tc[tc >= t0]
    if t1 is not None:
        tc = tc[tc <= t1]
    return tc


def periods(edges: Sequence[float]) -> np.ndarray:
    """Periods between successive edges of one direction; the edges must strictly rise."""
    e = np.asarray(edges, dtype=float)
    if e.ndim != 1 or e.size < 2:
        raise TraceError(f"need at least two edges for a period, have {e.size}")
    d = np.diff(e)
    if np.any(d <= 0):
        k = int(np.argmax(d <= 0))
        raise TraceError(f"edges out of order: edge {k + 1} ({e[k + 1]:.6g}) is not after "
                         f"edge {k} ({e[k]:.6g})")
    return d


def frequency(t: Sequence[float], v: Sequence[float], level: float, t0: float, t1: float,
              min_periods: int = 1, direction: str = "rise") -> float:
    """Mean frequency over the whole periods between t0 and t1.

    The span must lie inside the trace (else it is truncated) and hold at least min_periods
    whole periods.
    """
    e = crossings(t, v, level, direction, t0, t1)
    if e.size < min_periods + 1:
        raise TraceError(f"{e.size} edges between {t0:.6g} and {t1:.6g}: fewer than the "
                         f"{min_periods} whole periods asked for")
    p = periods(e)
    return p.size / (e[-1] - e[0])


def pulse_widths(rises: Sequence[float], falls: Sequence[float]) -> np.ndarray:
    """High times of a pulse train: rise k must come before fall k, and fall k before rise k+1."""
    r = np.asarray(rises, dtype=float)
    f = np.asarray(falls, dtype=float)
    if r.size == 0 or r.size != f.size:
        raise TraceError(f"{r.size} rising and {f.size} falling edges do not pair")
    periods(r) if r.size > 1 else None
    periods(f) if f.size > 1 else None
    if np.any(f <= r):
        k = int(np.argmax(f <= r))
        raise TraceError(f"edges out of order: fall {k} ({f[k]:.6g}) is not after rise {k} "
                         f"({r[k]:.6g}); rising and falling edges swapped?")
    if r.size > 1 and np.any(r[1:] <= f[:-1]):
        k = int(np.argmax(r[1:] <= f[:-1]))
        raise TraceError(f"edges out of order: rise {k + 1} ({r[k + 1]:.6g}) is not after "
                         f"fall {k} ({f[k]:.6g})")
    return f - r


def first_crossing(t: Sequence[float], v: Sequence[float], level: float, direction: str = "rise",
                   t0: float | None = None) -> float:
    """The first crossing after t0; a trace without one is a TraceError."""
    e = crossings(t, v, level, direction, t0, None)
    if e.size == 0:
        raise TraceError(f"no {direction} through {level:.6g} after {t0}")
    return float(e[0])


def settle_time(edges: Sequence[float], f_target: float, tol: float, t_start: float) -> float:
    """Time from t_start to the start of the first period from which every later period's
    frequency stays within tol (a fraction) of f_target."""
    e = np.asarray(edges, dtype=float)
    p = periods(e)
    ok = np.abs(1.0 / p / f_target - 1.0) <= tol
    if not ok[-1]:
        raise TraceError("the last period is still outside the band: not settled in the trace")
    bad = np.nonzero(~ok)[0]
    first_good = 0 if bad.size == 0 else int(bad[-1]) + 1
    return float(e[first_good] - t_start)


def fmt(name: str, value: float) -> str:
    """One figure line as the benches print it; a non-finite value is refused."""
    if not math.isfinite(value):
        raise TraceError(f"{name}: non-finite value")
    return f"{name} = {value:.6g}"
