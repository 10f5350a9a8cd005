* Javlo ToT bench: one charge a run (alterparam, reset), each a transient from the .op: 0.25 fC steps to 3 fC,
* then 4, 5, 6, 8, 10, 12, 14, 16, 18, 20 fC; vth 1.5 fC above vref at the nominal gain (fixture.inc), code 16.
* Each run writes disc and sh_out to tot_<charge> (e.g. tot_0.25f) in the run folder; scripts/tot_post.py measures the ToT of each
* (disc high from its first rise to its fall) and prints slope_us_fc (least squares, 4 to 12 fC), reversals
* (steps from the first charge that fires to 20 fC whose ToT fails to rise) and counts_20fc (ToT of 20 fC in
* 5 MHz periods, rounded up). Levels at the .op are printed first.
.param q=0.25f tq=1u code=16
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
foreach qq 0.25f 0.5f 0.75f 1f 1.25f 1.5f 1.75f 2f 2.25f 2.5f 2.75f 3f 4f 5f 6f 8f 10f 12f 14f 16f 18f 20f
  alterparam q = $qq
  reset
  tran 5n 75u 0 20n
  wrdata tot_$qq v(disc) v(xch.sh_out)
  destroy all
end
.endc
.end
