"""BISMOD loop model, STAND-IN (branch hB only): the interface of the loop model with an almost ideal loop.

The real model is helper hM's (model/bismod_model.py on branch hM); this file only lets benches/model.py run end
to end. It takes the coefficients from the capacitors, OTA1's DC gain at zero swing as a leak, the comparator's
offset, and white noise from the densities; it ignores settling, the gain curve's shape, flicker noise and the
rail-selected sampling of AVDD noise (applied here to every phase 2, with the sign of v).

Normalised loop (u = 2 vin/VDD - 1, x = (V(outp) - V(outn))/(VDD/2), v = +/-1):
    x1(n+1) = p1 x1(n) + b1 u(n) - a1 v(n) + e1(n)      x2(n+1) = p2 x2(n) + c1 x1(n) - a2 v(n) + e2(n)
    v(n) = sign(x2(n) - offset)
"""
from dataclasses import dataclass, field

import numpy as np

K_B = 1.380649e-23


@dataclass
class Params:
    vdd: float = 3.3
    temp_c: float = 27.0
    c1: float = 250e-15
    c2: float = 1000e-15
    c3: float = 200e-15
    c4: float = 600e-15
    c5: float = 75e-15
    ota1_vo: np.ndarray = field(default_factory=lambda: np.zeros(0))
    ota1_ein: np.ndarray = field(default_factory=lambda: np.zeros(0))
    ota2_vo: np.ndarray = field(default_factory=lambda: np.zeros(0))
    ota2_ein: np.ndarray = field(default_factory=lambda: np.zeros(0))
    ota1_gbw_hz: float = 1e12
    ota1_slew_vps: float = 1e15
    ota2_gbw_hz: float = 1e12
    ota2_slew_vps: float = 1e15
    t_phase_s: float = 460e-9
    comp_offset_v: float = 0.0
    comp_hyst_v: float = 0.0
    ota1_noise_f: np.ndarray = field(default_factory=lambda: np.zeros(0))
    ota1_noise_v2hz: np.ndarray = field(default_factory=lambda: np.zeros(0))
    ota2_noise_f: np.ndarray = field(default_factory=lambda: np.zeros(0))
    ota2_noise_v2hz: np.ndarray = field(default_factory=lambda: np.zeros(0))
    avdd_noise_v2hz: float = 0.0
    vcm_noise_v2hz: float = 0.0
    ktc: bool = True


def _gain(vo, ein):
    """DC gain at zero swing from the input error curve (infinite when none is given)."""
    if len(vo) < 3:
        return np.inf
    k = np.polyfit(vo, ein, 1)[0]
    return np.inf if k == 0 else abs(1.0 / k)


def _white(f, s):
    """The white part of a density: its value at the highest frequency given (0 when none)."""
    return float(s[-1]) if len(s) else 0.0


def simulate(p, u, seed):
    u = np.asarray(u, dtype=float)
    n = len(u)
    rng = np.random.default_rng(seed)
    b1 = a1 = p.c1 / p.c2
    c1 = p.c3 / p.c4
    a2 = 2 * p.c5 / p.c4
    g1, g2 = _gain(p.ota1_vo, p.ota1_ein), _gain(p.ota2_vo, p.ota2_ein)
    p1 = 1.0 - (1.0 / g1) * (1 + p.c1 / p.c2) if np.isfinite(g1) else 1.0
    p2 = 1.0 - (1.0 / g2) * (1 + (p.c3 + p.c5) / p.c4) if np.isfinite(g2) else 1.0
    s = p.vdd / 2                                   # volts per normalised unit
    # input-referred noise a cycle, in normalised units at x1's input (kT/C of both phases, both sides; OTA1's
    # white density over half the clock's band, folded; AVDD noise on C1p in phase 2)
    kt = K_B * (273.15 + p.temp_c)
    var = 0.0
    if p.ktc:
        var += 2 * 2 * kt / p.c1
    var += _white(p.ota1_noise_f, p.ota1_noise_v2hz) * 0.5e6 * (1 + p.c2 / p.c1) ** 2 / 4
    var += p.avdd_noise_v2hz * 0.5e6 + p.vcm_noise_v2hz * 0.5e6
    sig = np.sqrt(var) / s
    e1 = rng.standard_normal(n) * sig * b1
    uu = 2 * u / p.vdd - 1
    v = np.zeros(n)
    x1 = np.zeros(n + 1)
    x2 = np.zeros(n + 1)
    off = p.comp_offset_v / s
    for k in range(n):
        v[k] = 1.0 if x2[k] > off else -1.0
        x1[k + 1] = p1 * x1[k] + b1 * uu[k] - a1 * v[k] + e1[k]
        x2[k + 1] = p2 * x2[k] + c1 * x1[k] - a2 * v[k]
    return dict(v=v, x1=x1, x2=x2)


def dc_estimate(v, x1, p, n0, n1):
    """The transistor benches' estimate (benches/bitstream.py), as a fraction of VDD:
    u_est = mean(v(n0..n1-1)) + (x1(n1) - x1(n0)) / (a1 (n1 - n0)), a1 = 1/4; fraction = (u_est + 1)/2."""
    n = n1 - n0
    u_est = float(np.mean(v[n0:n1]) + (x1[n1] - x1[n0]) / (0.25 * n))
    return (u_est + 1) / 2


def sndr_db(v, fin_hz, fs_hz=1e6, bw_hz=1e3):
    """SNDR in 0 < f <= bw by a Blackman-Harris (4-term) windowed FFT of v: the signal is the bins within 3 of
    the input's bin; DC and the 3 bins above it are left out; the rest up to bw is noise and distortion."""
    v = np.asarray(v, dtype=float) - np.mean(v)
    n = len(v)
    w = _bh4(n)
    sp = np.abs(np.fft.rfft(v * w)) ** 2
    kin = int(round(fin_hz / fs_hz * n))
    kbw = int(np.floor(bw_hz / fs_hz * n))
    sig = sp[max(kin - 3, 0):kin + 4].sum()
    mask = np.zeros(len(sp), bool)
    mask[4:kbw + 1] = True
    mask[max(kin - 3, 0):kin + 4] = False
    noise = sp[mask].sum()
    return 10 * np.log10(sig / noise), dict(kin=kin, kbw=kbw, n=n, window="blackman-harris-4")


def _bh4(n):
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    k = np.arange(n) * 2 * np.pi / n
    return a[0] - a[1] * np.cos(k) + a[2] * np.cos(2 * k) - a[3] * np.cos(3 * k)


def run_sndr(p, seed, n=2 ** 17, amp_dbfs=-3):
    fs = 1e6
    kin = 67                                         # a prime number of cycles, about 511 Hz at 2^17
    fin = kin * fs / n
    amp = 10 ** (amp_dbfs / 20) * p.vdd / 2
    t = np.arange(n)
    u = p.vdd / 2 + amp * np.sin(2 * np.pi * fin * t / fs)
    r = simulate(p, u, seed)
    return sndr_db(r["v"], fin, fs)[0]
