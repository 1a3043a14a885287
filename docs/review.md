# BISMOD review table

The project's review table: each finding of the design reviews (the BISMOD design review of the first plan, R1 to
R10; the review at the first landing, R11 to R16; the second review's cases 1 and 2; the review at the third
landing, R17 to R23), the test or run that covers it here, and its latest result. Every figure is from the
schematic (no block is drawn yet) and names its run; "the CI run" is the clean-clone run of commit 49c1cde
(2026-12-24, `.ci/run` with an empty HOME, `signoff run signoff/bismod.toml`); the rows R11 to R13, R17, R19 and
R23 cite the clean-clone run of commit 07fae51 (2026-12-25) by name, in which every row of R1 to R8 was rerun
with the same or nearly the same figures (the loop's figures in the README). How each result was reached, and
the runs before, are in the design notes.

## Findings of the first review

| id | finding | test or run here | latest result |
|---|---|---|---|
| R1 | integrator 2's DAC coefficient | C3:C4:C5 = 8:24:3 units of 25 fF a side with the differential DAC (cells/int2_sc.spice); `loop_dc` fits a1, b1, c1, a2 per cycle over the 400 cycles (`coef_err_pct`, row diffeq_error) | the CI run: fitted coefficients within 0.16 to 0.32 % of a1 = b1 = a2 = 1/4, c1 = 1/3 over the 400 cycles at the four corners and both inputs (row diffeq_error, 0.27 % at tt; met) |
| R2 | OTA1's input common mode moves every cycle | `ota1_ac`: least gain over input common modes vcm -0.45, vcm and vcm +0.6 V; `loop_dc`: the summing nodes' common mode at every point and at the phase ends (`sum_cm_*`); `make r2` (loop at vin 0.02 and 0.98 VDD) | the CI run: `ota1_ac` least gain over the three input common modes 74.84 (tt), 74.00 (ss_cold), 73.91 (ss_hot), 75.46 dB (ff_hot); `loop_dc` summing-node common mode about vcm at the phase ends -267 to +427 mV, at every point -816 to +753 mV (the edges' kicks), inside the proven range at the phase ends. `make r2` last run on commit 1efe60b (design notes, R2): both ends of the input range converted |
| R3 | the AC benches have no DC operating point | `ota1_ac`, `ota2_ac`: a bench-only DC path on each floating node, `r3_op_err_mv` (.op against a settled clocked transient), phase margin cross-checked by a closed-loop step | the CI run: .op within 1.07 to 8.64 mV of the settled transient for OTA1 and 0.26 to 7.67 mV for OTA2 (ff_hot the largest for both); closed-loop step overshoot 0.17 to 0.21 % (OTA1) and 0.29 to 0.36 % (OTA2) |
| R4 | stability checked in the easy phase only | `ota1_ac`, `ota2_ac`: loop gain in phase 1, phase 2 and hold; `pm_deg` the least (rows ota1_pm, ota2_pm) | the CI run: least phase margin over the three configurations 84.13 to 85.07 deg (OTA1) and 82.49 to 83.76 deg (OTA2) at the four corners (rows ota1_pm, ota2_pm met) |
| R5 | the DC estimate can pair the wrong bits with the residue | `loop_dc` and `offset`: `r5_ideal_err` (the pairing run on the exact difference equations), `r5_shift_pct` / `r5_shift_mv` (the estimate's move when N grows by one), `r5_slips` (dout(n + 1) against v(n)) | the CI run: `r5_ideal_err` 0 (below 1e-16) in every loop_dc and offset run; `r5_shift_pct` at most 7.5e-5 % FS (a slip would be 0.25 %); `r5_slips` 0 in all eight loop_dc runs |
| R6 | power-down fails while the clock runs | `pd`: sleep entered from a conversion with the clock running at the pin, avdd and dvdd apart, read after the logic's rail has settled (row pd_current) | the CI run: `pd` at ff_hot 7.45 nA (avdd 2.54, dvdd 4.91 nA), the logic's rail at 1 uV in the window (rows pd_current and its 50 nA stretch met) |
| R7 | the wake count does not cover what it waits for | N_HOLD 14, N_FREE 2; CMFB capacitors precharged while pd or hold is high; `loop_dc` prints the common-mode and bias errors at hold release and data-valid of both wakes; `ota1_ac` starts the CMFB node and capacitors at vss and at avdd, unaided and through 14 precharged hold cycles (`pre_*_rel_mv`, `pre_*_valid_mv`) | the CI run: at hold release OTA1's output common mode within 11.6 to 24.3 mV of vcm and OTA2's within 29.3 to 53.4 mV, the bias within 1.2 uV of its final value; at data-valid 10.0 to 19.2 and 19.4 to 27.1 mV (both wakes, eight runs). `ota1_ac`: started at vss or at avdd, then 14 precharged hold cycles, OTA1's output common mode at release 10.5 to 22.2 mV from vcm, the same from either rail, and 7.3 to 15.8 mV at data-valid |
| R8 | the level shifters' worst supply pairing is in no corner | `shifters` (project row): five supply pairings and four AVDD ramps with dvdd at 0 | the CI run: 0 wrong outputs at the four corners over the five pairings and four ramps; worst lvlup delay 3.1 (ff_hot) to 4.6 ns (ss_hot), with the edge kicks of this round |
| R9 | the CI time is unmeasured | CI prints each bench run's time and the core-minutes in all | see R17 |
| R10 | the reference is the supply, and its noise is in no budget | waits for the model | not built (pending `r10_supply_noise`) |

## Findings of the review at the first landing

| id | finding | test or run here | latest result |
|---|---|---|---|
| R11 | the logic leaks past the power-down row, and switching it off breaks the sleep state | `wake_aon` (header, clamp, ready, isolation); `pd` after the rail settles; `wake_cells` (project rows wake_cells, wake_cells_isolation): all the logic on transistors, wakes from the rail at 0 V and after an 8 ns sleep, flip-flops powered up both ways, a glitch on en | the CI run of 07fae51: `pd` at ff_hot 7.45 nA; `wake_cells` at the four corners and both power-up states, wake 17.302 to 17.306 us (wake B 17.294 to 17.298 us), 0 isolation and reset errors, vdip_v 0.84 to 0.96 V at tt and ff_hot. Open: at ss_cold and ss_hot the 8 ns sleep takes the rail only to 1.055 V, so the slow corners do not test a rail caught part-way down; ck1 at 10 fF (tried for R17) turned the glitch into a restart at tt and ff_hot and was reverted (design notes) |
| R12 | the simulation budget was a guess | `make rate`: 20 us after data-valid at tt and ss_cold | not met on the extracted first integrator (pending `r12_rate`): the schematic met it at xtrtol 12 (`make rate` 3.39 s/us at tt, 3.78 at ss_cold, 2026-12-24); on the extracted pair xtrtol 12 stopped the tt, vin 0.25 run at 460.51 us, loop_dc is back at xtrtol 7 and its eight runs took 4021 to 4295 s for 462 us in the CI run of 1f858c2 (other runs beside them) |
| R13 | runs stop at slow ramps through logic thresholds | every long run ends at every corner | the CI run of 07fae51: every long run ended at every corner (eight loop_dc, eight wake_cells, twenty offset samples, pd at two corners). Stops found this round: wake_cells at 1e-3 at the kit clock gate's edge (fixed by ck1 10 fF on a branch) and at the switched rail's start in wake B (open); loop_dc at tt, vin 0.75, 20 ns after the second wake's en rise with ck1 at 10 fF (CI run of 15a42dd, not dissected; the change reverted): design notes |
| R14 | a separate wake bench doubles the long runs | the wake rows are figures of `loop_dc` (both wakes, then 400 cycles) | the CI run: both wakes in every loop_dc run, 17.302 to 17.305 us (row wake_time met); wake_err_pct 0.33 (vin 0.25) and 0 (0.75) (row wake_dc_error met) |
| R15 | a planted fault can run past its time-out | every analysis of `ota1_ac` and `ota2_ac` bounded by count | the CI run: the planted fault caught at all four corners, gain_db -145.5 to -154.0 dB, 121 to 146 s a run; the unpatched `ota1_ac` 164 to 574 s a run |
| R16 | a flat drawn first integrator leaves OTA1's rows nothing to probe | ota1 and int1_sc drawn as two leaves (layout/int1.py), each with its own cell, ports and extracted netlist; ota1_ac loads the extracted OTA1 with the extracted int1_sc in each state | drawn: DRC clean, LVS match, extracted (signoff/int1.toml, commit e564831); ota1_ac at tt on the extracted pair: gain 74.84 dB, phase margin 84.32 deg (design notes, "The first integrator drawn"); every corner in the CI run |

## Cases of the second review

| case | finding | test or run here | latest result |
|---|---|---|---|
| 1 | the SNDR row can pass an OTA1 whose gain falls with output swing | `ota1_ac`: incremental gain at +/-0.8 V a side at three input common modes (`gain_swing_db`) and the cubic part of the input error (`ein_cubic_uv`); the model must take that curve ("BISMOD loop model: what it must take") | the CI run: least incremental gain at +/-0.8 V a side 71.70 (ss_hot) to 72.39 dB; cubic part 16.7 to 37.7 uV at 0.8 V peak. The model is not built yet (pending `review2_case1`) |
| 2 | the AVDD noise condition stops at 1 kHz, but the DAC samples and folds wideband supply noise | the model and the datasheet's supply condition over the whole sampled band ("BISMOD loop model: what it must take") | not built (pending `review2_case2`) |

## Findings of the review at the third landing

| id | finding | test or run here | latest result |
|---|---|---|---|
| R17 | CI takes over an hour and does not fit a smaller machine | CI prints its wall time and each run's time and the core-minutes in all; the loop runs' step settings each kept only where the loop agrees at every corner; `ota1_ac` split into a clocked circuit and a static-states circuit; `offset` at reltol 1e-3 after the bias start; `wake_cells` tried at the loop's control | not met (pending `ci_time`): the clean-clone CI run of bf138ed took 8571 s for `make test` (spec group 8015 s, faults 542 s, 1092 core-minutes); the CI run of 9af4caf took 7965 s and CI's own run of it did not end in 7200 s. Kept: the layout fault caught by model_match (four runs) in place of offset's twenty samples, offset at 1e-3 from 6.75 us. Tried and reverted: wake_cells switched with ck1 at 10 fF and loop_dc at 1e-4 over the second wake (loop_dc stopped at ss_hot, vin 0.25, at 53.5091 us in wake B's hold); design notes, "CI time, this round" |
| R18 | the comparator's first decision after hold is taken inside phase 2 | comp: h cleared by a sequence (a phase 1 with hold low, the next phase 2, the next phase 1); `comp` on the clock generator releases hold at a clock rise (project rows comp_first_decision, comp_first_ck); `loop_dc` counts the first two decisions after each release that differ from v = 0, 1 (`first_bits_err`) | the CI run: `comp` at the four corners: no latch-clock rise in phase 2 after the release, the first rise 1.25 to 1.73 ns after the intended p1 fall (rows comp_first_decision, comp_first_ck met); `loop_dc` `first_bits_err` 0 in all eight runs (both wakes: v = 0, then 1) |
| R19 | C1p's right plate floats at the start of each phase | `int1_edges` (integrator 1 on the clock generator and the reference, loaded as in the core): r1p's range and the charge through the off switches on r1p as input-referred uV (project row int1_edges, vin 0.02 and 0.98 VDD); the clock generator's early phases from a tap four stages before the delayed ones (project row clkgen_right_lead) | the CI run of 07fae51: `clkgen` right-plate lead 5.59 (ss_cold) to 8.58 ns (row clkgen_right_lead met); `int1_edges`: r1p between -0.16 and 3.45 V; charge through the off switches at most 0.0009 uV at vin 0.02 and 0.60 uV at vin 0.98 (row int1_edges met). The earlier 2.6 to 14.9 uV at vin 0.02 was S2pp still on (its gate p2b an inverter delay behind p2) when the window opened; the window now opens once both halves are off (design notes, "int1_edges's window") |
| R20 | the OTA benches use an ideal 1 uA; `ref_start` loads the reference with one small diode | `ota1_ac`, `ota2_ac` biased from the `ref` leaf at the corner; `ref_start` loaded by the ota1 and ota2 leaves' bias inputs | the CI run: the reference gives 0.745 (ss_cold) to 1.310 uA (ff_hot) to the OTA benches; every OTA row met on it (R2, R4 above); `ref_start` on the OTAs' bias inputs 0.353 to 0.414 us (row ref_start met) |
| R21 | no row holds the comparator's delay against the phase window | `comp` clocked by the clock generator: `margin_ns` from q settled after a 0.1 mV decision to p2d's rise (project row comp_margin) | the CI run: `margin_ns` 8.44 (ss_cold) to 15.23 ns (ff_hot) (row comp_margin met); the least at the -0.1 mV decision at input common mode vcm - 0.4 V |
| R22 | the power row leaves out the logic | `pd` prints the converting power over four cycles between data-valid and sleep with the logic on transistors (project row power_cells, tt) | the CI run: `pd` at tt 138.3 uW with the logic on transistors (row power_cells met), against loop_dc's 137.9 uW with the logic as d_cosim at the same corner |
| R23 | documents contradict the netlists and each other | this table rewritten with each finding's latest result; README's offset entry (20 samples, their range, mean and sigma, and the row's mean +/- 3 sigma); ota1's precharge comment (what Cc holds in pd); comp's and core's comments on the first decision; every netlist in cells/ opened with one short line and bare labels, the reason for each size beside its device, the history moved to the design notes (design notes, "Netlist history moved from the cells") | done: the README, this table and the comments of all fourteen leaves rewritten; a diff of their non-comment lines against the commit before (917d4d9 for thirteen, wake_aon against its ck1 change) prints nothing |
