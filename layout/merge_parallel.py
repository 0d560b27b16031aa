"""The project's own extraction: Magic's netlist with parallel MOS units merged.

    python3 layout/merge_parallel.py IN.spice OUT.spice

Every unit of a common-centroid array is a separate device in Magic's netlist, and each costs a
device evaluation at every time step (406 instead of 66 in dt_trim). Units with the same gate,
bulk, length and drain/source pair become one device with their widths, junction areas and
perimeters summed and ng set to their count. Dummies with every terminal on one net are dropped.

A net that only capacitors reach (the poly of a resistor's body, which Magic splits from the
resistor's terminals) has no DC path, and the sign-off's extraction ties it to ground through
1e15 Ohm, which the operating point cannot resolve. Such a net is removed by the star-mesh
transform: its capacitors C_i to nets i become C_i*C_j/sum(C) between each pair of those nets,
which is exact for a node that carries no DC current. Other capacitors and resistors are kept as
Magic wrote them.

Resistors get sw_et=1, as in the schematics: with the kit's default of 0 the model's thermal node
is left floating, and transients stop at dt_ptat's node nr with "timestep too small".
"""
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)
RES = re.compile(r"^X\S+\s+\S+\s+\S+\s+\S+\s+(rppd|rhigh|rsil)\s", re.I)
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    m = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    if not m:
        raise ValueError(f"cannot read {text!r}")
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


def capacitors_of(lines):
    caps, tied = [], set()
    for ln in lines:
        fields = ln.split()
        if len(fields) == 4 and fields[0][0] in "Cc":
            caps.append((fields[1], fields[2], number(fields[3])))
        elif len(fields) == 4 and fields[0].lower().startswith("rfloat"):
            tied.add(fields[1])
    return caps, tied


def eliminate_floating(lines):
    """Star-mesh transform of every net that only capacitors reach."""
    header = next((ln for ln in lines if ln.lower().startswith(".subckt")), None)
    ports = set(header.split()[2:]) if header else set()
    caps, tied = capacitors_of(lines)
    other = set()
    for ln in lines:
        fields = ln.split()
        if not fields or fields[0][0] in "Cc*." or fields[0].lower().startswith("rfloat"):
            continue
        other.update(f for f in fields[1:] if "=" not in f)
    floating = {n for a, b, _ in caps for n in (a, b)} - other - ports - {"0", "vss", "gnd"}
    if tied - floating:
        raise ValueError(f"tied nets that are not floating: {sorted(tied - floating)}")

    mesh = {}
    for a, b, c in caps:
        if a != b:
            key = tuple(sorted((a, b)))
            mesh[key] = mesh.get(key, 0.0) + c
    for net in sorted(floating):
        star = {}
        for key in [k for k in mesh if net in k]:
            other_net = key[0] if key[1] == net else key[1]
            star[other_net] = star.get(other_net, 0.0) + mesh.pop(key)
        total = sum(star.values())
        names = sorted(star)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                key = (a, b)
                mesh[key] = mesh.get(key, 0.0) + star[a] * star[b] / total

    out, written = [], False
    for ln in lines:
        fields = ln.split()
        is_cap = len(fields) == 4 and fields[0][0] in "Cc"
        if is_cap or (fields and fields[0].lower().startswith("rfloat")):
            continue
        if ln.lower().startswith(".ends") and not written:
            for k, ((a, b), c) in enumerate(sorted(mesh.items())):
                out.append(f"Cw{k} {a} {b} {c:.6g}")
            written = True
        out.append(ln)
    return out, sorted(floating)


def merge(lines):
    out, groups = [], None
    for ln in lines:
        if ln.lower().startswith(".subckt"):
            groups = OrderedDict()
            out.append(ln)
            continue
        if ln.lower().startswith(".ends"):
            for (model, g, b, s_d, l_text), devs in groups.items():
                drain, source = s_d
                total = {k: sum(d[k] for d in devs) for k in SUMMED}
                ng = sum(d.get("ng", 1) for d in devs)
                params = " ".join(f"{k}={total[k]:.6g}" for k in SUMMED)
                out.append(f"{devs[0]['name']} {drain} {g} {source} {b} {model} {params} l={l_text} "
                           f"ng={int(ng)} pre_layout=0")
            groups = None
            out.append(ln)
            continue
        if RES.match(ln) and "sw_et=" not in ln:
            out.append(ln + " sw_et=1")
            continue
        m = MOS.match(ln) if groups is not None else None
        if not m:
            out.append(ln)
            continue
        name, d, g, s, b, model, rest = m.groups()
        if d == g == s == b:
            continue
        params = dict(kv.split("=", 1) for kv in rest.split())
        dev = {"name": name}
        for k in SUMMED:
            dev[k] = number(params[k])
        if "ng" in params:
            dev["ng"] = int(float(params["ng"]))
        key = (model, g, b, tuple(sorted((d, s))), params["l"])
        groups.setdefault(key, []).append(dev)
    return out


def main(argv):
    if len(argv) != 2:
        print("usage: python3 layout/merge_parallel.py IN.spice OUT.spice", file=sys.stderr)
        return 2
    with open(argv[0]) as f:
        lines = f.read().splitlines()
    if not any(MOS.match(ln) for ln in lines):
        print(f"{argv[0]}: no MOS devices", file=sys.stderr)
        return 1
    merged, floating = eliminate_floating(merge(lines))
    if floating:
        print(f"{argv[0]}: {len(floating)} capacitor-only nets removed: {' '.join(floating)}")
    with open(argv[1], "w") as f:
        f.write("* merged by layout/merge_parallel.py from Magic's extraction; not edited by hand\n")
        f.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
