# BISMOD design notes

Each design failure met on the way, with its cause and its fix. Figures name the run that made them and say
whether they come from the schematic or from the extracted layout of the first integrator (drawn since issue 7;
every other block is a schematic).

## Wake-up control

- **The kit's standard-cell Verilog does not compile in Icarus.** `sg13g2_stdcell.v` stops Icarus 13 with
  "ifnone with edge-sensitive path" in the clock-gating and flip-flop cells. Cause: the kit's specify blocks use
  a construct that Icarus rejects. Fix: the RTL check of `wake_ctrl` in Icarus used a behavioural stand-in for
  `sg13g2_lgcp_1` (a latch on the inverted clock and an AND), and the transistor benches use the kit's SPICE of
  the synthesised cells, which is what the rows judge. The logic's own Icarus bench (row logic_bench) is not
  built yet.
- **The synthesised logic at transistor level stopped with "timestep too small".** A first run of the 32-cell
  netlist alone with `.tran 2n 60u 0 10n` (maximum step 10 ns, later 2 ns) stopped at 15.5 us on node pd;
  reltol 1e-3 did the same. Cause: with a maximum step of a few ns every clock edge of the ~350 PSP devices is
  resolved at far finer steps than the truncation error asks for, and the gear integration's step control ran
  out of room at the pd net's sharp edge. Fix: leave the step to the truncation error with no small maximum
  (`.tran 20n`, method gear, reltol 1e-4): the same run completes.

## Run time (R9)

- The synthesised `wake_ctrl` alone (33 kit cells, about 350 sg13_lv PSP devices, 1 MHz clock, en at 2 us,
  60 us simulated, one thread, tt, gear, reltol 1e-4) took 139 s with `.tran 20n` and 104 s with `.tran 50n`:
  1.7 to 2.3 s a simulated microsecond for the logic alone (scratch run, 2026-12-23). Valid rose at 20.0 us
  and hold fell at 18.0 us, 18 cycles after en, as the counts say.
- The analog core alone (benches/core_fixture.inc with the control edges from sources, no shifters' load on
  the logic side, 12 us, tt) took 64 s: 5.3 s a simulated microsecond, 566 accepted points a microsecond.
- The whole macro (benches/fixture.inc: logic at transistor level, shifters, core; `loop_dc` cut to 30 us,
  vin = 0.25 VDD, tt, one thread, other runs sharing the machine) took 761 s for 30 us: **25 s a simulated
  microsecond**, 755 accepted points a microsecond (about 400 in the 40 ns after each clock edge, where the
  shifters, the clock generator's stages, the comparator, the OTAs' settling and the logic's flops each take
  their own fine steps), 41 ms a point. A 400-cycle `loop_dc` run (423 us) therefore takes about 3 hours, 30
  times the 6 minutes that the plan assumed. The whole-macro run took 4.7 times as long a microsecond as the
  core run; the two runs also differ in the clock generator's delay cells and in the machine's load, so the
  logic's own share is not isolated yet. R9's fallback (d_cosim of the RTL in the long loop benches only, for
  a logic that more than doubles the run time) is being tried. With 8 loop_dc and 4 wake runs at that rate,
  the full `make test` takes many hours on 8 cores.
- That 30 us run converts: en at 2.7 us, pd low two cycles later, hold released after 14 more, valid two
  cycles after that; over the 11 free cycles, least-squares fits of the difference equations give b1 = 0.2506,
  a1 = 0.2498, c1 = 0.3333, a2 = 0.2499 (within 0.3 %), with u = -0.5000; power over 22 to 29 us 121 uW.

## Whole-loop transient (convergence)

Scratch runs of the analog core (benches/core_fixture.inc, tt, gear) and of the whole macro, 2026-12-23.

- **A DC operating point of the whole macro does not converge.** "Timestep too small; initial timepoint" on
  avdd. Cause: latches (lvlup, the comparator's SR latch, the logic's flops) and floating switched-capacitor
  plates give the operating point no unique answer. Fix: the loop benches start from every node at 0 V
  (`tran ... uic`) and ramp both supplies, vcm and vin over the first 0.5 us, as at power-on; that is also the
  start that the macro must take (R8: the pd shifter powers up in power-down).
- **`m=` on the kit's sg13_hv subcircuits stopped the transient.** With the OTAs' multi-unit devices written as
  `m=N`, the core stopped with "timestep too small" as the bias turned on at pd release (1.2 us); ngspice warns
  "m=xx on .subckt line will override multiplier m hierarchy". Fix: one device of N fingers (`w` total,
  `ng=N`); the same run then passed pd release.
- **The clock generator's rppd delays stopped the transient.** The non-overlap and delayed-fall delays of the
  first cut were rppd resistors into cap_cmim; the core stopped 16 to 19 ns after clock edges, where the slow
  RC edge crossed the next gate's threshold, "trouble with node avdd" (with an ideal resistor in its place the
  same run passed). Fix: a weak MOS inverter charging the cap_cmim (the long device sets the slow edge).
- **The clock generator's 0.2 ns output edges stopped the transient.** With the phases from ideal 1 ns sources
  the core ran; with the clock generator's 1.5/3 um line drivers (0.2 ns edges into the switches) it stopped
  at the phase edges. Fix: 0.6/1.2 um drivers, about 1 ns edges, still short against the 12 ns gap.
- **reltol 1e-3 does not hold.** Every run at reltol 1e-3 or 3e-4 (with or without KLU, trtol, gmin, abstol,
  vntol, chgtol, rshunt, decoupling on the supplies) stopped with "timestep too small" at a latch flip or a
  phase edge; the benches keep the kit's known remedy, gear with reltol 1e-4. It takes 4 to 6 times more time
  points: about 550 accepted points per simulated microsecond for the core.

## Blocks (first cuts, each on its own bench)

- **OTA input pair.** A PMOS pair left no tail headroom at ss_cold (0.89 V of source-gate voltage at 4 uA and
  -40 C, with the input at vcm + 0.6 V = 2.1 V on 3.0 V). Fix: an NMOS pair in weak inversion (0.3 V on its
  tail at an input of 1.1 V).
- **OTA PMOS cascode bias.** With its diode at W/L = 1/8 the fold nodes sat 0.53 V below AVDD, short for the
  top of the output swing. Fix: the diode at 1/3 (0.30 V).
- **OTA precharge.** The first precharge left the CMFB node floating in hold's phase 1, so switch charge moved
  the output common mode by 0.28 V in every phase 1. Fix: the outputs clamped to vcm and the CMFB node to its
  bias while precharging (pd, or hold and phase 1).
- **OTA CMFB capacitors small against the sink gates.** Cc 50 fF and Cs 25 fF against 0.3 pF of gate corrected
  about 10 % of an error a cycle, leaving 60 to 80 mV. Fix: Cc = Cs = 100 fF in OTA1.
- **Switch charge on the CMFB node.** 1 um switches left 4.5 fC on it and lifted the output common mode 70 to
  80 mV in each phase 1. Fix: 0.6 um switches with half-size dummies (+7 mV left).
- **R3 difference of 15 mV (OTA1) and 31 mV (OTA2) in the AC benches.** The bench's DC path for the CMFB node
  assumed an ideal switched-capacitor CMFB and left out the switch charge and Cs's sharing, which shift the
  node by 3 to 31 mV. Fix: the offset read per phase from the settled transient and added to the DC path:
  1.3 and 0.5 mV at tt.
- **AC benches stopped on a print of a node that does not exist** (`xp1v.xo.ib`, a port). Fix: `xp1v.ib`.
- **Open servo in the swing sweep's .op.** With servo gain 0 the .op had an open-loop OTA; with 1000, Newton
  found no solution. Fix: a constant servo gain of 10 (the gain is read from the measured input and output).
- **OTA1 bench at ss_cold: no operating point.** The static states' .op failed beside the clocked copies of the
  same deck. First fix: a 10 fS shunt on every node (enough without the copies); then 1 pS (`rshunt=1e12`,
  open at every measured frequency, 1.6 mV on the summing nodes' 1 Gohm paths by hand estimate).
- **ngspice's control language** reads `ge` as an operator: a vector so named broke the swing figure.
- **Reference bench: max of two values.** `x > y ? x : y` inside `let` returned the wrong operand. Fix:
  (a + b + |a - b|)/2. `.param vdd` is not visible in `.control`: thresholds come from the measured supply.
- **lvlup input inverter leaked in sleep.** With the kit inv_1 sizes it leaked 4.7 nA at ff_hot; both devices
  at L = 0.5 um made the in = 0 state worse (10 nA: the lv NMOS leaks more at longer L). Fix: lv PMOS at
  L = 0.5 um with an hv NMOS pull-down: 0.65 nA for one lvlup and one lvldn at ff_hot.
- **lvlup had almost no dvdd margin** with its first sizes (it failed at dvdd 0.95 V, 3.6 V, ss_cold). Fix:
  weaker latch PMOS and 6 um pull-downs: it flips down to 0.85 V. Lengthening the latch PMOS to 0.6/4 um made
  it slow (6.7 ns fall); the same W/L at 0.3/2 um gives 5.2 ns worst.
- **`m=` copies in the reference shared one mismatch draw** (the K = 4 device and its unit, the two outputs).
  Fix: separate instances.
- **Clock generator: 150 fF delay capacitors** gave 22 ns of non-overlap and 4.7 uA at tt. Fix: 75 fF.
- **Comparator bench's first clock had the wrong duty** (high 470 ns, the opposite of p1b) and changed the
  inputs only during reset, so the latch's hold through phase 2 was untested. Fix: p1b's timing, inputs moving
  in phase 2.
- **Comparator bench current at ff_hot** read 1.8 uA: the transient's start left the SR latch midway (200 uA of
  crowbar current) until the first decision. Fix: average over whole cycles from the first decision.
- **Even at reltol 1e-4 the long runs stop at random events.** After the fixes above, a whole-macro run at tt
  went 30 us without stopping, but the pd bench at ff_hot stopped at en's rising edge (2.7 us) and one offset
  mismatch sample at tt stopped 27 ns after a clock edge (3.5 us), each "timestep too small, trouble with node
  avdd". The same two runs with `maxord=1` (backward Euler, the most damped step) passed those points, at two
  to four times the cost a simulated microsecond (the ff_hot pd run: about 2 minutes a simulated microsecond
  on a loaded machine). Not fixed yet: the benches keep gear of order 2, so that a 400-cycle run can end within
  its four-hour limit when it does not stop.

## R9's fallback: the wake-up control as d_cosim (built, not yet used by the benches)

Scratch runs, tt, 2026-12-23; `make cosim` builds the image, benches/fixture_cosim.inc is the drop-in view.
- **Speed.** A 30 us piece of `loop_dc` (vin 0.25 VDD) with the RTL under Icarus in d_cosim took 284 s:
  9.5 s a simulated microsecond, 743 points a microsecond at 12.7 ms a point; side by side on the same load,
  6 us took 76.6 s with the logic at transistor level and 27.7 s with d_cosim (30 and 11.4 ms a point). The
  cosim cuts the cost of a point by 2.7 times and leaves the number of points: a 400-cycle run would take
  about 67 minutes. The sequence and the loop agree: pd released at edge 2 after en, hold at edge 16, valid
  18 cycles after en; x1 steps -0.3750 to -0.3754 (v = +1) and +0.1244 to +0.1249 (v = -1); 120.7 uW.
- **What sets the number of points.** About 200 points in the 12 ns after each clock edge (the clock pin's
  ramp, the clock shifter, the clock generator's NOR gates and drivers) and about 160 in the clock
  generator's delay cells' slow ramps (26 to 34 ns after the edge); the rest of the half cycle takes about 40.
  The clock generator alone, on its own bench, makes about 300 points an edge. It is the place to work on
  for run time.
- **Any XSPICE device lowers trtol from 7 to 1 for the whole circuit** in ngspice, which doubled the points
  (1420 against 743 a microsecond) and moved no loop state. Fix: `set xtrtol=7` in the cosim view.
- **ngspice lowercases the paths in d_cosim's sim_args** and only warned ("mismatched XSPICE/co-simulator
  input counts") before running the macro with no logic. Fix: the image is named by `$ROOT`, which signoff
  fills in and links into the run folder.
- **Output bridges at fixed 0 to dvdd levels** stopped the loop with "timestep too small" at 12.5 and 16 us.
  Fix: the outputs are 0/1 ramps scaled by the local V(dvdd, vss), like a cell's output.
- **Open:** under signoff the vin = 0.75 VDD run with the cosim view stopped with "timestep too small" at 79 ns,
  during the supply ramp; the transistor-level view passes that point on the same deck.
- **A 2 ns edge on en stopped every ff_hot run of the whole macro** ("timestep too small, trouble with node
  avdd" at 2.70093 us, in loop_dc and pd alike). The logic alone at ff_hot reproduced it on dvdd fed through
  0.5 ohm with no capacitance; it passed with an ideal dvdd, with a 20 ns edge, or with 10 pF on the rail
  (1 pF was not enough). Cause: a rail fed through its bond wire with no capacitance at all, so the flops'
  simultaneous release from reset moved it by their current alone. Fix: the benches give the chip's rails
  1 nF from avdd and from dvdd to vss at the macro's pins (a condition of use); the ff_hot loop_dc run then
  passed that edge.
- **The first clean-clone CI run (commit 01dc603, started 07:13) stopped most loop_dc runs early**, each with
  "timestep too small": ss_cold at 0.23 us (vin 0.75, supply ramp) and 5.0 us (0.25), tt at 0.17 us (0.75,
  supply ramp), ss_hot at 4.5 us (0.25), ff_hot at 7.5 us (0.25), the last three within a nanosecond after a
  clock edge; tt 0.25, ss_hot 0.75 and ff_hot 0.75 ran on. Of the first 15 offset samples (tt, mismatch), six stopped: at 80 ns
  (two, supply ramp), 1.03 us (two), 11.0 us and 14.5 us. The failure points move with any change of the
  circuit or its fixture (the rails' 1 nF moved the ff_hot stop from en's edge at 2.7 us to 7.5 us), so the
  transient is fragile rather than wrong at one place. Not fixed: making the long runs robust is the next work,
  together with their run time.
- **Runs stopped during the supply ramp** (offset samples at 80 ns, loop_dc at 0.17 and 0.23 us), while dvdd was
  below 0.5 V and the logic and the shifters' input stages sat below threshold. The same offset sample with
  gmin = 1e-10 stopped at the same point; with dvdd ramped first (by 0.2 us) and avdd, vcm and vin after it
  (0.3 to 0.8 us) it ran through. The whole macro with that sequence stopped at 68 ns (dvdd at 0.4 V); with
  dvdd ramped over 50 ns, or over 1 us, it ran through its first 3 us. Fix: the benches ramp dvdd over 50 ns,
  then avdd, vcm and vin over 0.3 to 0.8 us (fixture); avdd rising with dvdd absent stays the shifters
  bench's case (R8). These are single runs at tt: more stops may wait at other corners and samples.
- **The second clean-clone CI run (commit 5d074c0, started 07:37) stopped five of the eight loop_dc runs within
  a nanosecond after a clock edge** (ss_hot 0.75 at 4.5 us, ff_hot 0.25 at 7.5 us, ss_cold 0.25 at 8.0 us,
  ss_cold 0.75 at 13.0 us, ff_hot 0.75 at 18.5 us); tt and ss_hot 0.25 ran on. The ss_hot 0.75 run, repeated
  to 6 us: with 5 ns clock edges at the pin it stopped earlier (3.5 us); with `maxord=1` it passed 4.5 us and
  reached 6 us. Not fixed.
- **The offset post script read past its data.** With the bench cut to 25 us, its R5 check (the estimate over
  N + 1 cycles) asked for x1 at cycle 23 of a run that holds cycles 0 to 22: every completed sample of the
  second CI run failed in the post script ("index 23 is out of bounds"). Fix: the bench runs to 26 us and the
  script checks for N + 2 cycles. From the twelve samples that had completed their transient, a scratch
  reading of the same estimate over N = 16 cycles (the post script's formula, run by hand on those runs'
  offset.dat) gave offsets from -5.9 to +0.6 mV: mean -1.7 mV, sigma 1.8 mV, mean +/- 3 sigma -7.2 to +3.7 mV
  (the row asks for 20 samples within +/-15 mV; eight samples stopped or had not ended, so this is no
  sign-off).
- **Power-down current at ff_hot: 351.7 nA against 200** (the CI run of 5d074c0, `pd`, sleep from a running
  conversion with the clock running): avdd 0.44 nA, dvdd 351.2 nA. The analog side is off as planned; the
  dvdd current is the synthesised logic's leakage at 85 C on the fast corner with its clock gate toggling (and
  the two bench inverters on dvdd that load dout and valid), far above the plan's 50 nA of logic leakage and
  20 nA for the gate. Not fixed yet: fewer or lower-leakage cells, or the logic's rail switched off in sleep.
- In the same CI run the last loop_dc run (tt, vin 0.25) stopped at 107 us, and all four wake runs stopped
  (tt at 35 us).
- **The planted fault's ss_cold run timed out.** In the CI run of 5d074c0 the patched ota1_ac printed gain_db =
  -147 dB at ss_cold, but its swing sweep under the fault ran past the bench's 30-minute time-out, so the
  faults check counted no catch and the run ended SIGNOFF FAIL (tt, ss_hot, ff_hot: -148, -143, -149 dB). Not
  fixed: the fault is listed as pending; the sweep needs a bound by count under a broken OTA.

## Simulation budget and stops, second round (R12, R13)

Scratch runs of 2026-12-23 under `signoff sim` (configuration `scratch/s.toml`, not committed, which adds
scratch decks to the project's configuration), schematic, one thread a run.
- **Where a cycle's time points went.** A bench of the clock path alone (the clock's lvlup, clkgen, int1_sc,
  int2_sc and the comparator on their loads, the loop's step control, reltol 1e-4) made 761 accepted points a
  cycle, against about 825 for the whole loop: the clock path is nearly all of it. With the clock shifter
  replaced by a source it made 692, so the shifter costs about 35 points an edge. Making the old delay cells
  four times faster moved their points into the edge windows (733 a cycle): a transient pays for each
  switching event in sequence, about the same number of points whatever its speed.
- **First redesign: one weak-inverter ramp per delay (7 sequential events an edge).** 439 to 491 points a
  cycle at reltol 1e-4, and its clock-path bench ran at reltol 1e-3; but the whole loop at reltol 1e-3 stopped
  with "timestep too small" at 6.0195 us (tt) and, switched earlier, at 6.519 us, each 19 ns after a clock edge.
  Dissected (every node saved, the last accepted points read): fb2, the weak inverter's 10 ns ramp, crossing
  the NOR3 threshold, with the step grown to 3.9 ns just before. Cause: a slow ramp into a logic gate, as the
  plan warns. Not kept.
- **Second redesign, kept: one delay line of ten equal stages** (cells/clkgen.spice): every phase is a gate of
  the clock, a tap of the line and its end, so each clock edge runs the line once and no gate sees an input
  slower than an inverter's own edge. Clock-path bench: 635 points a cycle at reltol 1e-4, 281 at 1e-3 with no
  stop (the first cut stopped at 7.528 us in the same bench at 1e-3). Non-overlap 11.9 ns (tt), 12.7 ns
  (ff_hot), 10.9 ns (ss_cold), p1d lag 3.7 to 4.0 ns; 2.9 uA at tt (4.7 uA before); 52 MOS in place of 80.
- **The comparator sat metastable in every hold cycle.** With the new clock path, the loop at ss_cold (reltol
  1e-3 from 6 us) stopped at 15.5068 us, in the first wake's hold: the StrongARM's o1 and o2 stood together at
  1.33 V, both s and r rose and drove the SR latch towards its forbidden state. Cause: while the integrators are
  held, x2 is exactly zero and the symmetric schematic has nothing to break the tie; the first free cycle
  decides on x2 = 0 too. Fix (cells/comp.spice): h = hold until the first phase 2 after hold falls keeps the
  latch in reset and forces v = 0; the first decision is then on x2 = a2. comp bench: 0 wrong decisions at tt,
  ff_hot and ss_cold.
- **The comparator's new clock gate stopped the loop at ff_hot** (65.5055 us, as the latch began to evaluate):
  its 2.4 um NOR gave the tail a 0.2 ns edge, the failure that the clock generator's first drivers showed. Fix:
  1 um series PMOS and 0.3 um NMOS, edges near 1 ns; a firmer keeper on h (the clock edge had coupled 0.3 V
  onto it).
- **Result:** `loop_dc`'s sequence cut to 70 us (power-up, wake from power-on, ten cycles, sleep from a running
  conversion at 30.3 us, wake at 40.7 us, eleven cycles), vin 0.25 VDD, four corners side by side: every run
  ended, 205 to 222 s each, about 3.1 s a simulated microsecond with the power-up at reltol 1e-4 and the rest
  at 1e-3 (the machine shared with two other simulations). Both wakes 17.3 us (en rising to valid); at tt the
  fitted b1, a1, c1, a2 were 0.2507, 0.2498, 0.3333, 0.2500 over those eleven cycles; power 114.7 uW.
- **`make rate`'s first run** printed nothing: ngspice's `shell` took the deck's `>` as its own redirection and
  left the wall-clock files empty. Fix: benches/wallmark.sh writes them. In the same run the ss_cold transient
  stopped at 33.658 us, mid phase 2 of a conversion (dissection below).
- **`make rate`, second run** (2026-12-23 17:55, machine shared with a CI run's fault runs): tt 3.42 s a
  simulated microsecond, 304 accepted points a cycle (117 in the 60 ns after the rising edge, 138 after the
  falling one, 48 in the rest), within the 4 s/us budget; ss_cold stopped at 33.658 us again (below).
- **The clean-clone CI run of 2026-12-23 17:10 (commit with this round's clock generator and comparator):** all
  20 offset samples completed; every loop_dc run passed both wakes and then stopped with "timestep too small"
  at reltol 1e-3: tt 127.5 and 162.6 us, ss_hot 274.5 and 437.5 us (of 462), ss_cold 91.7 and 151.6 us, ff_hot
  86.5 and 253.5 us (vin 0.25 and 0.75 VDD). Most stops sit a few ns after a clock edge (x.5 us + 6 to 20 ns and
  x.0 us + 6 ns), the ss_cold 0.25 one 159 ns into a phase 2, where the slew below ends. Under a full machine
  the loop ran at 4.3 s a simulated microsecond (ss_hot 0.75: 437.5 us in 1993 s). Not fixed: each stop is
  still to be dissected; the reltol 1e-3 lever is not shown to hold over 400 cycles.
- **Open: a stop at the end of OTA1's slewing (ss_cold).** The `rate` deck at ss_cold (reltol 1e-3 from 6 us)
  stopped at 33.658 us, 158 ns into a phase 2 (dissected with every node saved, `scratch` deck of `rate` cut to
  33.7 us). At the phase's start C1p's step (vin = 0.75 V sampled, the 3.0 V rail in phase 2) put 0.82 V across
  OTA1's input; the OTA slewed for about 120 ns with its fold node fp pulled 1.2 V down, the step grew to the
  run's 20 ns maximum across the slew, and as the slew ended fp rose 1 V in 14 ns and the step collapsed.
  Cause: OTA1 slews through most of a phase at ss_cold, and the end of the slew is a sharp event met with a
  step grown on a smooth ramp. Not fixed in this round: the circuit fix is OTA1's (more slew current in its
  folded branch, or C1p's step split across the phase), not a tighter step limit.

## Why the long runs stopped: one diverged Newton attempt poisons every retry (third round, R13)

Runs of 2026-12-23, schematic, one thread a run.
- **The stops reproduce and are not a tolerance matter.** `loop_dc` at tt (vin 0.25 VDD) stopped at 127.506 us
  under `signoff sim` exactly where the clean-clone CI run of 17:10 had; the copy of its deck with every node
  saved stopped at the same point. vin 0.75 (162.562 us) did not reproduce once the saved list or the end time
  changed: the stops depend on the run's exact steps, which is why they fall at scattered cycles.
- **What ngspice does there.** With `set ngdebug` the log shows, at every retry down to the 2e-19 s floor, "node
  avdd is nan": the whole solution is NaN. A scratch build of the same ngspice release (45), with a print of the
  nodes that move most in each Newton iteration added to its iteration loop (scratch only, outside the project,
  not used by any bench), gives the sequence at the `rate` deck's ss_cold stop (27.506 us in that build):
  the step into phase 2 was 0.29 ns; within it the comparator's latch clock ck went from 0.2 to 1.86 V, the
  whole StrongARM decision, its inverters and the SR latch flipped, and the Newton iterations ran the tail node
  to -3.1 V, s to +9.9 V, the SR latch's stack node to +7.6 V and o1 to -1.0 V, then to NaN within the 100
  iterations that ngspice 45 always allows (NIiter raises any itl4 below 100 to 100). ngspice then cuts the
  step by eight and retries, but it does not return the iterate to the last accepted solution: the kit's PSP
  and JUNCAP devices (OSDI, no voltage limiting in the models) are evaluated at the previous iterate, which is
  NaN, so every retry fails until the step is below its floor. "cause unrecorded" is ngspice's message when the
  failing iterate is NaN. One step whose Newton iterations diverge ends the run; a circuit that never asks a
  step to take a whole regenerative flip at once does not meet it.
- **A bench of the comparator and the clock generator alone** (scratch, reltol 1e-3 after 6 us as `loop_dc`,
  inputs a slow double sine through 1 kohm with 200 fF, 1000 decisions) stopped the same way at tt (103.5 us),
  ss_cold (68.0 us) and ff_hot (115.5 us), the trouble node in the clock generator's NOR3 (its stack node ran
  to +12.6 V in the first iteration of a 0.4 ns step as the decision began). Variants of the comparator:
  only a slower latch clock (the NOR's devices at L = 2 um) stopped at 7.5 us (tt) and 47.5 us (ss_cold); a
  slower latch clock with 50 fF on o1 and o2 ran all 1000 decisions at tt and ss_cold; the same with 50 fF on
  x1 and x2 and 10 fF on s and r also ran all 1000 at both corners.
- **Fix (cells/comp.spice):** the last variant: the latch clock's NOR at L = 2 um (edges of a few ns), 50 fF on
  o1, o2, x1, x2 and 10 fF on s and r, so that the decision spans several steps. comp bench: 0 wrong decisions
  at tt, ss_cold and ff_hot; 1 mV resolved in 5.5 (tt), 8.5 (ss_cold) and 6.5 ns (ff_hot) from p1's fall (phase
  2 begins 10.9 to 12.7 ns after it); AVDD current 1.09 uA at tt.

- **The whole loop with that comparator** (`signoff sim signoff/bismod.toml loop_dc` at four corners, 2026-12-23,
  before the R11 merge, eight runs side by side with four more on the machine): ss_hot vin 0.75 ran all 462 us,
  the first 400-cycle run to end: both wakes 17.3 us, err_pct 0 and wake_err_pct 0 (bit densities of exactly
  0.75), the DC estimate within 0.028 % FS, b1, a1, c1, a2 within 0.18 %, cm_err 12.6 mV, 103.6 uW, in 46
  minutes. The seven others stopped the same way (NaN, "cause unrecorded"): tt at 147.5 and 322.6 us, ss_hot
  0.25 at 100.5 us, ss_cold at 151.7 and 103.6 us, ff_hot at 163.5 and 412.5 us; after the R11 merge tt 0.75
  stopped at 342.5 us. Against the CI run of 17:10 (stops from 86 to 437.5 us) this is no clear gain: the
  comparator was one site among several. The stops after a falling edge (+9 to +13 ns) now sit after the
  comparator's decision, at the DAC and the second phase's switches; the ss_cold 0.25 stop is again 159 ns into
  a phase 2, the end of OTA1's slewing. Not dissected in this round.
- **The clean-clone CI run of commit e14f63d** (2026-12-23 22:50, with R11 merged): tt 0.25 ran all 462 us
  (err_pct 0.25, DC estimate within 0.091 % FS, coefficients within 0.27 %, cm_err 15.7 mV, 117.2 uW, both wakes
  17.3 us); tt 0.75 stopped at 342.5 us, ss_cold at 28.7 and 139.6 us, ff_hot at 75.5 and 166.5 us; both ss_hot
  runs ran to their end but signoff took no value from them: their logs hold Icarus's "time reversal" errors from
  the d_cosim view, which appeared with R11's always-on clock AND ready (open). `make test` took 56.5 minutes.
- **What follows for the design.** Every node that switches inside one step of a loose-tolerance run is a site:
  the whole cascade of an edge (shifter, clock generator, switches, comparator, DAC) must change little within
  any step that the step control grows to, or a diverging Newton attempt ends the run. Open: the remaining
  sites (DAC switching after the decision, OTA1's slew end at ss_cold), and whether the whole run at reltol
  1e-4 avoids the stops at a cost that CI can carry (the comparator and clock generator alone at 1e-4 ran more
  than 15 minutes without a stop before the run was ended by hand, against 90 s to their first stop at 1e-3).

## OTA1 AC bench: bounded runs, the CMFB-start runs and the step (R15, R7, R4)

Scratch and `signoff sim` runs of `ota1_ac`, ss_cold unless named, 2026-12-23; all from the schematic.
- **The planted fault ran past the bench's time-out (R15).** Cause: every operating point began with a plain
  Newton from a cold start that did not converge (ngspice reported node vcm as NaN), and only then fell back to
  gmin stepping: about 70 s a .op unpatched and 4 to 5 minutes under the fault, and the bench made nine of them
  (the .op, the AC's own, six swing sweeps, the step); under the fault each swing-sweep point also fell back to
  that search, about 5 minutes a sweep. The unpatched run took 1286 s of its 1800 s, the patched one passed
  1800 s. Fix (bench only): `noopiter` (straight to gmin stepping: 4 s a .op, 18 s under the fault), transients
  bounded by `stop after` a fixed number of accepted points and checked for completion, itl1/itl2/itl4 set, the
  servo's drive limited to +/-0.3 V, and the swing sweeps run only where the small-signal gain at that input
  common mode is at least 40 dB (the servo's own condition: below it the swing is not measurable, and no swing
  figure is printed). ngspice's fixed-count steppings (gminsteps > 1, srcsteps > 1) failed at their first step
  on this deck with and without the fault, so the gmin stepping inside one .op is ngspice's adaptive one: the
  bench bounds the number of analyses, points and iterations, not the steps of that search.
- **The step transient re-ran the clocked copies.** The 3 us step run powered up and clocked the transient's
  int1 copies again: 8 minutes at ss_cold. Fix: a bench switch (run = 0) keeps them unpowered in that run.
  Left to its own steps the run then took 510 points and read 1.64 % overshoot against 0.26 % with the clock
  edges forcing small steps; fix: a 2 ns step limit.
- **R4 at ss_cold: the step's operating point.** The step transient's own .op is the same circuit as the AC
  .op; it failed the same way (plain Newton into a NaN at node vcm) and depended on the fallback. With
  `noopiter` it converges: step_overshoot_pct 0.175 (ss_cold), 0.192 (tt), 0.173 (ss_hot), 0.214 % (ff_hot),
  in line with 81.9 to 84.5 deg of phase margin.
- **R7: the CMFB-start copies tested nothing.** Both started in hold's phase 1, where the precharge clamp set
  the CMFB node at once, so both read the same 1.44 us. Fix: two more copies held with their clocks stopped and
  their CMFB node and both plates of each CMFB sampling capacitor pulled to vss or to avdd by a bench-only path,
  released at 1.49 us straight into free running (no precharge). Finding (first run, 8 us, ss_cold): neither
  start settled within 10 mV by 6.45 us after the release. From vss the output CM started at 2.95 V and its
  error halved each cycle (925, 456, 225, 109, 54, 25, 12.7 mV); from avdd it started at 15 mV (the input pair
  off, summing nodes near 0 V), hardly moved for two cycles, then halved each cycle (85 mV left at 6.45 us). The
  OTA's own CMFB corrects about half an error a cycle, so from a rail it needs about 8 to 10 us; the wake counts
  on the precharge (hold with the clamp) and not on that. The bench now runs to 12 us (`signoff sim`, one run a
  corner): from vss 8.45 us (ss_cold, ss_hot), 9.45 us (tt), within 10 mV only at the last sample at ff_hot;
  from avdd 9.95 us at ss_cold, tt and ss_hot, and at ff_hot still 10.5 mV off at 10.45 us. Read against the
  wake budget's 4 us for the OTAs, an unprecharged start would not fit: the precharge is what the wake needs,
  and `wake`'s errors at hold release are the check on it.
- **Timing after the fixes** (`signoff sim`, machine shared with a CI run): unpatched 683 s (ss_cold), 289 s
  (tt), 255 s (ss_hot), 261 s (ff_hot); under the planted fault 252, 227, 235 and 252 s, gain_db -147.4,
  -148.4, -143.0 and -149.2 dB (row ota1_gain fails at every corner, as it must).
- **The same bounds in `ota2_ac`** (counted transients, `noopiter`, the step without the clocked copy): its step
  also lost its small steps (499 points, 2.8 % at ss_cold); with the 2 ns limit 0.29 % (ss_cold) and 0.32 % (tt),
  127 s and 115 s a run; ss_hot and ff_hot not rerun here.

- **Open (2026-12-24): the planted fault's ss_cold run reaches ngspice's transient-op fallback again.** In the
  clean-clone CI run of commit 288391c (OTA1 with 6 uA output branches), the fault's `ota1_ac` ended at tt,
  ss_hot and ff_hot, but at ss_cold the `.op` after the CMFB-start section failed gmin stepping and source
  stepping and went to "Transient op started", still running after 12 minutes when this was written: an
  analysis not bounded by count (R15). To do: a bounded start for that `.op`.

- **The fault's ss_cold .op of the static states (R15), 2026-12-24, second look: bounded, not yet converged.**
  Cut-down scratch decks (the CI run's netlist at ss_cold, the transient replaced by its printed DC-path targets,
  straight to the static-state `.op`; ngspice run directly, one thread): unpatched, the `.op` converges in 6 s;
  under the fault it fails dynamic gmin, true gmin and source stepping (58 s with the transient-op fallback
  off, 92 to 108 s with it on, where this deck's transient op happened to end). Cause, as far as found: with the
  fault, vbnc sits at 0.71 V and vbn at 2.93 V, the output sinks are in deep triode and the NMOS cascodes (not
  ctrl) set the sink current, so the CMFB has no authority and the output common mode is set by the input pair's
  weak-inversion current against the fold sources: an exponential function of the summing-node CM (0.676 V put
  the outputs at 2.96 V, 0.739 V at 0.19 V). Only the phase-2 copies fail (p2v and p2i; phase 1, hold and the
  servo converge alone), and they fail at the last step of the dynamic gmin stepping (1e-12 S on every node
  removed), where one Newton attempt runs to thousands of volts and then NaN (node vcm is the first printed,
  a symptom: every copy hangs on it). One trigger is the CMFB sampling capacitor's bias-side plates (sbp, sbn):
  in phase 2 their switch to ctrl is the only DC path, and with the wild iterates of ctrl it turns off; a
  bench-only 1 Gohm from each Cs plate to the node its closed switch joins it to made p2v alone converge (1.3 s),
  but p2v with p2i still failed, with and without a shared vcm network: the convergence is marginal, not one
  floating node. Not in the bench yet (not run at the four corners).
  Fix for the time-out (bench only): ngspice's transient-op fallback is deselected (`optran 0 1 1 0 1u 0`, the
  same noopiter, gmin and source stepping as before), and a failed static-state `.op` ends the run at once with
  an "error:" line instead of repeating the search in every later analysis. Still open: an operating point for
  the faulty OTA's phase-2 copies at ss_cold, so that the fault's run prints gain_db rather than stopping.
  Runs (`signoff sim ... ota1_ac --corner ss_cold`, schematic, 2026-12-24, two side by side): unpatched
  gain_db 74.2326, pm_deg 85.7808, r3_op_err_mv 1.27, step 0.175 % (the same as the CI run of 288391c), 750 s;
  under the fault the run stopped after the clocked transient with the error line, 294 s, rows ota1_gain and
  ota1_pm without a value. tt, ss_hot and ff_hot not rerun with this change.

- **The fault's ss_cold .op of the static states (R15), 2026-12-24, third look: converged.** Cause: the summing
  nodes' only DC path was the bench's 1 Gohm to their target, and each summing node is ten-odd nodes (the
  node, the internal node of each C2 and C1 unit, C1's right plate). During ngspice's dynamic gmin stepping the
  1e-12 S on each of them pulls about 10 x 1e-12 S x 0.75 V = 8 pA through the 1 Gohm: the summing CM sat about
  8 mV below its target until the last step removed that gmin. Under the fault the output CM is an exponential
  function of the summing CM (previous entry): a scratch .op with rshunt 1e12 (the state at the last gmin step)
  put the phase-2 outputs at 0.19 V and the fold nodes at 1.34 V, the solution at 1e-14 S at 3e-8 V and 0.83 V,
  so the last step had to move the whole output stage in one Newton solve, which ran to NaN (p2v and p2i
  together; alone or in other pairs the same jump happened to converge, hence the "marginal" behaviour above).
  A bench-only 1 Gohm from node nt (the NAND stack node that floats in phase 2) changed nothing, nor did
  clamping the ctrl path's target to the rails. Fix (bench only): the summing nodes' common mode is held at its
  target through 1 Mohm that carries common-mode current only (two sources that follow half the summing
  nodes' difference), so gmin moves it by microvolts; the differential DC path (1 Gohm, output fed back) is
  unchanged, and the AC figures are differential. Scratch .op (the CI netlist at ss_cold, all copies and the
  servo, ngspice direct): under the fault converged in 12.8 s, unpatched in 6.9 s with the summing CM within
  0.3 uV of its target (was 0.33 mV).
  Runs (`signoff sim ... ota1_ac`, schematic, 2026-12-24, two side by side): under the fault at ss_cold
  gain_db -149.47 dB (row ota1_gain missed, as it must), no pm_deg (the loop never reaches 1),
  269.5 s; unpatched at ss_cold gain_db 74.232, pm_deg 85.7808, r3_op_err_mv 1.269 (was 74.2326, 85.7808,
  1.27), gain_swing_db 72.5911 (72.5912), ein_cubic_uv 16.23 (16.24), step 0.175 % (the same), 800.5 s; unpatched
  at tt gain_db 74.8972, pm_deg 84.4652, r3_op_err_mv 1.376 (the earlier CI run: 74.8974, 84.4652, 1.378),
  288.3 s; under the fault at tt -150.93 dB (257.9 s), ss_hot -145.78 dB (242.1 s), ff_hot -151.92 dB
  (226.6 s): row ota1_gain missed at all four corners. Unpatched ss_hot and ff_hot not rerun with this change.

## R11: the logic off in sleep (cells/wake_aon.spice)

Runs of 2026-12-23 on the helper branch, schematic, one thread a run; `signoff sim` runs name their bench and
corner, "scratch" runs are copies of a bench or small decks under a scratch configuration that includes
`signoff/bismod.toml` (kept out of git).
- **What was built.** The synthesised logic (33 kit cells, unchanged RTL) now sits on its own rail vsw. The
  always-on leaf `wake_aon`, on dvdd and all sg13_hv (off hv devices leak about 0.01 nA a um at ff_hot against
  2 to 3 nA a um for sg13_lv, scratch device bench), holds: a Schmitt input on en; a 40/0.4 um hv PMOS header
  (0.5 nA off at ff_hot, about 600 ohm on at ss_cold) and a 2/0.45 um hv NMOS clamp, driven together from en, so
  that the rail is an inverter's output: up in ns when en rises, pulled to 0 V in tens of ns when it falls;
  2 pF of cap_cmim on vsw; a Schmitt detector on vsw; ready = a chain of eight gate delays after en AND rail-up,
  every stage of which is reset at once by en's fall (a glitch either leaves ready high or drops it for the
  whole chain's delay: a wake restarts, never ends half-way); rst_n into the logic = rst_n AND ready, en into
  the logic = ready; the logic's clock = clk AND ready; isolation while ready is low: pd = hold = 1 (nor and
  inverter), dout = valid = 0 (nand and the pins' inverters), gclk to the clock shifter through a pass gate with
  a pull-down. The d_cosim view takes the same leaf: its output sources scale with vsw (the subcircuit's supply
  port) and it is reset from ready.
- **Figures.** `pd` (`signoff sim`, ff_hot, logic at transistor level; sleep entered at 21.7 us, 1.7 us after
  data-valid, clock running): **7.49 nA** (avdd 2.61, dvdd 4.87 nA) against 200 (stretch 50), where the standard
  cells on dvdd drew 351.2 nA before; valid rose at 20.002 us, vsw fell through 10 mV 33 ns after en, and sat at
  1.0 uV over the window; valid stayed below 2 uV and pd at AVDD through the sleep. The long loop's view (scratch
  copy of `loop_dc` cut to 70 us, d_cosim logic, `signoff sim` tt and ss_cold, before the clock-gate fix below):
  both wakes 17.301 us (en rising to valid), valid in sleep below 0.4 uV, as before the change. A small scratch
  bench of the logic's cells with wake_aon and three lvlup at tt (after the fix): vsw up 5 ns after en, rst_n
  released 24 ns after en, valid at 20.003 us; en low for 40 ns at 22.7 us took vsw to 6 mV and back; a 1 ns
  glitch on en at 25.7 us held the logic's reset low for 13 ns and restarted the wake (pd released 27.0 us, one
  count later); sleep at 30.6 us: vsw at 1.8 uV.
- **Stop: every run with the logic on its switched rail stopped 0.6 ns into a clock edge.** `pd` at ff_hot
  (`signoff sim`) stopped at 3.5006 us ("timestep too small", "trouble with node avdd"), with the switch to
  reltol 1e-3 from 2 us at 4.5006 us; `wake_cells` at tt at 5.5006 and 7.5006 us; the small scratch bench at
  5.5006 us. Each is the third time point of a 2 ns source edge at a pin (steps of 0.2 and 0.4 ns accepted,
  then every step down to 2.5e-20 s refused). Dissected (every node saved, last accepted points read): only the
  clock pin and the clock gate cell's input stage were moving; no node outside its rails. On the small bench,
  unmoved by tstop (35, 40, 47 us), KLU, gmin 1e-15 or itl4 = 60; moved but not removed by the rail's decap and
  header (no decap 3.6006 us, 80 um and 4 pF 7.5006 us) and by maxord = 1 (9.6006 us); not removed by dropping
  the pass gate, the Schmitt feedback devices, the delay chain's capacitors, the dout or the valid gates.
  Bench-only rails: an ideal source on vsw ran the whole 40 us; the same source through 300 ohm or 30 ohm
  stopped (5.5006, 9.5006 us), also with 20 pF on the rail (5.6006 us). Cause: the pin's clock, with its
  ideal 2 ns edge, drove the clock gate cell of a logic whose own supply is a free node behind a resistance;
  the node named is not the place (the same name came with every variant). Fix (circuit): the logic's clock
  comes from an always-on nand and inverter on dvdd (clk AND ready), so the pin drives only a gate on the stiff
  rail; the small bench then ran its 40 us, and the `pd` run at ff_hot above completed. Its merit beside the
  stop: in sleep the pin no longer toggles the dead logic's clock input. Cost: two more stages in the clock
  path (not yet measured by `make rate`).
- **A slip in the bisection.** Three variants that seemed to pass had lost the rail detector's output inverter
  to a loose pattern, so the logic never woke and nothing switched; their results were discarded.
- **The earlier attempt's stops** (bisected to the pd, hold and valid isolation gates) fit the same cause: the
  gates changed the matrix and so where the stop fell, not whether it came.
- **`wake_cells` at tt (`signoff sim`, after the clock-gate fix, reltol 1e-4).** force = 1 (every flip-flop and
  the clock gate's latch powered up at 1): wake A from vsw at 0 V took 17.30 us (valid at 20.003 us); valid
  stayed below 3.8 mV before it, pd at AVDD until the second edge, hold at 3.18 V until its count; the 8 ns
  sleep at 21.7 us took vsw down to 0.89 V (part-way) and pd stayed at AVDD through it and the glitch at
  22.2 us. force = 0: wake A 17.30 us, valid below 0.5 mV before it, vsw down to 0.96 V in the short sleep.
  Neither run reached wake B's data-valid: **stops** at 26.0011 us (force = 1) and at 35.0 us (force = 0),
  "timestep too small", within about 1 ns of a rising clock edge in wake B's hold, with the analog core
  running. Not dissected yet; the clock-gate fix removed the stops at the first edges (3.5 to 7.5 us) but not
  these. Rows wake_cells and wake_cells_isolation stay pending.
- **`wake_cells`'s stops, dissected (tt, 2026-12-24, schematic).** The committed circuit under `signoff sim
  signoff/bismod.toml wake_cells --corner tt` stopped at **35.0000 us with both force = 1 and force = 0**
  ("timestep too small", "trouble with node avdd"); the force = 1 stop at 26.0011 us above did not come back.
  Copies of the two run decks with `.save all` and a `write` after the run (same `.tran` line) stopped at the same
  35.0000 us. Up to the stop: wake A 17.302 us in both, valid below 3.8 mV before it, pd at AVDD, hold 3.18 V.
  - *35.0000 us (release ngspice 45, both forces).* The last accepted point is the clock source's rising
    breakpoint itself (20 ns steps, then 7.76 ns onto it); over the last points no node moves by more than a few
    mV a us, none is outside its rails, none is NaN; the run fails in the first step after the breakpoint. The
    earlier rising edges (30 to 34 us) were each entered with a first step of 11 to 13 ps. Not explained: the
    per-iteration print below is in a build whose trajectory differs and did not reach 35 us with this circuit.
  - *1.05 ns into a rising edge (the family of the 26.0011 us stop).* The same deck under the scratch build of
    ngspice 45 with a print of the nodes that move most in each Newton iteration (third round) stopped at
    6.00105 us, force = 1. The pin's 2 ns edge is a straight ramp: the step grew along it to 0.41 ns and then
    0.77 ns; wake_aon's hv nand (clk AND ready) trips near 0.7 V, and inside that one 0.77 ns step ck1
    (1.08 to -0.14 V), clk_l, the logic's clock gate (its net5 to -0.52 V, net3 to -0.80 V in the iterations) and
    the ten flip-flops' clock inverters all switched; the iterate was NaN by iteration 100 and every retry, down
    to 2.5e-20 s, failed from it. Owner: wake_aon's clock gate, whose nodes ck1 and clk_l were unloaded.
  - *Fix (cells/wake_aon.spice):* 41 fF of cap_cmim on ck1 and 9.4 fF on clk_l. ck1 falls in 1.8 ns and rises in
    2.7 ns, clk_l's edges take 0.95 ns (10 to 90 %), the pin's rising mid-point to gclk 3.3 ns (scratch copy of
    the tt deck cut to 4.1 us). The scratch build then ran past 6.001 us.
  - *After the fix (release ngspice):* force = 1 (scratch copy of the tt run deck with the new leaf) and force = 0
    (`signoff sim ... --corner tt --at force=0`) both stopped again at 35.0000 us; wake A 17.304 us, vdip 0.89 V
    (force = 1) and 0.96 V (force = 0), no isolation error up to the stop. Rows wake_cells and
    wake_cells_isolation stay pending; ss_hot, ss_cold and ff_hot not run.
  - *`pd` at ff_hot with the fix* (`signoff sim`): pd_current 7.45 nA (avdd 2.57, dvdd 4.88 nA), met; valid at
    20.004 us, vsw 1.0 uV in sleep.
- **`wake_cells`'s stop at 35.0000 us: the clock source's lost breakpoint, fixed in the benches' clock** (runs of
  2026-12-24 on a helper branch, schematic, one thread a run).
  - *Cause.* The last accepted point of the stopped runs is 3.49999999999999901576e-05 s (read from the earlier
    dissect raw, every node saved), 1e-20 s short of 35 us: a PULSE source asks for each corner as the present
    time plus the wait to it, so the clock's corners drift by a few units of the last place. At the accept there, the PULSE
    source places itself in its period with floor((t - td)/per) = floor(33.999...) = 33, one period short; it
    reads the time as the period's end, asks for a breakpoint about 3e-21 s away, which ngspice drops as the
    present time, and never asks for the end of the rise at 35.002 us. The step out of a breakpoint is then a
    tenth of the earlier 20 ns step (up to 2 ns) instead of a tenth of the 2 ns rise, so it can hold the whole
    edge and the logic's clock cascade, the kind of step whose Newton iterations diverge (above). The source's
    own arithmetic, redone in a short script, gives the same 3.49999999999999901576e-05 s and the same floor;
    with tclk0 = 1 us it loses a rise's end at 35, 37, 40 us and about thirty more times in 462 us, and moving
    tclk0 (0.75 to 2 us tried) only moves the losses. Not shown directly: no run printed the failed step
    (the scratch build's run, which prints every Newton iteration, was stopped to free its core for the fix).
  - *Fix (the benches' clock source, shared by every whole-macro bench).* The same waveform as a PWL that
    repeats from the middle of the clock's low half (tclk0 - 0.25 us). A PWL asks for each listed corner; its
    own period wrap can drop a breakpoint the same way, but there the level is flat and nothing is lost (the
    same script over 462 us: every rise and fall keeps both corners). A deck with both sources side by side
    (tt, 41 us): they differ by at most 6 pV. Not a solver setting: reltol, tmax and method are unchanged.
  - *After it* (`signoff sim signoff/bismod.toml wake_cells --corner tt`, both forces side by side, 20 min
    with eight other runs on the machine): both ran their 41 us. force = 1: wake A 17.304 us, wake B 17.296 us
    (from en's second rise), wake_us 17.304 (at most 25, met), errors 0 (val_early_a 3.0 mV, val_early_b
    0.09 mV, pd at least 3.2999 V, hold at least 3.181 V); force = 0: 17.304 and 17.296 us, errors 0.
    vdip_v is now 1.1999 V in both (0.89 and 0.96 V in the runs that stopped): those ran before 41 fF went onto
    en's Schmitt output (same day, "the rail detector's flip" in the fourth round), which slows en's path; in
    the 8 ns low the rail no longer moved, while ready still fell (valid rose a second time, at 39.005 us: a
    whole wake). Not looked into: how far the header's gate rose. The short sleep so no longer tests a rail
    caught part-way down (open).
  - *Control:* a scratch copy of the tt force = 0 run deck above with only the clock put back to the PULSE (and
    the end at 36 us) stopped at 35.0 us as before ("timestep too small", "trouble with node avdd"), so the
    circuit as merged (the loaded Schmitt inputs and clock gate) still met the trap and the clock's form
    alone removes it.
  - *ss_cold, force = 0* (`signoff sim ... --corner ss_cold --at force=0`, with the fix): ran its 41 us, no
    stop, but **errors = 3** and no wake B: wake A 17.307 us (valid at 20.008 us), then valid read 1.08 V inside the
    window after the 8 ns low of en at 21.7 us (its maximum at 23.51 us) and never rose a second time, pd read
    0 V (its minimum at 22.53 us) and hold 0 V (29.53 us) in theirs: the macro seems to have stayed awake; vdip_v 1.080 V (the rail did not move). At ss_cold the 8 ns low no longer
    puts the macro to sleep. A scratch copy of this deck cut to 21.9 us with wake_aon's nodes saved: en fell to
    0 V for the 8 ns, but the en input's Schmitt output enb_s (41 fF since the rail detector's fix) rose only to
    0.40 V of 1.08 V and fell back; enf, sb, ready, rst_l, vsw and valid did not move. So the loaded en
    Schmitt filters an 8 ns low at ss_cold (at tt ready still fell). force = 1 (`--at force=1`): the same, 41 us
    with no stop, wake A 17.307 us, errors 3, no wake B. Rows wake_cells and wake_cells_isolation fail at
    ss_cold on this (open: either en's Schmitt loaded less, so that an 8 ns low is seen at every corner, or a
    stated least en low with the bench's short sleep at it); ff_hot and ss_hot not run.
- **The long loop's view after the fix** (scratch `loop_dc` cut to 70 us, d_cosim logic, `signoff sim`): tt
  both wakes 17.302 us, valid in sleep 1.0 uV; ss_cold wake 1 took 17.30 us, then the run stopped at 20.6658 us
  ("cause unrecorded"), 166 ns into a phase 2, where the open stop at the end of OTA1's slewing at ss_cold sits
  (33.658 us, 158 ns into a phase 2, above); the same deck before the fix had run its 70 us at ss_cold with both
  wakes 17.301 us. ff_hot: both wakes 17.301 and 17.302 us, valid in sleep 1.5 uV. ss_hot: the transient ran its
  70 us with both wakes 17.303 us, but ngspice printed six "Error: time reversal (...) in Icarus Shim VPI!"
  (20.0026, 45.0026 to 68.0026 us, each about 2.6 ns after a clock edge: a rejected time point after the
  co-simulator had advanced), which voids the run under signoff. Not looked into yet: the d_cosim view's, not
  the circuit's.
- **The ss_hot "time reversal" errors: the d_cosim view's input bridge, fixed** (runs of 2026-12-24 on a helper
  branch; "rv" is a scratch copy of the `rate` deck cut to 40 us, "ld25"/"ld75" scratch copies of `loop_dc`
  cut to 70 us at vin_frac 0.25 and 0.75; all `signoff sim` under a scratch configuration, one thread a run).
  Before the change: rv at ss_hot (3 min) printed "XSPICE time is behind vtime" and "Error: time reversal" at
  21.0026 and 27.0026 us; rv at tt, none. Dissected (the ss_hot run.sp with `.save all`, run to 21.002 us,
  then ngspice's `step` one accepted point at a time with its accepted and rejected counts): the logic's clock
  clk_l (0 to 1.08 V in about 0.8 ns, from wake_aon's nand and inverter) was first seen past dvdd/2 at the
  accepted point 21.00252655 us, already at 0.93 V; the clock's input bridge handed the edge to Icarus 0.11 ns
  later (the cosim's time, 21.00263655 us) and Icarus answered at once. The analog step taken from that point
  ran more than 0.30 ns, past the answer by more than the cosim's 0.19 ns, so d_cosim backed it up to 0.173 ns
  (its answer plus a third of its delay), which ngspice redoes at first order; with clk_l at the knee of its
  edge (0.93 to 1.02 V) that step failed the truncation test, one rejected point, and the retry of 0.105 ns
  was accepted 4.7 ps behind the cosim: the reversal. Cause: the view's split of the gate's 0.30 ns into 0.11 ns
  in the input bridge and 0.19 ns in the cosim, which put the cosim's time a tenth of a nanosecond after the
  last accepted point; the circuit (wake_aon's clock edge) is not at fault. Fix (view only): the input bridges
  wait 1 ps (their least) and the cosim carries the whole 0.30 ns, so a redone step would have to be cut below
  1 ps to fall behind; clk to gclk and to the registered outputs stays 0.30 ns, the asynchronous reset path goes
  from 0.20 to 0.30 ns (the kit's RESET_B to Q is 0.22 to 0.41 ns in its typical Liberty table), vbit is
  sampled at the clock's crossing, and the start-up warning "output scheduled with impossible delay" at 0.2 ns
  went too. After it: rv at ss_hot and at tt (side by side, 3 min each): no "Error:" line, no "behind vtime",
  no warning. ld25 and ld75 at ss_hot (side by side, 287 s of analysis each): no "Error:" line, both wakes
  17.303 us (en rising to valid rising) in each, valid at most 1.8 uV in the sleep; the comparator's v moved
  312 to 516 ns after a rising clock edge, far from the sampling instant, and dout equalled v from before the
  edge in each of cycles 21 to 29. Not run: the full 462 us `loop_dc`, `rate`'s figures, other corners.

## Stops of the fourth round (R13)

Runs of 2026-12-24, schematic, d_cosim logic, one thread a run; "scratch" decks are copies of a bench under a
scratch configuration that includes `signoff/bismod.toml` (kept out of git).
- **ss_cold, vin 0.25 VDD: the end of OTA1's slew (the stop at 28.7 us of the clean-clone CI run of e14f63d).**
  Reproduced from a scratch copy of `loop_dc` with every node saved and the end at 29 us (`signoff sim`,
  ss_cold): "timestep too small ... cause unrecorded" at 28.6655 us, 165 ns after the falling clock edge, the
  same stop as CI. The last accepted points: OTA1 slewing (x1p falling about 6 V/us from 1.45 V), the step
  grown to the run's 20 ns maximum, and OTA1's fold node fp rising 0.66 V in the last 13.5 ns step as the slew
  ended; OTA2's fold node was falling the same way. This is the site noted open in the second round (33.658 us
  in `rate`, 20.6658 us in a 70 us cut). Cause: in both OTAs the fold sources carried exactly the tail current
  (OTA1 8 and 8 uA, OTA2 3 and 3 uA), so a phase-2 step that steers the whole tail into one fold node cuts that
  side's PMOS cascode off; the fold node then falls until the input device leaves saturation (1.2 V at ss_cold)
  and jumps back when the slew ends, a large, fast event met with a step grown on the slew's smooth ramp.
  Fix (cells/ota1.spice, cells/ota2.spice): fold current above the tail current, the textbook folded-cascode
  ratio: OTA1 fold sources 10 uA (10 units), output branches 6 uA (cascodes and sinks scaled at the same
  current density), tail 8 uA unchanged; OTA2 fold 4 uA, branches 2.5 uA, tail 3 uA. A fully steered side keeps
  2 uA (OTA1) or 1 uA (OTA2) in its cascode; the slew current (tail / 2 a side) is unchanged. Cost: 4 + 2 uA
  from AVDD (about 20 uW at 3.3 V, inside the power budget's margin), and OTA1's DC gain from 77 to 78 dB down to
  74.2 to 74.9 dB (lower output resistance at 6 uA).
  After it: the same 29 us scratch deck at ss_cold ran to its end. In the phase 2 of cycle 28 (where the old
  circuit stopped) OTA1's fp stayed between 2.70 and 2.76 V through the slew (x1p falling from 2.06 to 1.03 V);
  the dip left is at the phase's start, 0.6 V for about 30 ns as the summing node takes C1p's step (sump up
  0.93 V in 2 ns), recovered before the slew. Over cycles 19 to 28 fp's lowest point was 2.18 V (0.65 V below
  its highest) against 1.2 V of collapse before. `ota1_ac` (`signoff sim`,
  tt and ss_cold): gain 74.9 and 74.2 dB, phase margin 84.5 and 85.8 deg (rows met); `ota2_ac` (tt, ss_cold):
  75.5 and 75.2 dB, 82.9 and 82.8 deg (met). OTA1's CMFB started from a rail (R7, in `ota1_ac`) now ends its
  10.45 us window at tt 1.2 and 10.9 mV from its settled value (not within 10 mV at the high start; ss_cold
  1.5 and 7.9 mV, within).
- **ff_hot, vin 0.25 VDD, 75.5 us (the clean-clone CI run of e14f63d).** Reproduced: the copy cut to 76 us with
  every node saved stopped at 75.5236 us ("timestep too small ... cause unrecorded"). The last accepted point is
  23.6 ns after the pin clock's falling edge, as the delay line's end cd falls (0.8 V/ns) and phase 2 is about
  to start; the step was 0.5 ns. The same deck under a scratch build of ngspice 45 that prints the nodes moving
  most in each Newton iteration (scratch only, outside the project; it followed the same steps to 75.523555 us)
  shows the failed 0.73 ns step: iteration 1 took cd from 3.27 to 2.05 V, iteration 2 the clock generator's
  NOR3 inner nodes (c2_2, f2_2: between the cd device and the enb device at the output) from 0.85 to 5.1 V,
  iteration 3 p2d from 0 to 2.9 V (the whole rise), iteration 4 the integrators' rail-select NAND outputs gpn
  to -3.4 V, iteration 5 the rail-select NORs' inner nodes (no_p, nop, non, nc_p) to 14 to 20 V, then 78 V,
  -95 V, 1237 V: the phase-2 cascade (cd, the NOR3 stack, p2d, the rail-select gates, the DAC's rail switches)
  inside one step. In the accepted cycles before, the rail-select gates' outputs fell in 0.2 to 0.3 ns after
  p2d's rise and C1p's left plate moved 2.2 V in 0.2 ns.
- **Fix (cells/clkgen.spice, cells/int1_sc.spice, cells/int2_sc.spice).** In the clock generator's two NAND3s
  and two NOR3s the device of cd, the input that arrives last, moves to the output and en's to the rail, so the
  inner nodes sit at the rail when cd switches the phase line; in the integrators' rail-select NORs p2db's
  device moves to the output for the same reason; all rail-select gates go to L = 2 um (0.6 um wide, the NOR's
  pull-down 0.3 um), which spreads the switch gates' edges over about 1 ns (gpp fell from 3.5 to 0.2 V in
  1.0 ns at ff_hot in the run below, against 0.3 ns before) and the left plates' moves with them. Function and
  timing of the phases unchanged: clkgen bench non-overlap 11.56 ns at tt (11.93 before), 10.46 at ss_cold,
  12.32 at ff_hot (at least 5), p1d lag 3.71 ns at tt (3.69 before).
- **Result.** The same 76 us copy at ff_hot ran to its end. The whole `loop_dc` deck at ff_hot, vin 0.25 VDD
  (scratch bench entry pointing at benches/loop_dc.sp, with its post script): no stop at 75.5 us; it stopped at
  369.509 us, 9 ns after a falling edge (the clock's fall, p1's fall and the comparator's decision), and its
  log holds three Icarus "time reversal" errors of the d_cosim view (234.0, 254.0, 315.0 us), the ss_hot
  runs' open item, which void the run under signoff.
- **tt, vin 0.75 VDD, 342.5 us: not dissected.** A copy of the deck on the circuit of e14f63d with every node
  saved only from 341 us (`.tran 20n 345u 341u 20n uic`, the explicit 20 ns maximum step equal to the full
  deck's) did not stop: it ran its 345 us (3584 s), so a start time or an end time that differs from the full
  deck's moves the trajectory even with the same maximum step, as the third round found for this input. A
  faithful dissection needs the full deck's own `.tran` line and end time with every node saved (about 3 GB of
  raw file over 342 us at tt); not run in this round.
- **ff_hot 0.25's new stop (369.509 us): not dissected, one lead.** The scratch ngspice build on the same run
  folder did not stop there (it passed 369.5 us in steps of 0.13 to 0.2 ns and was ended at 371 us), so it
  gives no failed step; but in its Newton iterations at 369.5067 us, as p1 fell, the comparator's latch-clock
  NOR inner node ck_1 ran from 0.40 to 4.85 V in one iteration and swung for eight, with ck at -0.42 V. That
  NOR (cells/comp.spice) has p1, its last-arriving input, at the rail and h at the output: the stack order
  that this round removed from the clock generator. Not changed in this round: a comparator change is to be
  checked on the comp bench and by a whole-loop run at ff_hot past 369.5 us (about 30 minutes).
- **ff_hot, vin 0.75 VDD (CI: 166.5 us), with the fix:** the whole `loop_dc` deck (scratch copy with vin_frac
  0.75, post script run) ran all 462 us with no stop and no Icarus error, 2247 s of analysis on a shared
  machine: both wakes 17.301 us, err_pct 0 and wake_err_pct 0 (density 0.75), DC estimate within 0.040 % FS,
  coefficients within 0.26 % (a1 0.24976, b1 0.24936, c1 0.33335, a2 0.24996), cm_err 16.6 mV, 167.0 uW.
- **Open:** the tt 0.75 stop (not reproduced, above; this round's changes move its trajectory anyway), the
  ff_hot 0.25 stop at 369.509 us (comparator lead above), and the Icarus time-reversal errors of the d_cosim
  view, which also void the ff_hot 0.25 run (these runs were on a tree without the view's fix, R11 section). Not run after the fix: loop_dc at tt, ss_cold and ss_hot, and
  the clkgen bench's other rows' corners beyond tt, ss_cold and ff_hot non-overlap.
- **tt, vin 0.25 VDD, 40.7065 us: the rail detector's flip (wake_aon).** Found by the 120 us scratch copies of
  the next section (switched run at tt, every node saved, the same stop reproduced): 6.5 ns after en's second
  rise, with the logic's rail vsw coming up through the header at 0.28 V/ns and at 0.84 V, the rail detector's
  Schmitt inverter (railb, its stack nodes rs1 and rs2, railok) flipped inside one accepted 1.1 ns step and the
  next step's Newton iterations diverged. Cause: the Schmitt's regenerative loop on nodes of a few fF. Fix
  (cells/wake_aon.spice): 41 fF on railb and 10 fF on rs1 and rs2 (cap_cmim), and the same on the en input's
  Schmitt (enb_s, es1, es2), so that each flip takes about 1 ns, several steps; the detector's delay grows by
  about that much against the ready chain's eight stages.

- **The comparator's latch-clock NOR: the lead of the ff_hot 0.25 stop, acted on.** In cells/comp.spice the NOR
  ck = NOR(p1, h) now has p1's PMOS at the output and h's (static through a conversion) at the rail, the stack
  order given to the clock generator above, so its stack node ck_1 sits at AVDD when p1 falls. `comp`
  (`signoff sim`, tt and ff_hot, 2026-12-24): 0 wrong decisions; p1's fall to q in 4.0 to 6.1 ns over the
  bench's six timed decisions. Whether the ff_hot 0.25 stop at 369.5 us is gone is shown only by the whole-loop
  runs that follow (its trajectory moved with every change of this round).

- **Whole runs on commit 7a843cb** (the OTAs' fold currents, the d_cosim view's fix, the clock generator and
  rail-select gates, the Schmitt loads; before the clock nand's loads and the comparator's stack order), `signoff
  sim` of `loop_dc` at tt and a scratch entry of the same deck at ff_hot, 2026-12-24, four runs side by side
  with two to four more on the machine. **tt: both runs ran all 462 us** (2185 and 2128 s of analysis): vin 0.25
  err_pct 0.25 (density 0.2525), wake_err_pct 0.33, DC estimate within 0.086 % FS, coefficients within 0.25 %,
  cm_err 20.2 mV, 136.9 uW; vin 0.75 err_pct 0, wake_err_pct 0, DC estimate within 0.028 % FS, coefficients
  within 0.21 %, cm_err 21.5 mV, 136.9 uW; both wakes 17.302 us. The summing nodes' common mode reached
  -796 to +668 mV about vcm (R2's planned range is -0.4 to +0.6 V: open, see the R2 row). ff_hot: vin 0.75 ran
  all 462 us (err_pct 0, DC estimate within 0.037 % FS, coefficients within 0.25 %, cm_err 21.1 mV, 195.3 uW
  at 3.6 V); vin 0.25 stopped at 413.509 us, 9.5 ns after a falling edge, the comparator's decision, the site
  of the stack-order change above (which that run did not have). Earlier on the same day, on commit c09aa47
  (the OTAs' fix alone, the old d_cosim view), both ss_cold runs ran their 462 us (vin 0.25: err_pct 0.25, DC
  estimate within 0.071 % FS, coefficients within 0.19 %, cm_err 20.2 mV; vin 0.75: err_pct 0, within 0.016 %
  FS and 0.16 %, cm_err 19.5 mV; wakes 17.30 us), the 0.75 run voided by one Icarus time reversal at 402.0 us.

- **ss_cold, both inputs, 30.3129 us: the Schmitt loads of the rail-detector fix were too large.** The first
  whole runs after the Schmitt loads above (`signoff sim` of `loop_dc` at ss_cold on commit 599d631) both
  stopped 12.9 ns after en fell (the sleep's entry). Dissected (scratch copy cut to 30.32 us, every node
  saved, the same stop): the en input's Schmitt output enb_s, now carrying 41 fF, rose at 0.07 V/ns (its weak
  series PMOS at 1.08 V and -40 C), a 15 ns ramp into the next inverter (enf) on which the step grew to 4.4 ns:
  the slow ramp into a logic threshold that the plan forbids, made by the fix. Fix (cells/wake_aon.spice): no
  load on the en input's Schmitt (it was not a stop site: en comes with the pin's edge), and 10 fF in place of
  41 fF on the rail detector's output railb (rs1 and rs2 keep 10 fF); the same 41 fF had also made the input Schmitt miss
  `wake_cells`'s 8 ns sleep at ss_cold (R11 section). `wake_cells` has not been rerun with this change.
- **The bench's clock lost a breakpoint (found on the wake_cells bench, R11 section).** ngspice's PULSE source
  places a time in its period with floor((t - td)/per); at a rising edge's start one ulp below tclk0 + n us it
  comes out one period short and the source never asks for the breakpoint at the end of that rise, so the
  step out of the edge's start is 2 ns across the whole edge. benches/fixture_stim.inc (shared by every
  whole-macro bench) now writes the clock as a repeating PWL whose period wrap falls in the flat low half.

- **The runs of commit 8369217** (this round's last circuit: the Schmitt loads reduced, the clock fixture's fix;
  `signoff sim` of `loop_dc` at four corners, 2026-12-24, eight runs side by side with up to ten on the
  machine): seven of eight ran all 462 us (ss_cold, ss_hot, ff_hot at both inputs, tt at vin 0.25; figures in
  the README); tt at vin 0.75 stopped at 223.512 us. `wake_cells` on the same commit: ss_cold stopped at
  2.7098 us with both forces (9.8 ns after en's first rise) and ss_hot force 1 at 6.006 us; not dissected.
- **tt, vin 0.75 VDD, 223.512 us: the comparator's SR latch (dissected, not fixed in this round).** A copy of
  the run with every node saved (the deck's own `.tran` line, the end at 223.52 us; a 2 GB raw file) stopped at
  the same time, 12 ns after the falling clock edge. Over the last accepted points (steps of 0.2 to 0.35 ns) the
  StrongARM latch decided over about 1.8 ns as designed (x1, x2, o2 falling 1 to 2.3 V/ns), then r (10 fF) rose
  at 4.8 V/ns and the SR latch's qi fell at 2.9 V/ns with its stack node qi_1 in the last accepted step: the NOR
  SR latch (qi, qbi: no load but the output buffers' gates) flips regeneratively, and its output buffers drive
  the integrators' DAC gates, all within the failed step. Proposed fix for the next round: load qi and qbi
  (about 20 fF each) so that the SR latch's flip spans several steps, as the StrongARM's nodes already are;
  then the comp bench and a whole tt run.
- **The fix, fifth round (commit 1efe60b): 20 fF on qi and qbi** (cap_cmim 3.65 um square each,
  cells/comp.spice). `signoff sim` of `comp` at four corners, 2026-12-24: 0 wrong decisions; the largest delay
  from p1's fall to q (`resolve_ns`) 6.71 ns at tt, 8.94 at ss_cold, 12.37 at ss_hot, 5.57 at ff_hot, within
  phase 2's 460 ns. `signoff sim` of `loop_dc` at tt, both inputs, on the same circuit (schematic, d_cosim
  logic, four runs side by side with two helpers' runs on the machine): **both ran all 462 us** (2103 and 2136 s
  of analysis). vin 0.25: err_pct 0.25, wake_err_pct 0.33, DC estimate within 0.088 % FS, coefficients within
  0.26 %, cm_err 22.9 mV; vin 0.75: err_pct 0, wake_err_pct 0, within 0.028 % FS and 0.21 %, cm_err 22.7 mV;
  wakes 17.303 us; 137.0 uW. Every loop row met at tt in that run.

## R2: the loop at vin 2 % and 98 % of VDD

- **Run:** `loop_dc` at tt with vin 0.02 and 0.98 VDD (the deck of `make r2`, run as a scratch entry of the same
  deck, commit 1efe60b, schematic, d_cosim logic, 2026-12-24). Both ran all 462 us (2103 and 2059 s of analysis).
  vin 0.02: density 0.0225, err_pct 0.25, DC estimate within 0.113 % FS, coefficients within 0.15 %, cm_err
  25.6 mV; vin 0.98: density 0.9775, err_pct 0.25, DC estimate within 0.006 % FS, coefficients within 0.11 %,
  cm_err 25.6 mV. The loop converts at both ends of the input range.
- **Summing nodes' common mode about vcm** (`loop_post.py`; at every time point, and at the end of every phase 1
  and phase 2 of the 400 cycles, where the charge transfer has settled and OTA1's gain sets the error):
  every point -1098 to +916 mV (the peaks are the edges' kicks while the OTA slews); at the phase ends -424 to
  +567 mV (vin 0.02: -34 to +566 mV; 0.98: -424 to +46 mV; 0.25: -177 to +390 mV; 0.75: -244 to +188 mV).
  `ota1_ac` shows the gain at vcm -0.4, vcm and vcm +0.6 V: the settled range lies inside it except vin 0.98's
  low end, 24 mV below -0.4 V. `ota1_ac`'s low case is now vcm -0.45 V (`signoff sim` at four corners,
  2026-12-24, schematic): least gain over the three common modes 74.84 dB at tt, 73.95 at ss_hot, 74.15 at
  ss_cold, 75.27 at ff_hot (the low case the least at every corner), phase margin 83.2 to 85.8 deg.

## reltol switch against 1e-4 at every corner

Runs of 2026-12-24 at commit 74fd03f, schematic, the wake-up control's synchronous logic as d_cosim of its RTL,
`signoff sim` under a scratch configuration, one thread a run, two runs side by side on a machine shared with
five or six other simulations. Two scratch copies of `loop_dc` cut to 120 us at vin_frac 0.25 (power-up, the
first wake, sleep, the second wake, whose data-valid rose at 58.0 us, then 60 cycles), otherwise line for line
the bench: "switched" keeps the bench's reltol 1e-4 to 6 us and then 1e-3 (stop, option, delete all, resume);
"1e-4" has those four lines removed, one run to the end. Figures as the post script computes them, over the N
cycles after the second data-valid that both runs hold; DC estimate as its error against vin/VDD; x1 read at
every phase 2's end (one unit = VDD/4 a side).

| corner | run | ended at | N | bits after data-valid | DC estimate, % FS | b1, a1, c1, a2 | wall, s | accepted / rejected points |
|---|---|---|---|---|---|---|---|---|
| tt | 1e-4 | 120 us | 60 | | -0.0848 | 0.25056, 0.24969, 0.33332, 0.24994 | 1182 | 79111 / 29011 |
| tt | switched | **stop 40.7065 us** | - | (cycles 0 to 38: the same) | - | - | 156 | 11079 / 3380 |
| ss_hot | 1e-4 | 120 us | 60 | | -0.0690 | 0.25045, 0.24974, 0.33328, 0.24992 | 1125 | 77044 / 29248 |
| ss_hot | switched | 120 us | 60 | the same 60 | -0.0659 | 0.25047, 0.24979, 0.33326, 0.24992 | 451 | 34191 / 10810 |
| ss_cold | 1e-4 | 120 us | 60 | | -0.0742 | 0.25050, 0.24975, 0.33331, 0.24993 | 1175 | 79351 / 29666 |
| ss_cold | switched | 120 us | 60 | 6 of 60 differ, the first at data-valid + 25 | -0.0705 | 0.25048, 0.24976, 0.33330, 0.24992 | 456 | 35460 / 11461 |
| ff_hot | 1e-4 | 120 us | 19 (60) | | -0.0719 (-0.0808 over 60) | 0.25042, 0.24958, 0.33335, 0.24995 (over 19) | 1123 | 78418 / 29005 |
| ff_hot | switched | **stop 79.5096 us** | 19 | the same 19 | -0.0852 | 0.25065, 0.24972, 0.33333, 0.24995 | 332 | 22716 / 7036 |

- **Agreement where both ran.** Both wakes took the same time in each pair (17.301 to 17.303 us, en rising to
  valid rising). ss_hot: the same 60 bits, DC estimates 0.0031 % FS apart, coefficients within 0.021 % (a1).
  ss_cold: DC estimates 0.0037 % FS apart, coefficients within 0.0082 %; the bits part at cycle 81's decision,
  where x2 was +0.00007 (switched) against -0.0017 units (1e-4): a near-tie, after which the two loops carry
  different but equally valid sequences (x1 then differs by up to 0.5 units). ff_hot over the 19 cycles before
  the stop: the same bits, but DC estimates 0.0133 % FS apart and b1 0.090 %, a1 0.057 % apart: with the same
  bits the whole difference is the residue term, x1's difference (about 1.3e-3 units) over a1 N with N = 19. tt over
  the 39 cycles before the stop (power-up, the first wake and its conversion, the sleep): the same dout and v,
  x1 within 1.5e-4 units. x1's difference between the two runs grows after the second wake by about 1.5e-5
  units a cycle (ss_hot 9.8e-4 at the 60th cycle, ss_cold 4.5e-4 at the 24th, ff_hot 1.3e-3 at the 17th).
- **Verdict against the round's condition** (same bits, or DC estimates within 0.01 % FS and coefficients
  within 0.05 %): met at ss_hot and ss_cold; not shown at tt and ff_hot, whose switched runs stopped (the ff_hot
  figures over 19 cycles miss it). The lever is therefore not shown to hold at every corner. No 1e-4 run
  stopped.
- **The two stops** ("timestep too small ... cause unrecorded", each reproduced at the same time by a copy of
  the run with every node saved, then the last accepted points read). tt at 40.7065 us, 6.5 ns after en's
  second rise: the logic's rail vsw coming up through the header at 0.28 V/ns, at 0.84 V, into wake_aon's rail
  detector (the Schmitt inverter on vsw: rs2 fell from 1.00 to 0.34 V in the last accepted step of 1.1 ns),
  the step having doubled on the smooth rail ramp; the failed step holds the Schmitt's regenerative flip of
  railb. ff_hot at 79.5096 us, 9.6 ns after a falling clock edge: the comparator's decision, its set node s
  rising 1.1 V in a 0.18 ns step (5.8 V/ns) and the SR latch's qbi falling, in the step that failed. Both are
  the pattern of the third round (a whole regenerative event inside one step at reltol 1e-3); not fixed here.
- **Cost.** 1e-4 throughout: 1123 to 1182 s for 120 us, 9.4 to 9.9 s a simulated microsecond, about 650
  accepted points a microsecond. Switched, the two runs that ended: 451 and 456 s, 3.8 s a microsecond, about
  290 points a microsecond: the 1e-4 runs cost 2.5 times as much (about 5.7 s more a simulated microsecond).
  At that rate a whole 462 us `loop_dc` at 1e-4 would take about 75 minutes a run on this shared machine.

## wake_cells at ss_cold and ss_hot: the rail's rise and the logic's clock edge (R11, R13)

Runs of 2026-12-24 on helper branch hG, schematic, one thread a run, at most two runs side by side on a machine
shared with two other helpers' runs. `signoff sim signoff/bismod.toml wake_cells` runs name their corner and
force; "copy" runs are the same deck under another bench name in a scratch configuration (two runs of one bench
may not share a worktree). Dissections: the run folder's deck with `.save all` and a `write` right after `run`
(same `.tran 20n {tstop} uic` line, same end), the last accepted points read from the raw file; where named, the
same deck under the scratch ngspice 45 build that prints the nodes moving most in each Newton iteration (third
round; scratch only, not used by any bench).
- **ss_cold, both forces, 2.7098 us: the logic's rail rose as a straight ramp.** Reproduced under `signoff sim`
  (force = 0: "timestep too small" at 2.70977 us, 8.7 ns after en's mid-point) and by the saved copy (same
  time). The header, an hv PMOS at |Vgs| = 1.08 V and -40 C, turns on only when hdr_g is below about 0.15 V and
  then runs in saturation: vsw rose at a constant 0.10 V/ns into the 2 pF decap, and on that straight ramp the
  step doubled (0.11, 0.12, 0.16, 0.19, 0.25, 0.34, 0.54, 1.07, 1.57 ns). The diagnostic build stopped at the
  same time; its failed step was 2.41 ns from vsw = 0.457 V (to about 0.70 V): iteration 2 put the flip-flops'
  stack nodes net7 at 1.36 V, iteration 3 sync1 at 3.4 V, iteration 4 n36 at 40 V, then NaN: the turn-on of the
  33 cells on the rail inside one step. Cause: a slow straight ramp through the thresholds of every cell on the
  rail; on a straight ramp the step grows by doubling, so each step moves the rail by about half of its present
  value whatever the ramp's speed, and a faster header alone would not remove it. Fix (cells/wake_aon.spice): a
  soft-start resistor, rppd 2/40 um (about 5.5 kohm), from the header to the rail, so that the rail rises on an
  RC curve at every corner (the resistor, not the header's saturation current, now sets most of the rise): on a
  curve the step is a fraction of the time constant. The logic's edges still draw from the decap, the mean 0.34
  uA drops 2 mV across the resistor, and the in-rush from dvdd is bounded to about 0.2 mA. The 4 us copy at
  ss_cold (force = 0), saved: vsw 10 % at 2.7071, 50 % at 2.7169, 90 % at 2.7448 us (the logic draws about 7 uA
  while it powers up, which slows the top of the curve), the largest move of vsw in one accepted step below 1.0
  V 0.115 V (0.24 V in the failed step before), ready at 2.7736 us (72 ns after en's mid-point, before the next
  clock edge at 3.0 us, so the wake time does not move).
- **ss_hot, force = 1, 6.006 us: the logic's clock edge.** Reproduced under a copy (6.00614 us) and by the saved
  copy (same time), 6.1 ns after the rising clock edge: clk_l (wake_aon's clock inverter, 9.4 fF) rising at 0.49
  V/ns through 0.48 V, the kit clock gate's (sg13g2_lgcp_1) stack node net5 falling 0.66 V/ns, its clkb starting
  to fall, in 0.39 ns steps. The diagnostic build did not stop there (its trajectory differs slightly; it passed
  6.0065 us and was ended; it converged the step in eight iterations with net5 at -2.6 V, net3 at -1.5 V, gclk
  at 0.88 V and the ten flip-flops' clkneg and clkpos swinging to -0.25 and +1.56 V within it): the failed step
  held clk_l's crossing, the clock gate's whole edge and the flip-flops' clock inverters. Fix
  (cells/wake_aon.spice): 41 fF of cap_cmim on gclk_l, the clock gate's output into the ten flip-flops (and the
  clock's pass gate), so that the flip-flops' part of the edge follows the clock gate's over several steps. Seen
  at ss_cold (saved run below, a falling edge at 30.5 us): clkb rose in 0.5 ns, then gclk_l fell in 0.8 ns, then
  the flip-flops' clkneg rose, in steps of 30 to 70 ps. Not shown: that this load by itself removes the 6.006 us
  stop (the soft-start resistor moved the trajectory too).
- **After these two: ss_hot ran, ss_cold stopped at 31.5085 us, 8.5 ns after a falling clock edge (force = 0).**
  `signoff sim` ss_cold force = 0: stop at 31.5085 us (wake A 17.307 us, no error up to it); copy ss_hot force =
  1 and force = 0: both ran 41 us (below). Saved copy of the ss_cold run: the same stop; over the last points
  ck1 (wake_aon's clock nand, 41 fF) rose at 0.15 V/ns, a 7 ns ramp (the 1.2 um hv PMOS near its threshold at
  1.08 V and -40 C), on which the step grew to 1.3 ns; clk_l then fell, reaching 0.58 V with 0.41 ns steps. The
  diagnostic build stopped at another falling edge, 12.5085 us (same offset); there the step from clk_l = 0.587
  V doubled to 0.78 ns, and in its iterations clk_l fell to 0 V, the clock gate's clkb went to 1.88 V and clkbb
  to -1.8 V, gclk_l fell, the clock shifter's input went to -1.35 V and the flip-flops' clkneg to -4.2 V, then
  NaN: again the clock gate's and flip-flops' edge inside one step, entered with a step grown on ck1's slow
  ramp. At ss_hot ck1 had fallen at 0.24 V/ns before the 6.006 us stop too. Fix (cells/wake_aon.spice): the
  clock nand's four devices from 1.2 to 2.4 um, which halves ck1's edges at every corner (41 fF kept, so at tt
  they stay near 1 ns and the pin's straight edge does not drive the cascade, the 6.001 us stop of the R11
  section).
- **Runs on the final circuit** (soft start, gclk_l load, 2.4 um clock nand), each 41 us with no stop; wall
  times with one other run beside it. `signoff sim ... wake_cells --corner ss_cold --at force=0` (1001 s): wake
  A 17.306 us, wake B 17.298 us, wake_us 17.306 (at most 25, met), errors 0 (val_early_a 0.22 mV, val_early_b
  0.08 mV, pd at least 3.0 V, hold at least 2.890 V), vdip_v 1.055 V. Copy at ss_cold, force = 1 (987 s):
  wake_us 17.306 (wake B 17.298), errors 0 (val_early_a 0.66 mV), vdip_v 1.055 V. Copy at ss_hot, force = 1 (994
  s): wake_us 17.306 (wake B 17.298), errors 0 (val_early_a 0.99 mV, hold at least 2.896 V), vdip_v 1.055 V.
  ss_hot force = 0 was run only on the circuit before the clock nand's change (next item). `signoff sim ...
  --corner tt --at force=1` (1137 s): wake_us 17.303 (wake B 17.295), errors 0 (val_early_a 0.72 mV, val_early_b
  0.63 mV, pd at least 3.2999 V, hold at least 3.179 V), vdip_v 0.889 V. Copy at ff_hot, force = 1 (1134 s):
  wake_us 17.302 (wake B 17.294), errors 0, vdip_v 0.839 V. Not run on the final circuit: ss_hot force = 0, tt
  and ff_hot force = 0.
- **Still open.** vdip_v is 1.055 V at ss_cold and ss_hot (0.89 V at tt, 0.84 V at ff_hot): at the slow corners
  the 8 ns sleep barely moves the rail (the clamp is 2 um and the header's gate must first rise), so the short
  sleep still does not test a rail caught part-way down (open since the R11 section). The pd bench (sleep
  current with the new resistor and loads) and `loop_dc` are not rerun here.

## Fifth round: every long run ends (R13), and the budget still missed (R12)

- **The clean-clone CI run of commit 587c460** (2026-12-24, `.ci/run` with an empty HOME; the comparator's SR
  latch loads, OTA1 bench's bounded start under the fault, the wake_aon soft start of the R11 section, all in):
  all eight `loop_dc` runs ran their 462 us (2278 to 2381 s of analysis each, eight side by side), all eight
  `wake_cells` runs their 41 us (887 to 940 s), the 20 offset samples and `pd`; every transistor row met at
  every corner; the planted fault caught at all four (SIGNOFF OPEN, 19 of 26 rows met, the other seven the
  model's and the logic's benches, not built). `make test` took 4544 s, against the plan's 60 minutes.
- **The simulation budget, three attempts and what each cost** (seconds of one core a simulated microsecond of
  the whole loop; budget 4):
  1. The synchronous logic as d_cosim in the long runs (R9's fallback): 25 s/us with the logic on transistors
     (30 us scratch run, 2026-12-23) to 10 to 14 s/us.
  2. The clock path redrawn as one delay line of equal stages, and reltol 1e-3 after the power-up at 1e-4
     (second round; the switch shown to agree with 1e-4, "reltol switch" below): `make rate` 3.42 s/us at tt on a
     lightly shared machine (2026-12-23), 304 points a cycle; the ss_cold run stopped.
  3. The stop fixes of the third to fifth rounds (loads on every regenerative node so that each switching
     event spans several steps): these add points at each edge. `make rate` on commit 599d631 5.25 (tt) and 4.77
     s/us (ss_cold) with six to eight runs on the machine, 320 points a cycle; on commit 30d4b8f (2026-12-24,
     as the CI run's last bench finished, otherwise idle) 4.88 and 4.63 s/us, 326 and 327 points a cycle (130
     and 127 in the 60 ns after the rising edge, 148 and 151 after the falling one, 49 in the rest).
  The budget is not met (pending `r12_rate`). What is left: the two edge windows hold 85 % of a cycle's points,
  each the sequence of the clock's shifter, the clock generator's line, the switch drivers, the comparator and
  the OTAs' first slew; fewer sequential events per edge, not faster ones, is what the first measurements
  (second round) say lowers the count.

## R19 and R17: C1p's right plate at the phase starts, and the clock generator's line

Runs of 2026-12-24, schematic, one thread a run, on branch hI: "before" is the clock generator of commit 75bf568,
"after" the circuit of this section's commit. Every run is `signoff sim signoff/bismod.toml BENCH --corner X`
(int1_edges with `--at vin_frac=0.02` or `0.98`); the points counts are a scratch copy of the clkgen bench (below).
- **The bench (benches/int1_edges.sp).** Integrator 1 (ota1 + int1_sc) on the real clkgen, biased from `ref`,
  loaded as in the core (int2_sc on x1 and on the phase lines, the comparator, 20 fF for OTA2's CMFB switches, 30 fF
  of wire a line); v/vb from AVDD-level sources through 1 kohm, the bits of an ideal first-order loop at the input
  (one rare bit in 50, in the first cycle after hold's release), so x1 stays within about 0.8 V. The figure is the
  channel charge (PSP's ids, integrated) through the off switches on C1p's right plate: the summing-node switch
  while p2 is low (the phase-1 start), the vcm switch through phase 2 (C1p's sample). A first version read the
  change of x1 across each phase-1 start; after the cycle with the 0.8 V step the OTA's settling tail moved x1 by
  0.3 to 0.4 mV there and hid the charge, so it was dropped. A first load of 50 fF lumped on each phase line
  (no int2_sc, no comparator) gave r1p only -0.06 to -0.10 V and 2 to 6 uV: the real loads slow p1 against p1d,
  and the bench now carries them.
- **Before (p1 and p1d rising on the same tap):** vin 0.02 VDD: r1p -0.765 to 3.451 V at ff_hot, -0.729 to 3.385 V
  at ss_cold; at the phase-1 start after the v = 1 phase 2 the off summing-node NMOS (gate 0 V, source at r1p)
  took 5.68 fC from sump at ff_hot, 3.00 fC at ss_cold: q_loss_uv 22732 and 11983 (budget 10). vin 0.98 at ff_hot:
  r1p -0.052 to 3.793 V, q_sum_uv 7.7 (r1p's rise at the phase-1 start went into the junctions, C1p's old charge);
  its q_vcm_uv of 215690 counted the vcm switch as it closed at the phase-1 start, a window error of that first
  version (the window now ends before the clock rise), so vin 0.98 before has no valid q_vcm figure; ss_cold 0.98
  before was not run.
- **Fix (cells/clkgen.spice):** the early phases take their rising edge from a tap A = 4 stages down a line of
  N = 6 (p1 = clk . ca . en, p2 = !clk . !ca . enb), the delayed ones from the line's end as before (p1d = ck . cd,
  p2d = !ck . !cd, K = 2): at each phase start the right-plate switches close N - A = 2 stages before the
  left-plate ones, the non-overlap is A - K = 2 stages, the phase ends keep their order (p1 at the clock edge,
  p1d K stages later). The line is six stages at L = 5 um (3 to 5 ns a stage) for ten at L = 3 um.
- **After:** vin 0.02: r1p 0.598 to 3.446 V at ff_hot, q_loss_uv 2.43; r1p 0.397 to 2.870 V at ss_cold, q_loss_uv
  15.13 (3.78 aC through the summing-node switch in the cycle after the v = 1 phase 2; not dissected: r1p no
  longer goes below 0.39 V, so it is not the R19 conduction; open). vin 0.98: r1p -0.057 to 2.901 V at ff_hot,
  q_loss_uv 0.65; -0.161 to 2.578 V at ss_cold, q_loss_uv 0.00014. The remaining low excursion at 0.98 is at the
  phase-2 start with the left plate falling 3.5 V onto a right plate already on sump (the OTA's kick), not a float.
- **clkgen bench after, four corners** (nonoverlap_ns, p1d_lag_ns, decide_window_ns = p1's fall to p2d's rise,
  right_lead_ns, p1_fall_delay_ns, i_avdd_ua): tt 6.69, 9.99, 27.87, 7.29, 1.41, 3.38; ss_cold 6.26, 9.19, 25.93,
  6.70, 1.64, 2.70; ff_hot 6.92, 10.60, 29.35, 7.74, 1.23, 4.28; ss_hot 9.73, 13.91, 39.10, 10.09, 1.92, 2.89;
  en_low_stops 1 at all four. Before: non-overlap 11.57 (tt), 10.46 (ss_cold), 12.32 (ff_hot), 16.39 (ss_hot);
  p1d lag 3.71, 3.32, 4.00, 5.19; p1's fall to p2d's rise about p1d lag plus non-overlap, 13.8 to 21.6 ns, so the
  comparator's window is longer after at every corner. AVDD current up 0.4 uA at tt (the longer stages' gates).
- **R17: points per edge, not lowered.** Method: a scratch copy of the clkgen bench with its measures replaced by
  a count of accepted time points (the length of the time vector in windows) and the loop's step limit (`tran
  0.5n 5u 0 20n`), over cycles 2 to 4: points in the 60 ns after each rising and each falling clock edge, and per
  cycle. Before (ten 3 um stages): tt 261 / 257 per edge, 588 a cycle; ss_cold 268 / 259, 597 (ff_hot 260 / 250,
  580). After (six 5 um stages): tt 261 / 276, 609; ss_cold 261 / 279, 613. Fewer, slower stages did not cut the
  points here: in this bench the edge windows' points are set by the edges of the loads and phase lines as much
  as by the line's stages, and the slower line spreads the edge over 25 ns. The count of sequential events per
  edge fell from 14 to 10; the points did not. R17 stays open; the change is kept for R19, which needs the third
  tap and gains from the longer comparator window.
- **Not run:** the whole loop on this clock generator (the lead's), `comp` with the new phase timing, int1_edges at
  tt and ss_hot, and ss_cold 0.98 before.

## The comparator's first decision after hold, and its margin to p2d (R18, R21)

Runs of 2026-12-24, schematic, `signoff sim signoff/bismod.toml comp --corner X`, one thread a run, on the tree
of this section's commit (parent 75bf568).
- **What was wrong (R18).** h (the comparator's hold) was cleared by the first p2 after hold fell, and ck =
  NOR(p1, h) rose as soon as h fell, since p1 is low then: the first decision after a wake was taken inside
  phase 2 (the design review saw ck rise 1.5 ns after p2d in the loop), on x2 still moving, while the rail-select
  gates act on v. The new bench (below) found a second way: hold falls at a rising clock edge, while p2 is
  still ending (p2 falls one gate after the clock, p1 rises ten stages later), so p2's tail cleared h at once
  and ck rose in the non-overlap gap, 1.5 us before the intended decision, on the held zero input.
- **Fix (cells/comp.spice).** h is cleared by a three-step sequence, each step a set-reset node with a keeper,
  set by hold and cleared by a series NMOS stack (the phase at the node, hb at the rail): w1 by a phase 1 with
  hold low, w2 (the arm) by the next phase 2, h by the next phase 1. h falls inside that phase 1, so ck first
  rises as it ends: the first decision is on x2 after a whole phase 2. w1 is there because an arm set by p2
  alone while hold is low (the first plan) catches the same p2 tail as the old circuit, and would clear h on
  the very next phase 1, a decision on x2 = 0. 16 MOS added (two sequence nodes with keepers, a third stack device on
  h) and 10 fF (cap_cmim) on each of w1b and w2b so that each flag flips over about 1 ns.
- **Bench (scripts/gen_comp_bench.py, benches/comp.sp).** The comparator now takes p1 and p2 from the
  clock generator (fed and loaded as in the clkgen bench: both switch networks, 30 to 50 fF of wire a line),
  hold through 1 kohm, falling with the clock's rise at 3 us; inputs at vcm while held and through the first
  free phase 1, then +VDD/8 differential (x2 = +a2, the loop's first state after a release) in that phase 2.
  New figures: first_ck_ns, first_phase2_decisions, margin_ns (p2d at 10 % of AVDD less q within 10 % of its
  rail, least over the eight 0.1 mV decisions), with its parts settle01_ns and p2d_ns. The first decision and
  q held at 0 through the release (three readings) join `errors`.
- **Runs, new circuit:**

  | corner | first_ck_ns | first_phase2_decisions | margin_ns | settle01_ns | p2d_ns | resolve_ns | errors | min_mv | offset_mv | i_avdd_ua |
  |---|---|---|---|---|---|---|---|---|---|---|
  | tt | 1.255 | 0 | 9.07 | 7.67 | 16.74 | 6.82 | 0 | 0.1 | 0 | 1.012 |
  | ss_cold | 1.25 | 0 | 5.11 | 10.20 | 15.31 | 9.08 | 0 | 0.1 | 0 | 0.918 |
  | ss_hot | 1.733 | 0 | 9.32 | 14.24 | 23.56 | 12.61 | 0 | 0.1 | 0 | 0.940 |
  | ff_hot | 1.266 | 0 | 11.34 | 6.42 | 17.76 | 5.67 | 0 | 0.1 | 0 | 1.112 |

  The least margin is at every corner the -0.1 mV decision at input common mode vcm - 0.4 V (settling 10.2 ns
  at ss_cold against 5.6 to 6.7 ns at the other two common modes): the input pair's low overdrive there slows
  the StrongARM's first (integrating) part; the latch and the SR latch after it take the same time at every
  common mode. ss_hot is the slowest decision (14.2 ns) but its phases are slower too (p2d at 23.6 ns).
- **The old circuit on the new bench** (scratch copy of the tree with the parent's cells/comp.spice, tt):
  first_ck_ns -1499.44 (ck rose at 3.003 us, 2 ns after hold fell), first_phase2_decisions 1, errors 2 (q set to
  1 in the release cycle on the zero input); the other figures within 0.05 ns of the new circuit's. Before the
  bench change, the old bench on the old circuit at tt: resolve_ns 6.71, errors 0, min_mv 0.1, i_avdd_ua 0.99.
- **The whole macro through its first wake** (scratch copy of `loop_dc` cut to 28 us, vin 0.25 VDD, d_cosim
  logic, its own step settings, run by `signoff sim` of a scratch configuration at tt and ss_cold, new circuit):
  both ran to the end. hold fell at 18.007 us, the first p2 after it rose at 18.526 us, and ck first rose 1.26 ns
  (tt) and 1.24 ns (ss_cold) after the p1 fall at 19.508 us that ends the next phase 1. x2 just before that
  decision: +0.412 V (tt, VDD/8 = 0.4125) and +0.375 V (ss_cold at 3.0 V, VDD/8 = 0.375), that is x2 = +a2; the
  next five: +0.068, -0.482, -0.414, -0.278, -0.073 V at tt, and the first six bits +1 +1 -1 -1 -1 -1 at both
  corners, as the difference equations give from the reset state with v = -1 forced in the first free cycle
  (x2 = 0.25, 0.042, -0.292 state units for the first three, a state being VDD/2 differential).
- **Not run:** the whole `loop_dc` (both wakes, 400 cycles) and `wake_cells` on the new comparator; `comp` under
  mismatch (`--samples`); ss_cold's margin under mismatch; the scratch wake at ss_hot and ff_hot. The bench costs about 3 minutes at tt
  and 6 at ss_cold (60 us of clock generator, switch networks and comparator).

## OTA and reference benches on the real bias (R20), ota1_ac's cost (R17), the precharge's start (R7)

Runs: `signoff sim signoff/bismod.toml BENCH --corner C` on this branch's benches (working tree on commit
75bf568, before this section's commit), 2026-12-24, schematic, two runs side by side on the shared machine.
- **R20, the bias.** `ota1_ac` and `ota2_ac` took each OTA's 1 uA from an ideal source. Every OTA copy is now
  biased by the `ref` leaf at the corner (pd low through 1 kohm), one ref for two copies (ib1 and ib2 are equal
  mirrors), a spare output on a diode-connected PMOS 4/2 um; the clocked copies' refs start on their own supply
  ramp. `ref_start` loads ib1 with the `ota1` leaf and ib2 with the `ota2` leaf (in hold, clocks stopped in
  phase 1, pd shared with the reference, vcm = AVDD/2 through 1 kohm) in place of one diode each. Bias found:
  ib_ua 0.988 (tt), 0.745 (ss_cold), 0.975 (ss_hot), 1.310 uA (ff_hot), the same in the clocked copies.
- **ota1_ac on that bias** (tt / ss_cold / ss_hot / ff_hot): gain_db 74.84 / 74.00 / 73.91 / 75.46, pm_deg 84.42
  / 84.58 / 85.07 / 84.13, gbw_mhz 70.9 / 61.5 / 53.7 / 86.0, step_overshoot_pct 0.192 / 0.174 / 0.173 / 0.215,
  r3_op_err_mv 1.35 / 1.07 / 1.16 / 8.64, gain_swing_db 72.39 / 72.39 / 71.70 / 71.84, ein_cubic_uv 24.8 / 16.7 /
  21.97 / 37.7. Before (ideal 1 uA, tt, same day): gain_db 74.845, pm_deg 84.465, step 0.192 %.
- **R17, where ota1_ac's time went.** The deck instrumented with `rusage` after each analysis (ngspice direct,
  the tt and ss_cold netlists of commit 75bf568): at tt the clocked transient 166 s (4956 points), the .op 4 s,
  the AC 5 s, each of the six swing sweeps 6 s, the step 25 s, 234 s in all; at ss_cold the transient 185 s
  (5085 points), .op 4 s, AC 4 s, and the first two swing sweeps 75 and 98 s (the run was stopped there; the six
  make about 500 s of the 800 s). One circuit carried everything: every transient point evaluated the fourteen
  static OTAs (about two thirds of the devices), and every .op, AC, sweep and step point the three clocked
  int1 copies. Fix: two circuits run one after the other in the same ngspice run. The deck holds the clocked
  transient; its control section then writes `ota1_ac_states.sp` in the run folder (this run's own header, so
  the same corner, models and leaf cells, followed by `benches/ota1_ac_states.cir`, by
  `benches/ota1_ac_states.sh`), loads it with `source` and runs the .op, AC, swing sweeps and step on it. The
  swing sweeps: one servo copy for each input CM, swept together (two sweeps, each with one .op, in place of
  six); the same sweep points and fit, and the same figures (tt: gain_swing_db 72.3936 and the three k3 values
  equal to the old bench's to six digits). Every analysis is still bounded by count (transient 20000 points,
  step 6000, sweeps 17 points).
  Wall time per run, before / after: tt 263 s (today, beside one other run) / 174 s; ss_cold 800 s (design
  notes above, 2026-12-24; 27.5 min in the last CI) / 649 s; ss_hot 255 s / 157 s and ff_hot 261 s / 134 s
  (before: the 2026-12-23 runs above). Four corners 1579 s before, 1114 s (18.6 core-minutes) after, with two
  more int1 copies in a transient 5 us longer (the precharged starts, below). **Still open:** ss_cold is
  dominated by the two swing sweeps (about 3.5 and 4 minutes with three servos). A scratch run of one sweep at
  ss_cold (the states circuit, ngspice direct): 1040 Newton iterations for its .op and 17 points, 97 of its
  115 s in the LU factorisation (tt: about 6 s a sweep), so at ss_cold each sweep's gmin-stepped .op and its
  points cost 15 times tt's. Not found yet why the factorisation is that slow at ss_cold (pivoting on the 1e-14
  S shunts at -40 C is a guess, not a measurement).
- **R7, the precharge's own start.** Two more int1 copies in the transient (plo, phi): CMFB node and both
  plates of each Cs forced to vss / avdd with the clocks stopped until 0.98 us, then N_HOLD = 14 cycles with
  hold high and the clocks running (pre = pd OR (hold AND p1)), hold falls at 14.98 us, data-valid at 16.98 us.
  Output CM error from vcm (tt / ss_cold / ss_hot / ff_hot): at hold release pre_lo_rel_mv = pre_hi_rel_mv =
  16.48 / 11.58 / 10.48 / 22.18; at data-valid 11.26 / 7.85 / 7.35 / 15.80; the worst of the four phase ends
  between them 16.84 / 11.93 / 10.81 / 22.63 mV. The start from vss and the start from avdd give the same value
  to the printed digit at every corner: the first clamp erases the start. The error is the CMFB's own
  steady-state offset plus the release step, not the start: at data-valid the precharged copies are
  2.84 / 2.51 / 1.96 / 3.54 mV from the settled copy xref at the same instant (pre_*_valid_dev_mv). In the first
  hold cycle (1.94 us) the two starts still differ (30.7 and 7.0 mV at tt). The reference's current at the
  release was already settled (ib_t_rel_pre_ua 0.989 uA at tt, 0.746 at ss_cold). The unaided starts, on the
  real bias: 0.06 and 12.0 mV from settled at the window's end at tt, 0.46 and 8.9 at ss_cold, 0.19 and 9.4 at
  ss_hot, 0.29 and 16.5 at ff_hot.
- **The planted fault** (tests/faults/ota1_cascode_triode.patch: it patches `cells/ota1.spice`, which this
  change leaves alone; its hunk header moved from line 45 to 50, where the line has been since earlier changes
  to the cell, so the patch applied with an offset; the header now names line 50). In a scratch copy with the
  patch applied, on these benches: tt gain_db -150.82 dB, row ota1_gain missed, no pm_deg (the loop never
  reaches 1), the swing sweeps skipped by their 40 dB condition, 150 s; ss_cold -146.81 dB (157 s), ss_hot
  -145.55 dB (152 s), ff_hot -154.02 dB (160 s): caught at all four corners.
- **Pending row r7_cmfb_start goes**: the precharge's own start from either rail is now shown at every corner
  (the figures above). The unaided starts stay in the bench as the reason the wake needs the precharge.
- **ota2_ac on the reference's bias** (tt / ss_cold / ss_hot / ff_hot): gain_db 75.46 / 75.11 / 74.48 / 75.82,
  pm_deg 82.95 / 83.13 / 83.76 / 82.49, gbw_mhz 23.6 / 20.5 / 17.7 / 28.7, step 0.319 / 0.288 / 0.286 / 0.356 %,
  r3_op_err_mv 0.57 / 0.47 / 0.26 / 7.67, cm_err_mv 6.5 / 4.6 / 4.0 / 9.7; 109 / 92 / 113 / 121 s a run (115 s at
  tt on 2026-12-23 with the ideal source).
- **ref_start on the OTAs' bias inputs** (tt / ss_cold / ss_hot / ff_hot): start_us 0.374 / 0.406 / 0.414 / 0.353
  (all from the pd release; on the diode load at tt 0.362), start_ramp_us 0.205 / 0.193 / 0.210 / 0.187, ib1_ua
  0.988 / 0.745 / 0.975 / 1.310, i_pd_na 0.001 / 0.101 / 0.006 / 0.123, i_run_ua 2.92 / 2.20 / 2.89 / 3.87;
  73 / 114 / 80 / 64 s a run (11 s at tt on the diode load).

## Step control of the long runs, the clock generator's line and the clock shifter's edge (R17, R12, R13)

Runs of 2026-12-24 on the main tree (schematic, d_cosim logic where the bench has it), `signoff sim` of scratch
configurations that include the project's and add copies of a bench under another name: "A" is `loop_dc` cut to
120 us with its committed step control (reltol 1e-4 to 6 us, then 1e-3, xtrtol 7, `.tran 20n`); "B" is A with
`.tran 100n` and `set xtrtol=20` from 59.2 us (after the second wake's data-valid at 58.0 us); "C" is A with
xtrtol 20 from 59.2 us only. Compared over the 59 cycles after the second data-valid; x1 in state units.
- **Rate.** `rate` (20 us after data-valid, tt, the two runs side by side, commit 75bf568's circuit): 4.63 s a
  simulated microsecond and 326 points a cycle as committed, 2.74 s/us and 180 points with B's settings (rise
  75, fall 86, rest 18). On the final circuit (below) A holds 343 to 354 points a cycle after the switch time and C
  217 to 224 (rise 78 to 83, fall 90 to 93, rest 48 to 49) at the four corners.
- **Stops with xtrtol 20, each dissected** (the run folder's deck with `.save all` and `write` after the run,
  rerun with the same `.spiceinit`; the last accepted points read):
  1. Commit 75bf568's circuit, B at ff_hot, 113.505 us, 5 ns after a falling clock edge: the clock shifter's
     latch node qb rising through its weak PMOS (0.28, 0.75, 1.22 V in steps of 0.28, 0.53, 0.63 ns), aclk
     starting to fall (3.51 to 2.84 V in the last accepted step); the failed step held aclk's whole fall and the
     clock generator's first gates. Same mechanism, same place, in C at ff_hot on the 12-stage line, 88.505 us.
  2. The six-stage line of L = 5 um (branch hI), B at tt 84.016, ss_cold 68.017, ff_hot 71.025 us, each 16 to 25
     ns after a rising clock edge (tt dissected): the tap ck rising at 0.3 to 0.4 V/ns (a 7 ns ramp of the slow
     stages) into p2d's NOR3, the step grown to 1.3 ns, p2d falling 2.8 to 1.7 V in the last accepted step with
     p2db and the rail-select gates of both integrators about to switch. The slow stages did not stop A.
  3. `.tran 100n`, B at ss_cold on the 12-stage line, 42.21 us, 0.21 us after the second wake's pd release, at
     xtrtol 7 (before the switch): the step limit of 100 ns reached in the sleep, and the bias start of the
     reference and OTAs taken in a few steps, as in the stop after pd release recorded above ("reltol switch");
     not reproduced with `.tran 20n` (C). The 100 ns limit is not used.
- **Fixes.** (1) cells/lvlup.spice: 20 fF (cap_cmim) from each output to the latch node that it follows, so
  the output switched by a fast-falling latch node kicks the other, slowly rising node up by about 1.4 V: both
  latch nodes now move fast on both edges. `shifters` at the four corners afterwards (`signoff sim`, each its own
  folder): errors 0, delay_ns 3.28 (tt), 3.52 (ss_cold), 4.63 (ss_hot), 3.07 (ff_hot), ramp_out_v 3 (every ramp
  with dvdd absent ends with pd asserted), leak_na 0.09 / 0.02 / 0.05 / 0.65. (2) cells/clkgen.spice: the line
  back to fast stages (L = 3 um, edges of 1 to 2 ns), twelve of them with the taps of R19 at 2, 8 and 12: clkgen
  bench at tt nonoverlap_ns 8.54, right_lead_ns 6.13, p1d_lag_ns 3.68; at ss_cold 7.69, 5.59, 3.28.
- **Agreement, final circuit (12-stage line, kicked shifter, R18 comparator), A against C at four corners:**
  every run ended (120 us). tt: the same bits; DC estimates -0.0904 and -0.0755 % FS (x1 apart by up to 4.5e-3
  after the switch), b1 0.25069 / 0.25055, a1 0.24976 / 0.24978, c1 0.33331 / 0.33328, a2 0.24993 / 0.24992.
  ss_cold: the bits part at cycle 81's decision (10 of 117 differ after it; x1 then differs by up to 0.5 as two
  valid sequences), DC estimates -0.0705 / -0.0659, b1 0.25049 / 0.25045. ss_hot: parted at cycle 81 (8 differ),
  -0.0707 / -0.0652, b1 0.25054 / 0.25048. ff_hot: parted at cycle 105 (4 differ), -0.0995 / -0.0921, b1 0.25079 /
  0.25074. Over 59 cycles the DC estimates agree within 0.015 % FS (the rows allow 1.5 and 2.5 %), the fitted
  coefficients within 0.06 % (the row allows 5 %); the round's condition of the earlier switch (same bits, or
  estimates within 0.01 % FS and coefficients within 0.05 %) is met at tt by the bits, and at the other three
  only to 0.0074 % FS and 0.024 %. Analysis time of the 120 us copies: A 488 to 536 s, C 408 to 434 s.
  `make rate` with that switch (tt and ss_cold, seven runs on the machine): 3.73 and 3.76 s/us, 224 and 220 points
  a cycle.
- **The clean-clone CI run with xtrtol 20 (commit c81149b, 2026-12-24) stopped two of its eight loop_dc runs**,
  both at vin 0.75: ss_cold at 90.574 us, 74 ns into phase 2 of a v = 0 cycle, and ss_hot at 206.515 us, 15 ns
  after a falling clock edge; the other six were still running past 150 us when the run was ended (it could only
  fail). ss_cold dissected (the run folder's deck, `.save all`): the cycle's phase-2 kick (C1p's left plate from
  vin = 2.25 V to vss) took sump to 0.24 V and x1p to 0.52 V through C2, and OTA1 was slewing x1p back up (0.52 to
  1.29 V over the last 40 ns) in steps grown to 7, 8 and 10.5 ns; the failed step holds the end of that slew (the
  CMFB plates sap and sbp and the summing node moving with it). The same slew runs at xtrtol 7 in every earlier
  run. ss_hot not dissected. So xtrtol 20 is not kept: it agreed over 60 cycles at each corner but is not robust
  over 400, and the end of OTA1's slew at ss_cold is a fast event that a larger step takes whole. loop_dc and rate
  keep reltol 1e-3 at xtrtol 7 (R12 stays open, pending r12_rate); a smoother slew end in OTA1, or OTA1's slew
  rate against the phase-2 kick, is the next attempt.
- **wake_cells at the loop's step control: not shown, kept at 1e-4.** Copies of wake_cells at 1e-3 from 6 us
  (and `.tran 100n`): tt force 1 stopped at 14.0254 us (25 ns after a rising clock edge, "trouble with node avdd"),
  ss_cold force 0 at 6.00368 us. The ss_cold stop dissected: 3.7 ns after the rising clock edge at 6 us, clk_l
  (wake_aon's clock inverter) rising 0.13 to 0.33 V in a 0.34 ns step into the kit clock gate (its clkb, net3, net5
  about to switch), ck1 already fallen: the clock gate's edge inside one step at the looser tolerance, the
  mechanism of the 1e-4 stops recorded above (R11), which the loads on ck1 and gclk_l fixed at 1e-4 only. The kit
  cell itself can't be loaded inside; not fixed this round. A copy at 1e-4 with `.tran 100n` stopped at 22 ns
  (power-up, ss_cold). wake_cells keeps reltol 1e-4 and `.tran 20n`.
- **offset at the reltol switch.** The offset deck at 1e-4 throughout against 1e-3 from 2.5 us (before hold's
  release), two fixed-seed samples at tt, on the tree with the six-stage line and the
  previous comparator: -4.809 / -4.759 mV and -2.798 / -2.726 mV (0.05 and 0.07 mV apart;
  the estimate's own R5 shift is up to 0.2 mV); 113 s against 60 s a sample. The offset bench switches.
- **The clean-clone CI run of commit 49c1cde** (2026-12-24, `.ci/run` with an empty HOME, loop_dc at xtrtol 7):
  SIGNOFF OPEN, 24 of 32 rows met, the fault caught at all four corners; every long run ended. `make test` 4582 s,
  553 core-minutes by the Makefile's count: loop_dc 295 (eight runs of 2128 to 2339 s, started first, side by
  side), wake_cells 138 (967 to 1083 s a run), offset 26 (20 samples), comp 20, pd 18, ota1_ac 18 (ss_cold 574 s),
  the fault 9, int1_edges 9, ota2_ac 8, ref_start 6, clkgen 4, shifters 4. signoff took the runs in the order of
  the rows: after loop_dc, the two ff_hot wake_cells runs and then pd at tt (the last row, power_cells) ran with
  cores idle beside them: the wall time (76 minutes) is about 7 minutes longer than the core-minutes over eight
  cores (69).
  What is left for R17: the loop's cost a cycle (the end of OTA1's slew at ss_cold under a larger step; the clock
  shifter and line are now fast on both edges), wake_cells at 1e-4 (the kit clock gate's edge at 1e-3), and the
  order of the project's rows (the long ones first).

## Netlist history moved from the cells (R23)

On 2026-12-24 the comments of the leaves in cells/ (all but wake_aon, which another change holds) were cut to one
short opening line, bare labels and the reason for each size beside its device, as the review's R23 asks; no
device line changed. The history that those comments carried is recorded in the sections above (the clock
generator's line and drivers, its stack order, the comparator's latch clock, loads and SR latch, the OTAs' fold
currents, cascode bias, CMFB capacitors and switch charge, the shifter's edge kicks, `m=` against `ng`), except
for the following points, moved here from the netlists' comments on 2026-12-24 in plain words.
- **int1_sc and int2_sc, rail-select gates.** Before the fourth round's change the gates were built at the
  minimum lengths (0.6 um wide, L = 0.4 um PMOS and 0.45 um NMOS, the NOR's PMOS 1.2 um wide) with p2db's device
  at the rail: they switched within 0.2 ns of p2d's rise, and the whole-loop run at ff_hot diverged there
  (75.5 us, "Stops of the fourth round").
- **comp, latch clock.** Between the first 2.4 um NOR and the L = 2 um one, the NOR was 1 um PMOS / 0.3 um NMOS
  at the minimum lengths; the netlist's comment gave its edges as 0.5 ns, short enough that a whole-loop step
  took the whole decision at once (the third round's stops).
- **ota1, PMOS cascodes.** The first cut's cascodes were 8/0.5 um at 4 uA; the 12/0.5 um devices at 6 uA keep that
  current density.
- **ota1, CMFB capacitors.** With Cc = Cs = 100 fF against the first cut's 0.3 pF of sink gates on ctrl, a cycle
  corrected about 40 % of a common-mode error (10 % with Cc 50 fF and Cs 25 fF); the 6 uA sinks raised the gate
  load to 0.45 pF, for which the netlist gave no figure.
- **ota2, fold current.** With fold current equal to the tail (3 uA, the first cut), OTA2's fold node fell about
  1 V at ss_cold in a fully steered slew, as OTA1's did.
- **wake_aon** (its comments cut the same way on 2026-12-25, after its ck1 change): the history it carried (the
  soft start's 8.7 ns stop, the rail Schmitt's 6.5 ns stop and the first 41 fF fix, the pin driving the clock
  gate directly, the 1.2 um nand, ck1's 41 fF and the gclk_l stop) is in the R11 sections, the fourth round's and
  "wake_cells at reltol 1e-3 (R17)".

## Sixth round: int1_edges's window, and the CI's time (R19, R17)

### int1_edges's window (R19)
- **The miss, dissected.** The clean-clone CI run of commit 49c1cde gave int1_edges.q_loss_uv 14.9 uV at ss_cold
  (11.2 tt, 12.4 ss_hot, 2.6 ff_hot) at vin 0.02 VDD, all of it in qs of cycle m = 2, the phase-1 start after the
  one v = 1 phase 2. Rerun of that CI's ss_cold run folder with p1, p1b, p2, p2b, r1p, l1p, sump and the switches'
  ids saved (scratch, 2026-12-24, schematic): as p2 falls through 10 % of AVDD (the window's start), p2b is at
  0.61 V, so S2pp (the PMOS half of the summing-node switch, gate p2b) is still on, carrying 0.14 uA of phase 2's
  transfer with 13 mV across it (r1p 1.780 V, sump 1.767 V); 0.07 ns later, at p2b 0.80 V, it is 0.2 nA, and from
  p2b above 90 % to the next phase-2 start the charge through the switch is 3e-35 C. p2b is p2 through an
  inverter, so S2pp turns off a gate delay after S2pn; the window counted that gate delay's conduction, which is
  phase 2's own transfer through a switch that is on, not charge through an off switch. r1p's lowest point was
  0.39 V, with both switches' gates well clear of it, so no off switch conducted: the R19 float does not happen.
  The figure depended on where the time steps fell in that 0.1 ns (1.3e-18 C in the rerun against 3.7e-18 C in
  CI's run).
- **The fix is in the bench.** Each window now opens once both halves of the switch are off (p2 below 10 % and p2b
  above 90 %; for the vcm switch p1 below 10 % and p1b above 90 %) and closes when either turns on. Runs of the
  new deck (`signoff sim signoff/bismod.toml int1_edges --corner X --at vin_frac=0.02`, 2026-12-24, schematic):
  q_loss_uv 1.6e-10 (ss_cold), 3.5e-6 (tt), 1.4e-4 (ss_hot), 9.2e-4 uV (ff_hot), all the vcm switch's (C1p's
  sample); r1p 0.39 to 2.87 V (ss_cold) and 0.59 to 3.45 V (ff_hot). The bench names q_loss_uv in `as_printed`:
  signoff otherwise reads a figure this small as one that lacks its unit's prefix. The row is met at those corners;
  at 0.98 VDD the clean-clone CI run of commit 07fae51 gives at most 0.60 uV (ff_hot), and at 0.02 VDD the same
  figures as above.

### xtrtol 12 after the second data-valid (R17, R12)
- **The setting.** loop_dc keeps reltol 1e-4 to 6 us and 1e-3 after it, and from tsw2 = ten2 + 18.5 us (after
  the second wake's data-valid) sets xtrtol 12 (7 before), by ngspice's stop, `set xtrtol=12`, `delete all`,
  `resume`; rate does the same from 21 us. xtrtol 20 (the last round) stopped two 400-cycle runs at the end of
  OTA1's slew after a phase-2 kick; 12 is the step the issue measured between the two (234 points a cycle there).
- **Every run ended.** The eight 462 us runs of the deck with xtrtol 12 (worktree of commit 917d4d9 with the
  change, `signoff sim signoff/bismod.toml loop_dc --corner X --at vin_frac=Y`, one run each, all eight side by
  side with two or three other runs on the 8-core machine, 2026-12-24, schematic) all ended, 2220 to 2359 s of
  analysis each (at about 80 % of a core), every loop row met as before: err_pct 0.25 / 0, wake_us 17.30,
  wake_err_pct 0.33 / 0, coef_err_pct 0.16 to 0.31 %, cm_err 16.0 to 22.6 mV, power 137.9 uW at tt.
- **Agreement with xtrtol 7** (the clean-clone CI run of commit 49c1cde, the same eight runs; the scratch compare
  script reads both loop.dat files; over the 60 cycles after the second data-valid, that is 120 us of each run):
  | corner, vin | bits | DC estimate (error, % FS) 7 / 12 | b1 7 / 12 |
  |---|---|---|---|
  | tt 0.25 | same dout (v differs in the last cycle) | -0.0909 / -0.0851 | 0.25069 / 0.25064 |
  | tt 0.75 | same | -0.0277 / -0.0269 | 0.24947 / 0.24949 |
  | ss_hot 0.25 | part at cycle 81 (8 differ) | -0.0711 / -0.0651 | 0.25054 / 0.25048 |
  | ss_hot 0.75 | same | -0.0277 / -0.0267 | 0.24953 / 0.24955 |
  | ss_cold 0.25 | part at cycle 113 (3 differ) | -0.0711 / -0.0716 | 0.25049 / 0.25050 |
  | ss_cold 0.75 | same | -0.0163 / -0.0165 | 0.24961 / 0.24960 |
  | ff_hot 0.25 | part at cycle 105 (4 differ) | -0.0998 / -0.0972 | 0.25079 / 0.25077 |
  | ff_hot 0.75 | same | -0.0375 / -0.0371 | 0.24937 / 0.24938 |
  Where the bits part, the DC estimates agree within 0.0060 % FS and every fitted coefficient (b1, a1, c1, a2)
  within 0.024 %: the condition (the same bits, or within 0.01 % FS and 0.05 %) holds at every corner. Over all
  400 cycles the estimates agree within 0.006 % FS and the coefficients within 0.03 %.
- **Cost.** Accepted points a cycle after the second data-valid (from the same loop.dat files): 343 to 355 with
  xtrtol 7, 270 to 282 with 12. `make rate` (commit of this section, tt and ss_cold side by side with one other
  run on the machine, 2026-12-24): 3.39 s/us at tt and 3.78 s/us at ss_cold, 282 and 280 points a cycle (109 and
  108 in the 60 ns after the rising edge, 125 and 124 after the falling one, 48 in the rest), within the plan's 4
  s/us (R12): a 450 us run at ss_cold in about 28 minutes of one core. Again on the merged circuit (ck1 at 10 fF,
  commit 1884f5d, with two loop_dc runs beside it, 2026-12-25): 2.95 s/us at tt and 3.17 at ss_cold, 278 and 281
  points a cycle.

## wake_cells at reltol 1e-3 (R17)

Runs of 2026-12-24 and 25 on the helper branch hK (parent 917d4d9), schematic, one thread a run, two runs side by side
beside the lead's eight loop_dc runs. `signoff sim signoff/bismod.toml wake_cells --corner C --at force=F` with
the deck switched as loop_dc is (`stop when time > 5.75u`, `run`, `option reltol=1e-3`, `delete all`, `resume`;
5.75 us is the middle of a clock low half, 250 ns from any edge, after pd's release at 4 us). Seconds are each
run's wall time (run folder's deck to its log; the switched runs' rusage analysis time is 2 s less).
- **Stop 1: the clock edge into the kit clock gate.** Circuit as on main: tt force 1 stopped at 11.5033 us (3.3
  ns after the pin's falling edge at 11.5 us, 181 s), ss_cold force 0 at 6.50439 us (4.4 ns after the falling
  edge at 6.5 us, 109 s), both "trouble with node avdd". Dissected on copies of the two run folders with `.save
  all` (same stop times), last accepted points. ss_cold: ck1 (wake_aon's clock nand, 41 fF) rising as a straight
  ramp of 0.28 V/ns, 0.07 to 0.71 V over the last ten points, the step doubling 31, 33, 41, 50, 66, 91, 144, 272,
  544, 1034 ps; clk_l still at 1.09 V and the kit clock gate (clkb, net3, net5) at rest: the failed step (about 2
  ns) holds clk_l's fall and the clock gate's whole edge. tt: ck1 0.23 to 1.05 V with the step grown to 326 ps,
  clk_l 1.22 to 0.64 V in the last step, clkb, net3 and net5 starting to move. Cause: ck1's 41 fF on the 2.4 um hv
  PMOS (near its threshold at 1.08 V and -40 C) made a 3 ns rise (10 to 90 %, ss_cold) that outlasts the pin's 2 ns
  edge; the small steps after the pin's last breakpoint double on that straight ramp, and at 1e-3 they reach
  0.3 to 1 ns by the time clk_l takes the clock gate through its threshold. The 1e-4 fixes (R11 section above)
  hold only while the step stays about half as long.
- **A quick copy for the trials.** The run folder's deck with the analog core replaced by a 10 kohm tie on v (the
  logic, wake_aon, the shifters and the fixture kept): it stopped at the same 6.50439 us at ss_cold in 30 s, so
  the stop is the logic's clock path's alone. Trials on it (ss_cold force 0): two more inverters after clk_l's
  (the last 4/2 um, unloaded: a fast edge into the kit cell) stopped at 6.50593 us, the same ck1 ramp with the
  fast stages inside one step; the nand's PMOS at 9.6 um stopped at 6.00379 us on ck1's fall (steps 0.35 to 0.4
  ns); ck1's load cut to 10 fF ran past every clock edge to 21.7 us at ss_cold, ss_hot and tt.
- **Fix (cells/wake_aon.spice): ck1 carries 10 fF** (cap_cmim 2.5 um square, 41 fF before). On the copy (1e-3, 10
  to 90 %): ck1 falls in 0.56 to 1.23 ns and rises in 0.70 to 1.14 ns, clk_l rises in 0.96 to 1.44 ns and falls
  in 0.49 to 0.95 ns (tt, ss_cold, ss_hot); ck1's rise at ss_cold is 1.14 ns against 3 ns. The full deck at 1e-3:
  tt force 1 ran its 41 us in 490 s (below); ss_cold force 0 ran every clock edge and stopped at stop 2.
- **Stop 2 (open): ready's rise in wake B.** ss_cold force 0 stopped at 21.7428 us (full deck, 293 s), 35 ns
  after en's second rise; the copy at 21.7393 us (ss_cold), 21.7265 us (tt) and 21.7247 us (ss_hot). Dissected
  on the ss_cold copy with `.save all`: y5 fallen, y6 risen, y7 (the delay chain's last slow stage) falling 1.06,
  0.77, 0.35 V in steps of 1.4 to 1.5 ns (the chain's straight 3.3 ns ramps), y8, readyb and ready at rest: the
  failed step holds y8's rise, readyb, ready, rst_l and, in the logic, awake_n (en AND rst_n) with the ten
  flip-flops' reset release and the clock gate's latch (open, the clock being low). At tt ready rose 0.30 to 0.79
  V in the last (350 ps) step. Wake A's ready rise is the same event at 1e-4. Tried on the copy at ss_cold, none
  removes it: 9.4 fF on y8 (21.7468 us), 41 fF on ready (21.7456 us: ready's own rise then a straight ramp with
  0.5 to 0.85 ns steps), rst_l through two RC and inverter stages (21.7511 us, not dissected). The chain's delay
  is made of its slow ramps, and the logic's release comes inside a step grown on them. Next: release the logic's
  reset (awake_n) in step with the clock, where the pin's breakpoints keep the step small (costs up to a cycle of
  wake time), or a delay whose last edge into the logic is fast and follows a short stage.
- **The glitch at 22.2 us now restarts wake B at tt and ff_hot.** With the fix, tt force 1 gives wake B 18.2947 us
  (valid at 40.004 us: the 2 ns glitch restarted the wake) at 1e-4 and at 1e-3 alike, and ff_hot force 1 (1e-4)
  18.2939 us, against 17.2953 and 17.2943 us (went on) on the circuit before. The row allows both outcomes, whole
  wakes with no error; wake_us at those two is now 18.29 us (at most 25). ss_cold force 0 went on as before. Not
  found yet why a clock-path load changes the glitch's outcome (the clock is low and settled 200 ns before it);
  the outcome of a 2 ns low on en is near the loaded en Schmitt's filtering threshold (see the ss_cold item in the
  R11 section), so it may turn on small changes.
- **More copies without the core, with the fix.** At 1e-3 from 5.75 us, 41 us, no stop: ff_hot force 1 (wake A
  17.3019, wake B 18.2939 us, errors 0, 123 s) and tt force 0 (17.3027, 18.2947 us, errors 0, 115 s), so stop 2 is
  not met at every corner. To read the glitch, the tt force 1 copy was run at 1e-4 throughout (its `stop when` moved
  past the end): it stopped at 2.70826 us with ck1 at 10 fF and at 41 fF alike, vsw at 0.25 to 0.38 V at the
  rail's start with the step doubling to 1.85 ns and the flip-flops' net3 nodes moving with it (the soft-start
  item above); the same copy with the stop at 5.75 us passed that point. Not dissected further; not seen in any run
  of the deck with the core.
- **`pd` at tt with the fix** (`signoff sim signoff/bismod.toml pd --corner tt`, 494 s, 1e-4 as the deck has it):
  ran to its end, power_uw 138.28 (138.33 in the CI run), valid at 20.004 us, i_na 0.149 nA (0.152), vsw in sleep
  0.47 uV. loop_dc and offset (also on wake_aon) not run here.
- **Agreement and time.** 1e-4: the CI run of 49c1cde (old circuit) and this branch's runs (fix); 1e-3: this
  branch's switched runs.

  | corner, force | circuit | reltol | wake_a_us | wake_b_us | vdip_v | errors | end | seconds |
  |---|---|---|---|---|---|---|---|---|
  | tt, 1 | before | 1e-4 (CI) | 17.3033 | 17.2953 | 0.8868 | 0 | 41 us | 1083 |
  | tt, 1 | before | 1e-3 | | | | | stop 11.5033 us | 181 |
  | tt, 1 | fix | 1e-4 | 17.3027 | 18.2947 | 0.8868 | 0 | 41 us | 866 |
  | tt, 1 | fix | 1e-3 | 17.3027 | 18.2947 | 0.8823 | 0 | 41 us | 490 |
  | ff_hot, 1 | before | 1e-4 (CI) | 17.3023 | 17.2943 | 0.8393 | 0 | 41 us | 967 |
  | ff_hot, 1 | fix | 1e-4 | 17.3019 | 18.2939 | 0.8392 | 0 | 41 us | 734 |
  | ss_cold, 0 | before | 1e-4 (CI) | 17.3056 | 17.2976 | 1.0552 | 0 | 41 us | 1073 |
  | ss_cold, 0 | before | 1e-3 | | | | | stop 6.50439 us | 109 |
  | ss_cold, 0 | fix | 1e-4 | 17.3047 | 17.2967 | 1.0552 | 0 | 41 us | 908 |
  | ss_cold, 0 | fix | 1e-3 | 17.3047 | | | | stop 21.7428 us | 293 |

  Where both ran to the end (tt, force 1, the fix), the switched run agrees with 1e-4 to 0.01 ns in wake A and B
  and 4.5 mV in vdip, in 0.57 of the time (490 s against 866 s); at ss_cold wake A agrees to 0.01 ns. Not shown:
  the other six corner and force pairs at 1e-3, since stop 2 stops them. The fix to ck1 was kept for its own sake (a 1 ns clock edge at ss_cold in place of 3 ns) and as the first
  of the two steps to the switch (both reverted after the CI run below).
- **The switch with stop 2 left at 1e-4.** Stop 2 is the switched rail's start in wake B (the rail, the Schmitt
  detector, ready's chain and the logic's reset release), the same kind of event as the power-up that loop_dc
  and this deck already take at 1e-4. The deck then ran 1e-4 to 5.75 us, 1e-3 to 21.6 us (100 ns after a falling
  clock edge, 100 ns before the short sleep), 1e-4 to 22.75 us (over the short sleep, wake B's ready rise and the
  glitch at 22.2 us with its ready fall and rise; 250 ns from the clock edges), then 1e-3 to the end. A circuit
  that removes stop 2 (the logic's reset released in step with the clock, above) stays the next step. Runs of
  the merged circuit (ck1 at 10 fF; `signoff sim signoff/bismod.toml wake_cells --corner C --at force=F`, all
  eight side by side with two loop_dc runs on the 8-core machine, 2026-12-25, schematic): every run ended its
  41 us, 575 to 613 s of analysis each (the CI run of 49c1cde: 967 to 1083 s at 1e-4).

  | corner, force | wake_a_us | wake_b_us | vdip_v | errors | s | 1e-4 (fix) / 1e-4 (CI, before) wake_b_us |
  |---|---|---|---|---|---|---|
  | tt, 0 | 17.303 | 18.295 | 0.9553 | 0 | 583 | - / 17.2952 |
  | tt, 1 | 17.303 | 18.295 | 0.8868 | 0 | 600 | 18.2947 / 17.2953 |
  | ss_hot, 0 | 17.305 | 17.297 | 1.0557 | 0 | 584 | - / 17.2979 |
  | ss_hot, 1 | 17.305 | 17.297 | 1.0552 | 0 | 575 | - / 17.2980 |
  | ss_cold, 0 | 17.305 | 17.297 | 1.0552 | 0 | 613 | 17.2967 / 17.2976 |
  | ss_cold, 1 | 17.305 | 17.297 | 1.0547 | 0 | 610 | - / 17.2977 |
  | ff_hot, 0 | 17.302 | 18.294 | 0.8931 | 0 | 594 | - / 17.2943 |
  | ff_hot, 1 | 17.302 | 18.294 | 0.8417 | 0 | 585 | 18.2939 / 17.2943 |

  Against the same circuit at 1e-4 (three pairs run) the wake times agree to 0.01 ns and vdip_v to 0.1 mV, except
  ff_hot force 1 (0.8417 against 0.8392 V); against the CI run (the circuit before), wake A agrees everywhere to
  0.01 ns and vdip_v to 0.1 mV except that same run (2.5 mV) and wake B differs only where the glitch now
  restarts it (tt and ff_hot, both forces), which the 1e-4 runs of the fix show as well: a change of the
  circuit, not of the tolerance. wake_us is 18.29 us at tt and ff_hot (row wake_cells, at most 25).
- **Not kept: the CI run with ck1 at 10 fF stopped a loop run.** The clean-clone CI run of commit 15a42dd
  (2026-12-25: ck1 at 10 fF, wake_cells switched as above, loop_dc at xtrtol 12) stopped `loop_dc` at tt, vin 0.75
  VDD, at 40.7202 us ("timestep too small"), 20 ns after the second wake's en rise, at reltol 1e-3 and xtrtol 7
  (before tsw2); the deck's next `resume` then started the analysis again with the d_cosim process already
  ended, so the run could only fail, and the CI run was stopped. The other seven loop_dc runs had ended (1615 to
  1760 s of analysis each, eight side by side: 2128 to 2339 s at xtrtol 7 in the CI run of 49c1cde), and the
  wake_cells runs had started. The same deck with ck1 at 41 fF ran that event in all eight xtrtol 12 runs and
  in the CI run of 49c1cde, and the two loop_dc runs with 10 fF that were run beforehand (tt vin 0.25, ss_cold vin
  0.75) ended, so the change moved the second wake's rail start onto a step sequence that fails. ck1 is back at
  41 fF and wake_cells back at reltol 1e-4 throughout (commit 07fae51). What is open: the switched rail's start
  (the rail, the Schmitt detector, ready's chain, the logic's reset release) is where both benches' stops at
  1e-3 sit; a start whose events each span several steps, or the reset released in step with the clock, is the
  circuit work that the switch needs. The stop is not dissected: a rerun of the run folder's deck with every node
  saved ran beside the next CI run and was ended after 25 minutes, before it reached the stop, so as not to
  load that CI run further.

### The clean-clone CI run of commit 07fae51 (R17)
- `.ci/run` with an empty HOME, 2026-12-25, 8 cores, loop_dc at xtrtol 12, wake_cells at 1e-4, the project's rows
  ordered longest run first. For its first 25 minutes a ninth ngspice run (the dissection rerun above) shared the
  machine. Every spec row ran: 25 of 32 met, the seven open ones the model's and the logic's (not built); every
  long run ended (eight loop_dc runs, 1931 to 2048 s of analysis each; eight wake_cells runs, 831 to 916 s).
  signoff's spec group took 3780 s and the runs 487 core-minutes by the Makefile's count (loop_dc 265, wake_cells
  116, offset 27, pd 18, comp 18, ota1_ac 17, ota2_ac 8, int1_edges 7, ref_start 6, clkgen 4, shifters 3).
- **It ended SIGNOFF FAIL on the planted fault alone**: the fault's patch no longer applied ("1 out of 1 hunk
  FAILED"), its context being the lines of cells/ota1.spice whose comments the R23 pass rewrote. The patch is
  regenerated against the rewritten netlist (the same slip: MNBC 8/1 um in place of 1/8 um) and checked on a
  clean clone with the patch applied, `signoff sim signoff/bismod.toml ota1_ac --corner C` at the four corners
  (2026-12-25): gain_db -150.8 (tt), -145.5 (ss_hot), -146.8 (ss_cold), -154.0 dB (ff_hot), row ota1_gain
  missed at every corner as the fault must make it. `signoff run --only faults` first runs the whole clean spec
  again (an hour), so it was stopped; a whole CI run was not repeated in this session.
- **CI time, against the plan's 60 minutes and 240 core-minutes:** 63 minutes for the spec group, plus the fault's
  four ota1_ac runs after it (146 s in the CI run of 49c1cde), about 65.5 minutes; 487 core-minutes (553 in the
  CI run of 49c1cde). Attempts, in order: xtrtol 20 after data-valid (stopped two runs), wake_cells at 1e-3
  (stopped at the kit clock gate's edge), `.tran 100n` (stopped at the bias start), xtrtol 12 (kept: loop_dc 22 %
  fewer points a cycle), the rows ordered longest run first (kept), wake_cells at 1e-3 with ck1 at 10 fF and 1e-4
  around the switched rail's start (agreed at every corner, but the ck1 change stopped a loop run: reverted).
  What is left: the switched rail's start at 1e-3 in both benches (a circuit fix), then the small benches
  (ota1_ac at ss_cold 594 s, pd 545 to 560 s, comp at ss_cold). The 240 core-minutes would need every bench at
  about half its cost (487 core-minutes now).

## The first integrator drawn (issue 7)

**The script.** `make layout` runs `klayout -zz -r layout/int1.py` (KLAYOUT_PATH = the kit's klayout folder),
which draws the two leaves with `layout/draw.py`'s primitives (the kit's nmosHV, pmosHV and cmim PCells placed one
at a time, straight wires, via stacks, tie strips, port labels on metal) in `layout/ota1.py` and
`layout/int1_sc.py`, and writes build/gds/ota1.gds, int1_sc.gds and int1.gds (the pair side by side as int1 joins
them, for `make layout-png`, which renders docs/int1_layout.png; GDS and extraction output are built, never
committed). A probe cell tried first (an nmosHV 8u/1u ng=2, a pmosHV in a drawn NWell with an n tie, a cmim unit,
a dummy MOS on vss) passed DRC, LVS and extraction once a label's pin box lay inside its metal (Pin.e) and
Metal1 kept 0.18 um from a gate bar (M1.b); it showed that LVS merges one-finger PCells into the schematic's ng
device and drops a dummy whose terminals are all on vss, and that the extracted netlist carries the schematic's
net names.

**Checks** (`signoff run signoff/int1.toml --only drc,lvs,pex` on the merged commit e564831, 2026-12-25: DRC,
LVS and extraction pass on both leaves; the helpers' runs of the same command on their branches gave the
counts): DRC no violation (KLayout, one thread, 7 s); LVS ota1 60 devices and 14 ports match, int1_sc 58 devices
and 19 ports match (its 22 dummy capacitor units dropped); extraction (C only) 543.6 fF of wiring in ota1 (its
netlist keeps the input pair's two dummy MOS, all terminals on vss), 931.1 fF in int1_sc. ota1 62.8 x 139.3 um (8741 um2), int1_sc 113.4 x 74.7 um (8476
um2); the pair about 181 x 139 um with the 5 um between them, against the plan's 140 x 140 um (the array's
7 x 6 units with their dummy ring set int1_sc's width).

**ota1's layout** (helper branch hO, commit 9ab95bc): rows of devices, each with its tie strip below and a Metal2
channel above; signal nets up on Metal3 to their channel track, supply sources down on Metal1 to the tie; nets
that span channels on Metal4 columns, the fold nodes, outputs and tail on the centre line in mirror pairs. Input
pair: eight one-finger 10/1 units, ABBA ABBA, a dummy on vss at each end, a p-tie ring round it, the tail in the
row below. Fold sources: each split in two five-finger halves, cross-coupled over two rows. Cascodes and sinks
mirrored about the centre line. CMFB capacitors in one row (Cs outside, Cc inside, mirrored), the CMFB switches
and the precharge logic in a band of their own below. Extracted wiring: fn 25.9 fF and fp 24.8 fF (the A units
at the ABBA ends give fn the longer track), outp 24.4, outn 26.8, inp 15.7, inn 17.0, ctrl 45.0 fF; fn-fp 1.1,
outp-outn 0.9, inp-inn 0.6 fF; outputs to p2 and p2b about 1 fF each (their CMFB switches), to other phase
lines 0.4 fF or less. Not symmetric: the CMFB nets sap, san, sbp, sbn have their columns at the right margin.

**C1:C2 from the extracted int1_sc** (`python3 scripts/c_ratio.py build/signoff/int1/netlists/int1_sc.spice`
after the check above): 2 and 8 units of 82.81 um2 a side as drawn; wiring between each capacitor's own plates C1p
3.58, C1n 3.98, C2p 14.84, C2n 15.17 fF; with 125.7 fF a unit, C1p:C2p = 0.249875 (-0.050 %) and C1n:C2n =
0.250184 (+0.074 %). Wiring from a plate to vss or to other nets is parasitic-insensitive here and is not
counted (the right plate and the summing node are both at vcm when switched).

**ota1_ac: each state's load is now int1_sc itself.** The static states loaded OTA1 with the bench's own
capacitors and switch resistors; they now hold an int1_sc instance (extracted once drawn) with its phase inputs
at the state's levels. The first run of that bench (schematic, tt) gave a phase margin of 33.3 deg in hold and a
phase-2 loop gain of 2.9 at 100 kHz against 231 before. Cause: in phase 2 C1p's left plate is on a rail and
C1n's on vcm, so each state's differential test signal drives current into vcm, and all sixteen states shared
one vcm node (1 kohm, 100 pF): every state's injection reached every other state's summing nodes. The old load
model had both left plates on vcm, where the currents cancel. Fix: each state has its own vcm source (the
product's 1 kohm with 100 pF, buffered from the shared vcm). After it, at tt:

| figure (ota1_ac, tt) | schematic, old load model (commit 93045b1) | schematic, int1_sc load (e564831) | ota1 extracted, int1_sc schematic | both extracted (d88fac9's tree) |
|---|---|---|---|---|
| gain_db (least of states and input CM) | 74.84 | 74.84 | 74.84 | 74.84 |
| pm_deg (least: hold) | 84.42 | 86.48 | 86.13 | 84.32 |
| pm in phase 1 / phase 2, deg | | 90.81 / 90.70 | 90.57 / 90.71 | 88.62 / 89.74 |
| loop UGF phase 1 / phase 2 / hold, MHz | | 36.2 / 23.2 / 25.1 | 33.4 / 20.8 / 22.9 | 19.2 / 13.0 / 15.4 |
| gbw_mhz | | 70.9 | 58.5 | 58.6 |
| pre_lo_valid_mv (R7: output CM at data-valid, precharged start) | 11.26 | 11.26 | | 23.35 |

What moved and why: the gain is the OTA's own (the output resistance of its cascodes) and does not move. The
loop's unity-gain frequency falls by about half once int1_sc is extracted: the outputs carry 139 fF (outp) and
137 fF (outn) of wiring in int1_sc, 95 fF of it to vss from the vss shields that keep C1:C2 to its units, and
ota1 adds about 25 fF on each output and each fold node. The margin rises with the lower crossing (the fold-node
pole stays far above it) but the hold state's, set by the hold gates in series with C2's bypass, falls 2 deg.
The precharged start's CM error at data-valid doubles with the extra output capacitance (no row judges it; R7's
rows are pending as before). Every figure is from `signoff sim signoff/bismod.toml ota1_ac --corner tt`; the
other corners are the CI run's.

**ota1_ac's time on the extracted pair.** In the clean-clone CI run of e8c3836 (2026-12-25, signoff/int1.toml
side by side with signoff/bismod.toml's eight loop runs) ota1_ac at ss_cold had printed its gain (74.01 dB) and
phase margin (84.75 deg) but was still in the swing sweep's gmin stepping at 30 minutes, the default limit, and
the run was stopped: rows int1_ota_gain and int1_ota_pm had no value at ss_cold. The same bench on the schematic
took 594 s at ss_cold (CI run of 07fae51); tt, ss_hot and ff_hot took about 14 minutes on the extracted pair.
Both configurations now give ota1_ac 60 minutes. In the next CI run (1f858c2) the same run was again in the
sweep at 60 minutes. Cause: the swing sweep's servo copies sat in the static states' circuit, and since each state
holds its int1_sc every sweep point solved thirteen OTAs with their networks. Fix: the servo copies are a third
circuit of their own (benches/ota1_ac_swing.cir), loaded after the states' analyses: at ss_cold on the extracted
pair (`signoff sim signoff/bismod.toml ota1_ac --corner ss_cold`, with that CI run beside it) the whole run took
10.7 minutes, the two sweeps 5 s; gain_db 74.0066 and pm_deg 84.7506 as before, gain_swing_db 72.34,
ein_cubic_uv 17.4.

**The clean-clone CI run of 1f858c2 (stopped before its end).** loop_dc at xtrtol 7: all eight runs ended,
4021 to 4295 s of analysis each (with up to five other runs on the machine besides CI's eight); every loop row met
(README). ota1_ac at ss_cold ran past 60 minutes in both configurations (fixed above by the third circuit).
offset: seventeen of twenty samples gave -3.60 to +4.15 mV (mean 0.28, sigma 2.32: mean +/- 3 sigma -6.69 to
+7.25 mV); samples 10, 11 and 13 stopped with "timestep too small" at 3.518 us, 18 ns after the first clock edge
after hold's release, "trouble with node avdd", at the bench's reltol 1e-3 (from 2.5 us). That switch had been
checked on the schematic only; the bench now runs at 1e-4 throughout: all twenty samples ended (`signoff sim
signoff/bismod.toml offset --corner tt --samples 20`, d808bf6), -3.60 to +4.15 mV, mean 0.09, mean +/- 3 sigma
-6.74 to +6.91 mV, each sample within 0.01 mV of its 1e-3 figure. The stop itself is not dissected. pd at ff_hot
7.34 nA; wake_cells 17.30 to 17.31 us with no errors in the six runs that ended before the run was stopped.

**int1_edges on the extracted int1_sc.** Extraction renumbers devices, so the bench's probes of C1p's
right-plate switches by name (@n.xi1.xsc.xs2pn...) no longer exist. It is now a command bench:
benches/int1_edges.py finds every device whose channel joins r1p and sump (or r1p and vcm) in int1_sc's netlist
as simulated, writes the probes into the deck's two blocks, and runs it. At tt (`signoff sim ... int1_edges
--corner tt`, d88fac9): q_loss_uv 5.8e-14 at vin 0.02 and 1.6e-13 at 0.98 (schematic, the same command on
d6f7c0f: 3.5e-6 and 0.029); r1p 0.61 to 2.47 V at vin 0.98 (schematic -0.11 to 2.78 V). The drawn r1p carries
75 fF of wiring (54 fF to vss), so it follows C1p's left plate by 250/(250 + 75) of the step and stays within the
rails: no off switch conducts.

**The loop on the extracted pair: a stop at xtrtol 12.** In the clean-clone CI run of e8c3836 the eight
loop_dc runs took 2674 to 2897 s of analysis (1932 to 2050 s on the schematic, CI run of 07fae51) and seven
ended; the run at tt, vin 0.25 stopped with "timestep too small" at 460.51 us, 10 ns after a clock edge in the
last of the 401 cycles the post script needs (its loop.dat, written after the stop, shows x1, x2, the summing
nodes and the bias at their usual values up to the stop: nothing there names the node; the rerun with every node
saved, which would, was not made in this session). xtrtol 12 was kept because the loop agreed with it at every
corner on the schematic; on the extracted first integrator it has not, so loop_dc is back at ngspice's xtrtol 7
after the second data-valid (about 25 % more points a cycle on the schematic). The stop itself is not dissected.
The seven runs that ended (extracted, CI run of e8c3836; the schematic's from the CI run of 07fae51):

| corner, vin | err_pct | dc_est_err_pct | coef_err_pct | a1_fit / b1_fit | cm_err_mv | wake_us |
|---|---|---|---|---|---|---|
| tt 0.75 (schematic) | 0 | 0.026 | 0.20 | 0.24976 / 0.24949 | 22.5 | 17.30 |
| tt 0.75 (extracted) | 0.25 | 0.134 | 1.00 | 0.24749 / 0.24881 | 20.3 | 17.30 |
| ss_hot 0.25 / 0.75 | 0 / 0.25 | 0.122 / 0.118 | 0.91 / 0.92 | 0.24771 / 0.24893 | 17.5 / 17.2 | 17.30 |
| ss_cold 0.25 | 0.25 | 0.118 | 0.92 | 0.24771 / 0.24890 | 18.2 | 17.30 |
| ff_hot 0.25 / 0.75 | 0 / 0.25 | 0.162 / 0.143 | 1.10 / 1.10 | 0.24725 / 0.24888 | 26.4 / 23.6 | 17.30 |

What moved: the fitted a1 fell by about 1 % and b1 by about 0.5 % on the extracted pair, at every corner, while
C1:C2 from the extracted capacitors is within 0.07 % of 1/4; the fit's coefficient error rose from 0.2 to about
1 % (limit 5 % at tt) and the DC estimate's error from 0.03-0.09 to 0.12-0.16 % FS. The capacitance that the
extraction adds on the outputs and summing nodes (about 140 fF each in int1_sc, 95 fF of it to the vss shields)
is the change; which path takes the 0.5 % that separates a1 from b1 (the rail-select side's coupling into the
summing nodes is the first suspect) is not yet measured.

**The planted circuit fault, now on a drawn cell.** tests/faults/ota1_cascode_triode.patch swapped MNBC's width
and length in cells/ota1.spice; with ota1 simulated from its layout, that patch alone would only break LVS. It now
makes the same slip in layout/ota1.py's MNBC too (the fault's build is `make layout`): on a clean clone
of 6f1b716 with the same two edits, `signoff run signoff/int1.toml --only drc,lvs,pex` passes, and `signoff sim signoff/bismod.toml
ota1_ac --corner tt` gives gain_db -142.7 (row ota1_gain: at least 60 dB).

**The planted layout fault.** tests/faults/int1_sc_r1p_by_phases.patch: in layout/int1_sc.py the p side's C1p
right plate (r1p) is joined along the gate channel, between the p1d and p1 tracks, instead of along channel A,
a slip in the track lists. It passes LVS (the copy's extraction, d88fac9: r1p-p1 6.00 fF, r1p-p1d 3.82 fF against
0.075 and 0.045 fF on the clean layout, where r1n's are the same); the copy also has six Metal2 spacing errors
(M2.b) where r1p's new stubs pass the gate stubs, which the faults check does not run. p1d falls while r1p floats
(after p1 has opened its switch and before p2 closes the other), so about 3.8 fF x 3.3 V is trapped on r1p each
cycle and delivered to sump in phase 2, on the p side only: an offset. `signoff sim signoff/bismod.toml offset
--corner tt --samples 2` on a patched clean clone: offset_mv +105.3 and +110.3 (row offset: within +/-15 mV);
the clean extracted pair, the same command: -3.60 and +3.39 mV. The fault entry names row offset.

### int1_sc drawn: the switches and the C1:C2 array (issue 7)

Drawn by `layout/int1_sc.py` with the primitives of `layout/draw.py` (unchanged). Checked with `make layout &&
signoff run signoff/int1.toml --only drc,lvs,pex` (helper branch hS, commit 8cf8b93, 2026-12-25): int1_sc's DRC
no violation, LVS 58 devices and 19 ports match (the 22 dummy units dropped), extraction done, 931 fF of wiring;
113.4 x 74.7 um (8476 um2). Figures below are from that extraction (flat, C only, Cw lines); none is simulated.
- **Floorplan.** Ports on the left edge (facing ota1); C1p's switch set and its rail logic above the centre line,
  C1n's the mirror below, one substrate tie on the centre line between sump's and sumn's tracks; the array right
  of them: 5 x 4 units in a ring of 22 dummies (both plates on vss), C2p and C2n in a checkerboard, C1 down the
  centre column (C1p at its ends, C1n in its middle), each set point symmetric about the centre. Every unit has the
  same top-plate stub, Metal4 jog and bottom-plate via stack; its Metal2 lanes run with a vss shield on each side.
- **First cut (commit cdf5071): wiring broke the ratio.** Unshielded lanes 0.5 um apart and each plate's track
  next to its capacitor's other plate gave sump-outp 29.2 fF (3.7 fF a C2 unit) against l1p-r1p 14.6 fF (7.3 fF
  a C1 unit), sump-sumn 20.1 fF, and l1p 6.7 fF to sumn against 2.3 fF to sump (C1p's units beside C2n's). Fixes:
  vss shields between lanes and collectors, the checkerboard (each C1 unit beside one C2p and one C2n unit),
  channel tracks reordered (no plate's track near its capacitor's other plate), bottom plates 1.0 um apart (0.3).
- **Now (8cf8b93):** C2p's top-to-bottom wiring 14.8 fF (1.86 fF a unit), C1p's 3.6 fF (1.79 fF a unit); l1p to
  sump 1.33 and to sumn 1.21 fF; sump-sumn 10.6, outp-outn 9.2, sump-outn 1.5 and sumn-outp 1.5 fF. Totals: sump
  136, sumn 132, r1p 75, r1n 68, outp 139, outn 137 fF (to vss 95, 91, 54, 45, 95, 93 fF). sump to each phase
  line, sumn's equal: p1 0.055, p1b 0.076, p1d 0.048, p1db 0.288, p2 0.064, p2b 0.087, p2d 0.054, p2db 0.054 fF;
  hold 0.089 (sumn 0.059), holdb 0.169 (0.113), gpp 0.142 (gpn 0.153), gnp 0.092 (gnn 0.092), v 0.030 (vb 0.030).
- **Open.** holdb's inverter is on the p side only (its tracks mirrored on the n side as bare wires, so hold's
  release couples alike: r1p 4.38, r1n 4.32 fF); r1p to gpp/gnp 0.36/0.39 fF against r1n to gnn/gpn 0.33/0.20 fF.
  The extracted cell is not simulated here (ota1_ac on the extracted pair is the lead's run).

## The loop model, first cut (issue 8)

`model/bismod_model.py` (helper branch hM) and its bench `benches/model.py` with its decks (helper branch hB),
joined on branch i8. The model's own tests (`make model-test`: `python3 tests/model/test_model.py`) pass:
failures = 0 (2026-12-25). The bench at each corner (`signoff sim signoff/bismod.toml model --corner X`, branch
i8, ota1 and int1_sc from their extracted layouts, one corner at a time beside the clean-clone CI run of
1f858c2; figures from the model with parameters from block simulations of that corner):

| corner | sndr_db | match_pct | DC estimate, transistors / model, vin 0.25 | vin 0.75 | sndr_avdd_db |
|---|---|---|---|---|---|
| tt | 93.64 | 0.138 | 24.864 / 25.002 % | 75.125 / 74.995 % | 73.31 |
| ss_hot | 92.05 | 0.121 | | | |
| ss_cold | 94.18 | 0.123 | | | |
| ff_hot | 93.54 | 0.158 | | | |

Block figures at tt (the same run): OTA1 on int1_sc in phase 2: 75.21 dB at zero swing, 73.09 dB at 0.8 V a side,
GBW 19.05 MHz, slew 9.21 V/us, input-referred noise 203 nV/rtHz at 1 kHz and 28.8 nV/rtHz at 1 MHz; OTA2: 75.59 /
73.40 dB, 11.69 MHz, 5.58 V/us, 304 / 45.3 nV/rtHz; C1p 254.93 fF (3.58 fF of it wiring), C2p 1020.21 fF (14.84),
b1 0.249875; comparator offset -0.25 mV (the staircase's half step), no hysteresis seen. Noise is an estimate from
`.noise` (ngspice has no periodic noise analysis). What is open:
- **AVDD noise (R10, second review case 2).** With the datasheet's 36 uVrms in 1 Hz to 1 kHz taken as a white
  density over the whole band that the DAC samples, the model reads 73.3 dB at tt: that condition does not hold
  86 dB. The model's breakdown (helper's run of `python3 model/bismod_model.py`) puts the density that keeps
  AVDD's share within the budget's margin at about 3.5e-14 V2/Hz (190 nV/rtHz) over the sampled band; the
  datasheet must state the condition so.
- **The DC estimate's gain error.** The transistors read 24.864 % and 75.125 % (a gain of 1.0052 about mid-scale),
  the model 25.002 % and 74.995 %: the model takes b1 = a1 from the capacitors, while the loop_dc fits on the
  extracted pair give a1 about 1 % and b1 about 0.5 % low, b1/a1 = 1.005 (section "The first integrator drawn"),
  the same gain. match_pct 0.12 to 0.16 % FS is within the row's 0.3 % at every corner.
- **Case 1 in full.** The bench sweeps OTA1's swing at vcm only; the model does not yet take the curves at vcm -
  0.45 and + 0.6 V.
- **The planted model fault: not caught, not entered.** OTA1's input pair 4/1 um a side instead of 40/1
  (schematic and layout alike, LVS passes): the model's SNDR at tt fell from 93.64 to 88.86 dB (ten times the
  flicker power), above the row's 86 dB. Another slip is needed (pending `fault_model`).
- **Run time.** The bench took 8 to 21 minutes a corner (most of it the two short core runs for match_pct), with
  the CI run beside it; its limit is 60 minutes.

## CI time, this round (R17, R29, R31)

**Where the time went.** The clean-clone CI run of 9af4caf (`.ci/run`, empty HOME, 8 cores, 2026-12-26) took
7965 s for `make test`; CI's own run of the same commit did not end within its 7200 s. signoff's spec group took
6494 s and kept all eight cores busy from its first run to about 6200 s (the runs' start and end times in the
run folders), so its wall time is its core time over eight: loop_dc 24,000 core-seconds, wake_cells 11,700,
offset 5,400, the model bench about 2,200, the rest 7,000. The faults group took 1457 s after it: signoff gave
each of the two faults four runs at a time, so the layout fault's rerun of row offset took five rounds of four
samples (1451 s) while the OTA fault's four ota1_ac runs had ended at 452 s.

**Kept.** Each was run on one bench at one corner (`signoff sim signoff/bismod.toml BENCH --corner tt`,
2026-12-26, working tree of this commit); the CI run gives the rest.
- **The layout fault is caught by row model_match** (four runs, one a corner) in place of row offset (twenty
  samples). On a clean clone with tests/faults/int1_sc_r1p_by_phases.patch applied, the model bench at tt read
  28.157 % and 78.390 % on transistors against the model's 25.002 % and 74.995 % at vin 0.25 and 0.75 VDD:
  match_pct 3.39 % FS (row: at most 0.3), the fault's +104 mV offset (row offset read +105 mV on it before).
- **offset at reltol 1e-3 from 6.75 us** (1e-4 over the power-up, hold's release at 3 us and the first free
  cycles; the switch sits mid phase 2, 250 ns from the clock edges, before the estimate's cycles from 7 us). All
  twenty samples ended: mean +/- 3 sigma -6.727 to +6.916 mV (the CI run of 9af4caf at 1e-4: -6.736 to +6.909);
  nineteen samples within 0.015 mV of their 1e-4 figures, sample 9 at 0.674 against 0.508 mV (0.005 % FS); 241
  to 378 s a sample with up to thirteen runs on the machine (252 to 297 s at 1e-4 in the CI run, with eight).

**Tried and reverted: wake_cells switched with ck1 at 10 fF, and loop_dc at 1e-4 over the second wake.** The
pair of commit 15a42dd (section "wake_cells at reltol 1e-3") with, for R31, loop_dc at 1e-4 from 40.6 to 43.75
us (en rises at 40.7 us, pd is released at 42.006 us). Single-corner runs: wake_cells at ss_cold and tt ended
with every figure as before except wake B at tt (18.2947 us: the glitch at 22.2 us restarts it, as that section
found for ck1 at 10 fF), 777 to 1097 s of analysis against 1403 to 1514 s at 1e-4 in the CI run of 9af4caf; pd
at ff_hot 7.335 nA (7.339); loop_dc at tt, vin 0.25 and 0.75, and `make sim` (vin 0.3) ended their 462 us with
every loop row met (DC estimate error 0.1409 / 0.1338 % FS against 0.1412 / 0.1315 in the CI run; at vin 0.3
0.1136 % FS, so the main job's stop of R31 did not recur). The clean-clone CI run of the commit with all four
changes (40b103c) then stopped loop_dc at ss_hot, vin 0.25 at 53.5091 us ("timestep too small, cause
unrecorded", 749.5 s of analysis): in wake B, 9 ns after a falling clock edge, with the integrators held, after
the 1e-4 window. The same run had ended with ck1 at 41 fF and no window (CI run of 9af4caf). That CI run was
stopped, and the wake_cells switch, ck1 and the window went back out, since without the window ck1 at 10 fF
stops loop_dc at the second wake (CI run of 15a42dd). Rerun of that run's deck with every node saved (`.save all`, 2026-12-26): it stopped at the same
53.5091 us after 813 s of analysis. The last accepted steps grew from 0.19 to 0.48 ns through the clock
shifter's falling edge (the pin's at 53.500 us), and the failed step is p1's fall at the start of a phase 2, hold
high: p1 at 1.47 V falling at 1.27 V/ns, p1b rising, the clock generator's first delay stage d1 rising at 0.79
V/ns, and the comparator's hold-sequence stack nodes w1c and hc falling at 0.32 V/ns, w1c being the node between
the NMOS on p1 and the one on hb (off while hold is high), so p1's fall leaves it floating and kicks it. The
clock generator's taps ck and ca sat at 3.17 and 3.07 V, above AVDD (3.0 V), p2 and the comparator's w2d at
-0.07 and -0.05 V. R31's nodes left below vss by the sleep (both OTAs' xb, sn, sp, the always-on part's d3 to
vn2) were back at their levels by 43.8 us. The failing step is not taken apart further: the fix would be in the
comparator's hold sequence (no stack node floating on a phase line while hold is high) or in the clock line's
overshoot above AVDD, and neither was made in this session.

**The clean-clone CI run of bf138ed** (the two kept changes; `.ci/run`, empty HOME, 8 cores, 2026-12-26,
with the rerun above beside it for its first 14 minutes): `make test` 8571 s, signoff's spec group 8015 s, the
faults 542 s (the layout fault: match_pct 3.07 to 3.77 % FS at the four corners; the OTA fault: gain_db -106.6 to -142.7 dB), 1092
core-minutes by the Makefile's count (the model bench left out); offset -6.73 to +6.92 mV (mean +/- 3 sigma of twenty);
wake_cells 17.302 to 17.306 us; the eight loop_dc runs 4328 to 4602 s each, their figures equal to the CI run of 9af4caf's.

**Machine speed.** The three loop runs at tt above took 4050 to 4204 s against 2965 to 3082 s for the same
deck less the window in the CI run of 9af4caf, with the same number of accepted points within 1 %; ota2_ac at
tt, run alone afterwards, took 189 s against 172 s in that CI run beside seven others. The machine's speed
moved by a third between those hours, and CI's time moves with it.
