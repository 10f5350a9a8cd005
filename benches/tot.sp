* Javlo ToT bench: one charge a run (alterparam, reset), each a transient from the .op: 0.25 fC steps from 1 to 3 fC,
* then 4, 5, 6, 8, 10, 12, 14, 16, 18, 20 fC; vth 1.5 fC above vref at the nominal gain (fixture.inc), code 16.
* Each run writes disc and sh_out to tot_<charge> (e.g. tot_0.25f) in the run folder; scripts/tot_post.py measures the ToT of each
* (disc high from its first rise to its fall) and prints slope_us_fc (least squares, 4 to 12 fC), reversals
* (steps from the first charge that fires to 20 fC whose ToT fails to rise) and counts_20fc (ToT of 20 fC in
* 5 MHz periods, rounded up). Levels at the .op are printed first.
*
* Charges from 1 fC: 1 and 1.25 fC show the channel quiet below its 1.5 fC threshold (the threshold itself is the
* threshold bench's); 0.25-0.75 fC, which never fired, cost an .op each on the whole extraction (R11).
* Each transient is as long as its charge needs (R11), by count of steps, not by time:
* - until a charge fires, a run ends 4 us after the charge (the peak is at 0.9-1.5 us): a charge that does not
*   fire needs only its peak;
* - a charge after one that fired runs to the ToT extrapolated from the last two charges that fired (linear in
*   charge past the shaper's saturation, an over-estimate below it), x 1.2, plus 4 us for sh_out's return;
* - a run is accepted once disc is low at its end and sh_out is back within 20 mV of its .op level (past its
*   undershoot; after 12-20 fC sh_out then sits 10-11 mV low for the csa's reset time, ~10 us per fC at ~100 pA,
*   which a 10 mV test would wait out); otherwise it is run again 5 us plus a quarter longer, at most 4 times
*   (tot_post.py reports a disc still high);
* - the steps are the old bench's (5 ns first, 20 ns maximum), so every ToT is the 75 us run's to the last digit:
*   a 50 ns maximum step moved each ToT by up to 0.05 us and stopped with 'timestep too small' at slow_cold
*   (20 fC, node in), which voids the run (design notes, "tot's cost (R11)").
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
let base_v = v(xch.sh_out)
let half_v = v(vdd)/2
* control variables outlive the plots (a let vector stays in its plot)
set base = "$&base_v"
set half = "$&half_v"
set tq = 1u
* the last two charges that fired (C) and their ToT (s); nfired counts them. Every figure is kept as a control
* variable, since each transient opens a plot of its own: a let is computed and set at once.
set nfired = 0
set q1 = 0
set t1 = 0
set q2 = 0
set t2 = 0
set reruns = 0
foreach qq 1f 1.25f 1.5f 1.75f 2f 2.25f 2.5f 2.75f 3f 4f 5f 6f 8f 10f 12f 14f 16f 18f 20f
  alterparam q = $qq
  if $nfired = 0
    let x = $tq + 4u
  else
    if $nfired = 1
      let x = $tq + 1.2*$t2*$qq/$q2 + 4u
    else
      let x = $tq + 1.2*($t2 + ($t2 - $t1)*($qq - $q2)/($q2 - $q1)) + 4u
    end
  end
  set tstop = "$&x"
  set done = 0
  set tries = 0
  while $done = 0
    reset
    tran 5n $tstop 0 20n
    let tend = time[length(time)-1]
    if tend < 0.999*$tstop
      * the transient stopped short (an ngspice error, which voids the run): no longer run
      echo tot: $qq stopped at $&tend s of $tstop s
      set done = 1
    end
    let dend = v(disc)[length(time)-1]
    let shend = abs(v(xch.sh_out)[length(time)-1] - $base)
    if dend < $half
      if shend < 20m
        set done = 1
      end
    end
    if $done = 0
      let x = $tries + 1
      set tries = "$&x"
      if $tries > 4
        echo tot: $qq disc high or sh_out not back at $tstop s
        set done = 1
      else
        let x = $reruns + 1
        set reruns = "$&x"
        let x = $tstop + 5u + 0.25*($tstop - $tq)
        set tstop = "$&x"
      end
    end
  end
  wrdata tot_$qq v(disc) v(xch.sh_out)
  let hi = v(disc) gt $half
  if vecmax(hi) > 0
    let x = vecmax(time*hi) - vecmin(time + 1 - hi)
    set q1 = $q2
    set t1 = $t2
    set q2 = $qq
    set t2 = "$&x"
    let x = $nfired + 1
    set nfired = "$&x"
  end
  destroy all
end
echo tot: $reruns runs made longer
.endc
.end
