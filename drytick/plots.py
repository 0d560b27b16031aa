"""The datasheet's curves, from the runs of `make model` and of the start-up deck at typ.

    python3 -m drytick.plots MODEL_RUN STARTUP_TRACE OUT_DIR
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from drytick import model  # noqa: E402

POINT = re.compile(r"code\s+(\d+) at\s+(-?[\d.]+) C: transistors\s+([\d.]+) kHz, model\s+([\d.]+) kHz")
CORNERS = ("typ", "slow", "fast")


def transistor_points(run: Path, corner: str) -> list[tuple[int, float, float]]:
    log = run / "spec" / "model" / corner / "command.log"
    pts = [(int(m.group(1)), float(m.group(2)), float(m.group(3)))
           for m in map(POINT.search, log.read_text().splitlines()) if m]
    if len(pts) != 9:
        raise ValueError(f"{log}: {len(pts)} transistor points, 9 expected")
    return pts


def params(run: Path, corner: str) -> model.Model:
    return model.Model(json.loads((run / "spec" / "model" / corner / "model_params.json").read_text()))


def freq_temp(run: Path, out: Path) -> None:
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    temps = np.linspace(-10, 80, 46)
    for corner, color in zip(CORNERS, ("C0", "C1", "C2")):
        m = params(run, corner)
        code, _ = m.search({"typ": 27.0, "slow": -10.0, "fast": 80.0}[corner], m.p["vdd"])
        ax.plot(temps, [m.freq(code, t, m.p["vdd"]) / 1e3 for t in temps], color=color,
                label=f"{corner}, code {code} (model)")
    ax.axhspan(320 * 0.95, 320 * 1.05, color="0.9", zorder=0)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("frequency (kHz)")
    ax.set_title("held code from the calibration at each corner", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "plot_freq_temp.png")
    plt.close(fig)


def freq_code(run: Path, out: Path) -> None:
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    codes = np.arange(64)
    for corner, color in zip(CORNERS, ("C0", "C1", "C2")):
        m = params(run, corner)
        t = {"typ": 27.0, "slow": -10.0, "fast": 80.0}[corner]
        ax.plot(codes, [m.freq(int(c), t, m.p["vdd"]) / 1e3 for c in codes], color=color,
                label=f"{corner} model")
        pts = [(c, f) for c, tp, f in transistor_points(run, corner) if tp == t]
        ax.plot([c for c, _ in pts], [f for _, f in pts], "o", color=color, label=f"{corner} transistors")
    ax.axhline(320, color="0.5", lw=0.8)
    ax.set_xlabel("trim code")
    ax.set_ylabel("frequency (kHz)")
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(out / "plot_freq_code.png")
    plt.close(fig)


def cold_start(trace: Path, out: Path) -> None:
    d = np.loadtxt(trace, usecols=(0, 3, 5, 7, 9, 11, 13, 15, 17, 19))
    t = d[:, 0] * 1e3
    vdd = float(np.max(d[:, 3]))
    if vdd <= 0:
        raise ValueError(f"{trace}: WIN never rises")
    bits = (d[:, 4:10] > vdd / 2).astype(int)
    code = sum(bits[:, b] << b for b in range(6))
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.5, 3.8), dpi=110, sharex=True,
                                 gridspec_kw={"height_ratios": [2, 1]})
    a1.step(t, code, where="post")
    a1.set_ylabel("trim code")
    a2.plot(t, d[:, 3] / vdd * 0.9, lw=0.6, label="WIN")
    a2.plot(t, d[:, 1] / vdd, label="BUSY")
    a2.plot(t, d[:, 2] / vdd * 1.1, label="DONE")
    a2.set_yticks([])
    a2.set_xlabel("time from the start of the supply ramp (ms)")
    a2.legend(fontsize=7, loc="center left")
    fig.tight_layout()
    fig.savefig(out / "plot_cold_start.png")
    plt.close(fig)


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print("usage: python3 -m drytick.plots MODEL_RUN STARTUP_TRACE OUT_DIR", file=sys.stderr)
        return 2
    run, trace, out = Path(argv[0]), Path(argv[1]), Path(argv[2])
    try:
        freq_temp(run, out)
        freq_code(run, out)
        cold_start(trace, out)
    except (OSError, ValueError, KeyError) as exc:
        print(f"drytick.plots: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
