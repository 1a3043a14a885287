# Synthesis of the wake-up control to the kit's sg13g2 standard cells (typical 1.2 V Liberty).
# Run by `make rtl` as `yosys -c scripts/synth_wake_ctrl.tcl`; writes build/rtl/wake_ctrl.json (which
# scripts/netlist2spice.py turns into the SPICE netlist that the transistor benches simulate) and a Verilog netlist.
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
yosys read_liberty -lib -ignore_miss_dir $lib
yosys read_slang rtl/wake_ctrl.sv --top wake_ctrl
yosys hierarchy -check -top wake_ctrl
yosys synth -top wake_ctrl -flatten
yosys dfflibmap -liberty $lib
yosys abc -liberty $lib
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys stat -liberty $lib
yosys check -assert
yosys write_json build/rtl/wake_ctrl.json
yosys write_verilog -noattr build/rtl/wake_ctrl.v
