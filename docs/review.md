# BISMOD review table

The project's review table: each finding of the plan's design review (the BISMOD design review of the first
plan, findings R1 to R10) and of its second review (cases 1 and 2), the test or run that covers it here, and
its result so far. Every figure names its run and is from the schematic (no block is drawn yet). "Scratch" runs
are runs made while designing, outside `signoff`; they are evidence for the design, not sign-off results.

## Findings of the first review

| id | finding | test or run here | result so far |
|---|---|---|---|
| R1 | integrator 2's DAC coefficient | C3:C4:C5 = 8:24:3 units of 25 fF per side with the differential DAC (cells/int2_sc.spice); `loop_dc` fits a1, b1, c1 and a2 per cycle (`coef_err_pct`, row diffeq_error) | no 400-cycle `loop_dc` run has completed yet (R9). Scratch: both networks on a bench-only amplifier, 24 cycles at tt: c1 = 0.33328, a2 = 0.24997 (within 0.1 %); the whole macro at tt for 30 us (scratch run of `loop_dc` cut to 30 us) moved x2 by c1 x1 - a2 v within 0.002 per cycle |
| R2 | OTA1's input common mode moves every cycle | `ota1_ac` prints the least gain over an input common mode of vcm -0.4, vcm and vcm +0.6 V (`gain_db`, `gain_cm_lo_db`, `gain_cm_hi_db`); `loop_dc` prints the summing-node common-mode range (`sum_cm_lo_mv`, `sum_cm_hi_mv`); an NMOS input pair (a PMOS pair had no tail headroom at vcm +0.6 V at ss_cold) | `ota1_ac`: least gain over that range 77.1 dB (ss_hot) to 78.3 dB (ff_hot) over the four corners. Scratch network run at tt: summing nodes from vcm -0.40 to +0.44 V. The recorded runs at vin of 2 % and 98 % of VDD are not made yet (pending `r2_rail_inputs`) 2026-12-24, `signoff sim` of `loop_dc` at four corners (commit 8369217): the summing nodes' common mode reached -811 to +743 mV about vcm (peaks), beyond the range over which `ota1_ac` proves the gain (open, pending `r2_rail_inputs`); `make r2` added, not run. 2026-12-24, fifth round: the loop at vin 0.02 and 0.98 VDD (the deck of `make r2` as a scratch entry, tt, commit 1efe60b, schematic) ran all 462 us: err_pct 0.25 at both, DC estimate within 0.113 and 0.006 % FS, coefficients within 0.15 and 0.11 %. `loop_post.py` now also prints the common mode at the end of each phase (`sum_cm_end_lo_mv`, `sum_cm_end_hi_mv`), where the charge transfer has settled: -424 to +567 mV over the four inputs (every point: -1098 to +916 mV, the edges' kicks). `ota1_ac`'s low case widened to vcm -0.45 V to cover it: `signoff sim` at four corners (2026-12-24, schematic) gain_db 74.84 (tt), 73.95 (ss_hot), 74.15 (ss_cold), 75.27 dB (ff_hot), the least over the three common modes; pm_deg 84.47, 85.16, 85.78, 83.24 deg. |
| R3 | the AC benches have no DC operating point | `ota1_ac`, `ota2_ac`: each floating node has a bench-only DC path; `r3_op_err_mv` is the largest difference between the .op and a settled clocked transient; phase margin cross-checked by a closed-loop step (`step_overshoot_pct`) | within 0.2 to 7.8 mV at all four corners (`ota1_ac`, `ota2_ac`, 2026-12-23), after the bench's CMFB-node path took the switch-charge offset read from the transient (15.5 and 30.9 mV at tt with an ideal-CMFB path); step overshoot 0.2 to 0.4 %, and OTA1's step, from the bench bounded by count (`signoff sim`, 2026-12-23), 0.175 / 0.192 / 0.173 / 0.214 % at ss_cold / tt / ss_hot / ff_hot |
| R4 | stability checked in the easy phase only | `ota1_ac`, `ota2_ac`: loop gain in phase 1, phase 2 and hold; `pm_deg` is the least of the three (rows ota1_pm, ota2_pm) | met at all four corners: least 81.9 deg for OTA1 (ff_hot) and 81.4 deg for OTA2; at tt OTA1 89.1 / 87.2 / 83.2 deg in phase 1 / phase 2 / hold |
| R5 | the DC estimate can pair the wrong bits with the residue | `loop_dc` and `offset` print `r5_ideal_err` (the benches' own pairing of bits and x1 on the exact difference equations, below 1e-6) and the estimate's move when N grows by one (`r5_shift_pct`, `r5_shift_mv`); `loop_dc` also counts cycles where dout(n+1) differs from the comparator's v(n) (`r5_slips`) | both post scripts compute the self-check on the ideal equations, but they run only after a completed transistor run, and none has completed yet |
| R6 | power-down fails while the clock runs | `pd`: sleep entered from a running conversion, clock running at the pin; avdd and dvdd currents printed apart (`i_avdd_na`, `i_dvdd_na`); the clock is gated by sg13g2_lgcp_1 ahead of the synchroniser and the shifters (rtl/wake_ctrl.sv), behind an always-on AND of the pin's clock with ready (cells/wake_aon.spice, R11), so that in sleep no gate on the switched rail is clocked | met: 7.49 nA at ff_hot (`signoff sim` of `pd`, 2026-12-23; avdd 2.61, dvdd 4.87 nA) with the logic's rail switched off in sleep (R11); 351.7 nA before, in the clean-clone CI run of commit 5d074c0 |
| R7 | the wake count does not cover what it waits for | N_HOLD 14, N_FREE 2 (wake 18 us by design); the OTAs' CMFB capacitors are precharged while pd or hold is high; `loop_dc` wakes from power-on and from a real sleep and prints the common-mode and bias errors at hold release and data-valid (cm1_rel_mv and the rest); `ota1_ac` runs the CMFB node started at vss and at avdd (`cmfb_lo_settle_us`, `cmfb_hi_settle_us`) | scratch whole-macro run at tt: en at 2.7 us, pd low 2 cycles later, hold released 14 cycles after that, valid 2 cycles later, as designed. The CMFB-start runs in `ota1_ac` now start the CMFB node and capacitors at vss and at avdd with no precharge: within 10 mV after 8.45 and 9.95 us at ss_cold, not settled by the run's end at ff_hot, so the wake relies on the precharge (pending `r7_cmfb_start`). no `loop_dc` run has ended in CI yet; in a 70 us scratch run at tt: cm1_rel_mv 14.3, cm2_rel_mv 36.0, bias errors below 0.2 uV of the run's end 2026-12-24 (commit 8369217, seven 400-cycle runs that ended): cm1_rel_mv 11.8 to 23.0, cm2_rel_mv 29.8 to 53.2, bias errors below 5 uV at hold release; the CMFB-start runs after OTA1's fold-current change end 1.2 and 10.9 mV from settled at tt (pending). Latest (branch hJ, `signoff sim ... ota1_ac`, 2026-12-24, schematic, on the reference's bias): two more copies start the CMFB node and capacitors at vss and at avdd, then 14 hold cycles with the precharge, hold release, 2 cycles: output CM error at hold release 16.5 / 11.6 / 10.5 / 22.2 mV (tt / ss_cold / ss_hot / ff_hot), at data-valid 11.3 / 7.9 / 7.3 / 15.8 mV, the same from either rail, and 2.8 / 2.5 / 2.0 / 3.5 mV from a settled copy at the same instant (`pre_*_rel_mv`, `pre_*_valid_mv`, `pre_*_valid_dev_mv`); pending `r7_cmfb_start` removed. |
| R8 | the level shifters' worst supply pairing is in no corner | `shifters` (the project's row `shifters`): lvlup and lvldn at 3.0/1.08, 3.0/1.32, 3.6/1.08 and 3.6/1.32 V and the corner's own pair, and AVDD ramps with dvdd at 0 that must leave out = 1 (pd asserted) | met at tt, ss_hot, ss_cold and ff_hot (`signoff sim`, run folder `build/blocks`, 2026-12-23): 0 wrong outputs over the five supply pairings and the four ramps; worst lvlup delay 5.2 ns; one lvlup and one lvldn leak 0.65 nA at ff_hot |
| R9 | the CI time is unmeasured | measured in scratch runs (BISMOD design notes, "Run time (R9)"); CI prints each run's time | the whole macro simulates at about 25 s a simulated microsecond (800 time points a microsecond): a 400-cycle run takes about 3 hours, against the 6 minutes that the plan assumed. The full CI therefore takes hours on 8 cores. R9's fallback (d_cosim of the logic in the long loop benches) is built and measured, 2.6 times faster (about 67 minutes a run), but not used yet (pending `r9_cosim`); the long runs also stop at random fast events (design notes) |
| R10 | the reference is the supply, and its noise is in no budget | waits for the model (pending `r10_supply_noise`) | not built yet |

## Findings of the review at the first landing

Results below are from the schematic: the clean-clone CI run of 2026-12-23 17:10 and scratch runs of that day
named in the design notes ("Simulation budget and stops, second round").

| id | finding | test or run here | result so far |
|---|---|---|---|
| R11 | the logic leaks past the power-down row, and switching it off breaks the sleep state | the always-on leaf `wake_aon` (header and clamp on the logic's rail vsw driven by en, ready from a rail detector and a chain reset by en, the logic's reset, clock and en from ready, isolation of pd, hold, gclk, dout and valid); `pd` read once vsw has settled (row pd_current); `wake_cells` (rows wake_cells, wake_cells_isolation): all the logic at transistor level, wakes from vsw at 0 V and part-way down, flip-flops powered up at 1 and at 0 (param force), a glitch on en | `pd` at ff_hot (`signoff sim`, 2026-12-23): 7.49 nA (avdd 2.61, dvdd 4.87; 351.7 before), vsw at 1 uV in the window, met with the stretch. `wake_cells` at tt, force = 1: wake A 17.30 us from vsw at 0 V, no early valid, pd and hold held, vsw dipped to 0.89 V in the 8 ns sleep; the run then stopped at 26.0 us (pending). Scratch 70 us loop runs with the d_cosim logic on vsw: both wakes 17.30 us at tt and ff_hot; at ss_hot both wakes too, with Icarus's "time reversal" errors in the log (d_cosim view); at ss_cold the run stopped at 20.67 us after its first wake 2026-12-24: `pd` at ff_hot on commit 8369217: 7.30 nA (met). `wake_cells`: the 35.0 us stop was the bench clock's lost breakpoint (fixture fixed); on a helper branch tt ran both forces to the end (17.304 us, 0 errors); on commit 8369217 ss_cold stopped at 2.71 us and ss_hot (force 1) at 6.006 us (pending). |
| R12 | the simulation budget was a guess | `make rate` (benches/rate.sp: 20 us after data-valid at tt and ss_cold, s/us and points a cycle and an edge) | clock path redrawn (one delay line: 281 points a cycle at reltol 1e-3 on the clock-path bench against 761 at 1e-4 before); 70 us loop runs at about 3.1 s/us at four corners side by side; the loop runs of the CI run took 4.3 s/us under a full machine (ss_hot 0.75: 437.5 us in 1993 s) `make rate` on commit 599d631 (2026-12-24, machine shared with six to eight runs): 5.25 s/us at tt, 4.77 at ss_cold, 320 points a cycle: the 4 s/us budget not met (design notes). |
| R13 | runs stop at slow ramps through logic thresholds | every long run ends at every corner | the clock generator's slow ramps are gone; stops dissected and fixed: a weak-inverter ramp into a NOR3, the comparator metastable on the held zero input, a 0.2 ns latch-clock edge. Third round (design notes): every stop seen since is one Newton attempt that diverges to NaN inside a step holding a whole switching cascade, after which ngspice retries every smaller step from that NaN iterate (the kit's OSDI models have no limiting). The comparator now decides over several steps (slow latch clock, 50 fF on its latch nodes): the comparator and clock generator alone ran 1000 decisions at tt and ss_cold without a stop, against stops within 68 to 116 decisions before; but the whole loop still stops (`signoff sim` of `loop_dc`, 2026-12-23, before the R11 merge: tt 147.5 and 322.6 us, ss_hot 100.5 us, ss_cold 151.7 and 103.6 us, ff_hot 163.5 us) (open) Fourth round (2026-12-24, design notes): OTA1 and OTA2 fold current above tail current (the ss_cold slew-end stop), stack order in the clock generator, rail-select gates and comparator latch clock (ff_hot), loads on the rail detector's Schmitt (tt), the d_cosim view's bridges (ss_hot time reversals), the bench clock's lost breakpoint (wake_cells): on commit 8369217 seven of the eight 400-cycle `loop_dc` runs ended; tt 0.75 stopped at 223.5 us (open). |
| R14 | a separate wake bench doubles the long runs | the wake rows are figures of `loop_dc` (two wakes, then 400 cycles); the `wake` bench is gone | in the 70 us scratch runs both wakes took 17.3 us at all four corners; no loop_dc run has ended in CI yet. `wake_cells` is not built (pending `wake_cells`) 2026-12-24 (commit 8369217): both wakes 17.30 to 17.31 us in the seven runs that ended, wake_err_pct 0.33 (vin 0.25) and 0 (0.75); tt 0.75 stopped at 223.5 us, so wake_time and wake_dc_error stay pending. |
| R15 | a planted fault can run past its time-out | every analysis of `ota1_ac` and `ota2_ac` bounded by count (no plain-Newton start of each .op, transients capped by accepted points, swing sweeps only where the servo holds) | `signoff sim` on a copy with the fault, 2026-12-23: gain_db -148.4 (tt), -143.0 (ss_hot), -147.4 (ss_cold), -149.2 dB (ff_hot), each run 227 to 252 s; the unpatched bench 255 to 683 s. The one search not bounded by a count is ngspice's adaptive gmin stepping inside one .op (its fixed-count forms failed at their first step on this deck). 2026-12-24: under the fault at ss_cold the static-state .op failed and fell into ngspice's transient-op fallback in every analysis, past 30 minutes; the fallback is now deselected and a failed .op stops the run with an error line (patched ss_cold 294 s, no gain figure: open; unpatched ss_cold unchanged, gain_db 74.23, pm_deg 85.78, 750 s; tt, ss_hot, ff_hot not rerun). 2026-12-24, later: cause found (the 1 Gohm summing-node path let gmin stepping hold the summing CM about 8 mV low until its last step, and the fault's output CM is exponential in it); the summing CM is now held through a common-mode-only 1 Mohm path (design notes). `signoff sim`: under the fault gain_db -149.47 dB at ss_cold (269.5 s) and -150.93 dB at tt (257.9 s), row ota1_gain missed; unpatched ss_cold gain_db 74.232, pm_deg 85.7808, r3_op_err_mv 1.269 (800.5 s); tt gain_db 74.8972, pm_deg 84.4652 (288.3 s); under the fault also ss_hot -145.78 dB, ff_hot -151.92 dB (226.6 s): caught at all four corners; unpatched ss_hot and ff_hot not rerun |
| R16 | a flat drawn first integrator leaves OTA1's rows nothing to probe | ota1 and int1_sc drawn as two leaves | not drawn yet (pending `layout_int1`) |

## Cases of the second review

| case | finding | test or run here | result so far |
|---|---|---|---|
| 1 | the SNDR row can pass an OTA1 whose gain falls with output swing | `ota1_ac` simulates OTA1's differential input error against its output to +/-0.8 V per side at input common modes vcm -0.4, vcm and vcm +0.6 V, and prints the least incremental gain at the ends (`gain_swing_db`) and the cubic part of the input error at 0.8 V peak (`ein_cubic_uv`); the description of the loop model ("BISMOD loop model: what it must take") requires the model to take that curve, not one gain figure | held for the plan. `ota1_ac` at tt: least incremental gain 75.7 dB at +/-0.8 V per side, cubic part 16.3 uV at 0.8 V peak. The model is not built yet (pending `review2_case1`) |
| 2 | the AVDD noise condition stops at 1 kHz, but the DAC samples and folds wideband supply noise | the description of the loop model ("BISMOD loop model: what it must take") requires AVDD and vcm noise to be given over the whole sampled band (with the tones near clock multiples), sampled each phase 2 and applied only when v selects the rail; the datasheet's supply condition is to be stated the same way | held for the plan. Not built yet (pending `review2_case2`) |
