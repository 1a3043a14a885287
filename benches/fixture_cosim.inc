* Bench fixture of the whole macro with the wake-up control as d_cosim of its RTL: the long loop benches'
* fallback (the architecture, "Blocks and ports", wake-up control; design review R9). A drop-in for
* benches/fixture.inc: the same sources, loads, nodes and ports (xdut.xcore.*, xdut.v, xdut.hold, xdut.pd,
* dout, valid, en, vin, vcm, avdd), and the same top cells/bismod.spice; only its wake_ctrl is the RTL
* (benches/cosim/wake_ctrl.spice, image built by scripts/build_cosim.sh) in place of the synthesised netlist
* of kit standard cells. Everything analog, the level shifters included, stays at transistor level, and so does
* the wake-up control's always-on part (cells/wake_aon.spice: the header, the switched rail vsw with its decap and
* clamp, ready and the isolation): the d_cosim logic sits on vsw, its output sources scale with that rail, and it
* is reset from ready (the architecture, "How benches see it").
* The sources and loads are the same file as benches/fixture.inc's (benches/fixture_stim.inc).
* Not modelled here: the logic's own supply current (i(Vdvdd) holds the shifters, the always-on part and the
* two output inverters; the header carries no logic current here).
* Time-step control: with any XSPICE device in the circuit ngspice lowers trtol from 7 to 1 for the whole circuit,
* which doubled the time points of a 30 us loop run (1420 against 743 a microsecond) and moved no loop state
* (x1 steps agree to 1e-4); xtrtol = 7 keeps the transistor-level benches' control of the analog step.
.include cells/int1.spice
.include cells/int2.spice
.include cells/core.spice
.include cells/bismod.spice
.include benches/cosim/wake_ctrl.spice
.control
set xtrtol=7
.endc
.include benches/fixture_stim.inc
