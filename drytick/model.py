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

Period jitter is an estimate from .noise. Its spectra are single-sided and swept from F_LOW
(1 kHz) to 1 GHz. F_LOW is the lowest frequency kept: slower noise counts as drift over a 1 ms
record, about one cold start. One stage ramps at a time, so the drive line's current noise at a
stage source (S_line, A^2/Hz) is integrated once over the whole period. Each stage's own source
noise (S_own) is integrated over its own slot P/5, and the five variances add. The trip sensor's
input noise (S_sensor, V^2/Hz) moves V_trip, and so each of the five trips by C_L * dV / I:

    W(S, T)    = integral from F_LOW of S(f) * sin^2(pi f T) / (pi f)^2 df
    sigma_P^2  = W(S_line, P) / I^2 + 5 * W(S_own, P / 5) / I^2
                 + 5 * (C_L / I)^2 * W(S_sensor, t_a) / t_a^2

The sensor averages its input noise over an aperture t_a. While the ramp (slope I / C_L) passes
its trip point, the sensor integrates on dout, which falls by dV from its idle level to the
output inverter's threshold in t_a = sqrt(dV * C_L / (pi * f_u * I)), where f_u is the sensor's
unity-gain frequency. A sensor whose pole (f_u / A0) settles sooner averages over 1 / (pi * f_p)
instead. The shorter time is taken, which bounds the sensor's band from above. At another stage
current the densities scale as shot noise (S_line and S_own with I, S_sensor with 1 / I), and
f_u scales with I.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path
from typing import Callable, Sequence

import numpy as np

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
F_LOW = 1e3               # Hz, the jitter integrals' lowest frequency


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

    def jitter_parts(self, code: int, temp: float, vdd: float) -> dict:
        """Period jitter in % rms at a code: the drive line, the stages' own sources, the trip
        sensors and their total."""
        j = self.p.get("jitter")
        if not j:
            raise KeyError("no .noise figures in these parameters")
        period = 1 / self.freq(code, temp, vdd)
        var = period_variances(j, period, self.idrv(code, temp, vdd), self.p["ring"]["c_l"])
        return percents(var, period)

    def jitter_pct(self, code: int, temp: float, vdd: float) -> float:
        """Period jitter in % rms, an estimate from .noise (see the module's equations)."""
        return self.jitter_parts(code, temp, vdd)["total"]


def window_variance(freqs: Sequence[float], spectrum: Sequence[float], window: float,
                    f_low: float = F_LOW) -> float:
    """W(S, T): the variance of a noise integrated over a window T, from its single-sided
    spectrum S (per Hz, log-log interpolated between the sweep's points, nothing above the last)."""
    f = np.asarray(freqs, dtype=float)
    s = np.asarray(spectrum, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or len(f) < 2:
        raise ValueError(f"a spectrum needs two or more points, one value a frequency "
                         f"({f.shape} frequencies, {s.shape} values)")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise ValueError("a spectrum holds a non-finite value")
    if f[0] <= 0 or np.any(np.diff(f) <= 0) or np.any(s <= 0):
        raise ValueError("a spectrum needs rising positive frequencies and positive densities")
    if not (window > 0 and math.isfinite(window)):
        raise ValueError(f"window {window!r} is not a positive time")
    if not f[0] <= f_low < f[-1]:
        raise ValueError(f"the spectrum ({f[0]:g} to {f[-1]:g} Hz) does not start at or below "
                         f"the lowest frequency kept, {f_low:g} Hz")

    # fine enough for the kernel's lobes (1 / T wide); far above them only their mean counts
    f_mean = min(f[-1], 256 / window)
    lobes = np.arange(f_low, f_mean, 1 / (32 * window))
    decades = math.log10(f[-1] / f_low)
    grid = np.union1d(np.union1d(lobes, np.geomspace(f_low, f[-1], int(200 * decades) + 2)), [f_mean])
    density = np.exp(np.interp(np.log(grid), np.log(f), np.log(s)))
    kernel = np.where(grid < f_mean, np.sin(np.pi * grid * window) ** 2, 0.5) / (np.pi * grid) ** 2
    return float(np.trapezoid(density * kernel, grid))


def sensor_aperture(noise: dict, current: float, c_l: float) -> float:
    """t_a, the time over which a trip sensor averages its input noise (see the module's text)."""
    f_unity = noise["f_unity"] * current / noise["current"]
    integrating = math.sqrt(noise["swing"] * c_l / (math.pi * f_unity * current))
    settling = noise["gain"] / (math.pi * f_unity)
    return min(integrating, settling)


def period_variances(noise: dict, period: float, current: float, c_l: float) -> dict:
    """sigma_P^2 in s^2 at a stage current, by part (see the module's equations)."""
    scale = current / noise["current"]
    freqs = noise["freqs"]
    s_line = [s * scale for s in noise["s_line"]]
    s_own = [s * scale for s in noise["s_own"]]
    s_sensor = [s / scale for s in noise["s_sensor"]]
    aperture = sensor_aperture(noise, current, c_l)
    return {
        "line": window_variance(freqs, s_line, period) / current ** 2,
        "own": N_STAGES * window_variance(freqs, s_own, period / N_STAGES) / current ** 2,
        "sensor": N_STAGES * (c_l / current) ** 2 * window_variance(freqs, s_sensor, aperture) / aperture ** 2,
    }


def percents(variances: dict, period: float) -> dict:
    """Each part and their total as % rms of the period."""
    out = {k: 100 * math.sqrt(v) / period for k, v in variances.items()}
    out["total"] = 100 * math.sqrt(sum(variances.values())) / period
    return out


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
    jit = m.jitter_parts(code, temp, vdd)
    return [
        f"corner {corner} (parameters from its block simulations, {Path(path).name})",
        f"frequency at code {code}: {f / 1e3:.3f} kHz",
        f"calibrated at {temp:g} C, {vdd:g} V: code {found}, {f_cal / 1e3:.3f} kHz, "
        f"error {100 * (f_cal / F_TARGET - 1):+.2f} %",
        f"period jitter at code {code}: {jit['total']:.3f} % rms (estimate from .noise, "
        f"{F_LOW / 1e3:g} kHz up; drive line {jit['line']:.3f}, own sources {jit['own']:.3f}, "
        f"trip sensors {jit['sensor']:.3f} %)",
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
