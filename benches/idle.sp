* Javlo idle bench: 200 us from the .op with no input (code 16). From .op, 200 us settles every loop but the
* 100 pA reset, which the .op sets directly (architecture, sign-off time).
* Figures: baseline_error_mv (|sh_out - vref| averaged over the last 50 us), power_uw (VDD times the supply
* current averaged over the 200 us), ig_in_na (the input device's gate current from the .op, DR-3),
* csa_out_vrefc_mv (DR-3, DR-4), and the levels.
.param q=0 tq=1u code=16
.include $ROOT/benches/fixture.inc

* a replica of the csa's M1 for its gate current: gate at in, drain at n1, source and bulk on a supply of their
* own (nothing is drawn from vdd, so the power figure is the channel's)
brg rm1_g 0 v=v(in)
brd rm1_d 0 v=v(xch.xcsa.n1)
vrs rm1_s 0 {vdd}
xrm1 rm1_d rm1_g rm1_s rm1_s sg13_lv_pmos w=2000u l=0.5u ng=20 m=1 pre_layout=0

.control
op
* the threshold pin from the nominal channel's vref at this corner (fixture.inc), then the .op again
let vref_nom_v = v(xch.vref)
alterparam vref_nom = $&vref_nom_v
reset
op
let csa_out_vrefc_mv = 1000*(v(xch.csa_out) - v(xch.vrefc))
let sh_out_vref_mv = 1000*(v(xch.sh_out) - v(xch.vref))
let in_v = v(in)
print csa_out_vrefc_mv sh_out_vref_mv in_v
print v(xch.vref) v(xch.vrefc) v(xch.vcl) v(xch.vbn) v(xch.vbp) v(xch.vcasn) v(xch.vcasp)
* DR-3: the input device's gate current at the .op (PSP gate tunnelling), in nA: read on a replica of M1
* (xrm1) held at M1's own gate and drain levels, since a drawn csa's extraction renames its devices; in its
* post-layout form (pre_layout=0, as Magic's extraction gives M1: the kit then models a shorter gate overlap,
* and ~30 % less gate current than the schematic's pre_layout=1)
let ig_in_na = 1e9*@n.xrm1.nsg13_lv_pmos[ige]
print ig_in_na

tran 50n 200u 0 200n
let dsh = v(xch.sh_out) - v(xch.vref)
meas tran err avg dsh from=150u to=200u
meas tran ivdd avg i(vdd) from=0 to=200u
meas tran vdd_v avg v(vdd) from=0 to=200u
let baseline_error_mv = 1000*abs(err)
let power_uw = -1e6*ivdd*vdd_v
print baseline_error_mv power_uw
.endc
.end
