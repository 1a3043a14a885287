# BISMOD loop model: what it must take (not built yet)

The Python model of the loop (the specification's third piece of work; rows sndr, sndr_stretch, model_match)
is not built yet. This page holds the rules that it must follow, so that the findings of the reviews are not
lost before it exists.

- **Difference equations.** x1(n+1) = x1(n) + b1 u(n) - a1 v(n), x2(n+1) = x2(n) + c1 x1(n) - a2 v(n),
  v(n) = sign(x2(n)), with the coefficients and errors taken from the block benches at the same corner.
- **OTA1's gain against output swing (second review, case 1).** The model takes OTA1's input error as a
  function of its differential output, from `ota1_ac`'s sweep to +/-0.8 V per side at each input common mode
  (vcm -0.4, vcm, vcm +0.6 V), not one gain figure: a gain that falls at the swing's peaks makes odd harmonics
  that a single figure cannot show.
- **Supply and vcm noise over the whole sampled band (second review, case 2; R10).** AVDD noise is given as a
  density over the whole band that the DAC samples (to several times the clock, with any tones near clock
  multiples), not only in 1 Hz to 1 kHz. The model samples it in each phase 2 and applies it only when v
  selects AVDD (C1p takes AVDD for bit 1, VSS for bit 0), so that wideband noise folds into the band as in the
  circuit. vcm noise is treated the same way (C1n and the DAC of integrator 2 sample it). The datasheet's
  supply condition is stated over that band too.
- **Noise from .noise.** OTA thermal and flicker noise come from `.noise` of each OTA on its load, checked
  against a hand figure (kT/C, 8kT/3gm) before use; ngspice's devices are silent in transient.
