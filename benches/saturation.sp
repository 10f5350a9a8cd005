* Javlo saturation bench: 20 fC, then 4 fC 100 us later, through the strip model (code 16, vth 1.5 fC above vref
* at the nominal gain) -> hits, the number of discriminator pulses (the row wants exactly 2). Then a 100 fC pulse
* alone, stated: its hits, the time from injection back to threshold (DR-4) and the csa's recovery (R4): the time
* from the hit until csa_out stays within 20 mV of vrefc, and how far csa_out overshoots vrefc on the way back.
* Each transient starts from the .op; disc, sh_out, csa_out (and vrefc) go to sat_20_4.data and sat_100.data in
* the run folder, and scripts/saturation_post.py counts the rising edges of disc and measures the recovery.
* The 100 fC run lasts 3 ms: the ~100 pA reset takes ~1.9 ms to bring csa_out back at slow_cold; its 0.5 us
* maximum step keeps the run to ~6000 points and moves back_us_100fc by < 0.1 % against a 0.1 us step.
.param q=20f tq=1u code=16 q2=4f
.include $ROOT/benches/fixture.inc
iq2 0 in dc 0 pulse(0 {q2/10n} 101u 1n 1n 9n 1)

.control
op
* the threshold pin from the nominal channel's vref at this corner (fixture.inc), then the .op again
let vref_nom_v = v(xch.vref)
alterparam vref_nom = $&vref_nom_v
reset
op
let csa_out_vrefc_mv = 1000*(v(xch.csa_out) - v(xch.vrefc))
let sh_out_vref_mv = 1000*(v(xch.sh_out) - v(xch.vref))
print csa_out_vrefc_mv sh_out_vref_mv
tran 10n 160u 0 40n
wrdata sat_20_4.data v(disc) v(xch.sh_out) v(xch.csa_out)
destroy all
alterparam q=100f
alterparam q2=0
reset
tran 50n 3m 0 500n
wrdata sat_100.data v(disc) v(xch.sh_out) v(xch.csa_out) v(xch.vrefc)
.endc
.end
