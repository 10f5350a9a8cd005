shaper block bench: small-signal gain and peaking from a csa_out-like step to out, ideal bias and blr stand-ins
* The corner header (models, .temp, .param vdd) and the shaper cell (its extraction once drawn) are prepended
* by the sign-off tool.
* Bias stand-ins as the bias cell gives them: vbp from a PMOS reference 4u/2u carrying 1 uA (Mld then carries
* 1 uA), vbn from an NMOS reference 2u/2u carrying 1 uA (Msk then sinks 1 uA), vcasn 0.25 V above vbn (the
* channel's 0.53 V at typ).
* csa stand-in: csa_out at vdd - 0.41 V (vrefc at typ), falling by Q/Cf1 (Cf1 = 100 fF: 10 mV a fC) through a
* 0.3 us RC, the csa's rise; nothing resets it within the 9 us run.
* blr stand-in: a transconductor from out - vref into fb, g_b = 35 nS near balance and limited at
* I_rec = 4.5 nA (the blr bench's figures at typ); it holds out at vref at the .op and closes the
* differentiator (tau_d = Cf2 / (A_sf g_b)), as the blr does in the channel.
* Load on out: 10 fF for the blr's sense gate and the comparator's input gate.
* Figures: gain_mv_fc (peak of out above its baseline for a 1 fC step, mV), peaking_us (step to peak),
* base_mv (out - vref at the .op), shx_v and fb_v (levels at the .op).

.param q_fc=1 vref0=0.13 gb=35n irec=4.5n

vdd   vdd 0 {vdd}
vss   vss 0 0
vref  vref 0 {vref0}

* bias stand-ins: the interface's reference devices at 1 uA
ibp   vbp 0 1u
xmbp  vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
ibn   vdd vbn 1u
xmbn  vbn vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
bcasn vcasn 0 V=v(vbn)+0.25

* csa stand-in: a 10 mV/fC step at 1 us through 300 kOhm and 1 pF
vstep xs 0 pwl(0 {vdd-0.41} 1u {vdd-0.41} 1.001u {vdd-0.41-0.01*q_fc})
rcsa  xs csa_out 300k
ccsa  csa_out 0 1p

* blr stand-in: current into fb
gblr  0 fb cur='irec*tanh(gb*(v(out)-v(vref))/irec)'

cout  out 0 10f
xdut  csa_out out fb vbn vbp vcasn vdd vss shaper

.nodeset v(vbp)={vdd-0.45} v(vbn)=0.3 v(fb)=0.28 v(out)=0.13 v(xdut.shx)=0.45 v(xdut.nc)=0.22
.options method=gear reltol=1e-4

.control
op
let base_mv = 1000*(v(out) - v(vref))
let shx_v = v(xdut.shx)
let fb_v = v(fb)
print base_mv shx_v fb_v
tran 5n 9u 0 20n
meas tran base find v(out) at=0.95u
meas tran vpk max v(out) from=1u to=9u
meas tran tpk max_at v(out) from=1u to=9u
let gain_mv_fc = 1000*(vpk - base)
let peaking_us = (tpk - 1u)*1e6
print gain_mv_fc peaking_us
.endc
.end
