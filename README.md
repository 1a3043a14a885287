# BISMOD: second-order single-bit delta-sigma modulator on IHP SG13G2

BISMOD is a hard macro for the diagnostics monitor of an IHP SG13G2 optical transceiver: a second-order,
single-bit, switched-capacitor delta-sigma modulator (the CIFB loop, a1 = b1 = a2 = 1/4, c1 = 1/3) that
converts a single-ended input of 0 to AVDD against AVDD as its reference, aims at 86 dB SNDR in a 1 kHz band at
a 1 MHz clock, sleeps between readings and wakes to a valid bit stream a fixed 18 clock cycles after `en`.
It is designed on sg13_hv devices, cap_cmim capacitors and rppd resistors, with its wake-up control in the kit's
standard cells on a 1.2 V supply. Its first integrator (OTA1 with its common-mode feedback, and its switches and
C1:C2 array) is drawn and every bench that holds it simulates its extracted layout; the other leaves are
schematics.

What sets it apart: a ratiometric pseudo-differential first integrator (C1p samples the input in phase 1 and
the rail that the bit selects in phase 2, so b1 = a1 in the schematic; C1n samples vcm in both phases) and a
deterministic wake (the integrators are held while the bias and the precharged common-mode feedback settle,
then freed on a known cycle; data-valid follows a fixed count). In the drawn layout the rail-select gates
couple into C1's plates, and the loop's DC gain is about 1.005 (design notes, "The loop model, first cut").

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

![The first integrator drawn: ota1 (left) and int1_sc (right)](docs/int1_layout.png)

The first integrator drawn (`make layout-png`, from the GDS that `make layout` builds): `ota1` (left, 62.8 x
139.3 um: input pair in common centroid with dummies and a guard ring, fold sources cross-coupled, cascodes and
sinks mirrored, the CMFB capacitors below) and `int1_sc` (right, 113.4 x 74.7 um: C1p's switches and rail logic
above C1n's mirror image, then the C1:C2 array of 2 + 8 units a side in common centroid inside a ring of dummy
units). Each is a cell of its own, drawn by `layout/int1.py` with `layout/ota1.py` and `layout/int1_sc.py` on the
kit's PCells, and checked by DRC, LVS and extraction under `signoff/int1.toml`. build/gds/int1.gds places the
two leaves for this picture only: it is not wired, and int1's wiring is simulated from its schematic with
estimated loads.

## Results

The first integrator (ota1, int1_sc) is simulated from its extracted layout in every bench that holds it; every
other leaf is a schematic; the whole-loop runs take the wake-up control's synchronous logic as d_cosim of its RTL.
Column "view": extracted = the row's bench holds the drawn first integrator; schematic = it does not.
Figures are from the clean-clone CI run of commit 1f858c2 (2026-12-25, `.ci/run` with an empty HOME), which was
stopped before its end: its ota1_ac at ss_cold ran past its 60-minute limit in both configurations (the swing
sweep, since made a circuit of its own: 10.7 minutes at ss_cold, marked † below, from `signoff sim` on a2f9b21),
and three of its twenty offset samples stopped at 3.518 us at reltol 1e-3 (the bench now switches to 1e-3 at
6.75 us, after hold's release; the row below is from the clean-clone CI run of bf138ed, every sample ended). Rows marked ‡ are from the schematic's CI run of
07fae51: the CI run of 1f858c2 was stopped before their benches ran (comp, shifters, clkgen, power_cells,
int1_edges at ss_hot, some wake_cells runs). The design notes ("The first integrator drawn") give the extracted and
schematic figures side by side. The model's rows come from `signoff sim signoff/bismod.toml model --corner X` on
branch i8 (merged after that CI run, 2026-12-25; design notes, "The loop model, first cut"); with 36 uVrms of
AVDD noise in 1 kHz spread white over the whole sampled band the model reads 73.3 dB at tt (R10, pending).
`signoff/pending` lists every row not met or not yet built, with its reason.

| row | bench figure | limit | tt | ss_hot | ss_cold | ff_hot | view | status |
|---|---|---|---|---|---|---|---|---|
| dc_error_typ | loop_dc.err_pct (vin 0.25 / 0.75 VDD) | at most 1.5 % FS at tt | 0 / 0 | | | | extracted | met |
| dc_error | loop_dc.err_pct | at most 2.5 % FS | 0 / 0 | 0 / 0 | 0.25 / 0 | 0 / 0.25 | extracted | met |
| diffeq_error | loop_dc.coef_err_pct | at most 5 % at tt | 1.00 / 1.00 | | | | extracted | met |
| cm_error | loop_dc.cm_err_mv | at most 50 mV | 21.0 / 18.4 | 17.0 / 14.9 | 19.2 / 19.7 | 26.8 / 23.6 | extracted | met |
| wake_time | loop_dc.wake_us | at most 25 us | 17.30 | 17.30 | 17.30 | 17.30 | extracted | met |
| wake_dc_error | loop_dc.wake_err_pct | at most 1.5 % FS | 0.33 / 0 | 0.33 / 0 | 0.33 / 0 | 0.33 / 0 | extracted | met |
| ota1_gain | ota1_ac.gain_db | at least 60 dB | 74.84 | 73.91 | 74.01 † | 75.46 | extracted | met |
| ota1_pm | ota1_ac.pm_deg | at least 60 deg | 84.32 | 86.20 | 84.75 † | 83.76 | extracted | met |
| int1_ota_gain (signoff/int1.toml) | ota1_ac.gain_db | at least 60 dB | 74.84 | 73.91 | 74.01 † | 75.46 | extracted | met |
| int1_ota_pm (signoff/int1.toml) | ota1_ac.pm_deg | at least 60 deg | 84.32 | 86.20 | 84.75 † | 83.76 | extracted | met |
| ota2_gain | ota2_ac.gain_db | at least 60 dB | 75.46 | 74.48 | 75.11 | 75.82 | schematic | met |
| ota2_pm | ota2_ac.pm_deg | at least 60 deg | 82.95 | 83.76 | 83.13 | 82.49 | schematic | met |
| ref_start | ref_start.start_us | at most 10 us | 0.377 | 0.419 | 0.415 | 0.354 | schematic | met |
| offset | offset.offset_mv: mean +/- 3 sigma, tt | within +/-15 mV | -6.73 to +6.92 (20 samples, reltol 1e-3 from 6.75 us, clean-clone CI run of bf138ed) | | | | extracted | met |
| pd_current | pd.i_na | at most 200 nA (stretch 50) at ff_hot | | | | 7.34 | extracted | met with the stretch |
| wake_cells (R11, own row) | wake_cells.wake_us (force 0 / 1) | at most 25 us | 17.30 / ‡17.30 | 17.31 / 17.31 | 17.31 / ‡17.31 | ‡17.30 / 17.30 | extracted | met |
| power (tt) | loop_dc.power_uw | at most 200 uW at tt | 141.8 / 141.8 | | | | extracted | met |
| power_cells (R22), comp rows, clkgen rows, shifters | as before ‡ | | | | | | schematic (CI run of 07fae51; power_cells now holds the drawn block) | met |
| int1_edges (R19, own row) | int1_edges.q_loss_uv (vin 0.02 / 0.98) | at most 10 uV | 5.8e-14 / 1.6e-13 | ‡ | 3.8e-19 / 1.1e-17 | 2.7e-11 / 2.7e-11 | extracted (`signoff sim`: tt on d88fac9, ss_cold and ff_hot on ccc30ee) | met |
| sndr | model.sndr_db (model, parameters from block simulations at the corner) | at least 86 dB | 93.64 | 92.05 | 94.18 | 93.54 | model (extracted OTA1, int1_sc) | met (`signoff sim`, branch i8) |
| sndr_stretch | model.sndr_db | at least 95 dB at tt (stretch) | 93.64 | | | | model | stretch missed |
| model_match | model.match_pct | at most 0.3 % FS | 0.138 | 0.121 | 0.123 | 0.158 | model against transistors | met (`signoff sim`, branch i8) |
| logic_bench, logic_reset, flow_* | logic, flow | | | | | | | not built (pending) |

Of the schematic rows marked ‡ the CI run of 07fae51 gave: power_cells 138.3 uW; comp_decisions,
comp_first_decision 0 at every corner, comp_first_ck 1.25 to 1.73 ns, comp_margin 8.44 to 15.23 ns; clkgen
non-overlap 7.69 to 12.15 ns, right lead 5.59 to 8.58 ns; shifters 0 errors; int1_edges (schematic) at most 0.60 uV.

Other figures, from the schematic's CI run of 07fae51 (before the first integrator was drawn). `loop_dc` (400 cycles after the second wake, both wakes in each run, 462 us
simulated, 1932 to 2050 s each, eight side by side): the DC estimate (bit density plus the residue term, R5)
within 0.017 to 0.099 % FS of vin/VDD; err_pct 0.25 at vin 0.25 is one bit in 400 (0 at ff_hot); the first two
decisions after each hold release as designed in every run (`first_bits_err` 0, R18). Summing nodes' common mode
about vcm at the phase ends -268 to +427 mV (every point, with the edges' kicks, -814 to +753 mV). Offset: 20
fixed-seed samples, -6.44 to +0.60 mV, mean -2.62 mV, sigma 1.95 mV (the same as the CI run of 49c1cde; the row
judges mean +/- 3 sigma). Power-down at ff_hot: 7.45 nA (avdd 2.54 nA, dvdd 4.91 nA in the CI run of 49c1cde, the
same circuit), read once the switched logic rail had settled, the clock running at the pin. OTA benches biased
from the reference at each corner (0.745 uA at ss_cold to 1.310 uA at ff_hot, R20). The OTA rows are to be judged
on the extracted OTA1 once the first integrator is drawn.

Simulation budget (R12) and CI time (R17), not met (pending `r12_rate`, `ci_time`): on the schematic `make rate`
gave 3.39 s a simulated microsecond at tt with xtrtol 12 (2026-12-24); on the extracted first integrator loop_dc
runs at xtrtol 7 (xtrtol 12 stopped one run). The clean-clone CI run of bf138ed (2026-12-26, 8 cores) took 8571 s,
over CI's 7200 s, for `make test` (spec group 8015 s, faults 542 s; 1092 core-minutes by the Makefile's count), its
eight loop_dc runs 4328 to 4602 s each, where the CI run of 9af4caf, with the same loop, took 2965 to 3082 s: the
machine's speed moved by up to a half between the two runs (design notes, "CI time, this round").

## Use

Two commands, from the project's root:

    make sim     # the main job: the whole macro on transistors at the typical corner, vin = 0.3 VDD,
                 # 400 cycles after data-valid; prints the bit density and the DC estimate (loop_dc)
    make test    # builds everything from source, runs `signoff run` on each configuration in signoff/,
                 # then prints signoff/pending

`make layout` draws the first integrator's leaves into build/gds (the main job and the tests build it first);
`make layout-png` renders the picture above. `make sim VIN_FRAC=0.6` converts another DC input; `make r2` runs the loop at vin 2 % and 98 % of VDD (design
review R2; last run as a scratch entry of the same deck on commit 1efe60b). `make rate` measures what a simulated
microsecond of the whole loop costs at tt and ss_cold (figures above and in the design notes). A whole `loop_dc` run took 1932 to 2050 s of analysis with eight runs on the machine (CI run
of commit 07fae51). `make sim` at its default input (vin 0.3 VDD, tt) stops at the second wake's en rise
("timestep too small" at 40.7006 us, design review R31, on commit 2b1b2c1, whose circuit and loop deck this one
keeps) and so prints no DC estimate; the circuit fix is open (design notes, "CI time, this round").

## Tools

- `signoff`, the project's sign-off command, is a tool that this project needs (`signoff help`). Only a last
  line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending
  list.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (models, standard-cell SPICE and Liberty, the KLayout
  PCells and DRC deck), KLayout (the layout script and its picture), Magic and Netgen (which signoff runs for
  LVS and extraction), Yosys (with read_slang built in) for the logic, Python 3 with NumPy for the benches'
  post scripts, GNU make.
- `.ci/run` installs what is missing (make, NumPy), checks the rest, and calls `make test`.

## Conditions of use

- vcm = AVDD/2 from a buffer (the benches: 1 kohm with 100 pF); vin from 1 kohm or less.
- The chip's avdd and dvdd rails hold at least 1 nF to vss at the macro's pins (the benches model this; a rail
  with no capacitance behind its bond wire stopped the simulations at logic edges).
- AVDD is the reference, and each phase 2 samples it through a switch over that switch's whole band, so its
  noise adds to the reading. The SNDR figures are for a noiseless AVDD.
- The 1 MHz clock, en and rst_n at dvdd level; en low puts the macro to sleep at once, en high wakes it in 18
  clock cycles.

## Documents

In `docs/`: "BISMOD blocks: ports, levels and timing" (the ports, clock phases and signs that the leaves
share); "BISMOD review table" (the reviews' findings R1 to R23 and the second review's cases, each with its
test or run and its latest result); "BISMOD design notes" (each design failure met on the way, with its cause and
fix, and the measured run times); "BISMOD loop model: what it must take" (rules for the model, not built yet).
