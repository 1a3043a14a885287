#!/usr/bin/env python3
"""Tests of the loop model's own measurements.

Runs under pytest (python3 -m pytest tests/model) or alone (python3 tests/model/test_model.py), which prints one
line per failed case and `failures = N`, and exits non-zero on any failure. Fixed seeds throughout.

The textbook slope chosen: second-order noise shaping, in-band noise power against OSR, 15 dB an octave (50 dB a
decade), measured on the ideal loop (dithered by 0.1 uVrms a cycle, since the undithered spectrum is tonal) over
bands of 4, 8, 16 and 32 kHz (OSR 125 to 15.6) of one record; below 4 kHz the -3 dBFS tone's own distortion and
tones of the single-bit loop flatten the curve.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "model"))
import bismod_model as m   # noqa: E402


def ideal(vdd=3.3):
    return m.Params(vdd=vdd, temp_c=27.0, ktc=False)


def test_ideal_dc_estimate():
    """The ideal loop from reset: the DC estimate over 48 and 400 cycles is vin/VDD to 1e-9."""
    p = ideal()
    for frac in (0.25, 0.75, 0.1234, 0.5, 0.9):
        out = m.simulate(p, np.full(448, frac * p.vdd), seed=1)
        for n0, n1 in ((0, 48), (16, 64), (0, 400), (37, 437)):
            est = m.dc_estimate(out["v"], out["x1"], p, n0, n1)
            assert abs(est - frac) < 1e-9, f"vin {frac} VDD, cycles {n0}..{n1}: estimate {est}"


def test_ideal_dc_estimate_with_ratio_error():
    """With C1/C2 1 % off, the estimate (a1 = 1/4 as designed) is still within 0.3 % FS of vin/VDD over 48
    cycles: b1 = a1 cancels in the bit density, the residue term carries the 1 %."""
    p = ideal()
    p.c2 = p.c1 * 4 * 1.01
    for frac in (0.25, 0.75):
        out = m.simulate(p, np.full(48, frac * p.vdd), seed=1)
        est = m.dc_estimate(out["v"], out["x1"], p, 0, 48)
        assert abs(est - frac) * 100 < 0.3, f"vin {frac} VDD: estimate {est}"


def test_sqnr_slope_against_osr():
    """Second order: in-band noise 15 dB an octave of OSR (within 2 dB a octave), by least squares."""
    p = ideal(3.0)
    n = 2 ** 17
    k = m.coherent_bin(n)
    out = m.simulate(p, m.sine_input(p, n, -3.0, k), seed=3, dither_v=1e-7)
    bws = np.array([4e3, 8e3, 16e3, 32e3])
    noise_db = [10 * math.log10(m.sndr_db(out["v"][m.N_SETTLE:], k * m.FS / n, m.FS, bw)[1]["p_noise"])
                for bw in bws]
    slope = np.polyfit(np.log2(bws), noise_db, 1)[0]       # dB an octave of bandwidth = an octave of OSR
    assert abs(slope - 15.0) < 2.0, f"noise rises {slope:.2f} dB an octave of band (textbook 15)"


def test_sine_with_white_noise():
    """A sine of known amplitude with white noise of known power: SNDR = (A^2/2) / (sigma^2 2 bw/fs), 0.5 dB."""
    rng = np.random.default_rng(7)
    cases = ((2 ** 20, 1e3, 0.7, 1e-3), (2 ** 17, 20e3, 0.5, 3e-3), (2 ** 18, 4e3, 0.9, 1e-4))
    for n, bw, amp, sigma in cases:
        k = m.coherent_bin(n, m.FS, bw)
        v = amp * np.sin(2 * np.pi * k * np.arange(n) / n) + sigma * rng.standard_normal(n)
        got, info = m.sndr_db(v, k * m.FS / n, m.FS, bw)
        want = 10 * math.log10((amp ** 2 / 2) / (sigma ** 2 * 2 * bw / m.FS))
        assert abs(got - want) < 0.5, f"n {n}, band {bw} Hz: SNDR {got:.2f} dB, known {want:.2f} dB"
        assert abs(info["p_sig"] / (amp ** 2 / 2) - 1) < 1e-3, f"signal power {info['p_sig']} against {amp ** 2 / 2}"


def test_noise_density_doubled():
    """Doubling OTA1's white density, and then AVDD's, raises the in-band noise by 3 dB (within 0.5 dB). AVDD's
    samples enter only on v = +1, so its doubled run picks other samples: hence long records and two seeds."""
    f = np.logspace(2, 7, 11)
    base = dict(vdd=3.0, temp_c=85.0, ktc=False, ota1_gbw_hz=8e6)
    for field, make in (("ota1", lambda s: dict(ota1_noise_f=f, ota1_noise_v2hz=np.full(len(f), s))),
                        ("avdd", lambda s: dict(avdd_noise_v2hz=s))):
        s0 = 1e-13 if field == "ota1" else 2e-13     # each about 45 uVrms, the floor 7
        pw = []
        for s in (s0, 2 * s0):     # 2^19 cycles, two seeds: the estimate's own spread is about 0.2 dB
            pw.append(np.mean([m.run_sndr(m.Params(**base, **make(s)), seed=sd, n=2 ** 19, full=True)[1]["p_noise"]
                               for sd in (11, 12)]))
        rise = 10 * math.log10(pw[1] / pw[0])
        assert abs(rise - 3.01) < 0.5, f"{field}: doubling the density raised the noise by {rise:.2f} dB"


def test_supply_noise_enters_as_the_circuit_samples_it():
    """AVDD's sample moves x1 only in cycles with v = +1 (C1p on AVDD) and x2 in every cycle (one of C5p, C5n
    on AVDD); vcm's moves x1 in every cycle. The residual of each difference equation shows where."""
    p = m.Params(vdd=3.0, ktc=False, supply_noise_bw_hz=1e7)
    vin = np.full(400, 0.3 * p.vdd)
    u = 2 * vin / p.vdd - 1
    k1, k3, k5 = p.c1 / p.c2, p.c3 / p.c4, p.c5 / p.c4
    for field in ("avdd_noise_v2hz", "vcm_noise_v2hz"):
        q = m.Params(**{**p.__dict__, field: 1e-12})
        out = m.simulate(q, vin, seed=5)
        v, x1, x2 = out["v"], out["x1"], out["x2"]
        r1 = x1[1:] - x1[:-1] - k1 * (u - v)
        r2 = x2[1:] - x2[:-1] - (k3 * x1[:-1] - 2 * k5 * v)
        up = v > 0
        if field == "avdd_noise_v2hz":
            assert np.all(np.abs(r1[~up]) < 1e-12), "AVDD noise moved x1 in a cycle with v = -1"
            assert np.all(np.abs(r1[up]) > 0) and np.all(np.abs(r2) > 0), "AVDD noise missing where sampled"
        else:
            assert np.all(np.abs(r1) > 0), "vcm noise missing from a cycle"
            assert np.all(np.abs(r2) < 1e-12), "vcm noise reached x2 differentially"


def test_gain_and_settling_terms():
    """A constant gain A: Vo(n+1) (1 + (1 + C1/C2)/A) = Vo(n) (1 + 1/A) + (C1/C2) q, the textbook leaky
    integrator. Linear settling alone (GBW low enough to show): each step short by exp(-T/tau),
    tau = 1/(2 pi beta GBW), beta = C2/(C1 + C2)."""
    a_gain = 300.0
    vo = np.array([-2.0, 2.0])
    p = m.Params(vdd=3.0, ktc=False, ota1_vo=vo, ota1_ein=vo / a_gain)
    vin = np.full(200, 0.6 * p.vdd)
    u = 2 * vin / p.vdd - 1
    k = p.c1 / p.c2
    out = m.simulate(p, vin, seed=1)
    x1, v = out["x1"], out["v"]
    r = x1[1:] * (1 + (1 + k) / a_gain) - x1[:-1] * (1 + 1 / a_gain) - k * (u - v)
    assert np.max(np.abs(r)) < 1e-9, f"finite gain: residual {np.max(np.abs(r))}"
    p = m.Params(vdd=3.0, ktc=False, ota1_gbw_hz=1.5e6)
    out = m.simulate(p, vin, seed=1)
    x1, v = out["x1"], out["v"]
    tau = 1 / (2 * math.pi * p.c2 / (p.c1 + p.c2) * p.ota1_gbw_hz)
    r = x1[1:] - x1[:-1] - k * (u - v) * (1 - math.exp(-p.t_phase_s / tau))
    assert np.max(np.abs(r)) < 1e-12, f"settling: residual {np.max(np.abs(r))}"


def test_ktc_against_hand_figure():
    """kT/C alone at 250 fF, 85 C, 3.0 V: 4kT/C1 a cycle, sqrt(4kT/C1 / OSR) = 12.57 uVrms in band, within
    1 dB once the dithered quantisation floor is taken off (four seeds, power mean)."""
    n = 2 ** 17
    hand = math.sqrt(4 * m.K_B * 358.15 / 250e-15 / 500) * 1e6
    tot = np.mean([m.run_sndr(m.Params(vdd=3.0, temp_c=85.0, ktc=True), s, n=n, full=True)[1]["noise_uvrms"] ** 2
                   for s in (1, 2, 3, 4)])
    q = np.mean([m.run_sndr(m.Params(vdd=3.0, temp_c=85.0, ktc=False), s, n=n, full=True, dither_v=1e-7)[1]
                 ["noise_uvrms"] ** 2 for s in (1, 2, 3, 4)])
    own = math.sqrt(tot - q)
    assert abs(20 * math.log10(own / hand)) < 1.0, f"kT/C {own:.2f} uVrms against {hand:.2f} by hand"


def test_garbled_params_raise():
    """A NaN, an empty or uneven curve, a one-point density or a bad capacitor raises ValueError."""
    garbled = [
        dict(vdd=float("nan")),
        dict(c1=float("nan")),
        dict(c4=0.0),
        dict(temp_c=float("inf")),
        dict(ota1_gbw_hz=float("nan")),
        dict(ota1_vo=np.array([]), ota1_ein=np.array([])),
        dict(ota2_vo=np.array([-1.0, 0.0, 1.0]), ota2_ein=np.array([0.0, 0.0])),
        dict(ota1_ein=np.array([0.0, float("nan")])),
        dict(ota1_vo=np.array([1.0, -1.0])),
        dict(ota1_vo=np.array([-1.0, 1.0]), ota1_ein=np.array([1e-3, -1e-3])),     # gain of the wrong sign
        dict(ota1_noise_f=np.array([1e3]), ota1_noise_v2hz=np.array([1e-15])),
        dict(ota2_noise_f=np.array([1e3, 1e4]), ota2_noise_v2hz=np.array([1e-15, float("nan")])),
        dict(avdd_noise_v2hz=float("nan")),
        dict(avdd_noise_v2hz=-1e-12),
        dict(comp_offset_v=None),
        dict(ktc="yes"),
        dict(avdd_noise_v2hz=1e-12),            # supply noise with no sampled band (GBW infinite, no bw given)
    ]
    for kw in garbled:
        p = m.Params(**kw)
        try:
            m.simulate(p, np.full(8, 1.0), seed=1)
        except ValueError:
            continue
        raise AssertionError(f"Params({kw}) did not raise")


def test_full_record_runs():
    """A 2^17 record of the loop with every error term on runs and gives a finite SNDR (its time is printed by
    the bench, not judged here: limits are by count, not by seconds)."""
    p = m.budget_params_ss_hot()
    s = m.run_sndr(p, seed=1)
    assert math.isfinite(s), f"sndr {s}"


def main():
    tests = [(name, fn) for name, fn in sorted(globals().items()) if name.startswith("test_") and callable(fn)]
    failures = 0
    for name, fn in tests:
        try:
            fn()
        except Exception as exc:              # a test that errors counts as failed
            failures += 1
            print(f"FAIL {name}: {type(exc).__name__}: {exc}")
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
