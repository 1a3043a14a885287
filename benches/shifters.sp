* shifters: lvlup and lvldn over AVDD 3.0 / 3.6 V by dvdd 1.08 / 1.32 V, and AVDD ramps with dvdd absent (R8)
* The deck sets its own supplies (four pairings k = 1..4, independent of the corner's vdd):
*   k = 1: 3.0 / 1.08 V   k = 2: 3.0 / 1.32 V   k = 3: 3.6 / 1.08 V   k = 4: 3.6 / 1.32 V
* lvlup k: a dvdd-level PWL (1 ns edges) through 1 kohm drives a kit sg13g2_inv_1 on dvdd, which drives in;
*   in falls at 1 and 3 us, rises at 2 and 4 us. out and outb each carry 20 fF of wire (cparasitic).
* lvldn k: an AVDD-level PWL (1 ns edges) through 1 kohm drives in; in rises at 1 and 3 us, falls at 2 and 4 us;
*   out drives a kit sg13g2_inv_1 on dvdd plus 5 fF of wire.
* Ramps r = 1..4: dvdd = 0 (the kit inverter ahead of in is unpowered too), AVDD from 0 from t = 1 us
*   to 3.0 V (r = 1, 3) or 3.6 V (r = 2, 4), over 2 us (r = 1, 2) or 100 us (r = 3, 4), through 0.5 ohm.
*   out must end at AVDD and outb at 0 (pd asserted).
* Checks (errors): every lvlup out/outb and lvldn out within 10 % of its expected rail at 0.95, 1.95, 2.95,
*   3.95 and 4.95 us, and the ramped shifters at 104 us. Delays: input at half its swing to output at half
*   its swing, both edges, out and outb. Figures: errors, lvlup_delay_ns, lvldn_delay_ns (worst), ramp_out_v
*   (least lvlup out at the end of the ramps), lvlup_skew_ns (worst |rise - fall| delay of out).

.param va1=3.0 vd1=1.08 va2=3.0 vd2=1.32 va3=3.6 vd3=1.08 va4=3.6 vd4=1.32

* --- one pairing: supplies, stimuli, both shifters and their loads ---
.subckt tbpair a d vss luin luout luoutb dnin dnout params: va=3.3 vd=1.2
VA sa vss {va}
RA sa a 0.5
VD sd vss {vd}
RD sd d 0.5
VS ss vss PWL(0 0 1u 0 1.001u {vd} 2u {vd} 2.001u 0 3u 0 3.001u {vd} 4u {vd} 4.001u 0)
RS ss sin 1k
XDRV luin sin d vss sg13g2_inv_1
XLU a d vss luin luout luoutb lvlup
XC1 luout vss cparasitic c=20f
XC2 luoutb vss cparasitic c=20f
VSD sdn vss PWL(0 0 1u 0 1.001u {va} 2u {va} 2.001u 0 3u 0 3.001u {va} 4u {va} 4.001u 0)
RSD sdn dnin 1k
XLD a d vss dnin dnout lvldn
XLDL dnload dnout d vss sg13g2_inv_1
XC3 dnout vss cparasitic c=5f
.ends tbpair

* --- one ramp with dvdd absent ---
.subckt tbramp a vss out outb params: va=3.3 tr=2u
VA sa vss PWL(0 0 1u 0 {1u+tr} {va})
RA sa a 0.5
VD sd vss 0
RD sd d 0.5
RS d sin 1k
XDRV in sin d vss sg13g2_inv_1
XLU a d vss in out outb lvlup
XC1 out vss cparasitic c=20f
XC2 outb vss cparasitic c=20f
.ends tbramp

X1 a1 d1 0 in1 out1 outb1 dnin1 dnout1 tbpair va={va1} vd={vd1}
X2 a2 d2 0 in2 out2 outb2 dnin2 dnout2 tbpair va={va2} vd={vd2}
X3 a3 d3 0 in3 out3 outb3 dnin3 dnout3 tbpair va={va3} vd={vd3}
X4 a4 d4 0 in4 out4 outb4 dnin4 dnout4 tbpair va={va4} vd={vd4}
XR1 ra1 0 rout1 routb1 tbramp va=3.0 tr=2u
XR2 ra2 0 rout2 routb2 tbramp va=3.6 tr=2u
XR3 ra3 0 rout3 routb3 tbramp va=3.0 tr=100u
XR4 ra4 0 rout4 routb4 tbramp va=3.6 tr=100u

.save v(a1) v(d1) v(in1) v(out1) v(outb1) v(dnin1) v(dnout1)
.save v(a2) v(d2) v(in2) v(out2) v(outb2) v(dnin2) v(dnout2)
.save v(a3) v(d3) v(in3) v(out3) v(outb3) v(dnin3) v(dnout3)
.save v(a4) v(d4) v(in4) v(out4) v(outb4) v(dnin4) v(dnout4)
.save v(ra1) v(rout1) v(routb1) v(ra2) v(rout2) v(routb2) v(ra3) v(rout3) v(routb3) v(ra4) v(rout4) v(routb4)

.control
tran 0.2n 105u 0 2n
let errors = 0
let dlu = 0
let ddn = 0
let skew = 0
foreach k 1 2 3 4
  let va = v(a$k)[0]
  let vd = v(d$k)[0]
  let ha = va/2
  let hd = vd/2
  * lvlup: in falls (out falls, outb rises), then in rises (out rises, outb falls)
  meas tran t_of trig v(in$k) val=$&hd fall=1 targ v(out$k) val=$&ha fall=1
  meas tran t_br trig v(in$k) val=$&hd fall=1 targ v(outb$k) val=$&ha rise=1
  meas tran t_or trig v(in$k) val=$&hd rise=1 targ v(out$k) val=$&ha rise=1
  meas tran t_bf trig v(in$k) val=$&hd rise=1 targ v(outb$k) val=$&ha fall=1
  let dlu = max(dlu, max(max(t_of, t_br), max(t_or, t_bf)))
  let skew = max(skew, abs(t_or - t_of))
  * lvldn: in rises (out rises), then falls
  meas tran t_dr trig v(dnin$k) val=$&ha rise=1 targ v(dnout$k) val=$&hd rise=1
  meas tran t_df trig v(dnin$k) val=$&ha fall=1 targ v(dnout$k) val=$&hd fall=1
  let ddn = max(ddn, max(t_dr, t_df))
  echo "pairing $k: AVDD $&va dvdd $&vd lvlup out fall $&t_of rise $&t_or outb rise $&t_br fall $&t_bf lvldn rise $&t_dr fall $&t_df"
  * levels: lvlup out = not (source), with the source low, high, low, high, low at the check times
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
  let rmin = min(rmin, ro)
  if ro < 0.9*ra
    let errors = errors + 1
  end
  if rb > 0.1*ra
    let errors = errors + 1
  end
end
let lvlup_delay_ns = dlu*1e9
let lvldn_delay_ns = ddn*1e9
let lvlup_skew_ns = skew*1e9
let ramp_out_v = rmin
print errors lvlup_delay_ns lvldn_delay_ns ramp_out_v lvlup_skew_ns
.endc
.end
