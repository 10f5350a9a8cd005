* Javlo saturation bench: 20 fC, then 4 fC 100 us later, through the strip model (code 16, vth 1.5 fC above vref
* at the nominal gain) -> hits, the number of discriminator pulses (the row wants exactly 2). Then a 100 fC pulse
* alone, stated: its hits and the time from injection back to threshold (DR-4).
* Each transient starts from the .op; disc and sh_out go to sat_20_4.data and sat_100.data in the run folder,
* and scripts/saturation_post.py counts the rising edges of disc.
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
tran 20n 160u 0 50n
wrdata sat_20_4.data v(disc) v(xch.sh_out) v(xch.csa_out)
destroy all
alterparam q=100f
alterparam q2=0
reset
tran 50n 400u 0 100n
wrdata sat_100.data v(disc) v(xch.sh_out) v(xch.csa_out)
.endc
.end
