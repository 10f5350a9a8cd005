* kz: Kipnis-Zimmermann shaper and blr with an ideal csa, ToT against charge
* The shaper and blr are transistor level; the csa, bias and comparator are ideal stand-ins.
* Proof that ToT rises linearly with charge past the shaper's saturation.

.param q_fc=1 vref0=0.13 vrefc0=0.78 vth_off=0.16

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref0}
Vrefc vrefc 0 {vrefc0}
Vcl vcl 0 {vref0+0.2}

* bias stand-ins: the interface's reference devices at 1 uA
Ibp vbp 0 1u
XMbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
Ibn vdd vbn 1u
XMbn vbn vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
Bcasn vcasn 0 V=v(vbn)+0.25

* csa stand-in: charge node on Cf1 = 100 fF, reset limited to 100 pA (20 us linear time constant),
* 0.3 us rise, then a stiff output at csa_out
Cq q 0 100f
Rq q vrefc 100G
Gret 0 q cur='100p*tanh((v(vrefc)-v(q))/20m)'
Iinj q 0 pulse(0 {q_fc*1f/10n} 2u 1n 1n 10n 1)
Eq qb 0 q 0 1
Rr qb qf 300k
Cr qf 0 1p
Ecsa csa_out 0 qf 0 1

Xsh csa_out sh_out sh_in vbn vbp vcasn vdd vss shaper
Xblr sh_out vref sh_in vcl vbn vbp vdd vss blr

* comparator stand-in: threshold at vref + 160 mV; ToT stand-in integrates disc at 1 V per us
Bcmp disc 0 V=0.5+0.5*tanh((v(sh_out)-v(vref)-{vth_off})/1m)
Gtot 0 totc cur='1e-12*v(disc)'
Ctot totc 0 1e-18
Rtot totc 0 1e15

.ic v(q)={vrefc0}
.nodeset v(vbp)={vdd-0.45} v(vbn)=0.3 v(q)={vrefc0} v(totc)=0 v(sh_in)=0.3 v(xsh.shx)=0.5 v(sh_out)=0.13 v(xblr.vs)=0.6 v(xblr.d7)=0.3
.options method=gear reltol=1e-4

.control
save sh_out disc totc sh_in xsh.shx vref
op
let base_mv = (v(sh_out)-v(vref))*1e3
let shx_v = v(xsh.shx)
let shin_v = v(sh_in)
print base_mv shx_v shin_v
set sfx = fc_us
foreach qq 1 2 4 6 8 10 12 16 20
  alterparam q_fc = $qq
  reset
  let tst = 8u + 2.5u*$qq
  tran 20n $&tst
  let vs = v(sh_out) - v(vref)
  let pk = vecmax(vs)
  let atpk = vs ge pk
  let tpk = vecmax(time*atpk) - 2u
  let tot = vecmax(v(totc))
  echo tot_$qq$sfx = $&tot
  set tot_$qq = "$&tot"
  set pk_$qq = "$&pk"
  set tpk_$qq = "$&tpk"
  let sat = vecmax(v(sh_out))
  set sat_$qq = "$&sat"
end
let gain_mv_fc = $pk_1*1e3
let peaking_us = $tpk_1*1e6
let sat_level_v = $sat_20
let dv_sat_v = $pk_20
* least squares over 4, 6, 8, 10, 12 fC (deviations -4 -2 0 2 4, sum of squares 40)
let slope_us_fc = (-4*$tot_4 - 2*$tot_6 + 2*$tot_10 + 4*$tot_12)/40
print gain_mv_fc peaking_us sat_level_v dv_sat_v slope_us_fc
.endc
.end
