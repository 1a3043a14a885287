"""Reading BISMOD's transient runs cycle by cycle: the shared part of the loop benches' post scripts.

The difference equations (architecture, "Loop, scaling and timing"):
    x1(n+1) = x1(n) + b1 u(n) - a1 v(n)      x2(n+1) = x2(n) + c1 x1(n) - a2 v(n)
    u = (vin - vcm)/(VDD/2),  x = (V(outp) - V(outn))/(VDD/2),  v = +1 for bit 1, -1 for bit 0.
Cycle n starts at the clock's rising edge t0 + n T; phase 1 is its high half. x1(n) and x2(n) are read at the end
of phase 1, v(n) at the end of phase 2 (the comparator latched it as phase 1 fell), and dout in cycle n + 1 is v(n)
(R5). The DC estimate over N cycles from k is  u_est = mean(v(k..k+N-1)) + (x1(k+N) - x1(k)) / (a1 N).
"""
import os
import re
import sys

import numpy as np

A1 = B1 = A2 = 0.25
C1 = 1.0 / 3.0
T = 1e-6          # clock period
EARLY = 10e-9     # read a phase's end this long before the clock edge that ends it


def fail(msg):
    print(f"error: {msg}", file=sys.stderr)
    sys.exit(1)


def run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        fail("SIGNOFF_DIR is not set")
    return d


def deck_params(d):
    """The last value of each .param in the deck as run (signoff appends the corner's and the row's)."""
    params = {}
    with open(os.path.join(d, "run.sp")) as f:
        for line in f:
            for name, val in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+[a-zA-Z]*)", line) if line.lower().startswith(".param") else []:
                params[name.lower()] = spice_number(val)
    return params


def spice_number(s):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    m = re.match(r"([-+0-9.eE]+)([a-zA-Z]*)", s)
    num, suf = float(m.group(1)), m.group(2).lower()
    for k in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if suf.startswith(k):
            return num * scale[k]
    return num


def load(path):
    """wrdata with wr_vecnames and wr_singlescale: a header of names, then columns; time first."""
    if not os.path.exists(path):
        fail(f"{path} is missing: the simulation did not write it")
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 10:
        fail(f"{path} holds too few points")
    cols = {n.lower(): data[:, i] for i, n in enumerate(names)}
    return cols


class Run:
    def __init__(self, cols, vdd, t0, core="xdut.xcore."):
        self.core = core      # hierarchical prefix of the analog core's nets
        self.c = cols
        self.t = cols["time"]
        self.vdd = vdd
        self.t0 = t0
        self.ncyc = int((self.t[-1] - t0) / T) - 1

    def at(self, name, times):
        return np.interp(times, self.t, self.c[name])

    def end_phase1(self, n):
        return self.t0 + np.asarray(n) * T + T / 2 - EARLY

    def end_phase2(self, n):
        return self.t0 + (np.asarray(n) + 1) * T - EARLY

    def state(self, prefix, n, when="p1"):
        tt = self.end_phase1(n) if when == "p1" else self.end_phase2(n)
        return (self.at(f"v({self.core}{prefix}p)", tt) - self.at(f"v({self.core}{prefix}n)", tt)) / (self.vdd / 2)

    def logic(self, name, times, level):
        return (self.at(name, times) > level / 2).astype(int)


def dc_estimate(v, x1_start, x1_end, n):
    """u_est over n cycles: v(k..k+n-1) in +/-1, x1 at k and at k+n."""
    return float(np.mean(v[:n]) + (x1_end - x1_start) / (A1 * n))


def ideal_loop(u, n, x1=0.0, x2=0.0):
    """The difference equations, exactly: returns v(0..n-1), x1(0..n), x2(0..n)."""
    v = np.zeros(n)
    xs1 = np.zeros(n + 1)
    xs2 = np.zeros(n + 1)
    xs1[0], xs2[0] = x1, x2
    for k in range(n):
        v[k] = 1.0 if xs2[k] > 0 else -1.0
        xs1[k + 1] = xs1[k] + B1 * u - A1 * v[k]
        xs2[k + 1] = xs2[k] + C1 * xs1[k] - A2 * v[k]
    return v, xs1, xs2


def bits_from_dout(dout_next):
    """dout read in cycle n + 1 is v(n): map bits 1/0 to +1/-1."""
    return 2.0 * np.asarray(dout_next, dtype=float) - 1.0


def r5_ideal_check(u, n):
    """The estimate, with the benches' own pairing of dout and x1, on the exact difference equations."""
    v, x1, _ = ideal_loop(u, n + 40)
    k = 20
    dout = np.zeros(n + 41)
    dout[1:] = (v > 0).astype(int)     # dout in cycle m is v(m - 1)
    vv = bits_from_dout(dout[k + 1:k + 1 + n])
    return abs(dc_estimate(vv, x1[k], x1[k + n], n) - u)


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def subckt(text, name):
    """Lines of .subckt name in a netlist (continuations joined), or None."""
    lines, out, inside = [], [], False
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for ln in lines:
        f = ln.split()
        if not f:
            continue
        if f[0].lower() == ".subckt" and len(f) > 1 and f[1] == name:
            inside = True
            continue
        if inside and f[0].lower() == ".ends":
            return out
        if inside:
            out.append(ln)
    return None
