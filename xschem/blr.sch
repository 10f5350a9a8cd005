v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {blr: Kipnis-Zimmermann baseline restorer, PMOS pair with a bias-set tail limit, output divided 40:1} 0 -270 0 0 0.35 0.35 {}
T {I_out into fb = (I2 - I1)/40, I1 and I2 the pair currents: I1 by M3:M5 (40:1), I2 by M4:M6 (40:16) and M7:M8 (16:1).
Linear with g_b about 35 nS near balance; limited at I_rec = I_tail/40, about 4 nA, reached at V_on about 120-155 mV
(tail limit, DR-1). Sign: sense above ref raises I2, so the blr sources current into fb and sh_x falls back.
I_rec sets the ToT of every large charge (ToT ~ Q Cc/Cf1/I_rec), so its path is matched: each step's single side is
several units (M6 16 NMOS units, M8 two PMOS units in series), I_rec sigma 7 % at slow_cold over 64 mismatch samples
on the blr bench's stimulus. M5 and M6 drains both sit near fb (M6 via the Mps level), so the NMOS ratio error at low
current is about the same in both paths. vcl is not used (tail-limit option).
Current about 0.6 uA at typ: tail about 0.15 uA, level follower 0.41 uA (Mib), M7 36 nA, M5 and M8 about 2 nA each.} 0 -220 0 0 0.2 0.2 {}
N 0 0 1300 0 {lab=vdd}
N 0 880 1300 880 {lab=vss}
N 0 80 410 80 {lab=vbp}
N 450 80 490 80 {lab=vdd}
N 490 80 490 0 {lab=vdd}
N 450 140 450 160 {lab=tail}
N 300 160 1200 160 {lab=tail}
N 720 80 700 80 {lab=vbp}
N 760 50 760 0 {lab=vdd}
N 760 80 800 80 {lab=vdd}
N 800 80 800 0 {lab=vdd}
N 760 110 760 280 {lab=vs}
N 0 260 260 260 {lab=sense}
N 300 230 300 160 {lab=tail}
N 300 260 340 260 {lab=tail}
N 340 260 340 160 {lab=tail}
N 300 290 300 610 {lab=d1}
N 380 640 380 560 {lab=d1}
N 380 560 300 560 {lab=d1}
N 340 640 560 640 {lab=d1}
N 300 670 300 880 {lab=vss}
N 300 640 260 640 {lab=vss}
N 260 640 260 880 {lab=vss}
N 1240 260 1400 260 {lab=ref}
N 1200 230 1200 160 {lab=tail}
N 1200 260 1160 260 {lab=tail}
N 1160 260 1160 160 {lab=tail}
N 1200 290 1200 610 {lab=d2}
N 1100 640 1100 560 {lab=d2}
N 1100 560 1200 560 {lab=d2}
N 940 640 1160 640 {lab=d2}
N 1200 670 1200 880 {lab=vss}
N 1200 640 1240 640 {lab=vss}
N 1240 640 1240 880 {lab=vss}
N 450 280 930 280 {lab=vs}
N 600 360 570 360 {lab=vs}
N 570 360 570 280 {lab=vs}
N 900 330 900 280 {lab=vs}
N 900 360 930 360 {lab=vs}
N 930 360 930 280 {lab=vs}
N 860 360 640 360 {lab=d7}
N 840 360 840 420 {lab=d7}
N 840 420 900 420 {lab=d7}
N 900 390 900 610 {lab=d7}
N 600 420 600 610 {lab=fb}
N 600 480 490 480 {lab=fb}
N 600 570 680 570 {lab=fb}
N 450 450 450 280 {lab=vs}
N 450 480 420 480 {lab=vs}
N 420 480 420 450 {lab=vs}
N 420 450 450 450 {lab=vs}
N 450 510 450 880 {lab=vss}
N 600 670 600 880 {lab=vss}
N 600 640 640 640 {lab=vss}
N 640 640 640 880 {lab=vss}
N 900 670 900 880 {lab=vss}
N 900 640 860 640 {lab=vss}
N 860 640 860 880 {lab=vss}
C {devices/ipin.sym} 0 260 0 0 {name=p1 lab=sense}
C {devices/ipin.sym} 1400 260 0 1 {name=p2 lab=ref}
C {devices/iopin.sym} 680 570 0 0 {name=p3 lab=fb}
C {devices/ipin.sym} 0 960 0 0 {name=p4 lab=vcl}
C {devices/ipin.sym} 0 1000 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} 0 80 0 0 {name=p6 lab=vbp}
C {devices/iopin.sym} 0 0 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 880 0 1 {name=p8 lab=vss}
T {vcl and vbn: not used (the tail-limit option needs neither)} 20 970 0 0 0.15 0.15 {}
T {fb = sh_in} 700 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 430 80 0 0 {name=Mt[6:0] l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 450 50 0 1 {name=l12 lab=ts[5:0],vdd}
C {devices/lab_pin.sym} 450 110 0 1 {name=l13 lab=tail,ts[5:0]}
C {devices/lab_pin.sym} 450 140 0 1 {name=l14 lab=tail}
T {Mt[6:0]: seven 4u/2u in series, vdd - ts0 ... ts5 - tail:
the vbp reference's own width (4u/2u) at 1/7, so the tail
tracks it over corners (a single narrow 0.5u device spread
+-13 %, the stack +-4 %, blr bench); tail ~0.14 uA,
I_rec = I_tail/40 ~4.5 nA at typ} 20 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 80 0 0 {name=Mib l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 700 80 0 0 {name=l1 lab=vbp}
T {Mib: 1.5u/2u from vbp: about 0.41 uA at typ for Mps
plus M7 and M8 (M7 up to 0.4 I_tail in a recovery); the
current keeps vs fast, so the I2 path's phase holds} 840 30 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1000 160 0 0 {name=l2 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 260 0 0 {name=M1 l=2.6u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M1: 0.5u/2.6u, body at tail: moderate inversion
at 70 nA; L sets g_b (~35 nS) for tau_d and the
knee V_on (122-155 mV over corners, row 160)} 20 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 260 0 1 {name=M2 l=2.6u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M2: 0.5u/2.6u, matched to M1
as a separate instance} 1260 290 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 300 460 0 0 {name=l3 lab=d1}
C {devices/lab_wire.sym} 1200 460 0 0 {name=l4 lab=d2}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 640 0 1 {name=M3 l=1u w=20u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M3: 40 units of 0.5u/1u (fingers),
diode for I1: 40:1 with M5; half the
1u units' capacitance moves the d1 pole
out of the blr loop (+2.5 deg of margin)} 20 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 640 0 0 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M5: 1 unit 0.5u/1u:
sinks I1/40 from fb} 660 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 640 0 0 {name=M4 l=1u w=20u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M4: 40 units of 0.5u/1u
(fingers), diode for I2:
40:16 with M6} 1260 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 640 0 1 {name=M6 l=1u w=8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M6: 16 units of 0.5u/1u (fingers), M4's unit:
I2 x 16/40 into M7 (its mismatch is 16 units'
against 40, not one unit's); 16, not more: d2
carries M4's 40 units and these, and its pole
is in the blr loop; drain d7 near fb like M5} 940 700 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 760 280 0 0 {name=l5 lab=vs}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 360 0 0 {name=M7 l=2u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M7: 8 units of 1u/2u (fingers), diode for
I2 x 16/40 (36 nA at balance, typ): 16:1 with
M8; 8 units at 16x M8's current put the d7
pole above one 1u/1u unit's at I_rec} 950 400 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 900 520 0 0 {name=l6 lab=d7}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 360 0 1 {name=M8[1:0] l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 330 0 0 {name=l15 lab=m8s,vs}
C {devices/lab_pin.sym} 600 390 0 0 {name=l16 lab=fb,m8s}
C {devices/lab_pin.sym} 600 420 0 0 {name=l17 lab=fb}
T {M8[1:0]: two M7 units in series, vs - m8s - fb
(4 um2 of gate for one output): sources I7/16
= I2/40 into fb; its VSD about M7's by the Mps level} 615 375 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 470 480 0 1 {name=Mps l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mps: 24u/0.5u (six 4u fingers) follower on fb at
about 0.37 uA: vs = fb + VSG, so d7 = vs - VSG(M7)
sits within 16 mV of fb (0-16 mV over corners);
L 0.5u keeps its Cgs, the vs node's load, small} 615 440 0 0 0.15 0.15 {}
T {Wire loads (R6): Cw_d1, Cw_d2, Cw_d7, Cw_tail and Cw_vs estimate the routes (the drawn
cell is 90 x 14 um, M3 and M4 each a row of 40 fingers, M6's 16 in M4's row) at about 0.15 fF/um to vss; fb's
route is in the shaper's Cw_fb. The drawn leaf's extraction replaces them (signoff/javlo.toml).} 0 -90 0 0 0.2 0.2 {}
N 300 400 220 400 {lab=d1}
C {devices/capa.sym} 220 430 0 0 {name=Cw_d1 m=1 value=10.5f}
C {devices/lab_pin.sym} 220 460 0 0 {name=l7 lab=vss}
T {Cw_d1: ~70 um of route at 0.15 fF/um,
10.5 fF: M1, M3's 40 fingers, M5} 20 380 0 0 0.15 0.15 {}
N 1200 400 1280 400 {lab=d2}
C {devices/capa.sym} 1280 430 0 0 {name=Cw_d2 m=1 value=10.5f}
C {devices/lab_pin.sym} 1280 460 0 1 {name=l8 lab=vss}
T {Cw_d2: ~70 um of route at 0.15 fF/um,
10.5 fF: M2, M4's 40 fingers, M6's 16} 1360 420 0 0 0.15 0.15 {}
N 900 470 960 470 {lab=d7}
C {devices/capa.sym} 960 500 0 0 {name=Cw_d7 m=1 value=3f}
C {devices/lab_pin.sym} 960 530 0 1 {name=l9 lab=vss}
T {Cw_d7: ~20 um, 3 fF} 990 545 0 0 0.15 0.15 {}
N 860 160 860 190 {lab=tail}
C {devices/capa.sym} 860 220 0 0 {name=Cw_tail m=1 value=3f}
C {devices/lab_pin.sym} 860 250 0 1 {name=l10 lab=vss}
T {Cw_tail: ~20 um, 3 fF} 880 100 0 0 0.15 0.15 {}
N 680 260 680 280 {lab=vs}
C {devices/capa.sym} 680 230 2 0 {name=Cw_vs m=1 value=3f}
C {devices/lab_pin.sym} 680 200 0 1 {name=l11 lab=vss}
T {Cw_vs: ~20 um, 3 fF} 520 200 0 0 0.15 0.15 {}
