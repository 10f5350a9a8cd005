v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shaper: AC-coupled cascode gain stage with Cf2 and an NMOS source follower (the blr closes the differentiator through fb)} 0 -300 0 0 0.35 0.35 {}
T {in = csa_out, fb = sh_in, out = sh_out (baseline vref, held by the blr).
G = (Cc/Cf1) A_sf F / Cf2 (F the pulse shape factor); tau_d = Cf2/(A_sf g_b), about 0.5 us.
At a fixed ToT slope S = (Cc/Cf1)/I_rec and blr knee V_on = I_rec/g_b, G = K(zeta) S V_on / t_p (DR-1, R3): S V_on / t_p
is 130-140 mV/fC at every corner, so the gain is bought only by the blr loop's damping. Cf2 (two units) and Cx are set
for >= 45 deg of the loop's phase margin at every corner with the fast corners' peaking >= 0.8 us (R3); since R12
Cf2's smaller unit buys gain (>= 99 mV/fC aim) and Mld's 1.25 uA and Cx 13.5 um the margin back (>= 49.5 deg aim)
from the fast corners' peaking (0.81 us, row 0.8): design notes, shaper and blr.
Current 2.25 uA: gain stage 1.25 uA, follower 1 uA.} 0 -250 0 0 0.2 0.2 {}
N 0 0 1320 0 {lab=vdd}
N 0 720 1400 720 {lab=vss}
N 0 100 680 100 {lab=vbp}
N 0 480 150 480 {lab=in}
N 210 480 680 480 {lab=fb}
N 0 620 320 620 {lab=fb}
N 320 620 320 480 {lab=fb}
N 440 480 440 220 {lab=fb}
N 440 220 530 220 {lab=fb}
N 590 220 720 220 {lab=shx}
N 720 70 720 0 {lab=vdd}
N 720 100 800 100 {lab=vdd}
N 800 100 800 0 {lab=vdd}
N 720 130 720 310 {lab=shx}
N 680 340 640 340 {lab=vcasn}
N 720 340 800 340 {lab=vss}
N 800 340 800 720 {lab=vss}
N 720 370 720 450 {lab=nc}
N 720 480 800 480 {lab=vss}
N 720 510 720 720 {lab=vss}
N 720 220 1280 220 {lab=shx}
N 900 220 900 290 {lab=shx}
N 900 350 900 720 {lab=vss}
N 1320 190 1320 0 {lab=vdd}
N 1320 220 1400 220 {lab=vss}
N 1400 220 1400 720 {lab=vss}
N 1320 250 1320 450 {lab=out}
N 1320 350 1520 350 {lab=out}
N 1280 480 1240 480 {lab=vbn}
N 1320 480 1400 480 {lab=vss}
N 1320 510 1320 720 {lab=vss}
C {devices/ipin.sym} 0 480 0 0 {name=p1 lab=in}
C {devices/opin.sym} 1520 350 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 0 620 0 1 {name=p3 lab=fb}
C {devices/ipin.sym} 0 820 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} 0 100 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} 0 860 0 0 {name=p6 lab=vcasn}
C {devices/iopin.sym} 0 0 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 720 0 1 {name=p8 lab=vss}
T {fb: to the blr (sh_in)} 20 630 0 0 0.15 0.15 {}
T {bias inputs, joined by label at the gates} 20 800 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 180 480 3 0 {name=Cc model=cap_cmim w=2.25e-6 l=2.25e-6 m=66 spiceprefix=X}
T {Cc: 66 units of 2.25 um (8.1 fF), 531 fF.
Cc/Cf1 = 5.3 sets the ToT slope (Cc/Cf1)/I_rec,
0.98-1.92 us/fC over corners (row 0.5-2.0)} 110 520 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 560 220 1 0 {name=Cf2 model=cap_cmim w=2.15e-6 l=2.15e-6 m=2 spiceprefix=X}
T {Cf2: 2 units of 2.15 um (7.4 fF), 14.9 fF. Sets the
gain (1/Cf2), tau_d with g_b, and the blr loop's
crossover g_b A_sf/Cf2: one unit (10.6 fF) left 31-38
deg of margin; 2.25 um units left the gain 2 % inside
its row at slow_hot (R12). A unit beside Cc's, the
pair in the array's centre} 460 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=Mld l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {Mld: 5u/2u, 1.25 uA from the vbp reference
(4u/2u, same L): Min's gm +20 % takes the
integration pole up, +2.7 deg of blr margin
(R12); uncascoded (DR-6) so sh_x can rise
to about vdd - 0.1 V} 820 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 340 0 0 {name=Mcas l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 640 340 0 0 {name=l1 lab=vcasn}
T {Mcas: 2u/0.5u on vcasn: holds Min's drain
at about 0.22 V, raises the output resistance
so the loop gain on Cf2 stays high} 540 390 0 1 0.15 0.15 {}
C {devices/lab_wire.sym} 720 410 0 0 {name=l2 lab=nc}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 480 0 0 {name=Min l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Min: 2u/2u at 1.25 uA: moderate inversion, gm about
24 uS keeps Cx small; VGS about 0.29 V puts fb above
the blr sink's compliance; 4 um2 gate, negligible
gate current} 820 520 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1060 220 0 0 {name=l3 lab=shx}
C {sg13g2_pr/cap_cmim.sym} 900 320 0 0 {name=Cx model=cap_cmim w=13.5e-6 l=13.5e-6 m=1 spiceprefix=X}
T {Cx: 13.5 um, 275 fF on sh_x, the integration
pole: sets the peaking at the fast corners
(row >= 0.8 us) against the blr loop's phase
margin (row >= 45 deg), which falls as Cx rises;
14.5 um left 47.9 deg with Cf2 2.25 um (R12)} 1000 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=Msf l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Msf: 1u/2u follower at 1 uA: VGS about 0.32 V
at typ, 0.39 V at slow_cold with body effect;
sh_x's baseline 0.45 V keeps Mcas saturated;
saturated out 0.61 V at slow_cold} 1420 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 480 0 0 {name=Msk l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 480 0 0 {name=l4 lab=vbn}
T {Msk: 2u/2u = the vbn reference,
1 uA follower bias} 1420 500 0 0 0.15 0.15 {}
T {Wire loads (R6): Cw_fb, Cw_shx, Cw_out and Cw_nc estimate the route of a plausible floorplan at about 0.15 fF/um
to the substrate (vss); a drawn leaf loses them with its schematic (the extraction brings its own).} 0 -90 0 0 0.2 0.2 {}
N 260 620 260 650 {lab=fb}
N 260 710 260 720 {lab=vss}
C {devices/capa.sym} 260 680 0 0 {name=Cw_fb m=1 value=12f}
T {Cw_fb: ~80 um of route at 0.15 fF/um, 12 fF:
Cc's plates, Min, Cf2 and the blr's M5, M8, Mps} 20 660 0 0 0.15 0.15 {}
N 820 220 820 250 {lab=shx}
C {devices/capa.sym} 820 280 0 0 {name=Cw_shx m=1 value=7.5f}
C {devices/lab_pin.sym} 820 310 0 1 {name=l5 lab=vss}
T {Cw_shx: ~50 um of route at 0.15 fF/um,
7.5 fF: Mld, Mcas, Cf2, Cx, Msf's gate} 1000 350 0 0 0.15 0.15 {}
N 1460 350 1460 380 {lab=out}
C {devices/capa.sym} 1460 410 0 0 {name=Cw_out m=1 value=15f}
C {devices/lab_pin.sym} 1460 440 0 1 {name=l6 lab=vss}
T {Cw_out: ~100 um of route at 0.15 fF/um, 15 fF:
Msf, Msk, to the blr's sense gate and the
comparator's inp gate} 1540 380 0 0 0.15 0.15 {}
N 720 400 660 400 {lab=nc}
C {devices/capa.sym} 660 430 0 0 {name=Cw_nc m=1 value=1.5f}
C {devices/lab_pin.sym} 660 460 0 0 {name=l7 lab=vss}
T {Cw_nc: ~10 um, 1.5 fF} 620 425 0 1 0.15 0.15 {}
