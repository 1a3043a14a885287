* Bench fixture of the whole macro, shared by loop_dc, wake and pd: the wake-up control as its synthesised
* netlist of kit standard cells at transistor level (build/rtl/wake_ctrl.spice, from `make rtl`).
.include cells/int1.spice
.include cells/int2.spice
.include cells/core.spice
.include cells/bismod.spice
.include build/rtl/wake_ctrl.spice
.include benches/fixture_stim.inc
