* shifters: lvlup and lvldn over AVDD 3.0 / 3.6 V by dvdd 1.08 / 1.32 V, and AVDD ramps with dvdd absent (R8)
* Five supply pairings k, each its own copy of both shifters (AVDD and dvdd through 0.5 ohm of bond wire):
*   k = 0: the corner's own {vdd} / {dvdd}
*   k = 1: 3.0 / 1.08 V   k = 2: 3.0 / 1.32 V   k = 3: 3.6 / 1.08 V (the pairing of R8)   k = 4: 3.6 / 1.32 V
* lvlup k: a dvdd-level PWL (1 ns edges) through 1 kohm drives a kit sg13g2_inv_1 on dvdd (the logic's output
*   stage), which drives in: in falls at 1 and 3 us, rises at 2 and 4 us. out and outb each carry 100 fF (the
*   pd and hold nets of the core, or the clock generator's input, with their wire).
* lvldn k: an AVDD-level PWL (1 ns edges) through 1 kohm drives in: in rises at 1 and 3 us, falls at 2 and 4 us;
*   out drives a kit sg13g2_dfrbp_1's D input (the logic's flop, clock held low) and 20 fF of wire.
*   The drivers and loads run from a bench dvdd of their own, so that the shifters' supply currents are theirs.
* Ramps r = 1..4, dvdd = 0 (the kit inverter ahead of in is unpowered too): AVDD from 0 from t = 1 us to 3.0 V
*   (r = 1, 3) or 3.6 V (r = 2, 4), over 2 us (r = 1, 2) or 100 us (r = 3, 4). out must end at AVDD and outb
*   at 0 (pd asserted, the sleep state).
* Figures: errors (outputs not within 10 % of their expected rail: lvlup out and outb and lvldn out at 0.95,
*   1.95, 2.95, 3.95 and 4.95 us in each pairing, and the ramped lvlup at 104 us; 0 to pass), delay_ns (worst
*   lvlup delay, in at half its swing to out or outb at half its swing, both edges, all pairings),
*   lvldn_delay_ns, skew_ns (worst |rise - fall| delay of lvlup out), leak_na (worst static current of one
*   lvlup and one lvldn together, from avdd and dvdd, in either input state, all pairings), ramp_out_v (least
*   lvlup out at the end of the ramps).

* --- one pairing: supplies, stimuli, both shifters and their loads ---
.subckt tbpair a d luin luout luoutb dnin dnout ia id params: va=3.3 vd=1.2
VA sa 0 {va}
RA sa a 0.5
VD sd 0 {vd}
RD sd d 0.5
* bench dvdd for the drivers and loads
VDB db 0 {vd}
VS ss 0 PWL(0 0 1u 0 1.001u {vd} 2u {vd} 2.001u 0 3u 0 3.001u {vd} 4u {vd} 4.001u 0)
RS ss sin 1k
XDRV luin sin db 0 sg13g2_inv_1
XLU a d 0 luin luout luoutb lvlup
XC1 luout 0 cparasitic c=100f
XC2 luoutb 0 cparasitic c=100f
VSD sdn 0 PWL(0 0 1u 0 1.001u {va} 2u {va} 2.001u 0 3u 0 3.001u {va} 4u {va} 4.001u 0)
RSD sdn dnin 1k
XLD a d 0 dnin dnout lvldn
XFF fq fqn 0 dnout db db 0 sg13g2_dfrbp_1
XC3 dnout 0 cparasitic c=20f
* supply currents of the two shifters, as node voltages (1 V per A) for the top level
HA ia 0 VA -1
HD id 0 VD -1
.ends tbpair

* --- one ramp with dvdd absent ---
.subckt tbramp a out outb params: va=3.3 tr=2u
VA sa 0 PWL(0 0 1u 0 {1u+tr} {va})
RA sa a 0.5
VD sd 0 0
RD sd d 0.5
RS d sin 1k
XDRV in sin d 0 sg13g2_inv_1
XLU a d 0 in out outb lvlup
XC1 out 0 cparasitic c=100f
XC2 outb 0 cparasitic c=100f
.ends tbramp

X0 a0 d0 in0 out0 outb0 dnin0 dnout0 ia0 id0 tbpair va={vdd} vd={dvdd}
X1 a1 d1 in1 out1 outb1 dnin1 dnout1 ia1 id1 tbpair va=3.0 vd=1.08
X2 a2 d2 in2 out2 outb2 dnin2 dnout2 ia2 id2 tbpair va=3.0 vd=1.32
X3 a3 d3 in3 out3 outb3 dnin3 dnout3 ia3 id3 tbpair va=3.6 vd=1.08
X4 a4 d4 in4 out4 outb4 dnin4 dnout4 ia4 id4 tbpair va=3.6 vd=1.32
XR1 ra1 rout1 routb1 tbramp va=3.0 tr=2u
XR2 ra2 rout2 routb2 tbramp va=3.6 tr=2u
XR3 ra3 rout3 routb3 tbramp va=3.0 tr=100u
XR4 ra4 rout4 routb4 tbramp va=3.6 tr=100u

.save v(a0) v(d0) v(in0) v(out0) v(outb0) v(dnin0) v(dnout0) v(ia0) v(id0)
.save v(a1) v(d1) v(in1) v(out1) v(outb1) v(dnin1) v(dnout1) v(ia1) v(id1)
.save v(a2) v(d2) v(in2) v(out2) v(outb2) v(dnin2) v(dnout2) v(ia2) v(id2)
.save v(a3) v(d3) v(in3) v(out3) v(outb3) v(dnin3) v(dnout3) v(ia3) v(id3)
.save v(a4) v(d4) v(in4) v(out4) v(outb4) v(dnin4) v(dnout4) v(ia4) v(id4)
.save v(ra1) v(rout1) v(routb1) v(ra2) v(rout2) v(routb2) v(ra3) v(rout3) v(routb3) v(ra4) v(rout4) v(routb4)

.control
tran 0.5n 106u 0 5n
let errors = 0
let dlu = 0
let ddn = 0
let skew = 0
let leak = 0
foreach k 0 1 2 3 4
  meas tran va find v(a$k) at=0.5u
  meas tran vd find v(d$k) at=0.5u
  let ha = va/2
  let hd = vd/2
  * lvlup: in falls (out falls, outb rises), then in rises (out rises, outb falls)
  meas tran t_of trig v(in$k) val=$&hd fall=1 targ v(out$k) val=$&ha fall=1
  meas tran t_br trig v(in$k) val=$&hd fall=1 targ v(outb$k) val=$&ha rise=1
  meas tran t_or trig v(in$k) val=$&hd rise=1 targ v(out$k) val=$&ha rise=1
  meas tran t_bf trig v(in$k) val=$&hd rise=1 targ v(outb$k) val=$&ha fall=1
  let m1 = (t_of + t_br + abs(t_of - t_br))/2
  let m2 = (t_or + t_bf + abs(t_or - t_bf))/2
  let m3 = (m1 + m2 + abs(m1 - m2))/2
  let dlu = (dlu + m3 + abs(dlu - m3))/2
  let sk = abs(t_or - t_of)
  let skew = (skew + sk + abs(skew - sk))/2
  * lvldn: in rises (out rises), then falls
  meas tran t_dr trig v(dnin$k) val=$&ha rise=1 targ v(dnout$k) val=$&hd rise=1
  meas tran t_df trig v(dnin$k) val=$&ha fall=1 targ v(dnout$k) val=$&hd fall=1
  let m4 = (t_dr + t_df + abs(t_dr - t_df))/2
  let ddn = (ddn + m4 + abs(ddn - m4))/2
  * static current: lvlup in high and lvldn in low (0.5..0.9 us), then the other way (1.5..1.9 us)
  meas tran ia_1 avg v(ia$k) from=0.5u to=0.9u
  meas tran id_1 avg v(id$k) from=0.5u to=0.9u
  meas tran ia_2 avg v(ia$k) from=1.5u to=1.9u
  meas tran id_2 avg v(id$k) from=1.5u to=1.9u
  let l1 = abs(ia_1) + abs(id_1)
  let l2 = abs(ia_2) + abs(id_2)
  let l3 = (l1 + l2 + abs(l1 - l2))/2
  let leak = (leak + l3 + abs(leak - l3))/2
  echo "pairing $k: AVDD $&va dvdd $&vd; lvlup out fall $&t_of rise $&t_or, outb rise $&t_br fall $&t_bf; lvldn rise $&t_dr fall $&t_df; static $&l1 $&l2 A"
  * levels: the lvlup source is low, high, low, high, low at the check times (its in is inverted: high first)
  let lvl = 1
  foreach tc 0.95u 1.95u 2.95u 3.95u 4.95u
    meas tran o find v(out$k) at=$tc
    meas tran ob find v(outb$k) at=$tc
    meas tran dn find v(dnout$k) at=$tc
    if lvl > 0.5
      if o < 0.9*va
        let errors = errors + 1
      end
      if ob > 0.1*va
        let errors = errors + 1
      end
      if dn > 0.1*vd
        let errors = errors + 1
      end
    else
      if o > 0.1*va
        let errors = errors + 1
      end
      if ob < 0.9*va
        let errors = errors + 1
      end
      if dn < 0.9*vd
        let errors = errors + 1
      end
    end
    let lvl = 1 - lvl
  end
end
let rmin = 10
foreach r 1 2 3 4
  meas tran ra find v(ra$r) at=104u
  meas tran ro find v(rout$r) at=104u
  meas tran rb find v(routb$r) at=104u
  echo "ramp $r: AVDD $&ra out $&ro outb $&rb"
  let rmin = (rmin + ro - abs(rmin - ro))/2
  if ro < 0.9*ra
    let errors = errors + 1
  end
  if rb > 0.1*ra
    let errors = errors + 1
  end
end
let delay_ns = dlu*1e9
let lvldn_delay_ns = ddn*1e9
let skew_ns = skew*1e9
let leak_na = leak*1e9
let ramp_out_v = rmin
print errors delay_ns lvldn_delay_ns skew_ns leak_na ramp_out_v
.endc
.end
