comparator block bench: trip points and hysteresis with inn at 0.3 V, and the delay at 20 mV of overdrive
* The corner header (models, .temp, .param vdd) and the comparator cell (its extraction once drawn) are
* prepended by the sign-off tool.
* Bias stand-ins as the bias cell gives them: vbp from a PMOS reference 4u/2u carrying 1 uA (MT then carries
* 3 uA, M6 2 uA), vbn from an NMOS reference 2u/2u carrying 1 uA (MH then sinks I_h = 2 uA); each filtered by
* 20 pF, as the bias cell's cmim filters do in the channel (the second stage's edges kick vbp through M6).
* inp rises from 0.2 V to 0.45 V and falls back at 5 mV/us, slow against the comparator's tens of ns, so the
* trip points are static ones: out rises at inp = inn + offset, falls at inp = inn + offset - V_hys.
* Then a 20 mV step of overdrive from below the trip point gives the delay to out at vdd/2.
* Figures: trip_rise_mv, trip_fall_mv (inp - inn at out's edges), hyst_mv, delay_ns, idd_ua (supply current with
* out low, the two 1 uA references included).

vdd   vdd 0 {vdd}
xpref vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
iref  vbp 0 1u
xnref vbn vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
irefn vdd vbn 1u
cfp   vdd vbp 20p
cfn   vbn 0 20p

vinn  inn 0 0.3
* inp = vtri + vstp. First run (ktri = 1): a triangle 0.2 -> 0.45 -> 0.2 V over 100 us. Second run (kstp = 1):
* 0.25 V, then at 1 us a 1 ns step to vstep, the rising trip point of the first run plus 20 mV.
.param ktri=1 kstp=0 vstep=0.32
vtri  xi 0 pwl(0 {0.2*ktri} 50u {0.45*ktri} 100u {0.2*ktri})
vstp  inp xi pwl(0 {0.25*kstp} 1u {0.25*kstp} 1.001u {vstep*kstp})
cout  out 0 10f
xdut  inp inn out vbn vbp vdd 0 comparator

.nodeset v(vbp)={vdd-0.45} v(vbn)=0.45 v(out)=0
.options method=gear reltol=1e-4

.control
tran 20n 100u
meas tran vrise find v(inp) when v(out)=0.6 rise=1
meas tran vfall find v(inp) when v(out)=0.6 fall=1
meas tran idd avg i(vdd) from=1u to=5u
let trip_rise = (vrise - 0.3)*1000
let trip_fall = (vfall - 0.3)*1000
let hyst = trip_rise - trip_fall
let iddua = -idd*1e6
echo "trip_rise_mv = $&trip_rise"
echo "trip_fall_mv = $&trip_fall"
echo "hyst_mv = $&hyst"
echo "idd_ua = $&iddua"
* the delay at 20 mV of overdrive past the rising trip point just measured
let vs = vrise + 0.02
alterparam ktri = 0
alterparam kstp = 1
alterparam vstep = $&vs
reset
tran 0.2n 1.5u
meas tran tcross when v(out)=0.6 rise=1
let delay = (tcross - 1.0005u)*1e9
echo "delay_ns = $&delay"
.endc
.end
