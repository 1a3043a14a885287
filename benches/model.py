#!/usr/bin/env python3
"""model: the loop model's command bench (rows sndr, sndr_stretch, model_match).

At the corner that signoff sets, it simulates the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the
schematic, or the extracted cell where bismod.toml gives a layout), one ngspice run at a time, then runs the
loop model (model/bismod_model.py) with what they gave:

  benches/model_ota1.cir  OTA1 on int1_sc in phase 2: input error against output swing (servo, 0 to +/-1.6 V
                          differential at vcm), A(f) and GBW, .noise input-referred density, slew (charge step)
  benches/model_ota2.cir  the same for OTA2 on int2_sc
  benches/model_comp.cir  the comparator on a +/-6 mV staircase, up and down: offset and hysteresis
  benches/model_loop.cir  the core on transistors (benches/core_fixture.inc) at vin 0.25 and 0.75 VDD: the DC
                          estimate over N cycles, against the model's over the same cycles (match_pct)

Capacitors: the cap_cmim units of int1_sc and int2_sc in $SIGNOFF_NETLIST between each capacitor's own plates,
each unit's value simulated at the corner (AC, in the OTA1 run), plus the extracted wiring (Cw) between the same
two nets (scripts/c_ratio.py's rule: only capacitance between a capacitor's own plates changes the charge).

Figures (each OTA k = 1, 2): otak_gain0_db and otak_gain_08_db, the incremental gain dVo/dVin at zero swing and
the lesser at +/-0.8 V a side (+/-1.6 V differential), from the servo sweep; otak_gain_ac_db, A at 1 Hz on the
network; otak_gbw_mhz, |A| f at 1 MHz; otak_slew_vus, 20 to 80 % of the 0.8 V differential charge step (V/us,
differential); otak_noise_1k_nv and otak_noise_1m_nv, the input-referred density (nV/rtHz, differential) at 1 kHz
and at 1 MHz (white); cX_ff, each capacitor (one side, units plus wiring); comp_offset_mv, comp_hyst_mv (to
+/-0.25 mV, the staircase's half step). Hand check of the white noise: OTA1's pair at gm about 100 uS gives
2 x 8kT/(3 gm) = (15 nV)^2/Hz at 27 C; the fold sources and the output sinks add about as much again, so about
21 nV/rtHz, against 29 nV/rtHz simulated at tt (schematic): the .noise figure is the one the model takes.

Prints, as `name = number`: sndr_db, sndr_avdd_db (AVDD noise 36 uVrms in 1 Hz to 1 kHz, as a white density
over the whole sampled band), match_pct and the DC estimates behind it, and every parameter the model took.
Exits non-zero on any failed simulation or missing or garbled result. Writes no cache and reads no other
bench's results.
"""
import dataclasses
import os
import re
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import bitstream as bs          # noqa: E402
import bismod_model as bm       # noqa: E402

RUN = os.environ.get("SIGNOFF_DIR", "")
NETLIST = os.environ.get("SIGNOFF_NETLIST", "")
HEADER = os.environ.get("SIGNOFF_HEADER", "")
VDD = float(os.environ.get("SIGNOFF_VDD", "nan"))
TEMP = float(os.environ.get("SIGNOFF_TEMP", "nan"))
SEED = int(os.environ.get("SIGNOFF_SEED", "1") or 1)

K_B = 1.380649e-23
AVDD_NOISE_V2HZ = (36e-6) ** 2 / 1e3    # the datasheet's 36 uVrms in 1 Hz to 1 kHz, white over the sampled band
N_EST = 40                              # cycles of the DC estimate (model_match)
SKIP = 4                                # free cycles before the estimate's window
VIN_MATCH = (0.25, 0.75)                # DC inputs, fractions of VDD

# each capacitor by the nets of its two plates (one side, then the other)
CAPS = {
    "int1_sc": {"c1p": ("l1p", "r1p"), "c1n": ("l1n", "r1n"), "c2p": ("sump", "outp"), "c2n": ("sumn", "outn")},
    "int2_sc": {"c3p": ("l3p", "rp"), "c3n": ("l3n", "rn"), "c5p": ("l5p", "rp"), "c5n": ("l5n", "rn"),
                "c4p": ("sump", "outp"), "c4n": ("sumn", "outn")},
}


class BenchError(Exception):
    pass


def fig(name, value):
    if not np.isfinite(value):
        raise BenchError(f"{name} is not a number ({value})")
    print(f"{name} = {value:.6g}", flush=True)


def um(s):
    return bs.spice_number(s) * 1e6


def cap_units(text):
    """For each capacitor of CAPS: its cap_cmim units as (w, l) in um and the wiring between its plates in F."""
    out = {}
    for cell, caps in CAPS.items():
        sc = bs.subckt(text, cell)
        if sc is None:
            raise BenchError(f"no subcircuit {cell} in {NETLIST}")
        for name, pair in caps.items():
            key = frozenset(pair)
            units, cw = [], 0.0
            for ln in sc:
                f = ln.split()
                if len(f) >= 4 and f[0].upper().startswith("X") and f[3] == "cap_cmim" and frozenset(f[1:3]) == key:
                    w = re.search(r"\bw=(\S+)", ln)
                    l_ = re.search(r"\bl=(\S+)", ln)
                    if not w or not l_:
                        raise BenchError(f"cap_cmim without w or l in {cell}: {ln}")
                    units.append((round(um(w.group(1)), 4), round(um(l_.group(1)), 4)))
                elif len(f) >= 4 and f[0].startswith("Cw") and frozenset(f[1:3]) == key:
                    cw += bs.spice_number(f[3])
            if not units:
                raise BenchError(f"no cap_cmim unit between {pair[0]} and {pair[1]} in {cell}")
            out[name] = (units, cw)
    return out


def spice(name, body):
    """Runs one deck (title, the run's header, the netlist, then the body) in the run folder; returns its log
    and its wall time. Raises on a failed run."""
    title, rest = body.split("\n", 1)
    deck = title + "\n" + open(HEADER).read() + f".include {NETLIST}\n" + rest
    path = os.path.join(RUN, f"{name}.sp")
    with open(path, "w") as fh:
        fh.write(deck)
    t0 = time.time()
    with open(os.path.join(RUN, f"{name}.log"), "w") as log:
        rc = subprocess.call(["ngspice", "-b", f"{name}.sp"], cwd=RUN, stdout=log, stderr=subprocess.STDOUT)
    dt = time.time() - t0
    out = open(os.path.join(RUN, f"{name}.log")).read()
    fatal = re.search(r"(?im)^(error.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*no such vector.*)$", out)
    if rc != 0 or fatal:
        raise BenchError(f"ngspice failed on {name}" + (f": {fatal.group(0)}" if fatal else f" (exit {rc})"))
    print(f"time: {name} took {dt:.1f} s", flush=True)
    return out, dt


def load(name, ncols=None):
    """A wrdata file (wr_vecnames, wr_singlescale): names and columns; complex columns give their real part."""
    path = os.path.join(RUN, name)
    if not os.path.exists(path):
        raise BenchError(f"{name} is missing: the simulation did not write it")
    with open(path) as fh:
        names = fh.readline().split()
    try:
        d = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        raise BenchError(f"{name} is garbled: {e}")
    if d.shape[1] == 2 * len(names):
        d = d[:, ::2]
    if d.shape[1] != len(names) or not np.all(np.isfinite(d)):
        raise BenchError(f"{name} is garbled ({d.shape[1]} columns for {len(names)} names, or not numbers)")
    return {n.lower(): d[:, i] for i, n in enumerate(names)}


def deck(name):
    return open(os.path.join(ROOT, "benches", name)).read()


# ---- blocks ------------------------------------------------------------------------------------------------------
def ota(k, units=None):
    """OTA k (1 or 2) on its phase-2 network; with units, also each distinct cap_cmim unit's value."""
    body = deck(f"model_ota{k}.cir")
    sizes = sorted(set(units or []))
    if units is not None:
        net = [f"Vcu{i} cu{i} 0 dc 0 ac 1\nXCu{i} cu{i} 0 cap_cmim w={w}u l={l_}u" for i, (w, l_) in enumerate(sizes)]
        dat = [f"let cu{i} = mag(i(vcu{i}))/(2*pi*real(frequency))" for i in range(len(sizes))]
        body = body.replace("* units (netlist)\n", "\n".join(net) + "\n")
        body = body.replace("* units (data)\nwrdata ac.dat am",
                            "\n".join(dat) + "\nwrdata ac.dat am " + " ".join(f"cu{i}" for i in range(len(sizes))))
    for f in ("swp.dat", "swn.dat", "ac.dat", "noise.dat", "step.dat"):
        if os.path.exists(os.path.join(RUN, f)):
            os.remove(os.path.join(RUN, f))
    log, dt = spice(f"model_ota{k}", body)
    if "deck_done = 1" not in log:
        raise BenchError(f"model_ota{k} did not reach its end")
    r = {"time_s": dt}
    # gain against swing
    sp, sn = load("swp.dat"), load("swn.dat")
    if len(sp["vo"]) != 17 or len(sn["vo"]) != 17:
        raise BenchError(f"OTA{k}'s swing sweeps stopped early ({len(sp['vo'])}, {len(sn['vo'])} of 17 points)")
    vo = np.concatenate([sn["vo"][::-1], sp["vo"][1:]])
    ein = np.concatenate([sn["ei"][::-1], sp["ei"][1:]])
    if np.any(np.diff(vo) <= 0) or vo[0] > -1.5 or vo[-1] < 1.5:
        raise BenchError(f"OTA{k}'s servo did not reach the swing: output {vo[0]:.3f} to {vo[-1]:.3f} V")
    r["vo"], r["ein"] = vo, ein
    g = np.gradient(vo, ein)                         # incremental gain dVo/dVin
    i0 = int(np.argmin(abs(vo)))
    r["gain0_db"] = 20 * np.log10(abs(g[i0]))
    r["gain16_db"] = 20 * np.log10(min(abs(g[0]), abs(g[-1])))
    r["offset_mv"] = float(np.interp(0.0, vo, ein)) * 1e3
    # A(f) on the load and GBW (|A| f at 1 MHz, on the -20 dB/decade slope)
    ac = load("ac.dat")
    fr = ac["frequency"]
    am = ac["am"]
    r["gain_ac_db"] = 20 * np.log10(am[0])
    r["gbw_hz"] = float(np.exp(np.interp(np.log(1e6), np.log(fr), np.log(am)))) * 1e6
    if units is not None:
        i1 = int(np.argmin(abs(fr - 1e6)))
        r["unit_f"] = {s: float(ac[f"cu{i}"][i1]) for i, s in enumerate(sizes)}
    # input-referred noise
    nz = load("noise.dat")
    r["noise_f"] = nz["frequency"]
    r["noise_v2hz"] = nz["inoise_spectrum"] ** 2
    if np.any(r["noise_v2hz"] <= 0):
        raise BenchError(f"OTA{k}'s input-referred noise is not positive somewhere (a switch's negative noise?)")
    r["noise_1k"] = float(np.sqrt(np.exp(np.interp(np.log(1e3), np.log(r["noise_f"]), np.log(r["noise_v2hz"])))))
    r["noise_1m"] = float(np.sqrt(np.exp(np.interp(np.log(1e6), np.log(r["noise_f"]), np.log(r["noise_v2hz"])))))
    # slew: 20 to 80 % of the step's differential output
    st = load("step.dat")
    t, vd = st["time"], st["vd"]
    v0 = float(np.interp(0.29e-6, t, vd))
    v1 = float(vd[-1])
    if abs(v1 - v0) < 0.3 or t[-1] < 0.99e-6:
        raise BenchError(f"OTA{k}'s step: output moved {v1 - v0:.3f} V, run to {t[-1]:.3g} s")
    after = t > 0.3e-6
    x = (vd[after] - v0) / (v1 - v0)
    ta = t[after]
    t20 = ta[np.argmax(x >= 0.2)]
    t80 = ta[np.argmax(x >= 0.8)]
    r["slew_vps"] = 0.6 * abs(v1 - v0) / max(t80 - t20, 1e-12)
    r["step_v"] = v1 - v0
    return r


def comp():
    levels = np.concatenate([np.arange(-6, 6.01, 0.5), np.arange(6, -6.01, -0.5)]) * 1e-3
    k0 = 5
    pts = ["0 {:.6g}".format(levels[0])]
    for j, d in enumerate(levels):
        ts = (k0 + j - 0.25) * 1e-6
        pts.append(f"{ts:.6g} {pts[-1].split()[1]}")
        pts.append(f"{ts + 2e-9:.6g} {d:.6g}")
    stair = "Vvd vd 0 pwl(" + " ".join(pts) + ")\n"
    tstop = k0 + len(levels) + 0.2
    body = deck("model_comp.cir").replace("* staircase\n", stair).replace("TSTOP", f"{tstop}u")
    if os.path.exists(os.path.join(RUN, "comp.dat")):
        os.remove(os.path.join(RUN, "comp.dat"))
    _, dt = spice("model_comp", body)
    c = load("comp.dat")
    if c["time"][-1] < (tstop - 0.1) * 1e-6:
        raise BenchError(f"model_comp ended at {c['time'][-1]:.4g} s")
    tq = (k0 + np.arange(len(levels)) + 0.462 + 0.45) * 1e-6
    q = np.interp(tq, c["time"], c["vq"]) > VDD / 2
    nu = len(levels) // 2 + 1
    up, dn = q[:nu], q[nu:]
    lu, ld = levels[:nu], levels[nu:]
    if up[0] or not up[-1] or not dn[0] or dn[-1]:
        raise BenchError("the comparator's threshold is outside the +/-6 mV staircase (or it never decided)")
    th_up = 0.5 * (lu[np.argmax(up) - 1] + lu[np.argmax(up)])       # first 1 on the way up
    th_dn = 0.5 * (ld[np.argmin(dn) - 1] + ld[np.argmin(dn)])       # first 0 on the way down
    return {"offset_v": 0.5 * (th_up + th_dn), "hyst_v": th_up - th_dn, "time_s": dt}


def loop(vin_frac):
    """The core on transistors at one DC input: v(n), x1(n) from the first free cycle on."""
    fx = deck("core_fixture.inc").replace(".include cells/", f".include {ROOT}/cells/")
    body = deck("model_loop.cir").replace("* fixture\n", f".param vin_loop={vin_frac}\n" + fx)
    if os.path.exists(os.path.join(RUN, "loop.dat")):
        os.remove(os.path.join(RUN, "loop.dat"))
    _, dt = spice(f"model_loop_{int(round(vin_frac * 100))}", body)
    cols = bs.load(os.path.join(RUN, "loop.dat"))
    os.rename(os.path.join(RUN, "loop.dat"), os.path.join(RUN, f"loop_{int(round(vin_frac * 100))}.dat"))
    t0, trel = 1e-6, 3e-6
    run = bs.Run(cols, VDD, t0, core="xcore.")
    cyc = np.arange(run.ncyc)
    first_free = int(round((trel - t0) / bs.T))
    hold = run.logic("v(hold)", run.end_phase1(cyc), VDD)
    if hold[first_free] != 0 or hold[first_free - 1] != 1:
        raise BenchError(f"hold did not fall in cycle {first_free} (vin {vin_frac} VDD)")
    if first_free + SKIP + N_EST + 1 > run.ncyc:
        raise BenchError(f"the loop run holds {run.ncyc} cycles, too few")
    v = 2.0 * run.logic("v(v)", run.end_phase2(cyc), VDD) - 1.0
    x1 = run.state("x1", cyc)
    return v[first_free:], x1[first_free:], dt


# ---- the bench ---------------------------------------------------------------------------------------------------
def main():
    for name, val in (("SIGNOFF_DIR", RUN), ("SIGNOFF_NETLIST", NETLIST), ("SIGNOFF_HEADER", HEADER)):
        if not val or not os.path.exists(val):
            raise BenchError(f"{name} is not set or missing ({val!r})")
    if not np.isfinite(VDD) or not np.isfinite(TEMP):
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not set")
    caps = cap_units(open(NETLIST).read())
    sizes = [u for units, _ in caps.values() for u in units]

    o1 = ota(1, sizes)
    unit_f = o1["unit_f"]
    ceff = {n: sum(unit_f[u] for u in units) + cw for n, (units, cw) in caps.items()}
    o2 = ota(2)
    cp = comp()

    p = bm.Params(
        vdd=VDD, temp_c=TEMP,
        c1=ceff["c1p"], c2=ceff["c2p"],
        c3=0.5 * (ceff["c3p"] + ceff["c3n"]), c4=0.5 * (ceff["c4p"] + ceff["c4n"]),
        c5=0.5 * (ceff["c5p"] + ceff["c5n"]),
        ota1_vo=o1["vo"], ota1_ein=o1["ein"], ota2_vo=o2["vo"], ota2_ein=o2["ein"],
        ota1_gbw_hz=o1["gbw_hz"], ota1_slew_vps=o1["slew_vps"],
        ota2_gbw_hz=o2["gbw_hz"], ota2_slew_vps=o2["slew_vps"],
        t_phase_s=460e-9,
        comp_offset_v=cp["offset_v"], comp_hyst_v=cp["hyst_v"],
        ota1_noise_f=o1["noise_f"], ota1_noise_v2hz=o1["noise_v2hz"],
        ota2_noise_f=o2["noise_f"], ota2_noise_v2hz=o2["noise_v2hz"],
        avdd_noise_v2hz=0.0, vcm_noise_v2hz=0.0, ktc=True)

    # the parameters, as the model took them
    for (w, l_), c in sorted(unit_f.items()):
        fig(f"cunit_{w:g}x{l_:g}_ff".replace(".", "p"), c * 1e15)
    for n in sorted(ceff):
        fig(f"{n}_ff", ceff[n] * 1e15)
        fig(f"{n}_wire_ff", caps[n][1] * 1e15)
    fig("b1", ceff["c1p"] / ceff["c2p"])
    fig("c1", p.c3 / p.c4)
    fig("a2", 2 * p.c5 / p.c4)
    for k, o in ((1, o1), (2, o2)):
        fig(f"ota{k}_gain0_db", o["gain0_db"])
        fig(f"ota{k}_gain_08_db", o["gain16_db"])
        fig(f"ota{k}_gain_ac_db", o["gain_ac_db"])
        fig(f"ota{k}_offset_mv", o["offset_mv"])
        fig(f"ota{k}_gbw_mhz", o["gbw_hz"] / 1e6)
        fig(f"ota{k}_slew_vus", o["slew_vps"] / 1e6)
        fig(f"ota{k}_step_v", o["step_v"])
        fig(f"ota{k}_noise_1k_nv", o["noise_1k"] * 1e9)
        fig(f"ota{k}_noise_1m_nv", o["noise_1m"] * 1e9)
    fig("comp_offset_mv", cp["offset_v"] * 1e3)
    fig("comp_hyst_mv", cp["hyst_v"] * 1e3)
    fig("ktc_c1_uv", np.sqrt(K_B * (273.15 + TEMP) / p.c1) * 1e6)
    fig("avdd_noise_nv", np.sqrt(AVDD_NOISE_V2HZ) * 1e9)

    # SNDR, -3 dBFS, 2^17 cycles (the model's run_sndr), without and with the datasheet's AVDD noise
    fig("sndr_db", bm.run_sndr(p, SEED))
    fig("sndr_avdd_db", bm.run_sndr(dataclasses.replace(p, avdd_noise_v2hz=AVDD_NOISE_V2HZ), SEED))

    # model_match: the DC estimate over the same N_EST cycles, transistors and model
    worst = 0.0
    for vf in VIN_MATCH:
        v, x1, dt = loop(vf)
        tr = (bs.dc_estimate(v[SKIP:SKIP + N_EST], x1[SKIP], x1[SKIP + N_EST], N_EST) + 1) / 2
        r = bm.simulate(p, np.full(SKIP + N_EST + 2, vf * VDD), SEED)
        md = bm.dc_estimate(r["v"], r["x1"], p, SKIP, SKIP + N_EST)
        tag = int(round(vf * 100))
        fig(f"dc_tr_{tag}_pct", tr * 100)
        fig(f"dc_model_{tag}_pct", md * 100)
        worst = max(worst, abs(md - tr) * 100)
    fig("match_pct", worst)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as e:
        print(f"error: {e}", flush=True)
        sys.exit(1)
