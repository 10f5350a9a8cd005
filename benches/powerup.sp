* Javlo power-up bench: the whole channel from zero (every node discharged, uic), its supply ramped from 0 to VDD
* in 10 ms (R9). The 38 pF input node must climb from 0 V to its level (~VDD - 0.56 V) through the ~100 pA reset
* and the input device's gate current while csa_out is railed; then the csa's DC loop must bring csa_out to vrefc
* and the shaper's baseline loop sh_out to vref.
* Figures (ms after the ramp's end, 10 ms): powerup_csa_ms, from when |csa_out - vrefc| <= 20 mV for the rest of
* the run; powerup_shaper_ms, from when |sh_out - vref| <= 10 mV for the rest of the run. A condition not met at
* the end of the run is said so in a line and gives no figure. Run with `make powerup` (slow_cold, outside CI).
* The threshold pin and the trim word rise with the supply, as a row's pins would. The first .op (full supply, the
* level budget's nodesets) only sets the threshold pin's level from the nominal vref, as in every channel deck.
* A 10 us maximum step: the run takes large steps once the loops settle; 50 us stopped with 'timestep too small'
* where csa_out falls from its rail (slow_cold, ~15 ms).
.param code=16 vthoff=163m vref_nom=0.13 tramp=10m
.include $ROOT/spice/javlo_channel.spice

* dc {vdd} serves the .op (full supply); the uic transient follows the ramp from 0
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

* Strip model, 38 pF (fixture.inc), calibration pin at ground
cback in 0 19p
cnb1  in 0 9.5p
cnb2  in 0 9.5p
vcal cal 0 0

* Threshold pin through 1 kOhm (fixture.inc) and the trim word, code 16, both following the supply's ramp
vvth vth_src 0 dc {vref_nom + vthoff} pwl(0 0 {tramp} {vref_nom + vthoff})
rvth vth_src vth 1k
vt4 t4 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xch in cal vth t4 t3 t2 t1 t0 disc vdd 0 javlo_channel

.include $ROOT/benches/nodeset.inc
* ngspice takes .nodeset values as a uic transient's initial conditions: the run would start at the level budget's
* levels (in at 0.41 V and csa_out at 0.82 V with the supply at 0). An .ic of every nodeset node at 0 (.ic wins over
* .nodeset) starts it discharged; the .op below does not read .ic (only a transient's own operating point does).
.ic v(in)=0 v(xch.csa_out)=0 v(xch.xcsa.n1)=0 v(xch.xcsa.nc)=0 v(xch.xcsa.g4)=0 v(xch.xcsa.nbd)=0
.ic v(xch.xcsa.nbf)=0 v(xch.xcsa.nt)=0 v(xch.xcsa.ta)=0 v(xch.xcsa.pa)=0 v(xch.xcsa.tb)=0 v(xch.xcsa.pb1)=0
.ic v(xch.xcsa.pb2)=0 v(xch.xcsa.nb)=0 v(xch.xcsa.nbc)=0 v(xch.xcsa.nbo)=0 v(xch.xcsa.vint)=0 v(xch.xcsa.xv)=0
.ic v(xch.xcsa.nd)=0 v(xch.xcsa.vcs)=0 v(xch.xcsa.nq)=0 v(xch.xcsa.vcb)=0 v(xch.vbp)=0 v(xch.vbn)=0
.ic v(xch.vcasn)=0 v(xch.vcasp)=0 v(xch.vref)=0 v(xch.vrefc)=0 v(xch.vcl)=0 v(xch.sh_out)=0 v(xch.sh_in)=0
.ic v(xch.xsh.shx)=0 v(xch.xsh.nc)=0 v(xch.xblr.tail)=0 v(xch.xblr.d7)=0 v(xch.xblr.vs)=0 v(xch.vth_ch)=0
.ic v(disc)=0

.control
op
let vref_nom_v = v(xch.vref)
alterparam vref_nom = $&vref_nom_v
reset
destroy all
save v(in) v(xch.csa_out) v(xch.vrefc) v(xch.sh_out) v(xch.vref) v(xch.xcsa.vint) v(xch.xcsa.n1) v(disc) v(vdd)
* trapezoidal integration for this run alone, 2 us steps, 60 ms: gear stopped with 'timestep too small' at node in
* (5-15 ms, where csa_out leaves a rail) at 1-10 us steps on the drawn core, and trap at 10 us did too once MCH was
* in; on the whole channel drawn, from zero at slow_cold, trap at 2 us (4 CPU-min), trap at 1 us and gear at 0.5 us
* (13 CPU-min) gave the same figures (26.89-26.90 ms, 6.31 ms)
option method=trap
tran 2u 60m 0 2u uic
wrdata powerup.data v(in) v(xch.csa_out) v(xch.vrefc) v(xch.sh_out) v(xch.vref) v(xch.xcsa.vint) v(xch.xcsa.n1) v(disc) v(vdd)
let n = length(time)
let tend_ms = time[n-1]*1e3
* the last sample out of each band; a condition is met from the next sample on, if the run ends inside the band
let bad_csa = abs(v(xch.csa_out) - v(xch.vrefc)) gt 0.020
let bad_sh = abs(v(xch.sh_out) - v(xch.vref)) gt 0.010
let t_csa_ms = (vecmax(time*bad_csa) - 10e-3)*1e3
let t_sh_ms = (vecmax(time*bad_sh) - 10e-3)*1e3
let csa_end_mv = 1000*(v(xch.csa_out)[n-1] - v(xch.vrefc)[n-1])
let sh_end_mv = 1000*(v(xch.sh_out)[n-1] - v(xch.vref)[n-1])
let in_end_v = v(in)[n-1]
print tend_ms csa_end_mv sh_end_mv in_end_v
if bad_csa[n-1]
  echo "csa_out is $&csa_end_mv mV from vrefc at the end of the run ($&tend_ms ms): not within 20 mV (no powerup_csa_ms)"
else
  echo "powerup_csa_ms = $&t_csa_ms"
end
if bad_sh[n-1]
  echo "sh_out is $&sh_end_mv mV from vref at the end of the run ($&tend_ms ms): not within 10 mV (no powerup_shaper_ms)"
else
  echo "powerup_shaper_ms = $&t_sh_ms"
end
.endc
.end
