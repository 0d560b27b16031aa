import json
import os
import sys
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXTRACTED = os.path.join(ROOT, "build", "extracted")
RUNS = os.path.join(ROOT, "build", "gds", "drytick_runs.json")

LEAVES = ["dt_ptat", "dt_vthref", "dt_trim", "dt_ring", "dt_buf"]
NETS = ["vbp_vth", "vbp_ptat", "vbn_ptat", "idrv", "osc", "clk"]
# nets that run on from the bias core to the ring: the ring's part goes to dt_analog
SHARED = {"vbp_vth", "vbp_ptat"}
ANALOG_ONLY = {"idrv", "osc", "clk"}


def capacitance(path):
    # each net's capacitance to everything else, coupling included, and the subcircuit's ports
    total, ports = defaultdict(float), []
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Cc" and len(words) >= 4:
            value = float(words[3])
            total[words[1]] += value
            total[words[2]] += value
    return total, ports


def main():
    top, _ = capacitance(os.path.join(EXTRACTED, "drytick.spice"))
    leaves = {}
    for leaf in LEAVES:
        total, ports = capacitance(os.path.join(EXTRACTED, leaf + ".spice"))
        leaves[leaf] = {port: total[port] for port in ports}
    runs = json.load(open(RUNS))

    print(f"{'net':10s} {'top fF':>8s} {'leaves fF':>10s} {'wiring fF':>10s} {'run um':>8s} {'dt_bias fF':>11s} {'dt_analog fF':>13s}")
    for net in NETS:
        if net not in top:
            sys.exit(f"top_wiring: {net} is not in the top cell's extraction")
        inside = sum(ports.get(net, 0.0) for ports in leaves.values())
        wiring = top[net] - inside
        if wiring <= 0:
            sys.exit(f"top_wiring: {net} has no wiring of its own ({wiring * 1e15:.2f} fF)")
        length, ring = runs[net]["um"], runs[net]["ring_um"]
        if net in ANALOG_ONLY:
            analog = wiring
        elif net in SHARED:
            analog = wiring * ring / length
        else:
            analog = 0.0
        print(f"{net:10s} {top[net] * 1e15:8.2f} {inside * 1e15:10.2f} {wiring * 1e15:10.2f} {length:8.1f}"
              f" {(wiring - analog) * 1e15:11.2f} {analog * 1e15:13.2f}")


if __name__ == "__main__":
    main()
