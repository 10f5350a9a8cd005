* Javlo stability bench: loop gain at the operating point, each loop broken at one node with its real loads on
* both sides (Tian's method: a series voltage probe and a shunt current probe at the break, two ac runs; exact
* for a loop broken anywhere, with either side's loading), at each corner.
*
* Loops and their breaks (the receiving side of each break is the only load that is moved onto its own node):
*   sig  the csa's signal loop through Cf1 with the 38 pF strip: in -> M1 -> n1 -> M2 -> csa_out -> Cf1 -> in,
*        broken at M1's gate (with the DC loops and the booster closed)
*   dc   the csa's DC feedback, both paths at once (the ~100 pA reset pair and the leakage-compensation
*        integrator, which sense csa_out at their gates): broken at those gates, with the fast loop closed
*   bst  the csa's cascode booster (MGB regulating nc through M4's gate): broken at MGB's gate
*   blr  the shaper's Kipnis-Zimmermann loop: sh_out -> blr sense -> blr current into fb = sh_in -> shaper gain
*        stage -> sh_x -> NMOS follower -> sh_out, broken at the blr's sense gate
* The loop breaks of the csa lie inside the leaf, so this bench runs a copy of the csa (csa_loops) with those
* nodes as extra ports; every other leaf is the real one. The copy is made at every run from the csa that is
* simulated (scripts/stability.py reads the csa's subcircuit from the run's netlist: the drawn leaf's extraction,
* or its schematic under --schematic), so it carries the extraction's devices, post-layout form and parasitic
* capacitors as they are. Only the gates at the breaks move: M1's fingers to g1, MA1's, MB1A's and MB1B's to
* outdc, MGB's to ncg (the script finds them by their connections, as the extraction renumbers devices, and
* refuses if their finger counts differ from the schematic's). A parasitic capacitor on a split net stays on the
* driving side, the net itself (in, out, nc): the wiring of M1's gate, of the pairs' gates and of MGB's gate is
* counted with the node that drives the break, not with the gates. The copy is checked against the leaf on every
* run: the fixture's channel xch (the real csa) and this bench's channel b (the copy) sit in the same circuit;
* their operating points must agree node by node within 1 mV and, with the probes at zero, their responses to an
* ac current into the strip at csa_out and sh_out must agree within 1 % over frequency. If not, the bench prints
* why and no figure.
* Run time: ngspice solves the operating point again, from its start values, before every ac analysis (nine in
* this deck, ~9 s of gmin stepping each on the two channels). scripts/stability.py therefore solves the circuit's
* .op once in a run of its own and adds every node's voltage from it as a nodeset before .control; each later
* operating point then converges in ~0.5 s, with the nodesets released as usual (the figures are those of the
* deck alone: typ, 79.293 and 50.4846 deg either way).
*
* Figures: csa_pm_deg (least phase margin over sig, dc and bst), blr_pm_deg, and for each loop the crossover
* frequency and phase margin where its margin is least (fc_LOOP_khz, pm_LOOP_deg); every place where |T| falls
* through 1 is listed in a line. A loop with no crossover in 10 mHz to 1 GHz is named so in a line, with no margin
* printed. Each loop's |T| (dB) and phase (deg) against frequency go to loop_LOOP in the run folder.
* Hand estimates (typ): sig crosses at gm1 Cf1 / (2 pi C_L C_T) = 1.64 mS 0.1 pF / (2 pi 0.54 pF 41.6 pF) = 1.2 MHz;
* dc at g_r / (2 pi Cf1) = 1.18 nS / (2 pi 0.1 pF) = 1.9 kHz with 90 - atan(0.16) = 81 deg, the zero
* gm_i g_s / (CINT g_r) lying at 0.16 of it; blr at 1 / (2 pi tau_d) = 1 / (2 pi 0.85 us) = 190 kHz.

.param q=0 tq=1u code=16
.include $ROOT/benches/fixture.inc

* ---- channel b: the leaves wired as in spice/javlo_channel.spice, with the csa's copy and four split nodes ----
* Break k has a receiving node r_k (the load moved off its net) and a driving node d_k (the net itself); the probes
* are vp_k (series, from d_k to r_k) and ip_k (shunt, into d_k), both zero at the operating point.
*   sig: d_sig = b's input (the strip node), r_sig = M1's gate     dc: d_dc = b's csa_out, r_dc = the pairs' gates
*   bst: d_bst = the csa's nc, r_bst = MGB's gate                  blr: d_blr = b's sh_out, r_blr = the blr's sense
xbbias b_vbp b_vbn b_vcasp b_vcasn b_vref b_vrefc b_vcl vdd 0 bias
xbcsa  d_sig d_dc b_cal b_vbn b_vbp b_vcasn b_vcasp b_vrefc vdd 0 r_sig r_dc d_bst r_bst csa_loops
xbsh   d_dc d_blr b_sh_in b_vbn b_vbp b_vcasn vdd 0 shaper
xbblr  r_blr b_vref b_sh_in b_vcl b_vbn b_vbp vdd 0 blr
xbdac  b_vth b_vth_ch t4 t3 t2 t1 t0 b_vbp vdd 0 trimdac
xbcmp  d_blr b_vth_ch b_disc b_vbn b_vbp vdd 0 comparator
* b's strip model, calibration pin and threshold pin, as fixture.inc gives xch
cbback d_sig 0 19p
cbnb1  d_sig 0 9.5p
cbnb2  d_sig 0 9.5p
vbcal  b_cal 0 0
rbvth  vth_src b_vth 1k
* the copy check's ac current into b's strip (fixture.inc's iq gives xch the same)
ibq 0 d_sig dc 0 ac 1
vp_sig r_sig d_sig dc 0 ac 0
ip_sig 0 d_sig dc 0 ac 0
vp_dc  r_dc  d_dc  dc 0 ac 0
ip_dc  0 d_dc  dc 0 ac 0
vp_bst r_bst d_bst dc 0 ac 0
ip_bst 0 d_bst dc 0 ac 0
vp_blr r_blr d_blr dc 0 ac 0
ip_blr 0 d_blr dc 0 ac 0
* b's operating point from the same level budget as nodeset.inc gives xch
.nodeset v(d_sig)={vdd-0.563} v(d_dc)={vdd-0.407} v(xbcsa.n1)={vdd-0.166} v(d_bst)=0.271
.nodeset v(xbcsa.g4)=0.498 v(xbcsa.nbd)=0.361 v(xbcsa.nbf)=0.360 v(xbcsa.nt)=0.108
.nodeset v(xbcsa.ta)={vdd-0.544} v(xbcsa.pa)={vdd-0.190} v(xbcsa.tb)={vdd-0.499} v(xbcsa.pb1)={vdd-0.210}
.nodeset v(xbcsa.pb2)={vdd-0.211} v(xbcsa.nb)=0.122 v(xbcsa.nbc)=0.261 v(xbcsa.nbo)=0.126
.nodeset v(xbcsa.vint)={vdd-0.443} v(xbcsa.xv)={vdd-0.116} v(xbcsa.nd)=0.116 v(xbcsa.vcs)={vdd-0.601}
.nodeset v(xbcsa.nq)=0.184 v(xbcsa.vcb)=0.134 v(b_vbp)={vdd-0.428} v(b_vbn)=0.278
.nodeset v(b_vcasn)=0.531 v(b_vcasp)={vdd-0.601} v(b_vref)=0.130 v(b_vrefc)={vdd-0.408}
.nodeset v(b_vcl)=0.330 v(d_blr)=0.1295 v(b_sh_in)=0.2855 v(xbsh.shx)=0.450
.nodeset v(xbsh.nc)=0.226 v(xbblr.tail)=0.524 v(xbblr.d7)=0.294 v(xbblr.vs)=0.518
.nodeset v(b_vth_ch)=0.2875 v(b_disc)=0

* ---- the bench's copy of the csa, with the break nodes as ports: g1 (M1's gate, split from in), outdc (the reset
* and integrator pairs' gates, split from out), nc and ncg (MGB's gate, split from nc). scripts/stability.py
* writes it into the run folder at every run from the csa that is simulated (the extraction, or the schematic
* under --schematic): ports in out cal vbn vbp vcasn vcasp vrefc vdd vss g1 outdc nc ncg, every line of the csa
* unchanged but those gates; a parasitic capacitor on a split net stays on the net, the driving side.
.include csa_loops.spice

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

* ---- the copy check: operating points node by node (V), then ac responses with the probes at zero ----
let dop = 0
foreach nd n1 vcs g4 nbf nbd pa ta nt nq qx qy tb tx ty pb1 pb2 vint nbc nb nbo nd xv vcb
  let dd = abs(v(xch.xcsa.$nd) - v(xbcsa.$nd))
  if dd gt dop
    let dop = dd
  end
end
let dch = abs(v(in) - v(d_sig)) + abs(v(xch.csa_out) - v(d_dc)) + abs(v(xch.sh_out) - v(d_blr))
let dch = dch + abs(v(xch.sh_in) - v(b_sh_in)) + abs(v(xch.vrefc) - v(b_vrefc)) + abs(v(disc) - v(b_disc))
let copy_op_dv_mv = 1000*max(dop, dch)
print copy_op_dv_mv
set cop = "$&copy_op_dv_mv"
ac dec 10 10m 1g
let copy_ac_err_csa = vecmax(mag(v(d_dc)/v(xch.csa_out) - 1))
let copy_ac_err_sh = vecmax(mag(v(d_blr)/v(xch.sh_out) - 1))
print copy_ac_err_csa copy_ac_err_sh
set cac1 = "$&copy_ac_err_csa"
set cac2 = "$&copy_ac_err_sh"
let ok = ($cop lt 1) and ($cac1 lt 0.01) and ($cac2 lt 0.01)
set copyok = "$&ok"
alter iq acmag = 0
alter ibq acmag = 0

* ---- loop gains (Tian): run 1 with the series probe at 1 V, run 2 with the shunt probe at 1 A ----
foreach lp sig dc bst blr
  alter vp_$lp acmag = 1
  ac dec 20 10m 1g
  alter vp_$lp acmag = 0
  let vr1 = v(r_$lp)
  let ir1 = -i(vp_$lp)
  set pv = $curplot
  alter ip_$lp acmag = 1
  ac dec 20 10m 1g
  alter ip_$lp acmag = 0
  let vd2 = v(d_$lp)
  let ir2 = -i(vp_$lp)
  let den = 2*({$pv}.ir1*vd2 - {$pv}.vr1*ir2) + {$pv}.vr1 + ir2
  let tl = 1/den - 1
  let tm = mag(tl)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let fr = real(frequency)
  wrdata loop_$lp tdb tph
  let t_lowf_db = tdb[0]
  echo "loop $lp: |T| at 10 mHz = $&t_lowf_db dB"
  let n = length(tm)
  let k = 1
  let ncross = 0
  let pmin = 1e3
  let fmin = 0
  while k lt n
    if (tm[k-1] ge 1) and (tm[k] lt 1)
      let x = tdb[k-1]/(tdb[k-1] - tdb[k])
      let fc = fr[k-1]*(fr[k]/fr[k-1])^x
      let phx = tph[k-1] + x*(tph[k] - tph[k-1])
      let pm = 180 + phx - 360*ceil(phx/360)
      let fck = fc/1e3
      echo "loop $lp: |T| falls through 1 at $&fck kHz, phase margin $&pm deg"
      let ncross = ncross + 1
      if pm lt pmin
        let pmin = pm
        let fmin = fck
      end
    end
    if (tm[k-1] lt 1) and (tm[k] ge 1)
      let fck = fr[k]/1e3
      echo "loop $lp: |T| rises through 1 near $&fck kHz"
    end
    let k = k + 1
  end
  set pm_$lp = 1000
  if ncross eq 0
    echo "loop $lp: no crossover between 10 mHz and 1 GHz (|T| stays on one side of 1): no phase margin"
  else
    set pm_$lp = "$&pmin"
    if $copyok
      echo "fc_{$lp}_khz = $&fmin"
      echo "pm_{$lp}_deg = $&pmin"
    end
  end
end
* the csa's least margin over its loops that cross over
let csa_pm = $pm_sig
if $pm_dc lt csa_pm
  let csa_pm = $pm_dc
end
if $pm_bst lt csa_pm
  let csa_pm = $pm_bst
end
let blr_pm = $pm_blr
if $copyok
  if csa_pm lt 1000
    echo "csa_pm_deg = $&csa_pm"
  end
  if blr_pm lt 1000
    echo "blr_pm_deg = $&blr_pm"
  end
else
  echo "the bench's csa copy differs from the csa leaf (operating point by $cop mV, ac by $cac1 at csa_out and $cac2 at sh_out): bring csa_loops up to date; no figure"
end
.endc
.end
