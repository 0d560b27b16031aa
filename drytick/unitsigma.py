"""The trim unit's current mismatch: 1,000 separate units mirrored from one diode, one .op each.

    python3 -m drytick.unitsigma [W_UM L_UM]      (make unit-sigma; default the drawn unit)

Each unit is its own instance, so each takes its own draw of the kit's mismatch; the diode and
the units sit at the unit current of the trim (I_ref / 63 ~ 2 nA) with the legs' drain near
their cascode's source. Printed: the sigma of the unit current against the mean, in percent,
at each process corner and temperature where the weak-inversion unit is worst.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

UNITS = 1000
I_UNIT = 2e-9
SEED = 1
POINTS = (("ss", -10.0, 1.08), ("ss", 80.0, 1.08), ("tt", 27.0, 1.2), ("ff", -10.0, 1.32),
          ("ff", 80.0, 1.32))
W_DRAWN, L_DRAWN = 1.4, 5.6


def deck(process: str, temp: float, vdd: float, w: float, l: float) -> str:
    lib = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    units = "\n".join(f"XM{k} d{k} g vdd vdd sg13_lv_pmos w={w}u l={l}u\nV{k} d{k} dr 0"
                      for k in range(UNITS))
    prints = "\n".join(f"print v{k}#branch" for k in range(UNITS))
    return f"""trim unit current mismatch, {process} {temp:g} C
.lib {lib} mos_{process}_mismatch
.option seed={SEED}
.temp {temp}
Vdd vdd 0 {vdd}
Iref g 0 {I_UNIT}
XD g g vdd vdd sg13_lv_pmos w={w}u l={l}u
* the legs' drains sit ~0.25 V below vdd, at their cascodes' sources
Vdr dr 0 {vdd - 0.25}
{units}
.control
op
{prints}
.endc
.end
"""


def sigma_pct(process: str, temp: float, vdd: float, w: float, l: float) -> float:
    with tempfile.TemporaryDirectory() as run:
        path = Path(run) / "unit.sp"
        path.write_text(deck(process, temp, vdd, w, l))
        init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        (Path(run) / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
        # the kit's .spiceinit finds its models through $PDK
        env = dict(os.environ, PDK="ihp-sg13g2")
        out = subprocess.run(["ngspice", "-b", path.name], cwd=run, capture_output=True,
                             text=True, check=False, env=env).stdout
    currents = [float(m.group(1)) for m in re.finditer(r"v\d+#branch\s*=\s*([-+0-9.eE]+)", out)]
    if len(currents) != UNITS:
        raise RuntimeError(f"{process} {temp:g} C: {len(currents)} unit currents of {UNITS} printed")
    i = np.abs(np.array(currents))
    return float(i.std(ddof=1) / i.mean() * 100)


def main(argv: list[str]) -> int:
    if len(argv) not in (0, 2):
        print("usage: python3 -m drytick.unitsigma [W_UM L_UM]", file=sys.stderr)
        return 2
    w, l = (float(argv[0]), float(argv[1])) if argv else (W_DRAWN, L_DRAWN)
    try:
        for process, temp, vdd in POINTS:
            print(f"unit_sigma_{process}_{'m10' if temp < 0 else f'{temp:g}'}c_pct = "
                  f"{sigma_pct(process, temp, vdd, w, l):.3f}")
    except (RuntimeError, OSError, KeyError) as exc:
        print(f"drytick.unitsigma: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
