#!/usr/bin/env python3
"""int1_edges as a command bench: runs benches/int1_edges.sp on the netlist that the corner simulates.

The deck integrates the channel current of C1p's right-plate switches (r1p to sump, r1p to vcm). Extraction
renumbers devices (the drawn int1_sc's switches are X0, X1, ... and a finger may be a device of its own), so the
probes are found here by their nets in int1_sc's netlist ($SIGNOFF_NETLIST: the schematic or the extracted
cell) and written into the deck in place of its '* probes' and '* sums' blocks (the schematic's names). Every device whose channel
joins r1p and sump adds its drain-to-source current with the sign that makes it flow from r1p; the same for r1p
and vcm. The run's figures are printed as the deck prints them; exits non-zero when a simulation fails.
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bitstream as bs  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.environ["SIGNOFF_DIR"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
HEADER = os.environ["SIGNOFF_HEADER"]
VIN_FRAC = os.environ.get("SIGNOFF_VIN_FRAC", "0.02")


def probes(lines):
    """Probe terms (sign, vector) for the switches r1p-sump and r1p-vcm."""
    terms = {"sump": [], "vcm": []}
    for ln in lines:
        f = ln.split()
        if not f or not f[0].lower().startswith("x") or len(f) < 6:
            continue
        d, _g, s, _b, model = f[1:6]
        if model not in ("sg13_hv_nmos", "sg13_hv_pmos"):
            continue
        for other in terms:
            if {d, s} == {"r1p", other}:
                inner = "nsg13_hv_nmos" if model.endswith("nmos") else "nsg13_hv_pmos"
                vec = f"@n.xi1.xsc.{f[0].lower()}.{inner}[ids]"
                terms[other].append(("+" if d == "r1p" else "-", vec))
    return terms


def total(terms):
    """ngspice expression for the signed sum of the probe vectors."""
    return " ".join(f"{s} {v}" for s, v in terms).lstrip("+ ")


def main():
    text = open(NETLIST).read()
    sc = bs.subckt(text, "int1_sc")
    if sc is None:
        print("error: no int1_sc in", NETLIST)
        return 1
    terms = probes(sc)
    if not terms["sump"] or not terms["vcm"]:
        print("error: no switch between r1p and sump or vcm in int1_sc:", terms)
        return 1
    vecs = [v for t in terms.values() for _, v in t]
    block = ["* probes (written by benches/int1_edges.py from int1_sc's netlist)"]
    for i in range(0, len(vecs), 4):
        block.append("save " + " ".join(vecs[i:i + 4]))
    sums = ["* sums (written by benches/int1_edges.py)",
            "let isum = " + total(terms["sump"]),
            "let ivcm = " + total(terms["vcm"])]
    deck = open(os.path.join(ROOT, "benches", "int1_edges.sp")).read()
    deck = re.sub(r"(?ms)^\* probes\n.*?^\* end of probes\n", lambda m: "\n".join(block) + "\n", deck)
    deck = re.sub(r"(?ms)^\* sums\n.*?^\* end of sums\n", lambda m: "\n".join(sums) + "\n", deck)
    deck = re.sub(r"(?m)^\.param vin_frac=.*$", f".param vin_frac={VIN_FRAC}", deck)
    deck = re.sub(r"(?m)^\.include cells/", f".include {ROOT}/cells/", deck)
    title, body = deck.split("\n", 1)
    run = os.path.join(RUN, "run.sp")
    with open(run, "w") as fh:
        fh.write(title + "\n" + open(HEADER).read() + f".include {NETLIST}\n" + body)
    with open(os.path.join(RUN, "run.log"), "w") as log:
        rc = subprocess.call(["ngspice", "-b", "run.sp"], cwd=RUN, stdout=log, stderr=subprocess.STDOUT)
    out = open(os.path.join(RUN, "run.log")).read()
    for ln in out.splitlines():
        if re.match(r"^\s*[a-z0-9_]+ = [-+0-9.eE]+\s*$", ln):
            print(ln.strip())
    fatal = re.search(r"(?im)^(error|.*timestep too small|.*simulation\(s\) aborted)", out)
    if rc != 0 or fatal:
        print("error: ngspice failed" + (f": {fatal.group(0)}" if fatal else f" (exit {rc})"))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
