"""The project's own extraction: Magic's netlist with parallel MOS units merged.

    python3 layout/merge_parallel.py IN.spice OUT.spice

Every unit of a common-centroid array is a separate device in Magic's netlist, and each costs a
device evaluation at every time step (406 instead of 66 in dt_trim). Units with the same gate,
bulk, length and drain/source pair become one device with their widths, junction areas and
perimeters summed and ng set to their count. Dummies with every terminal on one net are dropped.
Capacitors and resistors are kept as Magic wrote them.
"""
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    m = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    if not m:
        raise ValueError(f"cannot read {text!r}")
    return float(m.group(1)) * SCALE.get(m.group(2), 1.0)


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
    merged = merge(lines)
    with open(argv[1], "w") as f:
        f.write("* merged by layout/merge_parallel.py from Magic's extraction; not edited by hand\n")
        f.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
