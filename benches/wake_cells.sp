* wake_cells: the whole macro with all of the wake-up control at transistor level (benches/fixture.inc): the kit's
* standard cells on the switched rail vsw, the always-on part (header, ready, isolation) on dvdd (R11, R14).
* Rows wake_cells (wake_us) and wake_cells_isolation (errors).
* Flip-flop states forced both ways (param force, 1 or 0, one run each): every flip-flop's slave and master
* nodes and the clock gate's latch carry 10 fF to vsw or to vss (bench only), so each powers up with Q = 1
* (force = 1: count 31, sync1 = sync2 = 1, hold_q = 1, valid_q = 1, dout = 1, the clock gate open) or Q = 0; the
* always-on reset must clear them before the logic drives anything.
* Sequence (clock rising edges at tclk0 + n us):
*   0 to 0.8 us   power-up from 0 V (fixture); rst_n at 0.8 us; en low, so vsw stays at 0 V
*   ten1 2.7 us   wake A from the rail at 0 V; valid expected at 20.0 us (18 edges)
*   toff 21.7 us  en low for 8 ns only: the rail falls part-way (vdip_v) and the macro must sleep at once
*   ten2 21.708 us wake B from the rail part-way down
*   tgl 22.2 us   a 2 ns glitch low on en during wake B's synchroniser: the wake either restarts from it or
*                 goes on, never half-way; valid expected at 39.0 or 40.0 us
* Figures: wake_a_us, wake_b_us (en rising to valid rising; wake B from its first en edge), wake_us (the worse);
*   vdip_v (vsw's lowest point in the 8 ns sleep); errors, the count of: valid high before 16.5 us after either
*   en edge or within the short sleep (early valid), pd (AVDD level) low before the second edge of wake A or
*   within 1.2 us of the short sleep's start, hold low before 15.2 us after either en edge. A valid that never
*   rises leaves wake_us unprinted, which fails the row.
* Time step: reltol 1e-4 throughout (the configuration's; loop_dc's switch to 1e-3 is not shown to agree here).
.param vin_frac=0.25
.param tclk0=1u
.param force=1
.param cf=10f
.param ten1=2.7u
.param toff=21.7u
.param ten2=21.708u
.param tgl=22.2u
.param tstop=41u
.include benches/fixture.inc
Vrst rst_s 0 pwl(0 0 0.8u 0 0.802u {dvdd})
Ven en_s 0 pwl(0 0 {ten1} 0 {ten1+2n} {dvdd} {toff} {dvdd} {toff+2n} 0 {ten2} 0 {ten2+2n} {dvdd}
+ {tgl} {dvdd} {tgl+1n} 0 {tgl+2n} 0 {tgl+3n} {dvdd})
Vvin vin_s 0 pwl(0 0 {tdv} 0 {tdv+tramp} {vin_frac*vdd})
* --- bench-only power-up state of the flip-flops and the clock gate's latch ---
Cfu0 xdut.xlogic.xu21.net5 xdut.vsw {cf*force+1e-18}
Cfd0 xdut.xlogic.xu21.net5 vss {cf*(1-force)+1e-18}
Cfu1 xdut.xlogic.xu21.net4 xdut.vsw {cf*force+1e-18}
Cfd1 xdut.xlogic.xu21.net4 vss {cf*(1-force)+1e-18}
Cfu2 xdut.xlogic.xu21.net2 xdut.vsw {cf*(1-force)+1e-18}
Cfd2 xdut.xlogic.xu21.net2 vss {cf*force+1e-18}
Cfu3 xdut.xlogic.xu21.net6 xdut.vsw {cf*(1-force)+1e-18}
Cfd3 xdut.xlogic.xu21.net6 vss {cf*force+1e-18}
Cfu4 xdut.xlogic.xu22.net5 xdut.vsw {cf*force+1e-18}
Cfd4 xdut.xlogic.xu22.net5 vss {cf*(1-force)+1e-18}
Cfu5 xdut.xlogic.xu22.net4 xdut.vsw {cf*force+1e-18}
Cfd5 xdut.xlogic.xu22.net4 vss {cf*(1-force)+1e-18}
Cfu6 xdut.xlogic.xu22.net2 xdut.vsw {cf*(1-force)+1e-18}
Cfd6 xdut.xlogic.xu22.net2 vss {cf*force+1e-18}
Cfu7 xdut.xlogic.xu22.net6 xdut.vsw {cf*(1-force)+1e-18}
Cfd7 xdut.xlogic.xu22.net6 vss {cf*force+1e-18}
Cfu8 xdut.xlogic.xu23.net5 xdut.vsw {cf*force+1e-18}
Cfd8 xdut.xlogic.xu23.net5 vss {cf*(1-force)+1e-18}
Cfu9 xdut.xlogic.xu23.net4 xdut.vsw {cf*force+1e-18}
Cfd9 xdut.xlogic.xu23.net4 vss {cf*(1-force)+1e-18}
Cfu10 xdut.xlogic.xu23.net2 xdut.vsw {cf*(1-force)+1e-18}
Cfd10 xdut.xlogic.xu23.net2 vss {cf*force+1e-18}
Cfu11 xdut.xlogic.xu23.net6 xdut.vsw {cf*(1-force)+1e-18}
Cfd11 xdut.xlogic.xu23.net6 vss {cf*force+1e-18}
Cfu12 xdut.xlogic.xu24.net5 xdut.vsw {cf*force+1e-18}
Cfd12 xdut.xlogic.xu24.net5 vss {cf*(1-force)+1e-18}
Cfu13 xdut.xlogic.xu24.net4 xdut.vsw {cf*force+1e-18}
Cfd13 xdut.xlogic.xu24.net4 vss {cf*(1-force)+1e-18}
Cfu14 xdut.xlogic.xu24.net2 xdut.vsw {cf*(1-force)+1e-18}
Cfd14 xdut.xlogic.xu24.net2 vss {cf*force+1e-18}
Cfu15 xdut.xlogic.xu24.net6 xdut.vsw {cf*(1-force)+1e-18}
Cfd15 xdut.xlogic.xu24.net6 vss {cf*force+1e-18}
Cfu16 xdut.xlogic.xu25.net5 xdut.vsw {cf*force+1e-18}
Cfd16 xdut.xlogic.xu25.net5 vss {cf*(1-force)+1e-18}
Cfu17 xdut.xlogic.xu25.net4 xdut.vsw {cf*force+1e-18}
Cfd17 xdut.xlogic.xu25.net4 vss {cf*(1-force)+1e-18}
Cfu18 xdut.xlogic.xu25.net2 xdut.vsw {cf*(1-force)+1e-18}
Cfd18 xdut.xlogic.xu25.net2 vss {cf*force+1e-18}
Cfu19 xdut.xlogic.xu25.net6 xdut.vsw {cf*(1-force)+1e-18}
Cfd19 xdut.xlogic.xu25.net6 vss {cf*force+1e-18}
Cfu20 xdut.xlogic.xu26.net5 xdut.vsw {cf*force+1e-18}
Cfd20 xdut.xlogic.xu26.net5 vss {cf*(1-force)+1e-18}
Cfu21 xdut.xlogic.xu26.net4 xdut.vsw {cf*force+1e-18}
Cfd21 xdut.xlogic.xu26.net4 vss {cf*(1-force)+1e-18}
Cfu22 xdut.xlogic.xu26.net2 xdut.vsw {cf*(1-force)+1e-18}
Cfd22 xdut.xlogic.xu26.net2 vss {cf*force+1e-18}
Cfu23 xdut.xlogic.xu26.net6 xdut.vsw {cf*(1-force)+1e-18}
Cfd23 xdut.xlogic.xu26.net6 vss {cf*force+1e-18}
Cfu24 xdut.xlogic.xu27.net5 xdut.vsw {cf*force+1e-18}
Cfd24 xdut.xlogic.xu27.net5 vss {cf*(1-force)+1e-18}
Cfu25 xdut.xlogic.xu27.net4 xdut.vsw {cf*force+1e-18}
Cfd25 xdut.xlogic.xu27.net4 vss {cf*(1-force)+1e-18}
Cfu26 xdut.xlogic.xu27.net2 xdut.vsw {cf*(1-force)+1e-18}
Cfd26 xdut.xlogic.xu27.net2 vss {cf*force+1e-18}
Cfu27 xdut.xlogic.xu27.net6 xdut.vsw {cf*(1-force)+1e-18}
Cfd27 xdut.xlogic.xu27.net6 vss {cf*force+1e-18}
Cfu28 xdut.xlogic.xu28.net5 xdut.vsw {cf*force+1e-18}
Cfd28 xdut.xlogic.xu28.net5 vss {cf*(1-force)+1e-18}
Cfu29 xdut.xlogic.xu28.net4 xdut.vsw {cf*force+1e-18}
Cfd29 xdut.xlogic.xu28.net4 vss {cf*(1-force)+1e-18}
Cfu30 xdut.xlogic.xu28.net2 xdut.vsw {cf*(1-force)+1e-18}
Cfd30 xdut.xlogic.xu28.net2 vss {cf*force+1e-18}
Cfu31 xdut.xlogic.xu28.net6 xdut.vsw {cf*(1-force)+1e-18}
Cfd31 xdut.xlogic.xu28.net6 vss {cf*force+1e-18}
Cfu32 xdut.xlogic.xu29.net5 xdut.vsw {cf*force+1e-18}
Cfd32 xdut.xlogic.xu29.net5 vss {cf*(1-force)+1e-18}
Cfu33 xdut.xlogic.xu29.net4 xdut.vsw {cf*force+1e-18}
Cfd33 xdut.xlogic.xu29.net4 vss {cf*(1-force)+1e-18}
Cfu34 xdut.xlogic.xu29.net2 xdut.vsw {cf*(1-force)+1e-18}
Cfd34 xdut.xlogic.xu29.net2 vss {cf*force+1e-18}
Cfu35 xdut.xlogic.xu29.net6 xdut.vsw {cf*(1-force)+1e-18}
Cfd35 xdut.xlogic.xu29.net6 vss {cf*force+1e-18}
Cfu36 xdut.xlogic.xu30.net5 xdut.vsw {cf*force+1e-18}
Cfd36 xdut.xlogic.xu30.net5 vss {cf*(1-force)+1e-18}
Cfu37 xdut.xlogic.xu30.net4 xdut.vsw {cf*force+1e-18}
Cfd37 xdut.xlogic.xu30.net4 vss {cf*(1-force)+1e-18}
Cfu38 xdut.xlogic.xu30.net2 xdut.vsw {cf*(1-force)+1e-18}
Cfd38 xdut.xlogic.xu30.net2 vss {cf*force+1e-18}
Cfu39 xdut.xlogic.xu30.net6 xdut.vsw {cf*(1-force)+1e-18}
Cfd39 xdut.xlogic.xu30.net6 vss {cf*force+1e-18}
Cfu40 xdut.xlogic.xu32.int_gate xdut.vsw {cf*force+1e-18}
Cfd40 xdut.xlogic.xu32.int_gate vss {cf*(1-force)+1e-18}
Cfu41 xdut.xlogic.xu32.net1 xdut.vsw {cf*(1-force)+1e-18}
Cfd41 xdut.xlogic.xu32.net1 vss {cf*force+1e-18}
.save v(en) v(valid) v(dout) v(xdut.pd) v(xdut.hold) v(xdut.vsw) v(xdut.ready) v(avdd)
.tran 20n {tstop} uic
.csparam ten1p={ten1}
.csparam toffp={toff}
.csparam ten2p={ten2}
.control
run
meas tran t_en1 when v(en)=0.6 rise=1
meas tran t_en2 when v(en)=0.6 rise=2
meas tran t_val1 when v(valid)=0.6 rise=1
meas tran t_val2 when v(valid)=0.6 rise=2
meas tran vdd_run avg v(avdd) from=1u to=2u
let wake_a_us = (t_val1 - t_en1)*1e6
let wake_b_us = (t_val2 - t_en2)*1e6
let wake_us = wake_a_us
if wake_b_us gt wake_a_us
  let wake_us = wake_b_us
end
let ta = ten1p + 16.5e-6
let tb = toffp + 50e-9
let tc = ten2p + 16.5e-6
let td = ten1p + 1.2e-6
let te = toffp + 1.2e-6
let tf = ten1p + 15.2e-6
let tg = ten2p + 15.2e-6
meas tran val_early_a max v(valid) from=1u to=$&ta
meas tran val_early_b max v(valid) from=$&tb to=$&tc
meas tran pd_min_a min v(xdut.pd) from=1u to=$&td
meas tran pd_min_b min v(xdut.pd) from=$&tb to=$&te
meas tran hold_min_a min v(xdut.hold) from=1u to=$&tf
meas tran hold_min_b min v(xdut.hold) from=$&tb to=$&tg
meas tran vdip min v(xdut.vsw) from=$&toffp to=$&ten2p
let errors = (val_early_a gt 0.6) + (val_early_b gt 0.6) + (pd_min_a lt vdd_run/2) + (pd_min_b lt vdd_run/2)
let errors = errors + (hold_min_a lt vdd_run/2) + (hold_min_b lt vdd_run/2)
let vdip_v = vdip
print wake_a_us wake_b_us vdip_v
print errors
print wake_us
.endc
.end
