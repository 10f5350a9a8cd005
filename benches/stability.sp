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
* The loop breaks of the csa lie inside the leaf, so this bench carries a copy of the csa's netlist (csa_loops,
* below) with those nodes as extra ports; every other leaf is the real one. The copy is checked against the leaf
* on every run: the fixture's channel xch (the real csa) and this bench's channel b (the copy) sit in the same
* circuit; their operating points must agree node by node and, with the probes at zero, their responses to an ac
* current into the strip at csa_out and sh_out must agree over frequency. If not, the bench prints why and no
* figure. After a change of the csa's netlist or of its drawing, its copy here is brought up to date (since the
* csa is drawn, the copy carries the extraction's capacitances and the devices' post-layout form).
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

* ---- the bench's copy of the csa leaf (build/netlists/csa.spice), with the break nodes as ports: g1 (M1's gate,
* split from in), outdc (the reset and integrator pairs' gates, split from out), nc and ncg (MGB's gate, split from nc)
.subckt csa_loops in out cal vbn vbp vcasn vcasp vrefc vdd vss g1 outdc nc ncg
XM1 n1 g1 vdd vdd sg13_lv_pmos w=2000u l=0.5u ng=20 m=1 pre_layout=0
XM2 out vcs n1 vdd sg13_lv_pmos w=256u l=2u ng=16 m=1 pre_layout=0
XRB n1 vss vss rppd w=2e-6 l=300.63e-6 m=1 b=0
XM4 out g4 nc vss sg13_lv_nmos w=128u l=1u ng=16 m=1 pre_layout=0
XMGB g4 ncg vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1 pre_layout=0
XMGP g4 vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 pre_layout=0
XM3 nc nbf vss vss sg13_lv_nmos w=51.2u l=8u ng=8 m=1 pre_layout=0
XM3D nbd nbd vss vss sg13_lv_nmos w=1.6u l=8u ng=1 m=1 pre_layout=0
XMBP nbd vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 pre_layout=0
XRF nbd nbf vss rppd w=0.5e-6 l=3892e-6 m=1 b=0
XCF nbf vss cap_cmim w=28.87e-6 l=28.87e-6 m=16
XCF1 out in cap_cmim w=5.77e-6 l=5.77e-6 m=2
XCINJ cal in cap_cmim w=5.77e-6 l=5.77e-6 m=1
XMA1 pa outdc ta vss sg13_lv_nmos w=4u l=2u ng=2 m=1 pre_layout=0
XMA2 vdd vrefc ta vss sg13_lv_nmos w=4u l=2u ng=2 m=1 pre_layout=0
XMAT ta nt vss vss sg13_lv_nmos w=4u l=16u ng=1 m=1 pre_layout=0
XMA3 pa pa vdd vdd sg13_lv_pmos w=20u l=2u ng=1 m=1 pre_layout=0
XMA4 in pa vdd vdd sg13_lv_pmos w=1u l=16u ng=1 m=1 pre_layout=0
XMA5 nq pa vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1 pre_layout=0
XMBQ nq nq qx vss sg13_lv_nmos w=0.3u l=20u ng=1 m=1 pre_layout=0
XMBQ2 qx nq qy vss sg13_lv_nmos w=0.3u l=20u ng=1 m=1 pre_layout=0
XMBQ3 qy nq vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=1 pre_layout=0
XMBT tb nq tx vss sg13_lv_nmos w=0.3u l=20u ng=1 m=1 pre_layout=0
XMBT2 tx nq ty vss sg13_lv_nmos w=0.3u l=20u ng=1 m=1 pre_layout=0
XMBT3 ty nq vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=1 pre_layout=0
XMBF1 tb nt mf1 vss sg13_lv_nmos w=0.3u l=200u ng=1 m=1 pre_layout=0
XMBF2 mf1 nt mf2 vss sg13_lv_nmos w=0.3u l=200u ng=1 m=1 pre_layout=0
XMBF3 mf2 nt mf3 vss sg13_lv_nmos w=0.3u l=200u ng=1 m=1 pre_layout=0
XMBF4 mf3 nt vss vss sg13_lv_nmos w=0.3u l=200u ng=1 m=1 pre_layout=0
XMB1A pb1 outdc tb vss sg13_lv_nmos w=4u l=2u ng=8 m=1 pre_layout=0
XMB1B pb2 outdc tb vss sg13_lv_nmos w=2u l=2u ng=4 m=1 pre_layout=0
XMB2A pb2 vrefc tb vss sg13_lv_nmos w=4u l=2u ng=8 m=1 pre_layout=0
XMB2B pb1 vrefc tb vss sg13_lv_nmos w=2u l=2u ng=4 m=1 pre_layout=0
XMTD nt nt vss vss sg13_lv_nmos w=40u l=4u ng=1 m=1 pre_layout=0
XMTP nt vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 pre_layout=0
XMB3 pb1 pb1 vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1 pre_layout=0
XMB4 vint pb1 vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1 pre_layout=0
XMB5 pb2 pb2 vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1 pre_layout=0
XMB6 nbc pb2 vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1 pre_layout=0
XMB7C nbc nbc nb vss sg13_lv_nmos w=0.3u l=20u ng=1 m=1 pre_layout=0
XMB7 nb nb vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=1 pre_layout=0
XMB8 nbo nb vss vss sg13_lv_nmos w=0.3u l=20u ng=1 m=1 pre_layout=0
XMB8C vint nbc nbo vss sg13_lv_nmos w=0.3u l=20u ng=1 m=1 pre_layout=0
XCINT vdd vint cap_cmim w=28.87e-6 l=28.87e-6 m=16
XRCS vcasp vcs vss rppd w=0.5e-6 l=972.8e-6 m=1 b=0
XCCS vdd vcs cap_cmim w=28.87e-6 l=28.87e-6 m=16
XMVI nd vint xv vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 pre_layout=0
XRVI vdd xv vss rppd w=0.5e-6 l=3697.4e-6 m=1 b=0
XMND nd nd vss vss sg13_lv_nmos w=15u l=8u ng=50 m=1 pre_layout=0
XMNO in nd vss vss sg13_lv_nmos w=0.3u l=8u ng=1 m=1 pre_layout=0
XMCP vcb vbp vdd vdd sg13_lv_pmos w=1u l=8u ng=1 m=1 pre_layout=0
XMCD vcb vcb vss vss sg13_lv_nmos w=8u l=2u ng=8 m=1 pre_layout=0
XMCL in vcb out vss sg13_lv_nmos w=1u l=2u ng=1 m=1 pre_layout=0
XMCS tb vcb out vss sg13_lv_nmos w=6u l=2u ng=6 m=1 pre_layout=0
XMCH vint vbp out vdd sg13_lv_pmos w=1u l=16u ng=1 m=1 pre_layout=0

* the drawn leaf's wiring (Magic's extraction of layout/csa.tcl, capacitance only, build/extracted/csa.spice):
* couplings of 2 fF or more between signal nets as they are (in-n1 on M1's gate g1, out's on out, the driving side
* of the dc break), the rest of each net's capacitance to vss; devices in their post-layout form (pre_layout=0)
Cc_g1_n1 g1 n1 42.03f m=1
Cc_pb1_tb pb1 tb 22.06f m=1
Cc_vint_xv vint xv 19.86f m=1
Cc_pb1_pb2 pb1 pb2 19.76f m=1
Cc_nbc_out nbc out 16.77f m=1
Cc_out_vcs out vcs 12.24f m=1
Cc_n1_vcs n1 vcs 11.76f m=1
Cc_nd_nt nd nt 11.64f m=1
Cc_nt_pa nt pa 9.88f m=1
Cc_nt_tb nt tb 9.53f m=1
Cc_g4_out g4 out 6.22f m=1
Cc_nd_vint nd vint 6.10f m=1
Cc_pb2_vint pb2 vint 6.04f m=1
Cc_g4_nc g4 nc 5.75f m=1
Cc_nbf_vcb nbf vcb 5.64f m=1
Cc_nbf_nc nbf nc 5.06f m=1
Cc_nc_out nc out 4.75f m=1
Cc_n1_out n1 out 4.50f m=1
Cc_nd_nq nd nq 3.48f m=1
Cc_out_tb out tb 2.96f m=1
Cc_nt_vcb nt vcb 2.84f m=1
Cc_nbd_out nbd out 2.72f m=1
Cc_out_pb2 out pb2 2.41f m=1
Cc_nq_out nq out 2.17f m=1
Cx_vcs vcs vss 227.78f m=1
Cx_nt nt vss 221.88f m=1
Cx_vint vint vss 190.77f m=1
Cx_in in vss 166.74f m=1
Cx_nbf nbf vss 128.22f m=1
Cx_nd nd vss 115.21f m=1
Cx_n1 n1 vss 113.73f m=1
Cx_out out vss 40.08f m=1
Cx_pa pa vss 38.81f m=1
Cx_tb tb vss 33.54f m=1
Cx_nq nq vss 33.52f m=1
Cx_g4 g4 vss 22.87f m=1
Cx_nbc nbc vss 17.12f m=1
Cx_nbd nbd vss 16.76f m=1
Cx_vcb vcb vss 16.36f m=1
Cx_xv xv vss 15.78f m=1
Cx_pb2 pb2 vss 11.83f m=1
Cx_nb nb vss 11.34f m=1
Cx_pb1 pb1 vss 10.94f m=1
Cx_nc nc vss 5.92f m=1
Cx_ta ta vss 4.44f m=1
.ends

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
