"""Wall and CPU time of each bench run that the sign-off tool left in build/signoff/.

    python3 -m drytick.benchtime [build/signoff]

Every deck and every forced-code transient writes ngspice's "Total analysis time" (CPU seconds
of its analyses, netlist loading excluded) to a file ending in .usage in its run folder. A run's
CPU time is the sum over its .usage files; its wall time is the span of the folder's file times,
from the first file written to the last. Run folders are grouped by configuration and bench
(faults' reruns under their own names). A folder with a deck but no .usage file (a run that
stopped early, or a deck from before this record), or a .usage file that cannot be read, is
listed by name as not counted.
"""
from __future__ import annotations

import re
import sys
from collections import defaultdict
from pathlib import Path

USAGE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")


class UsageError(RuntimeError):
    """A usage file that holds no analysis time."""


def cpu_seconds(usage: Path) -> float:
    for line in usage.read_text().splitlines():
        m = USAGE.match(line.strip())
        if m:
            return float(m.group(1))
    raise UsageError(f"{usage}: no 'Total analysis time' line")


def wall_seconds(folder: Path) -> float:
    times = [p.stat().st_mtime for p in folder.iterdir() if p.is_file()]
    return max(times) - min(times) if times else 0.0


def run_folders(top: Path):
    """Folders holding an ngspice run: a deck's run.sp or a command's forced-code decks."""
    for folder in sorted({p.parent for p in top.rglob("*.sp")}):
        yield folder


def main(argv: list[str]) -> int:
    top = Path(argv[0]) if argv else Path("build/signoff")
    if not top.is_dir():
        print(f"benchtime: {top} does not exist", file=sys.stderr)
        return 1
    per_bench: dict[str, list[float]] = defaultdict(lambda: [0.0, 0.0, 0])
    rows, bad = [], []
    for folder in run_folders(top):
        rel = folder.relative_to(top)
        usages = sorted(folder.glob("*.usage"))
        if not usages:
            bad.append(f"{rel}: no .usage file")
            continue
        try:
            cpu = sum(cpu_seconds(u) for u in usages)
        except UsageError as exc:
            bad.append(str(exc))
            continue
        wall = wall_seconds(folder)
        rows.append((str(rel), wall, cpu, len(usages)))
        # group: configuration / ... / bench, the run folder's parent
        key = str(rel.parent)
        acc = per_bench[key]
        acc[0] = max(acc[0], wall)
        acc[1] += cpu
        acc[2] += 1
    print(f"{'run folder':64s} {'wall s':>8s} {'cpu s':>9s} {'runs':>5s}")
    for rel, wall, cpu, n in rows:
        print(f"{rel:64s} {wall:8.1f} {cpu:9.1f} {n:5d}")
    print()
    print(f"{'bench':64s} {'longest wall s':>14s} {'cpu min':>8s} {'folders':>7s}")
    total = 0.0
    for key in sorted(per_bench):
        wall, cpu, n = per_bench[key]
        total += cpu
        print(f"{key:64s} {wall:14.1f} {cpu / 60:8.1f} {n:7d}")
    print(f"ngspice analysis cpu, all runs: {total / 60:.1f} core-minutes")
    for line in bad:
        print(f"not counted: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
