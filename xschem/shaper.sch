v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shaper: AC-coupled cascode gain stage with Cf2 and NMOS source follower (blr closes the differentiator through fb)} -400 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -560 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=fb}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=vcasn}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=vss}
T {in = csa_out, fb = sh_in, out = sh_out (baseline vref, held by the blr).} -400 -260 0 0 0.25 0.25 {}
T {G = (Cc/Cf1) A_sf h / Cf2, about 110 mV/fC; tau_d = Cf2/(A_sf g_b), about 0.6 us with g_b 42 nS.} -400 -235 0 0 0.25 0.25 {}
T {Integration pole tau_i = C_T Cx/(gm Cf2), about 0.35 us: peaking about 1.25 us with a 0.3 us csa rise.} -400 -210 0 0 0.25 0.25 {}
T {Current 2 uA: gain stage 1 uA, follower 1 uA.} -400 -185 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 -560 0 0 {name=Cc model=cap_cmim w=2.6u l=2.6u m=50 spiceprefix=X}
C {devices/lab_pin.sym} 100 -590 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} 100 -530 0 1 {name=l2 lab=fb}
T {Cc: 50 units, 528 fF. Cc/Cf1 = 5.3 sets ToT
slope (Cc/Cf1)/I_rec, about 1.2 us/fC at I_rec
4.5 nA} 160 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 -560 0 0 {name=Cf2 model=cap_cmim w=2.6u l=2.6u m=2 spiceprefix=X}
C {devices/lab_pin.sym} 620 -590 0 1 {name=l3 lab=shx}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l4 lab=fb}
T {Cf2: 2 units, 21 fF. Sets gain (1/Cf2) and, with
g_b, tau_d; same unit as Cc for ratio} 680 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 -560 0 0 {name=Cx model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -590 0 1 {name=l5 lab=shx}
C {devices/lab_pin.sym} 1140 -530 0 1 {name=l6 lab=vss}
T {Cx: 490 fF on sh_x. Integration pole about 0.35
us: peaking 1.25 us and gain 110 mV/fC; keeps
the blr loop damped} 1200 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -560 0 0 {name=Min l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 -590 0 1 {name=l7 lab=nc}
C {devices/lab_pin.sym} 1640 -560 0 0 {name=l8 lab=fb}
C {devices/lab_pin.sym} 1680 -530 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 1680 -560 0 1 {name=l10 lab=vss}
T {Min 2u/2u at 1 uA: moderate inversion, gm about
20 uS keeps Cx small; VGS about 0.29 V puts fb
above the blr sink compliance; 4 um2 gate,
negligible gate current} 1720 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=Mcas l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l11 lab=shx}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l12 lab=vcasn}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l13 lab=nc}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l14 lab=vss}
T {Mcas 2u/0.5u on vcasn: holds Min drain at about
0.22 V, raises the output resistance so loop
gain on Cf2 stays high} 160 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -300 0 0 {name=Mld l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -330 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l16 lab=vbp}
C {devices/lab_pin.sym} 640 -270 0 1 {name=l17 lab=shx}
C {devices/lab_pin.sym} 640 -300 0 1 {name=l18 lab=vdd}
T {Mld 4u/2u = vbp reference, 1 uA; uncascoded
(DR-6) so sh_x can rise to about vdd - 0.1 V} 680 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -300 0 0 {name=Msf l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -330 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l20 lab=shx}
C {devices/lab_pin.sym} 1160 -270 0 1 {name=l21 lab=out}
C {devices/lab_pin.sym} 1160 -300 0 1 {name=l22 lab=vss}
T {Msf 1u/2u follower at 1 uA: VGS about 0.32 V at
typ, 0.39 V at slow_cold with body effect; sh_x
baseline 0.45 V keeps Mcas saturated; saturated
out 0.61 V at slow_cold} 1200 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -300 0 0 {name=Msk l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 -330 0 1 {name=l23 lab=out}
C {devices/lab_pin.sym} 1640 -300 0 0 {name=l24 lab=vbn}
C {devices/lab_pin.sym} 1680 -270 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1680 -300 0 1 {name=l26 lab=vss}
T {Msk 2u/2u = vbn reference, 1 uA follower bias} 1720 -350 0 0 0.2 0.2 {}
