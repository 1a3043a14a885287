# BISMOD: second-order single-bit delta-sigma modulator on IHP SG13G2

BISMOD is a hard macro for the diagnostics monitor of an IHP SG13G2 optical transceiver: a second-order,
single-bit, switched-capacitor delta-sigma modulator (the CIFB loop, a1 = b1 = a2 = 1/4, c1 = 1/3) that
converts a single-ended input of 0 to AVDD against AVDD as its reference, aims at 86 dB SNDR in a 1 kHz band at
a 1 MHz clock, sleeps between readings and wakes to a valid bit stream a fixed 18 clock cycles after `en`.
It is designed on sg13_hv devices, cap_cmim capacitors and rppd resistors (no block is laid out yet), with its
wake-up control in the kit's standard cells on a 1.2 V supply.

What sets it apart: a ratiometric pseudo-differential first integrator (C1p samples the input in phase 1 and
the rail that the bit selects in phase 2, so b1 = a1 by construction; C1n samples vcm in both phases) and a
deterministic wake (the integrators are held while the bias and the precharged common-mode feedback settle,
then freed on a known cycle; data-valid follows a fixed count).

## Block diagram

```
                 avdd (3.0 to 3.6 V)                                   dvdd (1.08 to 1.32 V)
                   |                                                     |
  vin ----+   +----+-------------------------------------------+   +-----+---------------------+
          |   |  ref (beta multiplier, start-up, pd) ib1, ib2   |   |  wake_ctrl (std cells)    |
  vcm --+ |   |                                                 |   |  en -> async sleep        |  en
        | |   |  int1: ota1 + int1_sc   int2: ota2 + int2_sc    |   |  clock gate sg13g2_lgcp_1 |  rst_n
        | +-->|  C1p: vin / rail(v)  --> x1 ----> C3 / DAC C5 --+-->|  2-flop synchroniser      |  clk
        +---->|  C1n: vcm                        x2 --> comp  --|-v-|  N_HOLD = 14, N_FREE = 2  |
              |                                  (latch, SR)    |   |  dout = v registered      |--> dout
              |  clkgen: p1 p1d p2 p2d (+ complements)          |   |  valid                    |--> valid
              +-----------------------------------^-------------+   +---------------------------+
                                                  |  lvlup x3 (gclk, pd, hold), lvldn (v)
                                                  +--------------------------------------------
```

Ports of the macro `bismod`: `avdd dvdd vss vin vcm clk en rst_n dout valid`; the digital ports are 1.2 V
logic on dvdd; vcm = AVDD/2 comes from outside. The leaves are in `cells/` (one hand-written SPICE subcircuit
a file: `ref`, `ota1`, `ota2`, `int1_sc`, `int2_sc`, `comp`, `clkgen`, `lvlup`, `lvldn`, `wake_aon`), the levels
above them too (`int1`, `int2`, `core`, `bismod`). The wake-up control's logic runs on a rail switched off in
sleep (R11): `wake_aon`, always on, holds the header, the rail's ready signal, the logic's reset and clock from
ready, and the isolation that keeps pd = hold = 1 and dout = valid = 0 while the rail is down. Its logic is
`rtl/wake_ctrl.sv`, synthesised by
`make rtl` to the kit's standard cells and written as SPICE by `scripts/netlist2spice.py` (its output,
`build/rtl/wake_ctrl.spice`, is built, not committed).

## Results

All figures are from the schematic (no block is drawn yet), by `signoff sim` runs of the benches named, at the
corners named, on 2026-12-23; `signoff/pending` lists every row not met or not yet measured, with its reason.
The table is filled from those runs' `spec/table.md`.

Rows of the sign-off configuration, measured by `signoff sim signoff/bismod.toml BENCH --corner
tt,ss_hot,ss_cold,ff_hot` (run folder `build/blocks`, 2026-12-23), schematic:

| row | bench figure | limit | tt | ss_hot | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| ref_start | ref_start.start_us | at most 10 us | 0.36 | 0.40 | 0.38 | 0.34 | met |
| shifters (R8, own row) | shifters.errors | 0 | 0 | 0 | 0 | 0 | met |
| clkgen_nonoverlap (own row) | clkgen.nonoverlap_ns | at least 5 ns | 19.4 | 29.1 | 20.4 | 18.3 | met |
| comp_decisions (own row) | comp.errors | 0 | 0 | 0 | 0 | 0 | met |

Other block figures of those runs: reference currents ib1 = ib2 = 0.99 uA at tt (0.74 at ss_cold, 1.31 at
ff_hot), reference supply current 2.9 uA at tt; worst lvlup delay 5.2 ns (ss_hot), shifter leakage 0.65 nA
(ff_hot); comparator decisions in 0.7 to 1.7 ns at 1 mV (before its change of 2026-12-23 below). The clock generator was redrawn since (one delay
line of ten equal stages; `signoff sim signoff/bismod.toml clkgen` at tt, ss_cold, ss_hot and ff_hot,
2026-12-23, schematic, before the comparator's clock change): non-overlap 11.9, 10.9, 15.9 (the line's first
sizing) and 12.7 ns, 2.9 uA at tt, phases of 483 ns.

OTA rows, `signoff sim signoff/bismod.toml ota1_ac ota2_ac` (run folders `build/otas14` for tt and ss_cold,
`build/otas14b` for ss_hot and ff_hot, 2026-12-23), schematic, each OTA on its integrator's network in phase 1,
phase 2 and hold, least over the input common modes vcm -0.4, vcm and vcm +0.6 V:

| row | bench figure | limit | tt | ss_hot | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| ota1_gain | ota1_ac.gain_db | at least 60 dB | 78.0 | 77.1 | 77.4 | 78.3 | met |
| ota1_pm | ota1_ac.pm_deg | at least 60 deg | 83.1 | 84.0 | 84.5 | 81.9 | met |
| ota2_gain | ota2_ac.gain_db | at least 60 dB | 78.7 | 77.7 | 78.4 | 78.8 | met |
| ota2_pm | ota2_ac.pm_deg | at least 60 deg | 81.5 | 82.4 | 81.4 | 81.4 | met |

Since then (2026-12-24) both OTAs carry a fold current above their tail current (design notes, fourth round):
`signoff sim` of `ota1_ac` and `ota2_ac` at tt and ss_cold, schematic: OTA1 gain 74.9 and 74.2 dB, phase margin
84.5 and 85.8 deg; OTA2 75.5 and 75.2 dB, 82.9 and 82.8 deg (ss_hot and ff_hot not rerun; the CI run gives
them). The table above is of the first cut.

Other figures of those runs: the .op against the settled clocked transient (R3) within 0.2 to 7.8 mV; OTA1's
least incremental gain at +/-0.8 V per side 74.7 to 75.8 dB and the cubic part of its input error at 0.8 V peak
11 to 28 uV (second review, case 1); closed-loop step overshoot 0.2 to 0.4 % (OTA1 at ss_cold: 0.175 %, from the
bench bounded by count, a `signoff sim` run of 2026-12-23); loop unity-gain frequency 23 to 36 MHz for OTA1, 8 to
20 MHz for OTA2. The OTA rows are to be judged on the extracted OTA1 once the first integrator is drawn.

Comparator (`signoff sim signoff/bismod.toml comp` at tt, ss_cold and ff_hot, 2026-12-23, schematic, after its
latch was slowed so that a transient resolves each decision over several steps): 0 wrong decisions; 1 mV decided
in 5.5 (tt), 8.5 (ss_cold) and 6.5 ns (ff_hot) from p1's fall; 1.09 uA from AVDD at tt. With its latch clock's
stack reordered (2026-12-24, `signoff sim` at tt and ff_hot): 0 wrong decisions, p1's fall to q in 4.0 to 6.1 ns.

Power-down (row pd_current, `signoff sim signoff/bismod.toml pd --corner ff_hot`, 2026-12-23, schematic, the
logic's rail switched off in sleep, R11; rerun on commit 8369217, 2026-12-24: 7.30 nA, avdd 2.39, dvdd 4.91): 7.49 nA against 200 (and the 50 nA stretch): avdd 2.61 nA, dvdd 4.87
nA, read once the switched rail had settled (1 uV), the clock running at the pin. 351.7 nA before R11, in the
clean-clone CI run of commit 5d074c0.

Offset (row offset, `signoff sim signoff/bismod.toml offset --corner tt`, 2026-12-23, after the comparator's
change, 20 fixed-seed mismatch samples, schematic): every sample completed; offsets from -5.47 to +2.86 mV, sigma
2.31 mV, mean +/- 3 sigma -8.54 to +5.35 mV against +/-15 mV.

The rows of the whole loop (`loop_dc`: dc_error_typ, dc_error, diffeq_error, cm_error, power, wake_time,
wake_dc_error) are not signed off yet: `loop_dc` carries both wakes (from power-on and from a sleep entered
mid-conversion with the clock running) and then 400 cycles, about 462 us, with the wake-up control's
synchronous logic as d_cosim of its RTL and the run at reltol 1e-3 after the power-up. `signoff sim` of
`loop_dc` at the four corners on commit 8369217 (2026-12-24, schematic, eight runs side by side with up to ten
on the machine): seven of the eight runs ran all 462 us; tt at vin 0.75 VDD stopped at 223.5 us ("timestep too
small", not dissected yet), so every loop row lacks that one run and stays pending. Figures of the seven:

| figure | tt 0.25 | ss_hot 0.25 / 0.75 | ss_cold 0.25 / 0.75 | ff_hot 0.25 / 0.75 | limit |
|---|---|---|---|---|---|
| err_pct (% FS) | 0.25 | 0.25 / 0 | 0.25 / 0 | 0.25 / 0 | 1.5 at tt, 2.5 |
| wake_err_pct (% FS) | 0.33 | 0.33 / 0 | 0.33 / 0 | 0.33 / 0 | 1.5 |
| DC estimate error (% FS) | 0.087 | 0.070 / 0.028 | 0.070 / 0.017 | 0.098 / 0.036 | (R5) |
| coef_err_pct (%) | 0.26 | 0.20 / 0.19 | 0.19 / 0.16 | 0.30 / 0.24 | 5 at tt |
| cm_err_mv | 22.9 | 18.0 / 17.7 | 16.6 / 16.6 | 21.9 / 21.8 | 50 |
| wake_us | 17.30 | 17.31 / 17.31 | 17.31 / 17.31 | 17.30 / 17.30 | 25 |
| power_uw | 136.9 | 121.4 / 121.4 | 95.5 / 95.5 | 195.2 / 195.3 | 200 at tt, 3.3 V |

(err_pct is the bit density's distance from vin/VDD over 400 cycles: 0.2525 for 0.25, one bit in 400; the DC
estimate corrects it with the residue term, R5.) On the commit before (7a843cb, before the clock nand's loads,
the comparator's stack order and the clock fixture's fix) both tt runs ran all 462 us (vin 0.75: err_pct 0,
DC estimate within 0.028 % FS, coefficients within 0.21 %, 136.9 uW), and ff_hot 0.25 stopped at 413.5 us:
every change moves the trajectory, and a stop falls where a step holds a whole switching event (design notes,
"Stops of the fourth round"). The summing nodes' common mode reached -811 to +743 mV about vcm in these runs,
beyond the -0.4 to +0.6 V over which `ota1_ac` shows the gain (R2, pending).

## Use

Two commands, from the project's root:

    make sim     # the main job: the whole macro on transistors at the typical corner, vin = 0.3 VDD,
                 # 400 cycles after data-valid; prints the bit density and the DC estimate (loop_dc)
    make test    # builds everything from source, runs `signoff run` on each configuration in signoff/,
                 # then prints signoff/pending

`make sim VIN_FRAC=0.6` converts another DC input; `make r2` runs the loop at vin 2 % and 98 % of VDD (design
review R2; not run yet). `make rate` measures what a simulated microsecond of the whole loop costs at tt and
ss_cold: on commit 599d631 (2026-12-24, schematic, six to eight runs on the machine's eight cores) 5.25 s a
simulated microsecond at tt and 4.77 at ss_cold, 320 accepted points a cycle (about 127 in the 60 ns after the
rising edge, 146 after the falling one, 46 in the rest); the budget is 4 s (design notes). A whole `loop_dc`
run took 2128 to 2254 s of analysis (35 to 38 minutes) with ten to sixteen runs on the machine (2026-12-24);
`make sim` (vin 0.3 VDD, tt) has not been run on this commit, and a run that stops ("timestep too small")
prints no DC estimate.

## Tools

- `signoff`, the project's sign-off command, is a tool that this project needs (`signoff help`). Only a last
  line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
  list.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (models, standard-cell SPICE and Liberty), Yosys (with
  read_slang built in) for the logic, Python 3 with NumPy for the benches' post scripts, GNU make.
- `.ci/run` installs what is missing (make, NumPy), checks the rest, and calls `make test`.

## Conditions of use

- vcm = AVDD/2 from a buffer (the benches: 1 kohm with 100 pF); vin from 1 kohm or less.
- The chip's avdd and dvdd rails hold at least 1 nF to vss at the macro's pins (the benches model this; a rail
  with no capacitance behind its bond wire stopped the simulations at logic edges).
- The 1 MHz clock, en and rst_n at dvdd level; en low puts the macro to sleep at once, en high wakes it in 18
  clock cycles.

## Documents

In `docs/`: "BISMOD blocks: ports, levels and timing" (the ports, clock phases and signs that the leaves
share); "BISMOD review table" (the review's findings R1 to R10 and the second review's cases, each with its
test or run and its result); "BISMOD design notes" (each design failure met on the way, with its cause and
fix, and the measured run times); "BISMOD loop model: what it must take" (rules for the model, not built yet).
