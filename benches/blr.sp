* blr: output current of the baseline restorer against sense - ref (bias-set recovery limit, DR-1)
* The blr alone with ideal sources. fb is held at sh_in's DC level (a replica of the shaper's input
* device at 1 uA) through a 0 V source that measures the blr's output current.

.param vref0=0.13

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref 0 {vref0}
Vcl vcl 0 {vref0+0.2}
Vsense sense 0 {vref0}

* bias stand-ins: the interface's reference devices at 1 uA
Ibp vbp 0 1u
XMbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
Ibn vdd vbn 1u
XMbn vbn vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1

* sh_in's DC level: the shaper's input device (2u/2u) carrying its 1.25 uA (Mld 5u/2u), buffered
Ifbr vdd fbr 1.25u
XMfbr fbr fbr vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
Efb fbdc 0 fbr 0 1
Vfb fb fbdc 0

Xblr sense ref fb vcl vbn vbp vdd vss blr

.nodeset v(vbp)={vdd-0.45} v(vbn)=0.3 v(fbr)=0.3 v(xblr.tail)=0.55 v(xblr.vs)=0.6 v(xblr.d7)=0.3
.options method=gear reltol=1e-4

.control
op
let fb_v = v(fb)
print fb_v
* sense - ref from -0.1 to +0.45 V in 2.5 mV steps: index k is at -0.1 + k*2.5 mV
dc Vsense 0.03 0.58 0.0025
let vd = v(sense) - v(ref)
let iout = i(Vfb)*1e9
* current into fb, nA: index 40 is sense = ref, 180 is +0.35 V, 140 is +0.25 V, 200 is +0.40 V
let i_rec_na = abs(iout[180])
let i_off_na = iout[40]
let g_b_ns = (iout[44] - iout[36])/(vd[44] - vd[36])
let flat_ratio = abs(iout[200])/abs(iout[140])
* first point at or above 90 % of the current at +0.35 V (points below it are pushed out of the minimum)
let reached = iout ge 0.9*iout[180]
let von_mv = vecmin(vd + (1 - reached)*10)*1e3
print i_rec_na g_b_ns von_mv flat_ratio i_off_na
.endc
.end
