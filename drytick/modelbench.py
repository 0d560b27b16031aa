"""The model bench: block simulations -> model parameters -> model against the transistors.

    python3 -m drytick.modelbench            (a command bench of the sign-off tool, one corner)
    python3 -m drytick.modelbench gather RUN_DIR ...   (make model: the committed parameter file)
    python3 -m drytick.modelbench jitter               (the jitter estimate, one corner)
    python3 -m drytick.modelbench gather-jitter RUN_DIR ...   (its .noise figures into that file)
"""
from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from drytick import forced, model
from drytick.forced import SimError, _env
from drytick.measure import fmt

TEMPS = (-10.0, 27.0, 80.0)
COMPARE_CODES = (4, 25, 59)
# ring currents against I_in: codes 0, 25 and 63 of the trim
RING_SHARES = (38 / 63, 1.0, 101 / 63)
BIAS_CODE = 25
WORKERS = 2

GENERATORS = """Xptat vdd 0 pd vbp_ptat vbn_ptat dt_ptat
Xvth vdd 0 pd vbp_vth dt_vthref
"""


def _header(title: str, temp: float) -> str:
    return (f"{title}\n.include {_env('SIGNOFF_HEADER')}\n.include {_env('SIGNOFF_NETLIST')}\n"
            f".temp {temp}\n* reltol 1e-4: the ring alone stops at idrv at 3e-4\n"
            ".option method=gear reltol=1e-4 chgtol=1e-16\n")


def _bias_core(vsup: float, code: int) -> str:
    bits = "\n".join(f"Vd{b} d{b} 0 {vsup if code >> b & 1 else 0}" for b in range(6))
    gen = GENERATORS
    return f"""Vdd vdd 0 {vsup}
Vpd pd 0 0
{bits}
{gen}Xtrim vdd 0 pd vbp_vth vbp_ptat vbn_ptat d0 d1 d2 d3 d4 d5 idrv dt_trim
* the ring's drive diode
XMD idrv idrv vdd vdd sg13_lv_pmos w=1u l=5u
* input copies' replicas, drains held where the trim's own copies end
Enac rnac 0 xtrim.nac 0 1
Ena rna 0 xtrim.na 0 1
XRv rv vbp_vth vdd vdd sg13_lv_pmos w=1u l=4u
Vmv rv rnac 0
XRp1 rp1 vbp_ptat vdd vdd sg13_lv_pmos w=1u l=4u
XRp2 rp2 vbp_ptat rp1 vdd sg13_lv_pmos w=1u l=4u
Vmp rp2 rna 0
"""


def run_deck(name: str, text: str) -> list[str]:
    """Run one batch deck in the run folder; its printed lines, or SimError."""
    run = Path(_env("SIGNOFF_DIR"))
    (run / f"{name}.sp").write_text(text)
    p = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, text=True,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (run / f"{name}.log").write_text(p.stdout)
    bad = [ln for ln in p.stdout.splitlines()
           if re.search(r"\berror\b|too small|aborted", ln, re.I)]
    if p.returncode != 0 or bad:
        why = bad[0].strip() if bad else f"exit {p.returncode}"
        raise SimError(f"{name}.sp failed: {why}")
    return p.stdout.splitlines()


def values(lines: list[str], name: str) -> list[float]:
    """Every 'name = number' that a deck echoed, in order."""
    out = []
    for ln in lines:
        m = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\S+)\s*", ln)
        if m:
            out.append(float(m.group(1)))
    return out


def one(lines: list[str], name: str, deck: str) -> float:
    v = values(lines, name)
    if len(v) != 1 or not math.isfinite(v[0]):
        raise SimError(f"{deck}: expected one value of {name}, got {v}")
    return v[0]


# the generators' inner nets, set from a settled transient before an operating point: the
# extracted threshold loop's .op otherwise lands off its started state
STATE_NETS = ["vbp_vth", "vbp_ptat", "vbn_ptat"] + [f"xvth.{n}" for n in
              ("x", "y", "cz", "s", "f", "m", "d1", "d2", "d3", "bt")] + [f"xptat.{n}" for n in
              ("da", "db", "dc", "dk", "ds", "kn", "nr", "xh")]
T_SETTLED = 40e-6


def bias_point(temp: float, vsup: float) -> tuple[float, float]:
    """The trim's input current at one point, settled from a supply ramp: (I_vth copy, PTAT
    share) in A, averaged over the run's last 2 us."""
    name = f"bias_t{temp:g}_v{vsup:.3f}"
    text = _header(f"model block: bias core ({name})", temp) + _bias_core(vsup, BIAS_CODE).replace(
        f"Vdd vdd 0 {vsup}", f"Vdd vdd 0 pwl(0 0 1u {vsup})") + f"""
.save i(vmv) i(vmp)
.control
tran 20n {T_SETTLED} 0 50n
meas tran iv avg i(vmv) from={T_SETTLED - 2e-6} to={T_SETTLED}
meas tran ip avg i(vmp) from={T_SETTLED - 2e-6} to={T_SETTLED}
echo "bias_iv = $&iv"
echo "bias_ip = $&ip"
rusage time > {name}.usage
.endc
.end
"""
    lines = run_deck(name, text)
    return one(lines, "bias_iv", name), one(lines, "bias_ip", name)


def settled_nodes(temp: float, vsup: float, code: int) -> str:
    """A .nodeset line of the generators' nets at the end of a settled transient."""
    name = f"state_t{temp:g}_v{vsup:.3f}"
    prints = "".join(f'let n{k} = v({n})[length(time) - 1]\necho "state{k} = $&n{k}"\n'
                     for k, n in enumerate(STATE_NETS))
    text = _header(f"model block: settled state ({name})", temp) + _bias_core(vsup, code).replace(
        f"Vdd vdd 0 {vsup}", f"Vdd vdd 0 pwl(0 0 1u {vsup})") + f"""
.save {' '.join(f'v({n})' for n in STATE_NETS)}
.control
tran 20n {T_SETTLED} 0 50n
{prints}rusage time > {name}.usage
.endc
.end
"""
    lines = run_deck(name, text)
    return ".nodeset " + " ".join(f"v({n})={one(lines, f'state{k}', name):.6g}"
                                  for k, n in enumerate(STATE_NETS))


def ring_runs(temp: float, vsup: float, currents: list[float], i_vth: float,
              i_share: float) -> list[tuple[float, float]]:
    """The ring with its buffer, driven by an ideal sink of each current, its load line's inputs
    by the generators' units as diodes at I_vth and at I_ptat = 2 * i_share: (period, V_GS) each.
    The V_GS is that of a replica of the trip sensor at I_in = I_vth + i_share, the trip point."""
    name = f"ring_t{temp:g}_v{vsup:.3f}"
    runs = []
    # timed on the buffer's falls, not osc's rises: osc can show a runt as it rises
    for k, cur in enumerate(currents):
        t_stop = 0.3e-6 + 3.6 * model.N_STAGES * 190e-15 * 0.45 / cur
        runs.append(f"""alter iring dc = {cur:.6g}
tran 20n {t_stop:.4g} 0 50n
let vh = {vsup / 2}
meas tran ta when v(clk)=$&vh fall=2
meas tran tb when v(clk)=$&vh fall=3
meas tran vg find v(gr) at=$&tb
let per = tb - ta
echo "ring_period = $&per"
echo "ring_vgs = $&vg"
""")
    text = _header(f"model block: ring ({name})", temp) + f"""Vdd vdd 0 {vsup}
Vpd pd 0 pwl(0 {vsup} 0.2u {vsup} 0.21u 0)
Iring idrv 0 dc 100n
* the trim's output capacitance, roughly
Cdrv idrv 0 100f
* the generators' gate lines and the wiring of the bias core and the ring, roughly
XPv vbp_vth vbp_vth vdd vdd sg13_lv_pmos w=1u l=4u
Iv vbp_vth 0 dc {i_vth:.6g}
Cv vbp_vth 0 25f
XPp vbp_ptat vbp_ptat vdd vdd sg13_lv_pmos w=1u l=4u
Ip vbp_ptat 0 dc {2 * i_share:.6g}
Cp vbp_ptat 0 25f
Xring vdd 0 pd idrv vbp_vth vbp_ptat osc dt_ring
Xbuf vdd 0 pd osc clk dt_buf
* the logic's clock input, roughly
Cclk clk 0 5f
* trip point: a replica of the stages' sensor MN at I_in
XMn gr gr 0 0 sg13_lv_nmos {stage_size("XMN")}
Ir 0 gr dc {i_vth + i_share:.6g}
.nodeset v(gr)=0.3
.save v(clk) v(gr)
.control
{''.join(runs)}rusage time > {name}.usage
.endc
.end
"""
    lines = run_deck(name, text)
    per, vgs = values(lines, "ring_period"), values(lines, "ring_vgs")
    if len(per) != len(currents) or len(vgs) != len(currents):
        raise SimError(f"{name}: {len(per)} periods and {len(vgs)} trip points for {len(currents)} currents")
    return list(zip(per, vgs))


RING_CELL = forced.ROOT / "cells" / "dt_ring.spice"


def stage_size(device: str) -> str:
    """A stage device's size as the ring's schematic gives it ("w=... l=...")."""
    for ln in RING_CELL.read_text().splitlines():
        words = ln.split()
        if words[:1] == [device]:
            return " ".join(w for w in words if w.startswith(("w=", "l=")))
    raise SimError(f"{RING_CELL.name}: no {device} in the stage")


def stage_mim() -> str:
    """The stage's load capacitor's size ("w=... l=...")."""
    return stage_size("XC")


def c_load(temp: float) -> float:
    """C_L of one stage: a replica of its MIM charged by 50 nA for 2 us."""
    name = f"cload_t{temp:g}"
    text = _header(f"model block: load capacitor ({name})", temp) + f"""XCr cr 0 cap_cmim {stage_mim()}
Icr 0 cr pwl(0 0 1u 0 1.001u 50n 3u 50n 3.001u 0)
Rcr cr 0 1e13
.control
tran 10n 3.5u
meas tran v1 find v(cr) at=1.001u
meas tran v2 find v(cr) at=3u
let cl = 50e-9*1.999e-6/(v2 - v1)
echo "cl = $&cl"
rusage time > {name}.usage
.endc
.end
"""
    return one(run_deck(name, text), "cl", name)


# The noise decks take the stage and the load line from the ring's schematic, renamed, because
# the ring's extraction is flat and holds neither. Their .noise is an estimate of one stage anyway,
# without the drawn wiring.
SCHEMATIC_BLOCKS = ("dt_ring_stage", "dt_ring_load")


def schematic_blocks() -> str:
    """The schematic's stage and load line subcircuits, each as NAME_schematic."""
    text, keep = [], False
    for ln in RING_CELL.read_text().splitlines():
        words = ln.split()
        if words[:1] == [".subckt"] and words[1] in SCHEMATIC_BLOCKS:
            keep = True
            ln = ln.replace(words[1], words[1] + "_schematic", 1)
        if keep:
            text.append(ln)
        if keep and words[:1] and words[0].lower().startswith(".ends"):
            keep = False
            text[-1] = ".ends"
    found = [w.split()[1] for w in text if w.startswith(".subckt")]
    if len(found) != len(SCHEMATIC_BLOCKS):
        raise SimError(f"{RING_CELL.name}: found {found}, want each of {SCHEMATIC_BLOCKS}")
    return "\n".join(text) + "\n"


def stage(name: str, line: str, load: str, xin: str, din: str, r: str, dout: str, xout: str) -> str:
    """One ring stage on a drive line and a sensor load line; every deck that holds a bare stage
    instantiates it here."""
    return f"X{name} vdd 0 0 {line} {load} {xin} {din} {r} {dout} {xout} dt_ring_stage_schematic\n"


NOISE_TOP = 1e9           # Hz, the sweeps' highest frequency
NOISE_POINTS = 10         # a decade


def spectrum(path: Path, deck: str) -> tuple[list[float], list[float]]:
    """Frequencies and densities (squared, per Hz) of one wrdata file of a .noise sweep."""
    try:
        rows = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    except FileNotFoundError:
        raise SimError(f"{deck}: no spectrum {path.name}") from None
    if len(rows) < 2 or any(len(r) != 2 for r in rows):
        raise SimError(f"{deck}: {path.name} is not a two-column sweep")
    try:
        freqs = [float(r[0]) for r in rows]
        dens = [float(r[1]) ** 2 for r in rows]
    except ValueError as exc:
        raise SimError(f"{deck}: {path.name}: {exc}") from None
    return freqs, dens


def full_nodeset(path: Path) -> dict:
    """A .nodeset line ("line") of every node voltage that `print all` wrote (branch currents and
    the compact models' inner unknowns left out), and the drive and load lines' voltages ("idrv",
    "vbl")."""
    volts = {}
    for ln in path.read_text().splitlines():
        m = re.fullmatch(r"\s*([^\s#=]+)\s*=\s*(\S+)\s*", ln)
        if m and not m.group(1).startswith(("i(", "@")):
            volts[m.group(1)] = float(m.group(2))
    for line in ("idrv", "vbl"):
        if line not in volts:
            raise SimError(f"{path.name}: no voltage of the line {line}")
    return {"line": ".nodeset " + " ".join(f"v({n})={v:.6g}" for n, v in volts.items()) + "\n",
            "idrv": volts["idrv"], "vbl": volts["vbl"]}


def noise(temp: float, vsup: float) -> dict:
    """Swept noise of the ring stage at code 25 (see the model's jitter equations): the drive
    line's current noise at a stage source, a stage's own source and its trip sensor's input noise
    on V_trip, with the sensor's gain, unity-gain frequency and swing."""
    name = f"noise_t{temp:g}_v{vsup:.3f}"
    run = Path(_env("SIGNOFF_DIR"))
    state = settled_nodes(temp, vsup, BIAS_CODE)
    sweep = f"dec {NOISE_POINTS} {model.F_LOW:g} {NOISE_TOP:g}"
    half = vsup / 2
    files = {k: f"{name}_{k}.txt" for k in ("line", "own", "sensor")}
    circuit = schematic_blocks() + _bias_core(vsup, BIAS_CODE) + f"""
* the drive line's top-level wiring (make layout-top)
Cw_idrv idrv 0 16.37f
* the ring's sensor load line
Xload vdd 0 0 vbp_vth vbp_ptat vbl dt_ring_load_schematic
* the ramping stage: r held near its trip, the stop switch and sensor load on
{stage("ramp", "gramp", "vbl", "0", "vdd", "rramp", "dramp", "xramp")}Vgramp gramp idrv 0
Vrramp rramp 0 0.3
Vxramp xramp 0 0
* the other four, reset, load the line as in the ring
{"".join(stage(f"rst{k}", "idrv", "vbl", "vdd", "0", f"rrst{k}", f"drst{k}", f"xrst{k}") for k in range(1, 5))}\
* the same ramping stage on quiet copies of both lines: its own source and sensor alone
{stage("own", "quiet", "quietl", "0", "vdd", "rown", "down", "xown")}Vrown rown 0 dc 0.3 ac 1
Vxown xown 0 0
Hown hown 0 Vrown 1
* output inverter's threshold, dout driven
{stage("inv", "quiet", "quietl", "0", "vdd", "rinv", "dinv", "xinv")}Vrinv rinv 0 0
Vdinv dinv 0 {half}
* a poly resistor alone, to show that r3_cmc makes thermal noise
XRchk rchk 0 0 rppd w=0.5u l=20u b=0
Ichk 0 rchk dc 1n
"""

    # every node from one operating point, the quiet line following the live one: the analyses
    # below then need no gmin stepping
    text = _header(f"model block: noise's operating point ({name})", temp) + circuit + state + f"""
Equiet quiet 0 idrv 0 1
Equietl quietl 0 vbl 0 1
.control
op
print all > {name}_op.txt
rusage time > {name}_op.usage
.endc
.end
"""
    run_deck(f"{name}_op", text)
    nodes = full_nodeset(run / f"{name}_op.txt")
    text = _header(f"model block: noise ({name})", temp) + circuit + nodes["line"] + f"""
Vquiet quiet 0 {nodes["idrv"]:.6g}
Vquietl quietl 0 {nodes["vbl"]:.6g}
.control
dc vdinv 0 {vsup} 10m
meas dc vinv when v(xinv)={half}
set v_inv = "$&vinv"
dc vrown 0.05 0.7 2m
meas dc vtrip when v(down)=$v_inv fall=1
meas dc vidle find v(down) at=0.05
set v_trip = "$&vtrip"
let swing = vidle - $v_inv
echo "swing = $&swing"
echo "v_trip = $v_trip"
alter vrramp dc = $v_trip
alter vrown dc = $v_trip

op
let iramp = i(vrramp)
set i_ramp = "$&iramp"
let iown = i(vrown)
let rchk = v(rchk)/1n
echo "current = $&iramp"
echo "current_own = $&iown"
echo "r_chk = $&rchk"
alter vgramp dc = 1e-3
op
let gm = abs(i(vrramp) - $i_ramp)/1e-3
echo "gm = $&gm"
alter vgramp dc = 0

ac {sweep}
meas ac a0 find vm(down) at={model.F_LOW:g}
meas ac fu when vm(down)=1
echo "gain = $&a0"
echo "f_unity = $&fu"

noise v(idrv) vrown {sweep}
setplot previous
wrdata {files["line"]} onoise_spectrum
noise v(hown) vrown {sweep}
setplot previous
wrdata {files["own"]} onoise_spectrum
noise v(down) vrown {sweep}
setplot previous
wrdata {files["sensor"]} inoise_spectrum
noise v(rchk) vrown lin 1 10k 10k
let s_chk = onoise_spectrum^2
echo "s_chk = $&s_chk"
rusage time > {name}.usage
.endc
.end
"""
    lines = run_deck(name, text)
    got = {k: one(lines, k, name) for k in ("swing", "current", "current_own", "gm", "gain",
                                            "f_unity", "r_chk", "s_chk")}

    # r3_cmc's noise switch: a poly resistor must show 4kTR
    thermal = 4 * 1.380649e-23 * (temp + 273.15) * got["r_chk"]
    if not 0.9 < got["s_chk"] / thermal < 1.1:
        raise SimError(f"{name}: the poly resistor's noise is {got['s_chk']:.3g} V^2/Hz, "
                       f"4kTR is {thermal:.3g}")
    if abs(got["current_own"] / got["current"] - 1) > 0.01:
        raise SimError(f"{name}: the quiet stage carries {got['current_own']:.4g} A, "
                       f"the ramping one {got['current']:.4g} A")

    freqs, s_line = spectrum(run / files["line"], name)
    spectra = {"line": [got["gm"] ** 2 * s for s in s_line]}
    for k in ("own", "sensor"):
        f_k, spectra[k] = spectrum(run / files[k], name)
        if f_k != freqs:
            raise SimError(f"{name}: the {k} sweep's frequencies differ from the line's")
    return {"current": got["current"], "gm": got["gm"], "gain": got["gain"],
            "f_unity": got["f_unity"], "swing": got["swing"], "thermal_ratio": got["s_chk"] / thermal,
            "freqs": freqs, "s_line": spectra["line"], "s_own": spectra["own"],
            "s_sensor": spectra["sensor"]}


def block_parameters(vdd: float, vmin: float, vmax: float, t_corner: float) -> dict:
    # the supply grid holds the corner's own vdd, at either end or in the middle
    vdds = [vmin, round((vmin + vmax) / 2, 6), vmax]
    if not any(abs(v - vdd) < 1e-9 for v in vdds):
        raise SimError(f"the corner's supply {vdd:g} V is not on the grid {vdds}")
    vdd = min(vdds, key=lambda v: abs(v - vdd))
    others = [v for v in vdds if v != vdd]
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        jobs = {(t, v): ex.submit(bias_point, t, v) for t in TEMPS for v in vdds}
        c_l_job = ex.submit(c_load, t_corner)
        bias = {k: j.result() for k, j in jobs.items()}
        c_l = c_l_job.result()
        i_in = {k: iv + ip for k, (iv, ip) in bias.items()}
        ring_jobs = {t: ex.submit(ring_runs, t, vdd, [s * i_in[(t, vdd)] for s in RING_SHARES],
                                  *bias[(t, vdd)])
                     for t in TEMPS}
        sup_jobs = {v: ex.submit(ring_runs, t_corner, v, [RING_SHARES[-1] * i_in[(t_corner, vdd)]],
                                 *bias[(t_corner, v)])
                    for v in others}
        noise_job = ex.submit(noise, t_corner, vdd)
        rings = {t: j.result() for t, j in ring_jobs.items()}
        sup = {v: j.result()[0][0] for v, j in sup_jobs.items()}
        jit = noise_job.result()

    ring = {"c_l": c_l, "v_trip": [], "a": [], "b": [], "c": []}
    for t in TEMPS:
        cur = [s * i_in[(t, vdd)] for s in RING_SHARES]
        x = [math.log(s) for s in RING_SHARES]
        per = [p for p, _ in rings[t]]
        v_trip = float(np.mean([g for _, g in rings[t]]))
        ov = [p * i / (model.N_STAGES * c_l * v_trip) - 1 for p, i in zip(per, cur)]
        c, b, a = (float(k) for k in np.polyfit(np.asarray(x), np.asarray(ov), 2))
        for key, val in zip(("v_trip", "a", "b", "c"), (v_trip, a, b, c)):
            ring[key].append(val)
    sup[vdd] = rings[t_corner][-1][0]
    ring["supply_ratio"] = [sup[vdd] / sup[v] for v in vdds]
    return {
        "vdd": vdd,
        "temps": list(TEMPS),
        "vdds": vdds,
        "i_in": [[i_in[(t, v)] for v in vdds] for t in TEMPS],
        "i_vth": [[bias[(t, v)][0] for v in vdds] for t in TEMPS],
        "i_ptat": [[bias[(t, v)][1] for v in vdds] for t in TEMPS],
        "ring": ring,
        "jitter": jit,
    }


def transistor_freqs(vdd: float) -> dict[tuple[float, int], float]:
    """The whole macro at forced codes, one transient per temperature."""
    def one_temp(t: float) -> dict[int, float]:
        s = forced.Session(COMPARE_CODES[0], vdd, t, f"macro_t{t:g}")
        try:
            # one whole period a code, to save CPU time: within 0.5% of two periods at fast
            return {c: s.frequency(c, n_meas=1) for c in COMPARE_CODES}
        finally:
            s.close()

    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        res = dict(zip(TEMPS, ex.map(one_temp, TEMPS)))
    return {(t, c): f for t, fs in res.items() for c, f in fs.items()}


def bench() -> int:
    vdd = float(_env("SIGNOFF_VDD"))
    vmin, vmax = float(_env("SIGNOFF_VDD_MIN")), float(_env("SIGNOFF_VDD_MAX"))
    t_corner = float(_env("SIGNOFF_TEMP"))
    corner = _env("SIGNOFF_CORNER")
    if t_corner not in TEMPS:
        raise SimError(f"the corner's temperature {t_corner:g} C is not one of {TEMPS}")
    params = block_parameters(vdd, vmin, vmax, t_corner)
    params["corner"] = corner
    run = Path(_env("SIGNOFF_DIR"))
    (run / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")

    m = model.Model(params)
    measured = transistor_freqs(vdd)
    lines = []
    for (t, c), f_tr in sorted(measured.items()):
        f_m = m.freq(c, t, vdd)
        err = 100 * (f_m / f_tr - 1)
        print(f"code {c:2d} at {t:5.1f} C: transistors {f_tr / 1e3:8.3f} kHz, "
              f"model {f_m / 1e3:8.3f} kHz, {err:+.2f} %", file=sys.stderr)
        lines.append(fmt("freq_err_pct", err))
        lines.append(fmt(f"f_c{c}_t{'m10' if t < 0 else int(t)}_khz", f_tr / 1e3))
    code, f_cal = m.search(t_corner, vdd)
    lines.append(fmt("cal_code", code))
    lines.append(fmt("cal_err_pct", 100 * (f_cal / model.F_TARGET - 1)))
    print("\n".join(lines))
    return 0


def jitter() -> int:
    """The jitter estimate at code 25, where the stage current is I_in: the model's equations
    with the ring's period and the load capacitor measured at that current."""
    vdd = float(_env("SIGNOFF_VDD"))
    t_corner = float(_env("SIGNOFF_TEMP"))

    # one deck at a time: the corners run side by side
    i_vth, i_share = bias_point(t_corner, vdd)
    i_in = i_vth + i_share
    j = noise(t_corner, vdd)
    c_l = c_load(t_corner)
    period = ring_runs(t_corner, vdd, [i_in], i_vth, i_share)[0][0]

    variances = model.period_variances(j, period, i_in, c_l)
    parts = model.percents(variances, period)
    aperture = model.sensor_aperture(j, i_in, c_l)
    print(f"stage current {j['current'] * 1e9:.1f} nA, gm {j['gm'] * 1e6:.3g} uS; sensor gain "
          f"{j['gain']:.3g}, unity gain at {j['f_unity'] / 1e6:.3g} MHz, swing {j['swing']:.3g} V, "
          f"aperture {aperture * 1e9:.1f} ns; poly resistor noise {j['thermal_ratio']:.3f} x 4kTR",
          file=sys.stderr)
    run = Path(_env("SIGNOFF_DIR"))
    (run / "jitter_params.json").write_text(json.dumps(
        {"corner": _env("SIGNOFF_CORNER"), "run": run_name(), "jitter": j}, indent=1) + "\n")
    print(fmt("f_khz", 1e-3 / period))
    print(fmt("f_low_hz", model.F_LOW))
    print(fmt("line_pct", parts["line"]))
    print(fmt("own_pct", parts["own"]))
    print(fmt("sensor_pct", parts["sensor"]))
    print(fmt("period_rms_pct", parts["total"]))
    return 0


def run_name() -> str:
    """The bench's command and the commit it ran on."""
    root = Path(__file__).resolve().parent.parent
    git = ["git", "-C", str(root)]
    head = subprocess.run(git + ["rev-parse", "--short", "HEAD"], text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.DEVNULL).stdout.strip()
    dirty = subprocess.run(git + ["status", "--porcelain", "--untracked-files=no"], text=True,
                           stdout=subprocess.PIPE, stderr=subprocess.DEVNULL).stdout.strip()
    commit = (head or "unknown commit") + (" with uncommitted changes" if dirty else "")
    return f"signoff sim signoff/drytick.toml jitter --corner {_env('SIGNOFF_CORNER')} on {commit}"


def gather(run_dirs: list[str]) -> int:
    """make model: the run folders' parameters into the committed file."""
    corners = {}
    for d in run_dirs:
        path = Path(d) / "model_params.json"
        p = json.loads(path.read_text())
        corners[p["corner"]] = p
    for need in ("typ", "slow", "fast"):
        if need not in corners:
            print(f"drytick.modelbench gather: no parameters for corner {need}", file=sys.stderr)
            return 1
    out = {"generated_by": "make model (python3 -m drytick.modelbench gather), from the model "
                           "bench's block simulations at each corner; not edited by hand",
           "corners": corners}
    model.PARAMS_FILE.write_text(json.dumps(out, indent=1) + "\n")
    return 0


def gather_jitter(run_dirs: list[str]) -> int:
    """The jitter bench's .noise figures in place of each corner's in the committed file, until
    make model rewrites it whole."""
    data = json.loads(model.PARAMS_FILE.read_text())
    runs = {}
    for d in run_dirs:
        p = json.loads((Path(d) / "jitter_params.json").read_text())
        runs[p["corner"]] = p
    if sorted(runs) != sorted(data["corners"]):
        print(f"drytick.modelbench gather-jitter: runs for {sorted(runs)}, the file holds "
              f"{sorted(data['corners'])}", file=sys.stderr)
        return 1
    for corner, p in runs.items():
        data["corners"][corner]["jitter"] = p["jitter"]
    data["jitter_generated_by"] = ("python3 -m drytick.modelbench gather-jitter, from the jitter "
                                   "bench's runs: " + "; ".join(runs[c]["run"] for c in sorted(runs)))
    model.PARAMS_FILE.write_text(json.dumps(data, indent=1) + "\n")
    return 0


def main(argv: list[str]) -> int:
    try:
        if argv[:1] == ["gather"]:
            return gather(argv[1:])
        if argv[:1] == ["gather-jitter"]:
            return gather_jitter(argv[1:])
        if argv == ["jitter"]:
            return jitter()
        if argv:
            print("usage: python3 -m drytick.modelbench [jitter | gather RUN_DIR ... | "
                  "gather-jitter RUN_DIR ...]", file=sys.stderr)
            return 2
        return bench()
    except (SimError, forced.TraceError, OSError, KeyError, ValueError) as exc:
        print(f"drytick.modelbench: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
