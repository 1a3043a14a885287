#!/usr/bin/env python3
"""BISMOD loop model: the CIFB difference equations with each error and noise term beside its source.

The loop (architecture, "Loop, scaling and timing"), in normalised units:

    x1(n+1) = x1(n) + b1 u(n) - a1 v(n)        b1 = a1 = C1/C2 = 1/4
    x2(n+1) = x2(n) + c1 x1(n) - a2 v(n)       c1 = C3/C4 = 1/3,  a2 = 2 C5/C4 = 1/4
    v(n) = +1 if x2(n) > 0 else -1             u = (vin - vcm)/(VDD/2) = 2 vin/VDD - 1,  x = Vdiff/(VDD/2)

The model runs in volts (each integrator's differential output Vo, so that the OTA curves apply as measured)
and returns the normalised states. One cycle n, as the circuit runs it:

  comparator   v(n) = +1 if Vo2(n) > Vos - (Vhyst/2) v(n-1) else -1; v(0) = -1 (the wake's forced first bit)
  int1         C1p takes vin - vcm1 in phase 1 and Vrail - vcm2 in phase 2; C1n holds nothing in phase 1
               and takes vcm2 on its left plate in phase 2, so the differential packet is
               q1(n) = vin(n) - Vrail(n) - (vcm1(n) - vcm2(n)) + en1(n)     (volts at C1's input)
               Vrail = AVDD + navdd(n) for v = +1 (C1p on AVDD), VSS = 0 for v = -1 (R10, case 2)
  int2         C3 takes Vo1(n) in phase 1; C5p and C5n take opposite rails in phase 2 (vcm cancels):
               q2(n) = (C3/C4) Vo1(n) - (C5/C4) v(n) (AVDD + navdd(n)) + en2(n)   (volts at Vo2)
  finite gain  the summing node sits at -ein(Vo) (case 1: ein against Vo, as the OTA bench measures it;
               ein = V(inp) - V(inn) of the OTA for Vo = V(outp) - V(outn), and int1 and int2 tie sumn to inp,
               sump to inn, so V(sump) - V(sumn) = -ein; an ein(0) = e0 reads as -e0 at vin);
               charge kept on the summing node through phase 2 gives the static target Vt of each integrator,
                   Vt = Vo(n) + k q + ein(Vo(n)) - (1 + Cs/Ci) ein(Vt)       (k = C1/C2 for int1, Cs = C1;
               int2: the q above is already in output volts, Cs = C3 + C5, Ci = C4), solved by fixed point
  settling     Vo(n+1) = Vo(n) + s - err(s), s = Vt - Vo(n), the phase-2 step, with tau = 1/(2 pi beta GBW),
               beta = Ci/(Ci + Cs), and slew SR over t_phase:
                   s/tau <= SR:      err = s exp(-T/tau)                       (linear)
                   t0 = |s|/SR - tau < T: err = sign(s) SR tau exp(-(T - t0)/tau) (slews for t0, then linear)
                   otherwise:        err = s - sign(s) SR T                    (slews through the phase)

Noise, each source drawn from its own child of numpy's SeedSequence(seed), so that a source switched on or off
leaves the others' sequences unchanged:
  kT/C       int1: kT/C1 on each side in each phase, 4 kT/C1 differential a cycle at C1's input (the switches'
             share; the OTA's share of phase 2 is its own density below, not counted twice). int2: 4 kT (C3 + C5)
             of charge a cycle, (C3 + C5)/C4 times its 4 kT/(C3 + C5) at Vo2.
  OTA        the input-referred density from .noise, fitted as S(f) = Sw + Kf/f (relative least squares over the
             points below 1 MHz). White part: sampled at the end of phase 2 through the closed loop, a single pole
             at beta GBW, noise bandwidth (pi/2) beta GBW: one independent sample a cycle of variance
             Sw (pi/2) beta GBW; its in-band density 2 Sw (pi/2) beta GBW / fs is the folded density. Flicker
             part: a seeded sequence at the cycle rate with one-sided density Kf/f, white Gaussian noise shaped
             by sqrt(Kf/f fs/2) in the FFT domain (bin 0 set to zero), so it holds 1/f down to fs/N. Both enter
             as the summing node's voltage at C1's input (int1) or as (C3 + C5)/C4 of it at Vo2 (int2).
  AVDD, vcm  white densities over the sampled band, one sample a phase of variance S B, with B the noise
             bandwidth of the phase-2 charge transfer, (pi/2) beta1 GBW1 (or supply_noise_bw_hz if given).
             AVDD: the sample of phase 2 enters int1 only when v = +1 (C1p on AVDD; VSS is the ground), and
             int2's DAC every cycle as v navdd (one of C5p, C5n is on AVDD). vcm: C1p's right plate takes it in
             phase 1 and C1n's left plate in phase 2, so int1 sees vcm1 - vcm2 every cycle whatever v is (a DC
             vcm cancels, the ratiometric point); int2 sees vcm only as common mode.

The DC estimate is the transistor benches' own (their shared cycle reader's dc_estimate): mean(v(n0..n1-1)) + (x1(n1) - x1(n0))/(a1 N)
with the design's a1 = 1/4, N = n1 - n0, as a fraction of VDD: (u_est + 1)/2.

SNDR: a 7-term Blackman-Harris window; the signal's bins are its bin +/-7 (the window's main lobe), bins 0 to
7 are DC's; every other bin up to bw N/fs is noise and distortion, and the noise is their mean power a bin times
bw N/fs (the band's bins, so that the bins given to the signal and DC count as the band's average). Noise is an
estimate from .noise, since ngspice has no periodic noise analysis; the model says so wherever it prints.

Run as a script: prints the ideal loop's SNDR and the noise breakdown at the architecture's ss_hot budget.
"""
import math
import sys
import time
from dataclasses import dataclass, field, fields

import numpy as np

K_B = 1.380649e-23
A1_DESIGN = 0.25          # the a1 of the DC estimate, as the transistor benches use it
FS = 1e6                  # clock, Hz
BW = 1e3                  # signal band, Hz
N_SETTLE = 1024           # cycles run before a record, then dropped

# 7-term Blackman-Harris (minimum side lobe, -180 dB); main lobe +/-7 bins
BH7 = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
       0.01081174209837, 0.00077658482522, 0.00001388721735)
LOBE = 7                  # bins either side of a tone that its main lobe holds
DC_BINS = LOBE + 1        # bins 0..7 belong to DC


def _zeros_curve():
    return np.array([-4.0, 4.0])


def _zeros_err():
    return np.array([0.0, 0.0])


def _empty():
    return np.array([])


@dataclass
class Params:
    """Every field in SI units; the defaults are an ideal loop at 3.3 V (kT/C on, as the interface asks)."""
    vdd: float = 3.3                       # V, AVDD: the reference and the state unit (VDD/2)
    temp_c: float = 27.0                   # C, for kT/C
    c1: float = 250e-15                    # F, C1 one side, effective (2 x 125 fF)
    c2: float = 1000e-15                   # F, C2 one side (8 x 125 fF)
    c3: float = 200e-15                    # F, C3 (8 x 25 fF)
    c4: float = 600e-15                    # F, C4 (24 x 25 fF)
    c5: float = 75e-15                     # F, C5 (3 x 25 fF)
    ota1_vo: np.ndarray = field(default_factory=_zeros_curve)   # V, differential output
    ota1_ein: np.ndarray = field(default_factory=_zeros_err)    # V, V(inp) - V(inn) at that output (ideal: 0)
    ota2_vo: np.ndarray = field(default_factory=_zeros_curve)
    ota2_ein: np.ndarray = field(default_factory=_zeros_err)
    ota1_gbw_hz: float = math.inf          # on its phase-2 network
    ota1_slew_vps: float = math.inf        # V/s, differential output
    ota2_gbw_hz: float = math.inf
    ota2_slew_vps: float = math.inf
    t_phase_s: float = 460e-9              # time for phase-2 settling
    comp_offset_v: float = 0.0             # V, at x2's differential output
    comp_hyst_v: float = 0.0               # V, full width
    ota1_noise_f: np.ndarray = field(default_factory=_empty)     # Hz
    ota1_noise_v2hz: np.ndarray = field(default_factory=_empty)  # V^2/Hz, input-referred (empty: noiseless)
    ota2_noise_f: np.ndarray = field(default_factory=_empty)
    ota2_noise_v2hz: np.ndarray = field(default_factory=_empty)
    avdd_noise_v2hz: float = 0.0           # V^2/Hz, white over the sampled band (R10, case 2)
    vcm_noise_v2hz: float = 0.0            # V^2/Hz, white over the sampled band
    ktc: bool = True                       # kT/C of both sides and both phases at temp_c
    supply_noise_bw_hz: float = 0.0        # Hz, noise bandwidth of AVDD and vcm samples; 0: (pi/2) beta1 GBW1


# ---- checks: a garbled field raises, naming the field

def _scalar(p, name, lo=-math.inf, allow_inf=False, positive=False):
    x = getattr(p, name)
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"Params.{name} is not a number: {getattr(p, name)!r}")
    if math.isnan(x) or (math.isinf(x) and not allow_inf):
        raise ValueError(f"Params.{name} is {x}")
    if positive and not x > 0:
        raise ValueError(f"Params.{name} must be positive, is {x}")
    if x < lo:
        raise ValueError(f"Params.{name} must be at least {lo}, is {x}")
    return x


def _array(p, name):
    x = np.asarray(getattr(p, name), dtype=float).ravel()
    if not np.all(np.isfinite(x)):
        raise ValueError(f"Params.{name} holds a NaN or an infinity")
    return x


def _curve(p, vo_name, e_name):
    vo, e = _array(p, vo_name), _array(p, e_name)
    if len(vo) < 2 or len(vo) != len(e):
        raise ValueError(f"Params.{vo_name} and {e_name} must be curves of the same length, 2 points or more "
                         f"(have {len(vo)} and {len(e)}; an ideal OTA is two points of zeros)")
    if not np.all(np.diff(vo) > 0):
        raise ValueError(f"Params.{vo_name} must rise strictly")
    if np.polyfit(vo, e, 1)[0] < 0:
        raise ValueError(f"Params.{e_name} falls against {vo_name}: the convention is ein = vo/A, rising for a "
                         f"positive gain (a falling curve would make the integrator grow, not leak)")
    return vo, e


def _density(p, f_name, s_name):
    f, s = _array(p, f_name), _array(p, s_name)
    if len(f) != len(s):
        raise ValueError(f"Params.{f_name} and {s_name} differ in length ({len(f)} and {len(s)})")
    if len(f) == 1:
        raise ValueError(f"Params.{f_name}: one point is no density (empty: noiseless)")
    if len(f) and (np.any(f <= 0) or np.any(s < 0)):
        raise ValueError(f"Params.{f_name} must be positive and {s_name} not negative")
    return f, s


def check(p):
    """Validate every field; returns nothing, raises ValueError on the first garbled one."""
    if not isinstance(p, Params):
        raise TypeError("p must be a Params")
    _scalar(p, "vdd", positive=True)
    _scalar(p, "temp_c", lo=-273.15)
    for name in ("c1", "c2", "c3", "c4", "c5", "t_phase_s"):
        _scalar(p, name, positive=True)
    for name in ("ota1_gbw_hz", "ota1_slew_vps", "ota2_gbw_hz", "ota2_slew_vps"):
        _scalar(p, name, allow_inf=True, positive=True)
    _scalar(p, "comp_offset_v")
    _scalar(p, "comp_hyst_v", lo=0.0)
    _scalar(p, "avdd_noise_v2hz", lo=0.0)
    _scalar(p, "vcm_noise_v2hz", lo=0.0)
    _scalar(p, "supply_noise_bw_hz", lo=0.0)
    if not isinstance(p.ktc, (bool, np.bool_)):
        raise ValueError(f"Params.ktc must be True or False, is {p.ktc!r}")
    _curve(p, "ota1_vo", "ota1_ein")
    _curve(p, "ota2_vo", "ota2_ein")
    _density(p, "ota1_noise_f", "ota1_noise_v2hz")
    _density(p, "ota2_noise_f", "ota2_noise_v2hz")


# ---- the pieces of the error terms

def split_density(f, s, f_max=1e6):
    """S(f) = Sw + Kf/f by least squares on the relative error, over the points up to f_max (all if fewer than
    two there). Returns (Sw in V^2/Hz, Kf in V^2); both 0 for an empty density."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    if len(f) == 0 or not np.any(s > 0):
        return 0.0, 0.0
    use = (f <= f_max) & (s > 0)
    if use.sum() < 2:
        use = s > 0
    f, s = f[use], s[use]
    a = np.column_stack([1.0 / s, 1.0 / (f * s)])
    sw, kf = np.linalg.lstsq(a, np.ones(len(f)), rcond=None)[0]
    if kf < 0:                           # no flicker in the data: white alone
        sw, kf = 1.0 / np.mean(1.0 / s), 0.0
    elif sw < 0:                         # flicker alone
        sw, kf = 0.0, float(np.sum(1.0 / f / s) / np.sum(1.0 / (f * s) ** 2))
    return float(sw), float(kf)


def flicker_sequence(rng, n, kf, fs=FS):
    """n samples at rate fs with one-sided density kf/f: white noise shaped by sqrt(kf/f fs/2), bin 0 zero."""
    if kf <= 0:
        return np.zeros(n)
    spec = np.fft.rfft(rng.standard_normal(n))
    f = np.fft.rfftfreq(n, 1.0 / fs)
    h = np.zeros_like(f)
    h[1:] = np.sqrt(kf / f[1:] * fs / 2)
    return np.fft.irfft(spec * h, n)


class _Gain:
    """ein(Vo) from a measured curve: a uniform table inside the sweep, the end slopes beyond it."""

    def __init__(self, vo, e, points=4001):
        self.ideal = not np.any(e)
        self.v0, self.v1 = float(vo[0]), float(vo[-1])
        self.step = (self.v1 - self.v0) / (points - 1)
        self.tab = np.interp(np.linspace(self.v0, self.v1, points), vo, e).tolist()
        self.s0 = (e[1] - e[0]) / (vo[1] - vo[0])
        self.s1 = (e[-1] - e[-2]) / (vo[-1] - vo[-2])
        self.e0, self.e1 = float(e[0]), float(e[-1])
        self.last = points - 1

    def __call__(self, vo):
        if vo <= self.v0:
            return self.e0 + self.s0 * (vo - self.v0)
        if vo >= self.v1:
            return self.e1 + self.s1 * (vo - self.v1)
        t = (vo - self.v0) / self.step
        i = int(t)
        if i >= self.last:
            return self.tab[-1]
        return self.tab[i] + (t - i) * (self.tab[i + 1] - self.tab[i])


def _static(ein, vo, dq, g):
    """Vt = vo + dq + ein(vo) - g ein(Vt): the charge kept on the summing node, solved by fixed point."""
    if ein.ideal:
        return vo + dq
    a = vo + dq + ein(vo)
    vt = a - g * ein(a)
    for _ in range(4):
        vt_new = a - g * ein(vt)
        if abs(vt_new - vt) < 1e-12:
            return vt_new
        vt = vt_new
    return vt


def _settling(gbw, slew, beta, t):
    """err(s) of the phase-2 step s: exponential at tau = 1/(2 pi beta GBW), slew-limited above s/tau = SR."""
    tau = 0.0 if math.isinf(gbw) else 1.0 / (2 * math.pi * beta * gbw)
    if tau == 0.0 and math.isinf(slew):
        return None
    lin = math.exp(-t / tau) if tau > 0 else 0.0

    def err(s):
        mag = abs(s)
        if mag == 0.0:
            return 0.0
        if mag <= slew * tau:                         # linear from the start
            return s * lin
        t0 = mag / slew - tau                         # time spent slewing
        sgn = 1.0 if s > 0 else -1.0
        if t0 < t:
            return sgn * slew * tau * (math.exp(-(t - t0) / tau) if tau > 0 else 0.0)
        return s - sgn * slew * t                    # slewing all through the phase
    return err


def _supply_bw(p):
    if p.supply_noise_bw_hz > 0:
        return p.supply_noise_bw_hz
    if math.isinf(p.ota1_gbw_hz):
        raise ValueError("AVDD or vcm noise needs a finite sampled band: set ota1_gbw_hz or supply_noise_bw_hz")
    return math.pi / 2 * p.c2 / (p.c1 + p.c2) * p.ota1_gbw_hz


def _ota_noise(rng_w, rng_f, n, f, s, gbw, beta, which):
    """The OTA's input-referred noise at the summing node, one value a cycle (white sampled + flicker)."""
    sw, kf = split_density(f, s)
    out = np.zeros(n)
    if sw > 0:
        if math.isinf(gbw):
            raise ValueError(f"{which}'s white noise needs a finite GBW for its sampled band")
        out += math.sqrt(sw * math.pi / 2 * beta * gbw) * rng_w.standard_normal(n)
    out += flicker_sequence(rng_f, n, kf)
    return out


# ---- the loop

def simulate(p, u, seed, x1_0=0.0, x2_0=0.0, dither_v=0.0):
    """Run the loop on vin = u (volts, one value a cycle). Returns dict(v=v(0..n-1) in +/-1,
    x1=x1(0..n), x2=x2(0..n) normalised to VDD/2), x read at the end of phase 1 of each cycle.
    x1_0, x2_0: the states at the start (0: released from hold). dither_v: white noise of that rms a cycle at
    C1's input, a test input only (an ideal loop's spectrum is tonal: a dither of 0.1 uV shows its true floor)."""
    check(p)
    vin = np.asarray(u, dtype=float).ravel()
    if not np.all(np.isfinite(vin)):
        raise ValueError("u holds a NaN or an infinity")
    n = len(vin)
    vdd, half = float(p.vdd), float(p.vdd) / 2
    k1 = p.c1 / p.c2                          # b1 = a1 = C1/C2 (the same capacitor carries input and feedback)
    k3 = p.c3 / p.c4                          # c1 = C3/C4
    k5 = p.c5 / p.c4                          # a2 = 2 C5/C4
    g1 = 1 + p.c1 / p.c2                      # summing-node charge factor of int1 (Cs = C1)
    g2 = 1 + (p.c3 + p.c5) / p.c4             # of int2 (Cs = C3 + C5)
    beta1 = p.c2 / (p.c1 + p.c2)              # feedback factors in phase 2
    beta2 = p.c4 / (p.c3 + p.c4 + p.c5)
    ein1 = _Gain(*_curve(p, "ota1_vo", "ota1_ein"))
    ein2 = _Gain(*_curve(p, "ota2_vo", "ota2_ein"))
    err1 = _settling(p.ota1_gbw_hz, p.ota1_slew_vps, beta1, p.t_phase_s)
    err2 = _settling(p.ota2_gbw_hz, p.ota2_slew_vps, beta2, p.t_phase_s)

    # noise, one independent stream a source
    r = [np.random.default_rng(s) for s in np.random.SeedSequence(seed).spawn(10)]
    kt = K_B * (p.temp_c + 273.15)
    en1 = np.zeros(n)                         # volts at C1's input
    en2 = np.zeros(n)                         # volts at Vo2
    if p.ktc:
        en1 += math.sqrt(4 * kt / p.c1) * r[0].standard_normal(n)
        en2 += (p.c3 + p.c5) / p.c4 * math.sqrt(4 * kt / (p.c3 + p.c5)) * r[1].standard_normal(n)
    f1, s1 = _density(p, "ota1_noise_f", "ota1_noise_v2hz")
    f2, s2 = _density(p, "ota2_noise_f", "ota2_noise_v2hz")
    en1 += _ota_noise(r[2], r[3], n, f1, s1, p.ota1_gbw_hz, beta1, "OTA1")
    en2 += (p.c3 + p.c5) / p.c4 * _ota_noise(r[4], r[5], n, f2, s2, p.ota2_gbw_hz, beta2, "OTA2")
    if dither_v > 0:
        en1 += dither_v * r[9].standard_normal(n)
    navdd = np.zeros(n)
    if p.avdd_noise_v2hz > 0:
        navdd = math.sqrt(p.avdd_noise_v2hz * _supply_bw(p)) * r[6].standard_normal(n)
    if p.vcm_noise_v2hz > 0:
        sig = math.sqrt(p.vcm_noise_v2hz * _supply_bw(p))
        en1 -= sig * (r[7].standard_normal(n) - r[8].standard_normal(n))     # -(vcm1 - vcm2)

    vin_l, en1_l, en2_l, navdd_l = vin.tolist(), en1.tolist(), en2.tolist(), navdd.tolist()
    vo1 = np.empty(n + 1)
    vo2 = np.empty(n + 1)
    v = np.empty(n)
    a, b = x1_0 * half, x2_0 * half
    vo1[0], vo2[0] = a, b
    thr0, hh = float(p.comp_offset_v), float(p.comp_hyst_v) / 2
    vprev = -1.0
    for i in range(n):
        # comparator: latched at the fall of phase 1 on Vo2(n)
        vv = -1.0 if i == 0 else (1.0 if b > thr0 - hh * vprev else -1.0)
        rail = vdd + navdd_l[i]                                    # AVDD as sampled in this phase 2
        # int1: C1p's packet vin - Vrail (VSS = 0 for v = -1), noise at C1's input
        q1 = vin_l[i] - (rail if vv > 0 else 0.0) + en1_l[i]
        t1 = _static(ein1, a, k1 * q1, g1)
        # int2: C3's sample of Vo1(n), the DAC's opposite rails, noise at Vo2
        q2 = k3 * a - k5 * vv * rail + en2_l[i]
        t2 = _static(ein2, b, q2, g2)
        if err1 is not None:
            t1 -= err1(t1 - a)
        if err2 is not None:
            t2 -= err2(t2 - b)
        v[i], vprev = vv, vv
        a, b = t1, t2
        vo1[i + 1], vo2[i + 1] = a, b
    return dict(v=v, x1=vo1 / half, x2=vo2 / half)


def dc_estimate(v, x1, p, n0, n1):
    """The transistor benches' estimate over cycles n0..n1-1, as a fraction of VDD:
    u_est = mean(v(n0..n1-1)) + (x1(n1) - x1(n0)) / (a1 N), a1 = 1/4 as designed; returns (u_est + 1)/2."""
    n = n1 - n0
    if n <= 0:
        raise ValueError("n1 must exceed n0")
    u_est = float(np.mean(np.asarray(v)[n0:n1]) + (x1[n1] - x1[n0]) / (A1_DESIGN * n))
    return (u_est + 1) / 2


# ---- SNDR

def blackman_harris7(n):
    k = np.arange(n) * 2 * np.pi / n
    return sum((-1) ** j * c * np.cos(j * k) for j, c in enumerate(BH7))


def sndr_db(v, fin_hz, fs_hz=FS, bw_hz=BW):
    """SNDR of the record v in 0..bw_hz, for a coherent tone at fin_hz (its bin is fin N/fs, rounded).
    Window: 7-term Blackman-Harris. Bins: DC 0..7, signal k_sig-7..k_sig+7, noise and distortion every other bin
    up to floor(bw N/fs); noise power = their mean a bin x bw N/fs. Powers are mean squares in v's units."""
    v = np.asarray(v, dtype=float)
    n = len(v)
    w = blackman_harris7(n)
    spec = np.abs(np.fft.rfft((v - v.mean()) * w)) ** 2 * 2 / (n * np.sum(w ** 2))   # power a bin
    k_sig = int(round(fin_hz * n / fs_hz))
    k_bw = int(math.floor(bw_hz * n / fs_hz))
    if k_sig - LOBE < DC_BINS or k_sig + LOBE > k_bw:
        raise ValueError(f"the tone's bins {k_sig - LOBE}..{k_sig + LOBE} are not inside the band's {DC_BINS}..{k_bw}")
    sig_bins = np.arange(k_sig - LOBE, k_sig + LOBE + 1)
    noise_bins = np.array([k for k in range(DC_BINS, k_bw + 1) if abs(k - k_sig) > LOBE])
    p_sig = float(spec[sig_bins].sum())
    p_noise = float(spec[noise_bins].mean() * bw_hz * n / fs_hz)
    harm = {}
    for h in range(2, 6):
        kh = h * k_sig
        if kh <= k_bw:                                 # its lobe's bins inside the band
            harm[h] = float(spec[kh - LOBE:min(kh + LOBE, k_bw) + 1].sum())
    info = dict(window="blackman-harris-7", n=n, k_sig=k_sig, signal_bins=(int(sig_bins[0]), int(sig_bins[-1])),
                dc_bins=(0, DC_BINS - 1), band_bins=k_bw, noise_bins=len(noise_bins), p_sig=p_sig,
                p_noise=p_noise, harmonics=harm, spectrum=spec)
    return 10 * math.log10(p_sig / p_noise), info


def coherent_bin(n, fs_hz=FS, bw_hz=BW):
    """An odd bin near a third of the band (odd: prime to a power-of-two record, so every sample differs)."""
    x = bw_hz / 3 * n / fs_hz
    return int(2 * math.floor(x / 2) + 1)


def sine_input(p, n, amp_dbfs, k, n_settle=N_SETTLE):
    """vin for n_settle + n cycles: vcm + A sin, A = 10^(dBFS/20) VDD/2, coherent over the last n."""
    i = np.arange(-n_settle, n)
    return p.vdd / 2 + 10 ** (amp_dbfs / 20) * p.vdd / 2 * np.sin(2 * np.pi * k * i / n)


def run_sndr(p, seed, n=2 ** 17, amp_dbfs=-3.0, bw_hz=BW, full=False, dither_v=0.0):
    """SNDR in 1 kHz of the loop at amp_dbfs, a coherent tone near a third of the band, N_SETTLE cycles
    dropped first. full=True returns (sndr, info) with info's noise in volts at vin (uvrms)."""
    k = coherent_bin(n, FS, bw_hz)
    out = simulate(p, sine_input(p, n, amp_dbfs, k), seed, dither_v=dither_v)
    s, info = sndr_db(out["v"][N_SETTLE:], k * FS / n, FS, bw_hz)
    if not full:
        return s
    info["noise_uvrms"] = math.sqrt(info["p_noise"]) * p.vdd / 2 * 1e6
    info["x1_peak"] = float(np.max(np.abs(out["x1"][N_SETTLE:])))
    info["x2_peak"] = float(np.max(np.abs(out["x2"][N_SETTLE:])))
    return s, info


# ---- the architecture's ss_hot budget, as model parameters

def budget_params_ss_hot():
    """Parameters that put each budget line of the architecture's "Budgets" (noise at ss_hot: 3.0 V, 85 C)
    at its value by hand; the model then gives each line's own figure. Densities from the budget's rms:
      OTA1 thermal 10 uVrms sampled and folded:  Sw = (10 uV)^2 / (2 (pi/2) beta1 GBW bw/fs), GBW 8 MHz
      OTA1 flicker 25 uVrms in 1 Hz to 1 kHz:   Kf = (25 uV)^2 / ln(1000)
      OTA2: the same shape at four times OTA1's density (half the current, a hand figure; budget 2 uVrms)
      distortion: OTA1's gain 60 dB at 0 falling to 50 dB at +/-1.6 V differential (the OTA budget's floor)
      comparator: 10 mV offset, 2 mV hysteresis (hand figures); settling: GBW 8 MHz, slew 5 V/us (budget)
      AVDD: 36 uVrms in 1 Hz to 1 kHz as a white density, (36 uV)^2 / 1 kHz, over the sampled band."""
    beta1 = 0.8
    gbw = 8e6
    sw1 = (10e-6) ** 2 / (2 * math.pi / 2 * beta1 * gbw * BW / FS)
    kf1 = (25e-6) ** 2 / math.log(1000)
    f = np.logspace(0, 7, 71)
    vo = np.linspace(-1.6, 1.6, 33)
    cubic = (10 ** 0.5 - 1) / (3 * 1.6 ** 2)          # slope 1/A0 (1 + 3 c vo^2): 60 dB at 0, 50 dB at 1.6 V
    ein1 = vo / 1000 * (1 + cubic * vo ** 2)
    return Params(vdd=3.0, temp_c=85.0, ota1_vo=vo, ota1_ein=ein1, ota2_vo=vo, ota2_ein=ein1,
                  ota1_gbw_hz=gbw, ota1_slew_vps=5e6, ota2_gbw_hz=gbw / 2, ota2_slew_vps=2.5e6,
                  comp_offset_v=10e-3, comp_hyst_v=2e-3,
                  ota1_noise_f=f, ota1_noise_v2hz=sw1 + kf1 / f,
                  ota2_noise_f=f, ota2_noise_v2hz=4 * (sw1 + kf1 / f),
                  avdd_noise_v2hz=(36e-6) ** 2 / 1e3, ktc=True)


def ideal_params(vdd=3.0, temp_c=85.0):
    return Params(vdd=vdd, temp_c=temp_c, ktc=False)


BUDGET_UVRMS = {"kT/C": 12.6, "OTA1 thermal (sampled, folded)": 10.0, "OTA1 flicker": 25.0,
                "OTA2 thermal and flicker": 2.0, "OTA1 gain curve (distortion)": 10.0, "quantisation": 5.0}


def noise_breakdown(seeds=(1, 2, 3, 4), n=2 ** 17):
    """Each budget line alone on the ideal loop at 3.0 V, 85 C, -3 dBFS: (name, SNDR dB, total uVrms,
    own uVrms), totals the power mean over the seeds, own = sqrt(total^2 - quantisation^2). The quantisation
    line is the ideal loop with 0.1 uVrms of dither a cycle: undithered, its spectrum is tonal and its floor a
    matter of luck (the first line shows it)."""
    b = budget_params_ss_hot()
    base = ideal_params(3.0, 85.0)
    sw1, kf1 = split_density(b.ota1_noise_f, b.ota1_noise_v2hz)
    everything = {f.name: getattr(b, f.name) for f in fields(b)}
    lines = [
        ("ideal loop, undithered", {}, 0.0),
        ("quantisation", {}, 1e-7),
        ("kT/C", dict(ktc=True), 0.0),
        ("OTA1 thermal (sampled, folded)", dict(ota1_gbw_hz=b.ota1_gbw_hz, ota1_noise_f=b.ota1_noise_f,
                                                ota1_noise_v2hz=np.full(len(b.ota1_noise_f), sw1)), 0.0),
        ("OTA1 flicker", dict(ota1_noise_f=b.ota1_noise_f, ota1_noise_v2hz=kf1 / b.ota1_noise_f), 0.0),
        ("OTA2 thermal and flicker", dict(ota2_gbw_hz=b.ota2_gbw_hz, ota2_noise_f=b.ota2_noise_f,
                                          ota2_noise_v2hz=b.ota2_noise_v2hz), 1e-7),
        ("OTA1 gain curve (distortion)", dict(ota1_vo=b.ota1_vo, ota1_ein=b.ota1_ein), 1e-7),
        ("OTA2 gain curve", dict(ota2_vo=b.ota2_vo, ota2_ein=b.ota2_ein), 1e-7),
        ("settling (GBW, slew)", dict(ota1_gbw_hz=b.ota1_gbw_hz, ota1_slew_vps=b.ota1_slew_vps,
                                      ota2_gbw_hz=b.ota2_gbw_hz, ota2_slew_vps=b.ota2_slew_vps), 1e-7),
        ("comparator offset, hysteresis", dict(comp_offset_v=b.comp_offset_v, comp_hyst_v=b.comp_hyst_v), 1e-7),
        ("all but AVDD", {**everything, "avdd_noise_v2hz": 0.0}, 0.0),
        ("AVDD 36 uVrms/1 kHz, white over the sampled band", dict(avdd_noise_v2hz=b.avdd_noise_v2hz,
                                                                  ota1_gbw_hz=b.ota1_gbw_hz), 0.0),
        ("all of the above", everything, 0.0),
    ]
    rows = []
    q_pw = None
    for name, kw, dither in lines:
        p = Params(**{**{f.name: getattr(base, f.name) for f in fields(base)}, **kw})
        res = [run_sndr(p, s, n=n, full=True, dither_v=dither) for s in seeds]
        tot = math.sqrt(np.mean([r[1]["noise_uvrms"] ** 2 for r in res]))
        sndr = float(np.mean([r[0] for r in res]))
        if name == "quantisation":
            q_pw = tot ** 2
        own = math.sqrt(max(tot ** 2 - q_pw, 0.0)) if q_pw is not None and name != "quantisation" else tot
        rows.append((name, sndr, tot, own, BUDGET_UVRMS.get(name)))
    return rows


def main():
    t = time.time()
    s, info = run_sndr(ideal_params(3.3, 27.0), seed=1, full=True)
    print(f"model (noise an estimate from .noise): ideal loop, 3.3 V, 2^17 cycles, -3 dBFS, "
          f"tone at bin {info['k_sig']}: sndr_db = {s:.2f}  ({time.time() - t:.2f} s)")
    t = time.time()
    rows = noise_breakdown()
    print(f"noise breakdown at the architecture's ss_hot budget (model; 3.0 V, 85 C, -3 dBFS, 2^17 cycles, "
          f"seeds 1 to 4, {time.time() - t:.1f} s), each line alone on the ideal loop; own = sqrt(total^2 - "
          f"quantisation^2); flicker: the record sees 1/f from its 8th bin (61 Hz) up, the budget from 1 Hz:")
    print(f"  {'line':50s} {'sndr_db':>8s} {'total_uvrms':>12s} {'own_uvrms':>10s} {'budget_uvrms':>12s}")
    for name, s, tot, own, bud in rows:
        bud = f"{bud:12.1f}" if bud is not None else f"{'':12s}"
        print(f"  {name:50s} {s:8.2f} {tot:12.2f} {own:10.2f} {bud}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
