v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {csa: PMOS-input simple cascode CSA, ~100 pA reset + leakage-compensation integrator} -400 -520 0 0 0.35 0.35 {}
C {devices/iopin.sym} -400 -440 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -410 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -400 -380 0 0 {name=p3 lab=cal}
C {devices/ipin.sym} -400 -350 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -400 -290 0 0 {name=p6 lab=vcasn}
C {devices/ipin.sym} -400 -260 0 0 {name=p7 lab=vcasp}
C {devices/ipin.sym} -400 -230 0 0 {name=p8 lab=vrefc}
C {devices/iopin.sym} -400 -200 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -170 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=2000u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=n1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {M1: input, 2000u/0.5u (1000 um2): weak inversion at ~80 uA, gm ~2 mS for white noise; L against 1/f and gate current} 70 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M2 l=4u w=320u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=n1}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=vcf}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=out}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {M2: cascode at 32 I_u, weak inversion (low V_DSsat at slow_cold); L=4u and gm2 x R(n1) set the upper output resistance; density of the bias cell's vcasp replica (10u/4u at I_u)} 490 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RB w=2e-6 l=300.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l9 lab=n1}
C {devices/lab_pin.sym} 840 30 0 1 {name=l10 lab=vss}
T {RB: bleed 39k: carries ~27 uA of M1's ~60-100 uA quietly (4kT/R ~1% of M1's noise)} 910 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=RCF w=0.5e-6 l=972.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l11 lab=vcasp}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l12 lab=vcf}
T {RCF: 500k: vcasp filter (its noise reaches out through R(n1)); gate current only, no drop} 1330 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=CCF model=cap_cmim w=57.74e-6 l=57.74e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1680 30 0 1 {name=l14 lab=vcf}
T {CCF: 5 pF to vdd: ~60 kHz corner} 1750 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M4 l=1u w=128u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l15 lab=out}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l16 lab=g4}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l17 lab=nc}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l18 lab=vss}
T {M4: load cascode, regulated by MGB (A0 ~9000 at typ); wide so out's compliance is nc + ~0.1 V} 2170 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MGB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=g4}
C {devices/lab_pin.sym} -20 260 0 0 {name=l20 lab=nc}
C {devices/lab_pin.sym} 20 290 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 20 260 0 1 {name=l22 lab=vss}
T {MGB: cascode booster: holds nc at V_GS(I_u) ~0.3 V, above M3's V_DSsat} 70 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=MGP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 400 260 0 0 {name=l24 lab=vbp}
C {devices/lab_pin.sym} 440 290 0 1 {name=l25 lab=g4}
C {devices/lab_pin.sym} 440 260 0 1 {name=l26 lab=vdd}
T {MGP: booster load I_u from vbp} 490 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=M3 l=8u w=51.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 1 {name=l27 lab=nc}
C {devices/lab_pin.sym} 820 260 0 0 {name=l28 lab=nbf}
C {devices/lab_pin.sym} 860 290 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 860 260 0 1 {name=l30 lab=vss}
T {M3: load sink 32 I_u, strong inversion (low gm) and large WL against thermal and 1/f noise} 910 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=M3D l=8u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l31 lab=nbd}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l32 lab=nbd}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1280 260 0 1 {name=l34 lab=vss}
T {M3D: replica diode of M3 at I_u (1:32)} 1330 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=MBP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l36 lab=vbp}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l37 lab=nbd}
C {devices/lab_pin.sym} 1700 260 0 1 {name=l38 lab=vdd}
T {MBP: I_u from vbp, equal to the bias reference 4u/2u} 1750 200 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 260 0 0 {name=RF w=0.5e-6 l=3892e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l39 lab=nbd}
C {devices/lab_pin.sym} 2100 290 0 1 {name=l40 lab=nbf}
T {RF: filter 2M: corner under the shaper band; drop = M3 gate current x R < 1 mV} 2170 200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CF model=cap_cmim w=115.47e-6 l=115.47e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 490 0 1 {name=l41 lab=nbf}
C {devices/lab_pin.sym} 0 550 0 1 {name=l42 lab=vss}
T {CF: filter 20 pF cmim} 70 460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 520 0 0 {name=CF1 model=cap_cmim w=8.165e-6 l=8.165e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 1 {name=l43 lab=out}
C {devices/lab_pin.sym} 420 550 0 1 {name=l44 lab=in}
T {CF1: Cf1 100 fF: fixed by the shaper's Cc/Cf1} 490 460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 520 0 0 {name=CINJ model=cap_cmim w=5.774e-6 l=5.774e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 490 0 1 {name=l45 lab=cal}
C {devices/lab_pin.sym} 840 550 0 1 {name=l46 lab=in}
T {CINJ: Cinj 50 fF calibration} 910 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=MA1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l47 lab=pa}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l48 lab=out}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l49 lab=ta}
C {devices/lab_pin.sym} 1280 520 0 1 {name=l50 lab=vss}
T {MA1: reset pair, out side (weak inversion, matched to MA2)} 1330 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=MA2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 490 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l52 lab=vrefc}
C {devices/lab_pin.sym} 1700 550 0 1 {name=l53 lab=ta}
C {devices/lab_pin.sym} 1700 520 0 1 {name=l54 lab=vss}
T {MA2: reset pair, vrefc side} 1750 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MAT l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 490 0 1 {name=l55 lab=ta}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l56 lab=vbn}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l58 lab=vss}
T {MAT: reset tail ~0.2 I_u (NMOS kept above ~20 nA: sub-nA NMOS leaks at fast_hot)} 2170 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MA3 l=2u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} -20 780 0 0 {name=l60 lab=pa}
C {devices/lab_pin.sym} 20 810 0 1 {name=l61 lab=pa}
C {devices/lab_pin.sym} 20 780 0 1 {name=l62 lab=vdd}
T {MA3: divider diode W/L 10} 70 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=MA4 l=160u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 750 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 400 780 0 0 {name=l64 lab=pa}
C {devices/lab_pin.sym} 440 810 0 1 {name=l65 lab=in}
C {devices/lab_pin.sym} 440 780 0 1 {name=l66 lab=vdd}
T {MA4: divider out 1u/160u (~1:1600): ~120 pA into in at balance, 0 at the limit: the ~100 pA reset} 490 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=MB1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 750 0 1 {name=l67 lab=pb1}
C {devices/lab_pin.sym} 820 780 0 0 {name=l68 lab=out}
C {devices/lab_pin.sym} 860 810 0 1 {name=l69 lab=tb}
C {devices/lab_pin.sym} 860 780 0 1 {name=l70 lab=vss}
T {MB1: integrator pair, out side} 910 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=MB2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 750 0 1 {name=l71 lab=pb2}
C {devices/lab_pin.sym} 1240 780 0 0 {name=l72 lab=vrefc}
C {devices/lab_pin.sym} 1280 810 0 1 {name=l73 lab=tb}
C {devices/lab_pin.sym} 1280 780 0 1 {name=l74 lab=vss}
T {MB2: integrator pair, vrefc side} 1330 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 780 0 0 {name=MBT l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 750 0 1 {name=l75 lab=tb}
C {devices/lab_pin.sym} 1660 780 0 0 {name=l76 lab=vbn}
C {devices/lab_pin.sym} 1700 810 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1700 780 0 1 {name=l78 lab=vss}
T {MBT: integrator tail ~10 nA: slow zero of the PI loop} 1750 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 780 0 0 {name=MB3 l=2u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l80 lab=pb2}
C {devices/lab_pin.sym} 2120 810 0 1 {name=l81 lab=pb2}
C {devices/lab_pin.sym} 2120 780 0 1 {name=l82 lab=vdd}
T {MB3: divider diode W/L 10} 2170 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MB4 l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l84 lab=pb2}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l85 lab=vint}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l86 lab=vdd}
T {MB4: ~1:2000, charges CINT when out < vrefc} 70 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=MB5 l=2u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1010 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 400 1040 0 0 {name=l88 lab=pb1}
C {devices/lab_pin.sym} 440 1070 0 1 {name=l89 lab=pb1}
C {devices/lab_pin.sym} 440 1040 0 1 {name=l90 lab=vdd}
T {MB5: divider diode W/L 10} 490 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1040 0 0 {name=MB6 l=30u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1010 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l92 lab=pb1}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l93 lab=dd}
C {devices/lab_pin.sym} 860 1040 0 1 {name=l94 lab=vdd}
T {MB6: ~1:2000 into the raised-source mirror} 910 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=MD l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1010 0 1 {name=l95 lab=dd}
C {devices/lab_pin.sym} 1240 1040 0 0 {name=l96 lab=gd}
C {devices/lab_pin.sym} 1280 1070 0 1 {name=l97 lab=vsx}
C {devices/lab_pin.sym} 1280 1040 0 1 {name=l98 lab=vss}
T {MD: pA mirror input; gate driven by MSF so Vgs may go negative (sub-nA NMOS at fast_hot)} 1330 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1040 0 0 {name=MSF l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1010 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1660 1040 0 0 {name=l100 lab=dd}
C {devices/lab_pin.sym} 1700 1070 0 1 {name=l101 lab=gd}
C {devices/lab_pin.sym} 1700 1040 0 1 {name=l102 lab=vss}
T {MSF: level-shifting follower closing MD's diode loop} 1750 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=MST l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1010 0 1 {name=l103 lab=gd}
C {devices/lab_pin.sym} 2080 1040 0 0 {name=l104 lab=vbn}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 2120 1040 0 1 {name=l106 lab=vss}
T {MST: follower sink ~0.2 I_u} 2170 980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MO l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l107 lab=vint}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l108 lab=gd}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l109 lab=vsx}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l110 lab=vss}
T {MO: discharges CINT when out > vrefc (copy of MD)} 70 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 1300 0 0 {name=CINT model=cap_cmim w=57.74e-6 l=57.74e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l111 lab=vint}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l112 lab=vss}
T {CINT: integrator 5 pF cmim} 490 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=MC l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1270 0 1 {name=l113 lab=in}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l114 lab=vint}
C {devices/lab_pin.sym} 860 1330 0 1 {name=l115 lab=vsx}
C {devices/lab_pin.sym} 860 1300 0 1 {name=l116 lab=vss}
T {MC: leakage sink from in; off (Vgs=0) below the smallest gate current} 910 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1300 0 0 {name=MX l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1270 0 1 {name=l117 lab=vsx}
C {devices/lab_pin.sym} 1240 1300 0 0 {name=l118 lab=vsx}
C {devices/lab_pin.sym} 1280 1330 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1280 1300 0 1 {name=l120 lab=vss}
T {MX: vsx ~0.3 V (= vbn level): low-impedance source rail for the pA devices} 1330 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1300 0 0 {name=MXP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1270 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1660 1300 0 0 {name=l122 lab=vbp}
C {devices/lab_pin.sym} 1700 1330 0 1 {name=l123 lab=vsx}
C {devices/lab_pin.sym} 1700 1300 0 1 {name=l124 lab=vdd}
T {MXP: I_u for vsx} 1750 1240 0 0 0.15 0.15 {}
