# BISMOD design notes

Each design failure met on the way, with its cause and its fix. Figures name the run that made them; all are
from the schematic (no block is drawn yet).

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
