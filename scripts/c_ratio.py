#!/usr/bin/env python3
"""C1:C2 of the first integrator from int1_sc's netlist (schematic or extracted).

Usage: python3 scripts/c_ratio.py NETLIST [UNIT_FF]

Counts the cap_cmim units between each pair of nets and adds the wiring capacitance that the extraction puts
between the same nets (Cw lines). Only capacitance between a capacitor's own two plates changes the charge
transferred: wiring from a plate to vss or to another net is parasitic-insensitive in this integrator (the
right plate and the summing node are both at vcm when they are switched), so it is listed but not counted.
UNIT_FF is one unit's capacitance (125.7 fF at tt, from cells/int1_sc.spice); the ratio's wiring part is in
units of it.
"""
import collections
import re
import sys

PAIRS = {"C1p": ("l1p", "r1p"), "C1n": ("l1n", "r1n"), "C2p": ("sump", "outp"), "C2n": ("sumn", "outn")}


def main():
    path = sys.argv[1]
    unit = float(sys.argv[2]) if len(sys.argv) > 2 else 125.7
    units, wiring, area = collections.Counter(), collections.Counter(), collections.Counter()
    for ln in open(path):
        f = ln.split()
        if len(f) >= 4 and f[0].upper().startswith("X") and f[3] == "cap_cmim":
            key = frozenset(f[1:3])
            units[key] += 1
            w = float(re.search(r"\bw=([\d.]+)u", ln).group(1))
            l_ = float(re.search(r"\bl=([\d.]+)u", ln).group(1))
            area[key] += w * l_
        elif len(f) >= 4 and f[0].startswith("Cw"):
            wiring[frozenset(f[1:3])] += float(f[3]) * 1e15
    eff = {}
    for name, pair in PAIRS.items():
        key = frozenset(pair)
        n = units[key]
        cw = wiring[key]
        eff[name] = n * unit + cw
        print(f"{name} ({pair[0]}, {pair[1]}): {n} units, {area[key]:.2f} um2 of MIM, "
              f"{cw:.3f} fF of wiring between its plates, {eff[name]:.2f} fF")
        if n == 0:
            print(f"error: no cap_cmim unit between {pair[0]} and {pair[1]}")
            return 1
    for side in "pn":
        r = eff[f"C1{side}"] / eff[f"C2{side}"]
        print(f"c1_c2_{side} = {r:.6f}")
        print(f"c1_c2_{side}_err_pct = {100 * (r / 0.25 - 1):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
