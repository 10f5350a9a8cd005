blr block bench: the recovery current limit I_rec, the transconductance g_b near balance and the offset
* The corner header (models, .temp, .param vdd) and the blr cell (its extraction once drawn) are prepended by
* the sign-off tool.
* The blr alone with ideal sources, as in benches/blr.sp: ref at 0.13 V (vref at typ), bias stand-ins at 1 uA
* (the interface's reference devices), fb held at sh_in's DC level (a replica of the shaper's input device
* Min at its 1 uA, buffered) through a 0 V source that measures the blr's output current into fb.
* Figures (nA, nS): i_off_na (output current at sense = ref), g_b_ns (slope over sense - ref = +-10 mV),
* i_rec_na (output current at sense - ref = +0.35 V, past the knee: the bias-set limit I_tail/40).

.param vref0=0.13

vdd    vdd 0 {vdd}
vss    vss 0 0
vref   ref 0 {vref0}
vcl    vcl 0 {vref0+0.2}
vsense sense 0 {vref0}

* bias stand-ins: the interface's reference devices at 1 uA
ibp    vbp 0 1u
xmbp   vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
ibn    vdd vbn 1u
xmbn   vbn vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1

* sh_in's DC level: the shaper's input device (2u/2u) carrying its 1.25 uA (Mld 5u/2u), buffered
ifbr   vdd fbr 1.25u
xmfbr  fbr fbr vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
efb    fbdc 0 fbr 0 1
vfb    fb fbdc 0

xdut   sense ref fb vcl vbn vbp vdd vss blr

.nodeset v(vbp)={vdd-0.45} v(vbn)=0.3 v(fbr)=0.3 v(xdut.tail)=0.55 v(xdut.vs)=0.6 v(xdut.d7)=0.3
.options method=gear reltol=1e-4

.control
op
let i_off_na = i(vfb)*1e9
let tail_v = v(xdut.tail)
print i_off_na tail_v
* sense - ref = -10, -5, 0, +5, +10 mV
dc vsense 0.12 0.1401 0.005
let iout = i(vfb)*1e9
let g_b_ns = (iout[4] - iout[0])/0.02
print g_b_ns
alter vsense dc = 0.48
op
let i_rec_na = i(vfb)*1e9
print i_rec_na
.endc
.end
