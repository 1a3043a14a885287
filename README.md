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

All figures are from the schematic (no block is drawn yet) with the wake-up control's synchronous logic as
d_cosim of its RTL in the whole-loop runs, from the clean-clone CI run of commit 587c460 (2026-12-24, `.ci/run`
with an empty HOME, `signoff run signoff/bismod.toml`: SIGNOFF OPEN, 19 of 26 rows met, the planted fault
caught at all four corners; `make test` took 4544 s). The table is filled from that run's `spec/table.md` and
the run logs of each corner. `signoff/pending` lists every row not met or not yet built, with its reason.
Every transistor row is met at every corner; the seven open rows are the model's and the logic's own benches
(later work).

| row | bench figure | limit | tt | ss_hot | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| dc_error_typ | loop_dc.err_pct (vin 0.25 / 0.75 VDD) | at most 1.5 % FS at tt | 0.25 / 0 | | | | met |
| dc_error | loop_dc.err_pct | at most 2.5 % FS | 0.25 / 0 | 0.25 / 0 | 0.25 / 0 | 0.25 / 0 | met |
| diffeq_error | loop_dc.coef_err_pct | at most 5 % at tt | 0.26 / 0.21 | 0.20 / 0.19 | 0.18 / 0.15 | 0.30 / 0.25 | met |
| cm_error | loop_dc.cm_err_mv | at most 50 mV | 23.3 / 23.2 | 18.9 / 18.8 | 18.7 / 18.6 | 20.5 / 20.1 | met |
| power | loop_dc.power_uw | at most 200 uW at tt | 137.0 / 137.0 | 121.5 | 95.6 | 195.4 (3.6 V) | met |
| wake_time | loop_dc.wake_us | at most 25 us | 17.30 | 17.30 | 17.30 | 17.30 | met |
| wake_dc_error | loop_dc.wake_err_pct | at most 1.5 % FS | 0.33 / 0 | 0.33 / 0 | 0.33 / 0 | 0.33 / 0 | met |
| ota1_gain | ota1_ac.gain_db | at least 60 dB | 74.84 | 73.95 | 74.15 | 75.27 | met |
| ota1_pm | ota1_ac.pm_deg | at least 60 deg | 84.47 | 85.16 | 85.78 | 83.24 | met |
| ota2_gain | ota2_ac.gain_db | at least 60 dB | 75.47 | 74.51 | 75.23 | 75.64 | met |
| ota2_pm | ota2_ac.pm_deg | at least 60 deg | 82.93 | 83.74 | 82.81 | 82.85 | met |
| ref_start | ref_start.start_us | at most 10 us | 0.36 | 0.40 | 0.38 | 0.34 | met |
| offset | offset (20 samples at tt) | within +/-15 mV | -8.78 to +6.00 | | | | met |
| pd_current | pd.i_na | at most 200 nA (stretch 50) at ff_hot | | | | 7.33 | met with the stretch |
| shifters (R8, own row) | shifters.errors | 0 | 0 | 0 | 0 | 0 | met |
| clkgen_nonoverlap (own row) | clkgen.nonoverlap_ns | at least 5 ns | 11.57 | 16.39 | 10.46 | 12.32 | met |
| comp_decisions (own row) | comp.errors | 0 | 0 | 0 | 0 | 0 | met |
| wake_cells (R11, own row) | wake_cells.wake_us (force 0 / 1) | at most 25 us | 17.303 / 17.303 | 17.306 / 17.306 | 17.306 / 17.306 | 17.302 / 17.302 | met |
| wake_cells_isolation (own row) | wake_cells.errors | 0 | 0 | 0 | 0 | 0 | met |
| sndr, sndr_stretch, model_match | model | | | | | | not built (pending) |
| logic_bench, logic_reset, flow_* | logic, flow | | | | | | not built (pending) |

Other figures of the same run. `loop_dc` (400 cycles after the second wake, both wakes in each run, 462 us
simulated, 2278 to 2381 s of analysis each with eight runs side by side): the DC estimate (bit density plus the
residue term, R5) within 0.016 to 0.097 % FS of vin/VDD; err_pct 0.25 at vin 0.25 is one bit in 400 (density
0.2525). Summing nodes' common mode about vcm at the end of each phase -267 to +427 mV (every point, with the
edges' kicks, -810 to +743 mV); `ota1_ac`'s gain row covers vcm -0.45 to +0.6 V (R2). Offset: 20 fixed-seed
samples, all completed, -5.57 to +3.30 mV, sigma 2.46 mV, mean -1.39 mV. Power-down at ff_hot: avdd 2.41 nA,
dvdd 4.91 nA, read once the switched logic rail had settled, the clock running at the pin. Comparator: p1's fall
to q at 1 mV in 6.7 (tt), 12.4 (ss_hot), 8.9 (ss_cold) and 5.6 ns (ff_hot). The OTA rows are to be judged on
the extracted OTA1 once the first integrator is drawn.

R2's runs at the ends of the input range (`loop_dc` at tt with vin 0.02 and 0.98 VDD, the deck of `make r2` as
a scratch entry of the same deck on commit 1efe60b, before the wake_aon change of this round, schematic): both
ran all 462 us; err_pct 0.25 at both, DC estimate within 0.113 and 0.006 % FS, coefficients within 0.15 and
0.11 %; summing nodes' common mode at the phase ends -424 to +567 mV (design notes, R2).

Simulation budget (R12): `make rate` on commit 30d4b8f (2026-12-24, schematic, run as the CI run's last bench
finished, the machine otherwise idle): 4.88 s a simulated microsecond at tt and 4.63 at ss_cold, 326 and 327
accepted points a cycle (130 and 127 in the 60 ns after the rising edge, 148 and 151 after the falling one, 49
in the rest): the 4 s/us budget is not met (pending `r12_rate`, design notes). The CI run took 4544 s against
the 60 minutes that the plan asks (pending `ci_time`): the eight `loop_dc` runs (about 39 minutes side by side)
and then the eight `wake_cells` runs (about 15 minutes) are the long part.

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
