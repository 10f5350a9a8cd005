trimdac block bench: vth_ch - vth over all 32 codes, vth at 0.29 V, the trim DAC alone
* The corner header (models, .temp, .param vdd) and the trimdac cell (its extraction) are prepended by the
* sign-off tool. The trim DAC's own configuration (signoff/trimdac.toml) signs the cell off alone, so vbp comes
* from a stand-in as the bias cell gives it: 1 uA out of a PMOS reference 4u/2u (the bias's MP1). The channel's
* rows (signoff/javlo.toml, benches/trimdac.sp) take vbp from the bias cell itself, whose I_u follows T/R.
* i_dac_ua is the trim DAC's own supply current. The code is a parameter decoded into the five bits t4..t0
* (0 or vdd); one operating point per code.

.param vthv=0.29
vdd   vdd 0 {vdd}
vvth  vth 0 {vthv}
xpref vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
iref  vbp 0 1u
vidac vdd vdd_dac 0
.param code=16
vt4 t4 0 {vdd*(floor(code/16+0.01) - 2*floor(code/32+0.01))}
vt3 t3 0 {vdd*(floor(code/8+0.01)  - 2*floor(code/16+0.01))}
vt2 t2 0 {vdd*(floor(code/4+0.01)  - 2*floor(code/8+0.01))}
vt1 t1 0 {vdd*(floor(code/2+0.01)  - 2*floor(code/4+0.01))}
vt0 t0 0 {vdd*(floor(code+0.01)    - 2*floor(code/2+0.01))}
xdac vth out t4 t3 t2 t1 t0 vbp vdd_dac 0 trimdac

* nodesets: a steered-in bit node sits at out, a dumped one ~0.5 V (|Vtp| of its dump switch)
.nodeset v(out)=0.29 v(vbp)={vdd-0.45} v(xdac.nd)=0.3
.nodeset v(xdac.s4)={0.55-0.26*floor(code/16+0.01)+0.52*floor(code/32+0.01)}
.nodeset v(xdac.s3)={0.55-0.26*floor(code/8+0.01)+0.52*floor(code/16+0.01)}
.nodeset v(xdac.s2)={0.52-0.23*floor(code/4+0.01)+0.46*floor(code/8+0.01)}
.nodeset v(xdac.s1)={0.50-0.21*floor(code/2+0.01)+0.42*floor(code/4+0.01)}
.nodeset v(xdac.s0)={0.48-0.19*floor(code+0.01)+0.38*floor(code/2+0.01)}
.options method=gear reltol=1e-4

.control
op
let idac = i(vidac)*1e6
echo "vbp_v = $&v(vbp)"
echo "nd_v = $&v(xdac.nd)"
echo "out_code16_v = $&v(out)"
echo "i_dac_ua = $&idac"
setplot const
let dv = vector(32)
let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  let const.dv[const.k] = (v(out) - v(vth))*1000
  setplot const
  let k = k + 1
end
let dv0 = dv[0]
let dv16 = dv[16]
let dv31 = dv[31]
let lsb = (dv31 - dv0)/31
let steps = dv[1,31] - dv[0,30]
let dnl = steps/lsb - 1
let dnlmax = vecmax(abs(dnl))
let dnlmin = vecmin(dnl)
let codes = vector(32)
let inl = (dv - dv0 - lsb*codes)/lsb
let inlmax = vecmax(abs(inl))
echo "dv_code0_mv = $&dv0"
echo "dv_code16_mv = $&dv16"
echo "dv_code31_mv = $&dv31"
echo "lsb_mv = $&lsb"
echo "dnl_max_lsb = $&dnlmax"
echo "dnl_min_lsb = $&dnlmin"
echo "inl_max_lsb = $&inlmax"
.endc
.end
