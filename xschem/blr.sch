v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {blr: Kipnis-Zimmermann baseline restorer, PMOS pair with bias-set tail limit, output divided 40:1} -400 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=sense}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=ref}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=fb}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=vcl}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} -400 -400 0 0 {name=p6 lab=vbp}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=vss}
T {I_out into fb = (I2 - I1)/40, I1 and I2 the pair currents. Linear with g_b about 42 nS near balance;} -400 -260 0 0 0.25 0.25 {}
T {limited at I_rec = I_tail/40, about 4.5 nA, reached at V_on about 120-150 mV (tail limit, DR-1).} -400 -235 0 0 0.25 0.25 {}
T {Sign: sense above ref raises I2, so the blr sources current into fb and sh_x falls back.} -400 -210 0 0 0.25 0.25 {}
T {M5 and M6 drains both sit at fb (M6 via the Mps level: d7 = fb + small), so the NMOS ratio error} -400 -185 0 0 0.25 0.25 {}
T {at low current is the same in both paths and cancels at balance. vcl is not used (tail-limit option).} -400 -160 0 0 0.25 0.25 {}
T {Current about 0.2 uA: tail 0.15 uA, level follower about 40 nA, output mirrors 2 x 2.5 nA.} -400 -135 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -560 0 0 {name=Mt l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -590 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 -560 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 120 -530 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 120 -560 0 1 {name=l4 lab=vdd}
T {Mt 0.5u/2u from vbp: tail about 0.15 uA; sets
I_rec = I_tail/40 by bias} 160 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -560 0 0 {name=M1 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -590 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 600 -560 0 0 {name=l6 lab=sense}
C {devices/lab_pin.sym} 640 -530 0 1 {name=l7 lab=d1}
C {devices/lab_pin.sym} 640 -560 0 1 {name=l8 lab=tail}
T {M1 0.5u/2u, body at tail: moderate inversion at
70 nA so the pair saturates at about V_k 110 mV;
1 um2 gate} 680 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -560 0 0 {name=M2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -590 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 1120 -560 0 0 {name=l10 lab=ref}
C {devices/lab_pin.sym} 1160 -530 0 1 {name=l11 lab=d2}
C {devices/lab_pin.sym} 1160 -560 0 1 {name=l12 lab=tail}
T {M2 0.5u/2u, matched to M1 as a separate instance} 1200 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -560 0 0 {name=M3 l=1u w=40u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 -590 0 1 {name=l13 lab=d1}
C {devices/lab_pin.sym} 1640 -560 0 0 {name=l14 lab=d1}
C {devices/lab_pin.sym} 1680 -530 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1680 -560 0 1 {name=l16 lab=vss}
T {M3 40 units of 1u/1u, diode for I1: 40:1 with
M5; pole at d1 about 0.1 us} 1720 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=M4 l=1u w=40u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l17 lab=d2}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l18 lab=d2}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l20 lab=vss}
T {M4 40 units of 1u/1u, diode for I2: 40:1 with M6} 160 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -300 0 0 {name=M5 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -330 0 1 {name=l21 lab=fb}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l22 lab=d1}
C {devices/lab_pin.sym} 640 -270 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 640 -300 0 1 {name=l24 lab=vss}
T {M5 1 unit 1u/1u: sinks I1/40 from fb} 680 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -300 0 0 {name=M6 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -330 0 1 {name=l25 lab=d7}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l26 lab=d2}
C {devices/lab_pin.sym} 1160 -270 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1160 -300 0 1 {name=l28 lab=vss}
T {M6 1 unit 1u/1u: I2/40 into M7; its drain d7
sits at about fb like M5} 1200 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -300 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 -330 0 1 {name=l29 lab=vs}
C {devices/lab_pin.sym} 1640 -300 0 0 {name=l30 lab=d7}
C {devices/lab_pin.sym} 1680 -270 0 1 {name=l31 lab=d7}
C {devices/lab_pin.sym} 1680 -300 0 1 {name=l32 lab=vs}
T {M7 1u/1u diode at 2.3 nA: pole about 0.15 us,
sized between speed and matching} 1720 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -40 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l33 lab=vs}
C {devices/lab_pin.sym} 80 -40 0 0 {name=l34 lab=d7}
C {devices/lab_pin.sym} 120 -10 0 1 {name=l35 lab=fb}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l36 lab=vs}
T {M8 1u/1u: sources I2/40 into fb; its VSD equals
M7 VSD by the Mps level} 160 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -40 0 0 {name=Mps l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 640 -70 0 1 {name=l37 lab=vs}
C {devices/lab_pin.sym} 600 -40 0 0 {name=l38 lab=fb}
C {devices/lab_pin.sym} 640 -10 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 640 -40 0 1 {name=l40 lab=vs}
T {Mps 16u/1u follower on fb: vs = fb + VSG at the
M7 current density, so d7 = fb within about 10
mV} 680 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -40 0 0 {name=Mib l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -70 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1120 -40 0 0 {name=l42 lab=vbp}
C {devices/lab_pin.sym} 1160 -10 0 1 {name=l43 lab=vs}
C {devices/lab_pin.sym} 1160 -40 0 1 {name=l44 lab=vdd}
T {Mib 0.15u/2u from vbp: about 40 nA for Mps plus
M7 and M8, above their 2 x I_rec peak} 1200 -90 0 0 0.2 0.2 {}
