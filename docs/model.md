# BISMOD loop model

The model of the loop is `model/bismod_model.py`, one file that reads like its equations (its opening comment
gives them in full); its bench is `benches/model.py` (rows sndr, sndr_stretch, model_match). Its tests are
`tests/model/test_model.py`.

## What it computes

- **Difference equations.** x1(n+1) = x1(n) + b1 u(n) - a1 v(n), x2(n+1) = x2(n) + c1 x1(n) - a2 v(n),
  v(n) = sign(x2(n)), run in volts at each integrator's differential output so that the OTA curves apply as
  measured; b1 = a1 = C1/C2, c1 = C3/C4, a2 = 2 C5/C4 from the capacitors that the corner simulates (the units
  and, once drawn, the extracted wiring between each capacitor's own plates).
- **OTA gain against output swing (second review, case 1).** Each OTA's input error against its differential
  output, from the bench's servo sweep to +/-1.6 V differential, interpolated: the summing node sits at -ein(Vo),
  and the charge it keeps through phase 2 sets each integrator's static target.
- **Settling.** Phase 2's step settles with tau = 1/(2 pi beta GBW) and the slew rate over the phase time,
  exponential, slew-limited first where the step needs it; beta from the capacitors.
- **Comparator.** Offset and hysteresis at x2's output; the first bit after hold is forced to -1 (R18).
- **kT/C.** Both sides and both phases of C1 at the corner's temperature; integrator 2's C3 and C5.
- **OTA noise.** The input-referred density from `.noise` on each OTA in its phase-2 network, fitted as white
  plus 1/f: the white part sampled once a cycle over the closed loop's noise bandwidth (folded), the 1/f part a
  seeded sequence. ngspice has no periodic noise analysis: this is an estimate from `.noise`.
- **AVDD and vcm noise over the whole sampled band (R10, second review case 2).** White densities, one sample a
  phase over the charge transfer's noise bandwidth: AVDD enters integrator 1 only when v selects it (C1p on
  AVDD; VSS is the ground) and integrator 2's DAC every cycle; vcm enters integrator 1 as its phase-1 sample less
  its phase-2 sample, whatever v is (a DC vcm cancels), and integrator 2 only as common mode.
- **DC estimate.** The transistor benches' own formula (bit density plus integrator 1's change of state over the
  run divided by a1), so that model_match compares like with like.
- **SNDR.** 2^17 cycles at OSR 500, seeded noise, a 7-term Blackman-Harris window, the signal's bin +/-7 and
  bins 0 to 7 (DC) left out of the noise, a coherent input near a third of the band, -3 dBFS.

## Its bench

At each corner `benches/model.py` simulates, one ngspice run at a time, through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`: OTA1 on int1_sc and OTA2 on int2_sc held in phase 2 (gain against swing, A(f) and GBW,
slew from a charge step, `.noise`), the comparator on a +/-6 mV staircase (offset, hysteresis), each capacitor
unit's value, and the core on transistors at vin 0.25 and 0.75 VDD (the DC estimate over 40 cycles). It then
runs the model with those parameters and prints sndr_db, sndr_avdd_db (with AVDD noise at the datasheet's
condition), match_pct (the largest |model - transistors| of the DC estimate over the same cycles, % FS) and every
parameter it used. It writes no cache and reads no other bench's results; a failed simulation or a missing or
garbled result fails it.
