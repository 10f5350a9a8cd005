* Javlo noise bench: ENC with the 38 pF strip model, from .noise of the continuous chain at the .op, referred to
* the input through the gain measured by a 1 fC transient of the same netlist (code 16).
* Figures: enc_e (electrons rms), vnoise_mv (rms noise at sh_out, 100 Hz to 100 MHz; sets the hysteresis, DR-8),
* gain_mv_fc (the referring gain), and the levels csa_out_vrefc_mv, sh_out_vref_mv.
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

noise v(xch.sh_out) iq dec 20 100 100meg
* the integrated noise is the current plot after .noise (plot numbers follow the earlier analyses)
let vnoise_mv = 1000*onoise_total
print vnoise_mv
set vnoise = "$&vnoise_mv"

tran 5n 9u 0 20n
meas tran base find v(xch.sh_out) at=0.9u
meas tran vpk max v(xch.sh_out) from=1u to=9u
let gain_mv_fc = 1000*(vpk - base)
* 1 fC = 6241.5 electrons
let enc_e = $vnoise/gain_mv_fc*6241.5
print gain_mv_fc enc_e
.endc
.end
