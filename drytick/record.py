"""Records of the runs outside CI, written into doc/.

    python3 -m drytick.record mc RUN_DIR OUT.md            (make mc: trim_mc's samples)
    python3 -m drytick.record tempco_codes RUN_DIR OUT.md  (make tempco-codes)
    python3 -m drytick.record mc_drift RUN_DIR OUT.md      (make mc-drift)
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(log: Path) -> dict[str, float]:
    """The "name = number" lines of a command bench's log; a log without them is an error."""
    found = {}
    for line in log.read_text().splitlines():
        m = FIGURE.match(line)
        if m:
            found[m.group(1)] = float(m.group(2))
    if not found:
        raise ValueError(f"{log}: no figure printed; the run failed")
    return found


def mc(run_dir: str, out_md: str) -> int:
    folders = sorted(Path(run_dir).glob("spec/trim_mc/*_sample_*"),
                     key=lambda p: (p.name.split("_sample_")[0], int(p.name.split("_sample_")[1])))
    if not folders:
        raise ValueError(f"{run_dir}: no trim_mc sample folders")
    rows, by_corner = [], {}
    for folder in folders:
        corner, sample = folder.name.split("_sample_")
        f = figures(folder / "command.log")
        rows.append(f"| {corner} | {sample} | {f['code']:.0f} | {f['f_khz']:.3f} | "
                    f"{f['freq_err_pct']:+.2f} | {f['step_31_32_lsb']:.3f} |")
        by_corner.setdefault(corner, []).append(f)
    lines = ["# Calibration under mismatch at slow and fast", "",
             "Written by `make mc` (python3 -m drytick.record mc); not edited by hand. Each sample is",
             "`signoff sim signoff/drytick.toml trim_mc --corner slow,fast --samples 10` on the",
             "extracted bias core: the kit's mismatch with fixed seeds, the six trials at forced codes",
             "in one transient, the logic's count rule replayed on their frequencies, then the codes",
             "31 and 32 for the mid-range carry step in units of its nominal size.", "",
             "| corner | sample | code | f (kHz) | error (%) | step 31 to 32 (LSB) |",
             "|---|---|---|---|---|---|", *rows, "",
             "| corner | samples | error, min to max (%) | codes | step 31 to 32, mean and sigma (LSB) |",
             "|---|---|---|---|---|"]
    for corner, fs in by_corner.items():
        err = [f["freq_err_pct"] for f in fs]
        step = np.array([f["step_31_32_lsb"] for f in fs])
        codes = [int(f["code"]) for f in fs]
        lines.append(f"| {corner} | {len(fs)} | {min(err):+.2f} to {max(err):+.2f} | "
                     f"{min(codes)} to {max(codes)} | {step.mean():.3f}, {step.std(ddof=1):.3f} |")
    lines.append("")
    Path(out_md).write_text("\n".join(lines))
    print("\n".join(lines[-(len(by_corner) + 3):]))
    return 0


def tempco_codes(run_dir: str, out_md: str) -> int:
    logs = sorted(Path(run_dir).glob("spec/tempco_codes/*/command.log"))
    if not logs:
        raise ValueError(f"{run_dir}: no tempco_codes run")
    lines = ["# Held-code temperature drift across the trim range", "",
             "Written by `make tempco-codes` (python3 -m drytick.record tempco_codes); not edited by",
             "hand. `signoff sim signoff/drytick.toml tempco_codes --corner typ` on the extracted bias",
             "core: each code held at five temperatures, one transient each from the 1 us supply",
             "ramp, against its own clock at 27 C (typical process, 1.2 V).", ""]
    for log in logs:
        f = figures(log)
        codes = sorted({int(m.group(1)) for k in f if (m := re.match(r"drift_c(\d+)_span_pct", k))})
        temps = [k[len("drift_c10_"):-len("_pct")] for k in f
                 if k.startswith(f"drift_c{codes[0]}_") and not k.endswith("span_pct")]
        head = " | ".join(t.replace("m", "-").replace("c", " C") for t in temps)
        lines += [f"## {log.parent.name}", "", f"| code | {head} | span |",
                  "|---" * (len(temps) + 2) + "|"]
        for c in codes:
            cells = " | ".join(f"{f[f'drift_c{c}_{t}_pct']:+.2f} %" for t in temps)
            lines.append(f"| {c} | {cells} | {f[f'drift_c{c}_span_pct']:.2f} % |")
        lines.append("")
    Path(out_md).write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


HOLD = re.compile(r"^drift_pct = ([-+0-9.eE]+)\nf_(m?)([0-9.]+)c_khz = [-+0-9.eE]+$", re.M)


def holds(log: Path) -> list[tuple[float, float]]:
    """(temperature, drift in %) of each hold that tempco printed, in order."""
    return [(-float(m.group(3)) if m.group(2) else float(m.group(3)), float(m.group(1)))
            for m in HOLD.finditer(log.read_text())]


def mc_drift(run_dir: str, out_md: str) -> int:
    folders = sorted(Path(run_dir).glob("spec/tempco/*_sample_*"),
                     key=lambda p: int(p.name.split("_sample_")[1]))
    if not folders:
        raise ValueError(f"{run_dir}: no tempco sample folders")
    temps = [t for t, _ in holds(folders[0] / "command.log")]
    if len(temps) < 2:
        raise ValueError(f"{folders[0] / 'command.log'}: {len(temps)} holds printed, two or more expected")
    lines = ["# Held-code drift of each mismatch sample", "",
             "Written by `make mc-drift` (python3 -m drytick.record mc_drift); not edited by hand.",
             "`signoff sim signoff/drytick.toml tempco --corner typ --samples 10` on the extracted bias",
             "core: each sample searches at 27 C, then holds its code at "
             f"{', '.join(f'{t:g}' for t in temps[:-1])} and {temps[-1]:g} C, one transient",
             "each. Sample k has the kit's mismatch with seed k, the same draw as trim_mc's sample k.", "",
             "| sample | code | f at 27 C (kHz) | " + " | ".join(f"drift at {t:g} C (%)" for t in temps) + " |",
             "|---|---|---|" + "---|" * len(temps)]
    drifts = []
    for folder in folders:
        log = folder / "command.log"
        found = figures(log)
        held = holds(log)
        if [t for t, _ in held] != temps:
            raise ValueError(f"{log}: holds at {[t for t, _ in held]}, expected {temps}")
        values = [d for _, d in held]
        drifts += values
        lines.append(f"| {folder.name.split('_sample_')[1]} | {found['code']:.0f} | "
                     f"{found['f_khz']:.3f} | " + " | ".join(f"{v:+.2f}" for v in values) + " |")
    lines += ["", f"Over the {len(folders)} samples the drift lies within {min(drifts):+.2f} to "
              f"{max(drifts):+.2f} %.", ""]
    Path(out_md).write_text("\n".join(lines))
    print("\n".join(lines[-2:]))
    return 0


def main(argv: list[str]) -> int:
    try:
        if len(argv) == 3 and argv[0] == "mc":
            return mc(argv[1], argv[2])
        if len(argv) == 3 and argv[0] == "tempco_codes":
            return tempco_codes(argv[1], argv[2])
        if len(argv) == 3 and argv[0] == "mc_drift":
            return mc_drift(argv[1], argv[2])
        print("usage: python3 -m drytick.record mc|tempco_codes|mc_drift RUN_DIR OUT.md",
              file=sys.stderr)
        return 2
    except (OSError, KeyError, ValueError) as exc:
        print(f"drytick.record: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
