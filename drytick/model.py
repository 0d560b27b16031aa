"""Drytick's behavioural model.

The trim mirror feeds the ring with its designed share of the input current,

    I_in(T, V)   = I_vth(T, V) + I_ptat(T, V) / 2
    idrv         = g(code) * I_in,             g(code) = (38 + code) / 63

and every ring stage charges its load C_L with a 1:1 copy of idrv until its sensor trips at
V_trip. The sensor is loaded by a copy of I_in from the generators' lines, so V_trip is the
sensor's V_GS at I_in, whatever the code. The stage delay beyond the ideal ramp (the sensor's own
delay and the output inverter) is the overdrive term ov, so

    P(I, T)      = 5 * C_L * V_trip(T) * (1 + ov(I, T)) / I
    ov(I, T)     = a(T) + b(T) * x + c(T) * x^2,    x = ln(I / I_in(T))
    f(code, T, V) = r(V) / P(idrv, T)

where r(V) is the ring's own frequency ratio against the supply at a held current (the supply's
effect on I_in is inside I_in). The parameters at three temperatures come from block simulations
of the generators and of the ring (drytick.modelbench) and are interpolated by the parabola
through them. The logic's search is replayed on f with its count quantization.

Period jitter is an estimate from .noise: each stage integrates the noise of its own source
(independent between stages) and of the shared drive line (common to all five), so

    sigma_P / P  = sqrt(f / 2) * sqrt(S_own + N * S_common) / I

with S in A^2/Hz at the stage's source, taken at the clock frequency.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path
from typing import Callable

F_TARGET = 320e3          # Hz
T_WIN = 200e-6            # s, the reader's window
TARGET_COUNT = 64         # counts in one window at F_TARGET
COUNT_MAX = 255           # the 8-bit counter saturates
N_BITS = 6
CODE_OFFSET = 38          # idrv = I_ref * (38 + code) / 63
N_STAGES = 5

PARAMS_FILE = Path(__file__).resolve().parent / "model_params.json"
T_RANGE = (-10.0, 80.0)
VDD_RANGE = (1.08, 1.32)


def count(f: float, phase: float = 0.5) -> int:
    """Rising clock edges in one window at frequency f (the logic's saturating counter)."""
    if not (0.0 <= phase < 1.0):
        raise ValueError("phase must lie in [0, 1)")
    if f < 0 or not math.isfinite(f):
        raise ValueError(f"frequency {f!r} cannot be counted")
    return min(COUNT_MAX, math.floor(f * T_WIN + phase))


def replay_search(f_of_code: Callable[[int], float], phase: float = 0.5) -> tuple[int, list]:
    """Six trials as dt_cal runs them: trial b sets bit b and clears it again if the window's
    count is above 64. Returns (code, [(trial, f, count, kept), ...])."""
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
    """The trim mirror's designed gain g(code) = (38 + code) / 63."""
    if not 0 <= code < 2 ** N_BITS:
        raise ValueError(f"code {code} outside 0..63")
    return (CODE_OFFSET + code) / 63.0


def parabola(xs: list[float], ys: list[float], x: float) -> float:
    """The value at x of the parabola (Lagrange) through three points."""
    if len(xs) != 3 or len(ys) != 3:
        raise ValueError("three points are needed")
    total = 0.0
    for i in range(3):
        term = ys[i]
        for j in range(3):
            if j != i:
                term *= (x - xs[j]) / (xs[i] - xs[j])
        total += term
    return total


class Model:
    """f(code, T, V) at one corner, from that corner's block parameters."""

    def __init__(self, p: dict):
        self.p = p
        self.temps = [float(t) for t in p["temps"]]
        self.vdds = [float(v) for v in p["vdds"]]

    def i_in(self, temp: float, vdd: float) -> float:
        """Input current of the trim mirror in A: parabola in V at each temperature, then in T."""
        at_t = [parabola(self.vdds, row, vdd) for row in self.p["i_in"]]
        return parabola(self.temps, at_t, temp)

    def _ring(self, name: str, temp: float) -> float:
        return parabola(self.temps, self.p["ring"][name], temp)

    def v_trip(self, temp: float) -> float:
        return self._ring("v_trip", temp)

    def overdrive(self, current: float, temp: float) -> float:
        x = math.log(current / self.i_in(temp, self.p["vdd"]))
        return self._ring("a", temp) + self._ring("b", temp) * x + self._ring("c", temp) * x * x

    def period(self, current: float, temp: float) -> float:
        c_l = self.p["ring"]["c_l"]
        return N_STAGES * c_l * self.v_trip(temp) * (1 + self.overdrive(current, temp)) / current

    def supply_ratio(self, vdd: float) -> float:
        return parabola(self.vdds, self.p["ring"]["supply_ratio"], vdd)

    def idrv(self, code: int, temp: float, vdd: float) -> float:
        return gain(code) * self.i_in(temp, vdd)

    def freq(self, code: int, temp: float, vdd: float) -> float:
        return self.supply_ratio(vdd) / self.period(self.idrv(code, temp, vdd), temp)

    def search(self, temp: float, vdd: float, phase: float = 0.5) -> tuple[int, float]:
        """The code the logic finds at (temp, vdd) and the frequency there."""
        code, _ = replay_search(lambda c: self.freq(c, temp, vdd), phase)
        return code, self.freq(code, temp, vdd)

    def jitter_pct(self, code: int, temp: float, vdd: float) -> float:
        """Period jitter in % rms, an estimate from .noise (see the module's equations)."""
        j = self.p.get("jitter")
        if not j:
            raise KeyError("no .noise figures in these parameters")
        f = self.freq(code, temp, vdd)
        i = self.idrv(code, temp, vdd)
        # the noise densities scale with the stage current (weak inversion, shot-like)
        scale = i / j["current"]
        s = (j["s_own"] + N_STAGES * j["s_common"]) * scale
        return 100 * math.sqrt(f / 2 * s) / i


def load(corner: str, path: Path = PARAMS_FILE) -> Model:
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FileNotFoundError(f"{path} is missing: run `make model`") from None
    if corner not in data.get("corners", {}):
        raise KeyError(f"no parameters for corner {corner!r} in {path} "
                       f"(it has {', '.join(sorted(data.get('corners', {}))) or 'none'})")
    return Model(data["corners"][corner])


def _check_range(name: str, value: float, low: float, high: float) -> None:
    if not (low <= value <= high):
        raise ValueError(f"{name} {value:g} lies outside {low:g}..{high:g}")


def predict(code: int, temp: float, vdd: float, corner: str, path: Path = PARAMS_FILE) -> list[str]:
    if not 0 <= code < 2 ** N_BITS:
        raise ValueError(f"code {code} lies outside 0..63")
    _check_range("temperature", temp, *T_RANGE)
    _check_range("supply", vdd, *VDD_RANGE)
    m = load(corner, path)
    f = m.freq(code, temp, vdd)
    found, f_cal = m.search(temp, vdd)
    return [
        f"corner {corner} (parameters from its block simulations, {Path(path).name})",
        f"frequency at code {code}: {f / 1e3:.3f} kHz",
        f"calibrated at {temp:g} C, {vdd:g} V: code {found}, {f_cal / 1e3:.3f} kHz, "
        f"error {100 * (f_cal / F_TARGET - 1):+.2f} %",
        f"period jitter at code {code}: {m.jitter_pct(code, temp, vdd):.3f} % rms "
        f"(estimate from .noise)",
    ]


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python -m drytick.model")
    sub = ap.add_subparsers(dest="what", required=True)
    pr = sub.add_parser("predict", help="frequency, calibrated error and jitter at one point")
    pr.add_argument("--code", type=int, required=True)
    pr.add_argument("--temp", type=float, default=27.0)
    pr.add_argument("--vdd", type=float, default=1.2)
    pr.add_argument("--corner", default="typ")
    pr.add_argument("--params", type=Path, default=PARAMS_FILE)
    tb = sub.add_parser("table", help="f(code) for codes 0..63, one 'code freq_hz' line each")
    tb.add_argument("--corner", default="typ")
    tb.add_argument("--temp", type=float, default=27.0)
    tb.add_argument("--vdd", type=float, default=1.2)
    tb.add_argument("--params", type=Path, default=PARAMS_FILE)
    args = ap.parse_args(argv)
    try:
        if args.what == "predict":
            print("\n".join(predict(args.code, args.temp, args.vdd, args.corner, args.params)))
        else:
            _check_range("temperature", args.temp, *T_RANGE)
            _check_range("supply", args.vdd, *VDD_RANGE)
            m = load(args.corner, args.params)
            for c in range(2 ** N_BITS):
                print(f"{c} {m.freq(c, args.temp, args.vdd):.6g}")
    except (ValueError, KeyError, FileNotFoundError) as exc:
        print(f"drytick.model: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
