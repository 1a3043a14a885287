* Bench fixture of the whole macro, shared by pd and wake_cells: the wake-up control as its synthesised
* netlist of kit standard cells at transistor level (build/rtl/wake_ctrl.spice, from `make rtl`), on the switched
* rail vsw behind the always-on part (cells/wake_aon.spice, a leaf that signoff supplies).
.include cells/int1.spice
.include cells/int2.spice
.include cells/core.spice
.include cells/bismod.spice
.include build/rtl/wake_ctrl.spice
.include benches/fixture_stim.inc
