"""make yield: the calibrated error over many mismatch draws, and the energy per wake-up.

    python3 -m drytick.yieldrun block               (bench blockmc: one mismatch sample's blocks)
    python3 -m drytick.yieldrun report RUN_DIR POWER_LOG OUT.md

Each draw scales the model's f(code) at the corner by the spreads that the blockmc samples show:
the drive current at code 0, the ring's charge per period, and each bit leg against the fixed
leg. The
logic's search is then replayed with a random window phase for every trial.
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

import numpy as np

from drytick import model
from drytick.forced import SimError, _env
from drytick.measure import fmt
from drytick.modelbench import _bias_core, _header, one, ring_runs, run_deck, settled_nodes

LEGS = ("fixed", "b0", "b1", "b2", "b3", "b4", "b5")
WEIGHTS = (38, 1, 2, 4, 8, 16, 32)
DRAWS = 1000
SEED = 20261223
CORNERS = ("typ", "slow", "fast")

# read sequence: the reader powers the tag up once, which ramps the supply and calibrates, then
# wakes the macro from power-down with its code held; each event runs the clock for T_ACTIVE
T_SEQUENCE = 100e-3
T_ACTIVE = 1e-3
T_CAL = 1.45e-3
T_WAKE = 15e-6
WAKES = 9


def block() -> int:
    """One mismatch sample: I_in, each leg's current against its designed share, and the ring's
    charge per period at I_in."""
    vdd = float(_env("SIGNOFF_VDD"))
    temp = float(_env("SIGNOFF_TEMP"))
    codes = [0] + [1 << k for k in range(6)]
    ops = []
    for code in codes:
        alters = "\n".join(f"alter vd{b} dc = {vdd if code >> b & 1 else 0}" for b in range(6))
        ops.append(f"""{alters}
op
let ivth = i(vmv)
let ishare = i(vmp)
let iin = i(vmv) + i(vmp)
let idrv = i(vmeas)
echo "ivth_{code} = $&ivth"
echo "ishare_{code} = $&ishare"
echo "iin_{code} = $&iin"
echo "idrv_{code} = $&idrv"
""")
    name = "trim_legs"
    state = settled_nodes(temp, vdd, 0)
    text = _header("blockmc: trim legs", temp) + _bias_core(vdd, 0).replace(
        "XMD idrv idrv vdd vdd", "XMD nmeas nmeas vdd vdd") + "Vmeas nmeas idrv 0\n" + state + f"""
.control
{''.join(ops)}rusage time > {name}.usage
.endc
.end
"""
    lines = run_deck(name, text)
    iin = one(lines, "iin_0", name)
    idrv0 = one(lines, "idrv_0", name)
    out = {"iin": iin, "fixed": idrv0 / (iin * 38 / 63)}
    for k in range(6):
        leg = one(lines, f"idrv_{1 << k}", name) - idrv0
        out[f"b{k}"] = leg / (iin * (1 << k) / 63)
    period = ring_runs(temp, vdd, [iin], one(lines, "ivth_0", name), one(lines, "ishare_0", name))[0][0]
    out["ring_q"] = period * iin
    Path(_env("SIGNOFF_DIR"), "blockmc.json").write_text(json.dumps(out) + "\n")
    print(fmt("iin_na", iin * 1e9))
    for leg in LEGS:
        print(fmt(f"{leg}_ratio", out[leg]))
    print(fmt("ring_q_fc", out["ring_q"] * 1e15))
    return 0


def spreads(samples: list[dict]) -> dict:
    """Relative sigma over the samples of the drive current at code 0 (generators, input copies,
    reference pair and fixed leg together), of the ring's charge per period, and of each bit leg
    against the fixed leg (the steps' own mismatch)."""
    if len(samples) < 3:
        raise ValueError(f"{len(samples)} samples cannot give a spread")
    rows = {"idrv0": [s["fixed"] * s["iin"] * 38 / 63 for s in samples],
            "ring_q": [s["ring_q"] for s in samples]}
    for b in range(6):
        rows[f"b{b}"] = [s[f"b{b}"] / s["fixed"] for s in samples]
    out = {}
    for key, vals in rows.items():
        v = np.array(vals)
        out[key] = {"mean": float(v.mean()), "sigma": float(v.std(ddof=1) / abs(v.mean()))}
    return out


def draws(m: model.Model, temp: float, vdd: float, spread: dict, n: int, seed: int) -> list[dict]:
    """n draws: the search replayed on each, window phases random."""
    rng = np.random.default_rng(seed)
    f_nom = [m.freq(c, temp, vdd) for c in range(64)]
    out = []
    for _ in range(n):
        k_in = rng.normal(1.0, spread["idrv0"]["sigma"])
        k_ring = rng.normal(1.0, spread["ring_q"]["sigma"])
        legs = [1.0] + [rng.normal(1.0, spread[f"b{b}"]["sigma"]) for b in range(6)]

        def f_of(code: int) -> float:
            units = WEIGHTS[0] * legs[0] + sum(w * legs[1 + b] for b, w in enumerate(WEIGHTS[1:])
                                               if code >> b & 1)
            return f_nom[code] * k_in / k_ring * units / (38 + code)

        code = 0
        for b in range(model.N_BITS - 1, -1, -1):
            trial = code | (1 << b)
            if model.count(f_of(trial), float(rng.random())) <= model.TARGET_COUNT:
                code = trial
        f = f_of(code)
        out.append({"code": code, "err_pct": 100 * (f / model.F_TARGET - 1)})
    return out


def histogram(values: list[float], edges: list[float]) -> list[tuple[str, int]]:
    counts, _ = np.histogram(values, bins=edges)
    return [(f"{lo:+.1f} .. {hi:+.1f}", int(c)) for lo, hi, c in zip(edges[:-1], edges[1:], counts)]


def power_figures(log: str) -> dict[str, dict[str, float]]:
    """'power CORNER: active_uw=..., pd_na=...' lines of `signoff sim ... power`."""
    out = {}
    for ln in Path(log).read_text().splitlines():
        m = re.match(r"power (\w+): (.*)", ln)
        if m:
            figs = dict(kv.split("=") for kv in m.group(2).replace(" ", "").split(","))
            out[m.group(1)] = {k: float(v) for k, v in figs.items()}
    for c in CORNERS:
        if c not in out or "active_uw" not in out[c] or "pd_na" not in out[c]:
            raise ValueError(f"{log}: no power figures for {c}")
    return out


def sequence_energy(active_uw: float, pd_na: float, vdd: float, miss_rate: float) -> dict:
    """Energy in joules of each event of the read sequence and of the whole sequence. A miss
    costs one more calibration at its power-up."""
    if not (active_uw > 0 and pd_na >= 0 and vdd > 0 and 0 <= miss_rate <= 1):
        raise ValueError(f"no energy from active {active_uw} uW, pd {pd_na} nA, {vdd} V, "
                         f"miss rate {miss_rate}")
    p_active, p_pd = active_uw * 1e-6, pd_na * 1e-9 * vdd
    power_up = p_active * (T_CAL * (1 + miss_rate) + T_ACTIVE)
    wake = p_active * (T_WAKE + T_ACTIVE)
    t_on = T_CAL * (1 + miss_rate) + T_ACTIVE + WAKES * (T_WAKE + T_ACTIVE)
    idle = p_pd * (T_SEQUENCE - t_on)
    total = power_up + WAKES * wake + idle
    return {"power_up": power_up, "wake": wake, "idle": idle, "sequence": total,
            "per_event": total / (1 + WAKES)}


def report(run_dir: str, power_log: str, out_md: str) -> int:
    power = power_figures(power_log)
    lines = ["# Yield and energy per wake-up", "",
             "Written by `make yield` (python3 -m drytick.yieldrun report); not edited by hand.",
             f"Block spreads from `signoff sim signoff/drytick.toml blockmc --corner typ,slow,fast "
             f"--samples N` (schematic blocks, the kit's mismatch, fixed seeds); {DRAWS} draws a corner "
             f"(seed {SEED}) replay the search on the model's f(code) at the corner's temperature and "
             f"supply. Power from `signoff sim signoff/drytick.toml power --corner typ,slow,fast`.", ""]
    summary = []
    for corner in CORNERS:
        files = sorted(Path(run_dir).glob(f"spec/blockmc/{corner}*/**/blockmc.json")) + \
            sorted(Path(run_dir).glob(f"spec/blockmc/{corner}*/blockmc.json"))
        samples = [json.loads(f.read_text()) for f in dict.fromkeys(files)]
        sp = spreads(samples)
        m = model.load(corner)
        vdd = m.p["vdd"]
        temp = {"typ": 27.0, "slow": -10.0, "fast": 80.0}[corner]
        res = draws(m, temp, vdd, sp, DRAWS, SEED)
        err = np.array([r["err_pct"] for r in res])
        codes = [r["code"] for r in res]
        misses = [r for r in res if abs(r["err_pct"]) > 5 or r["code"] in (0, 63)]
        mu, sd = float(err.mean()), float(err.std(ddof=1))
        p = power[corner]
        energy = sequence_energy(p["active_uw"], p["pd_na"], vdd, len(misses) / DRAWS)
        summary.append((corner, len(samples), mu, sd, mu - 3 * sd, mu + 3 * sd, len(misses), energy))
        lines += [f"## {corner}", "",
                  f"{len(samples)} mismatch samples of the blocks: sigma of the drive current at code 0 "
                  f"{100 * sp['idrv0']['sigma']:.2f} %, of the ring's charge per period "
                  f"{100 * sp['ring_q']['sigma']:.2f} %, of each bit leg against the fixed leg "
                  + ", ".join(f"b{b} {100 * sp[f'b{b}']['sigma']:.2f} %" for b in range(6)) + ".", "",
                  "| calibrated error (%) | draws |", "|---|---|"]
        lines += [f"| {b} | {c} |" for b, c in histogram(list(err), list(np.arange(-6, 6.5, 1.0)))]
        lines += ["", "| code | draws |", "|---|---|"]
        for c in sorted(set(codes)):
            lines.append(f"| {c} | {codes.count(c)} |")
        lines += ["", f"Misses (outside +-5 % or at an end of the code range): {len(misses)}."]
        lines += [f"- draw with code {r['code']}, error {r['err_pct']:+.2f} %" for r in misses[:20]]
        lines.append("")
    lines += ["## Summary", "",
              "| corner | block samples | mean (%) | sigma (%) | mean - 3 sigma | mean + 3 sigma | misses |",
              "|---|---|---|---|---|---|---|"]
    lines += [f"| {c} | {n} | {mu:+.2f} | {sd:.2f} | {lo:+.2f} | {hi:+.2f} | {mi} |"
              for c, n, mu, sd, lo, hi, mi, _ in summary]
    lines += ["", "## Energy of the read sequence", "",
              f"The reader powers the tag up once in each {T_SEQUENCE * 1e3:g} ms read sequence. The "
              f"power-up ramps the supply and calibrates ({T_CAL * 1e3:g} ms to DONE, one more "
              f"calibration for each miss), then the clock runs for {T_ACTIVE * 1e3:g} ms. {WAKES} "
              f"wake-ups follow with the code held, each a wake of at most {T_WAKE * 1e6:g} us and "
              f"{T_ACTIVE * 1e3:g} ms of clock. The macro is powered down for the rest of the "
              f"sequence. Active power and power-down current (every pin) are measured at the corner's "
              f"supply. No temperature conversion is counted, because the converter is not built.", "",
              "| corner | power-up with calibration (nJ) | wake-up, code held (nJ) | power-down, whole sequence (nJ) | sequence (nJ) | mean per power-up or wake-up (nJ) |",
              "|---|---|---|---|---|---|"]
    lines += [f"| {c} | {e['power_up'] * 1e9:.3f} | {e['wake'] * 1e9:.3f} | {e['idle'] * 1e9:.3f} | "
              f"{e['sequence'] * 1e9:.2f} | {e['per_event'] * 1e9:.3f} |"
              for c, *_, e in summary]
    lines.append("")
    Path(out_md).write_text("\n".join(lines))
    print("\n".join(lines[-(len(summary) + 10):]))
    return 0


def main(argv: list[str]) -> int:
    try:
        if argv == ["block"]:
            return block()
        if len(argv) == 4 and argv[0] == "report":
            return report(*argv[1:])
        print("usage: python3 -m drytick.yieldrun block | report RUN_DIR POWER_LOG OUT.md",
              file=sys.stderr)
        return 2
    except (SimError, OSError, KeyError, ValueError) as exc:
        print(f"drytick.yieldrun: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
