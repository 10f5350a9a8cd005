* Javlo pulse bench: gain and peaking time at 1 fC through the 38 pF strip model, code 16; the saturated level
* of sh_out for 20 fC (DR-6), and the levels the figures rely on.
* Figures: gain_mv_fc (mV/fC at sh_out, the comparator input), peaking_us (injection to peak), dvsat_mv
* (20 fC peak above the baseline), sat_level_v (20 fC peak), csa_out_vrefc_mv, sh_out_vref_mv (at the .op).
.param q=1f tq=1u code=16
.include $ROOT/benches/fixture.inc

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
print v(xch.vref) v(xch.vrefc) v(xch.sh_out) v(xch.csa_out) v(xch.sh_in) v(in)

* 1 fC: the small-signal pulse
tran 5n 9u 0 20n
meas tran base find v(xch.sh_out) at=0.9u
meas tran vpk max v(xch.sh_out) from=1u to=9u
meas tran tpk max_at v(xch.sh_out) from=1u to=9u
let gain_mv_fc = 1000*(vpk - base)/1
let peaking_us = (tpk - 1u)*1e6
print gain_mv_fc peaking_us

* 20 fC: the saturated level (DR-6)
alterparam q=20f
reset
tran 10n 9u 0 40n
meas tran base20 find v(xch.sh_out) at=0.9u
meas tran vsat max v(xch.sh_out) from=1u to=9u
let dvsat_mv = 1000*(vsat - base20)
let sat_level_v = vsat
print dvsat_mv sat_level_v
.endc
.end
