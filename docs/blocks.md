# BISMOD blocks: ports, levels and timing

This page fixes how the leaves of `cells/` meet, so that each can be designed and tested on its own. The plan
behind it is the architecture (sections "Loop, scaling and timing" and "Blocks and ports").

## Supplies and levels

- `avdd` 3.0 to 3.6 V (the reference too), `dvdd` 1.08 to 1.32 V (logic), one ground `vss`.
- `vcm` = AVDD/2 comes from the bench, through a real source impedance.
- Every control net of the analog blocks swings 0 to AVDD. The wake-up control and the digital ports swing 0 to
  dvdd; `lvlup` and `lvldn` cross between them.
- Polarities: `pd` = 1 powers a block down; `hold` = 1 holds the integrators in reset; `en` of `clkgen` = 1 lets
  the phases run (0 holds all four phases low). Every signal's sleep state is the state that `lvlup` gives with
  dvdd absent: `out` = 1, `outb` = 0 (R8). So pd and hold are taken from `out`, and the clock generator's `en`
  is the `outb` of the pd shifter: bias and clock start together.

## Clock phases (`clkgen`)

The clock's high half is phase 1 and its low half phase 2, less the non-overlap.

    clk   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|________________________|‾‾‾‾‾‾
    p1    __|‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_____________________________|‾‾‾   rises A = 8 line stages after clk
    p1d   ____|‾‾‾‾‾‾‾‾‾‾‾‾‾‾|___________________________|‾   rises after p1; falls K = 2 stages after p1
    p2    _____________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|______   rises A - K stages after p1d's fall (non-overlap)
    p2d   _______________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|____   rises N - A = 4 stages after p2; falls after p2

- `p1`, `p2`: early phases, for the right-plate (summing-node and vcm) switches; `p1d`, `p2d`: delayed phases,
  for the left-plate switches. `p1b`, `p1db`, `p2b`, `p2db` are their complements (transmission gates).
- Order at each clock edge: the ending early phase falls, then its delayed phase (bottom-plate lag); after the
  non-overlap the starting early phase rises, then its delayed phase. So at every phase start the right plates
  are on their vcm or summing node before the left plates move (design review R19), and at every phase end the
  right plates open first. The comparator decides between p1's fall and p2d's rise (twelve stages; figures in
  the clkgen bench, `decide_window_ns`).

## Loop and signs

    x1(n+1) = x1(n) + b1 u(n) - a1 v(n)   x2(n+1) = x2(n) + c1 x1(n) - a2 v(n)   v(n) = +1 if x2(n) > 0
    u = (vin - vcm)/(VDD/2),   x = (V(outp) - V(outn))/(VDD/2)

- OTAs: V(outp) - V(outn) = A (V(inp) - V(inn)). In each integrator `sump` goes to the OTA's `inn` and `sumn`
  to its `inp`; the feedback capacitor C2p (C4p) joins `sump` and `outp`, C2n (C4n) joins `sumn` and `outn`.
- Both integrators sample in phase 1 (left plate on the input, right plate on vcm) and integrate in phase 2
  (left plate on its phase-2 voltage, right plate on the summing node): a non-inverting delaying integrator.
- Integrator 1: C1p's left plate takes vin in phase 1 and, in phase 2, AVDD when v = 1 and VSS when v = 0;
  C1n's left plate takes vcm in both phases. So V(outp) - V(outn) moves by (C1/C2)(vin - Vrail).
- Integrator 2: C3p samples `inp` (integrator 1's outp), C3n samples `inn`. The DAC: C5p's left plate is at vcm
  in phase 1 and, in phase 2, at AVDD when v = 1, VSS when v = 0; C5n goes to the opposite rail (R1).
- The comparator's `inp` is integrator 2's outp, `inn` its outn; q = 1 (v = +1) when V(inp) > V(inn).
  It takes `p1`, `p2` and `hold`: it resets while p1 is high and latches as p1 falls, while x2 is still. While
  `hold` is high, and after it falls until the end of the phase 1 that follows the first whole phase 2, it stays in
  reset with v = 0 (v = -1), so the first decision after a wake is taken as that p1 falls, on x2 = a2, never on
  the reset state's zero input and never inside phase 2. The SR latch holds
  v through phase 2 and the next phase 1. `q` is `v`, `qb` is `vb`.
- dout is v registered by the logic at the rising clock edge that starts the next cycle (R5).

## Bias

- `ref` sinks 1 uA at `ib1` (OTA1) and 1 uA at `ib2` (OTA2); each OTA's `ib` pin takes that current into a
  diode-connected PMOS from avdd. pd = 1 turns the reference off and each OTA off.
