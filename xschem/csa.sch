v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {csa: PMOS-input simple-cascode charge-sensitive amplifier; ~100 pA reset pair, nA leakage-compensation integrator} 0 -400 0 0 0.35 0.35 {}
T {DC feedback in two paths, both at nA levels so that the operating point is well conditioned:
reset: NMOS pair at ~20 nA, its out-side current divided 1:100 by a PMOS mirror into in: ~100 pA at balance, 0 to ~200 pA,
  so a pulse is restored by at most ~100 pA (Cf1 discharged at ~1 mV/us);
leakage: an integrating OTA at ~2 nA into a cmim (CINT) drives a degenerated PMOS V-I converter whose current, divided 50:1
  by an NMOS mirror, sinks the input's gate current from in (range 0 to > 2x the fast_hot gate current). Its gain is kept low
  (V-I degenerated, OTA at nA) so that the slow loop is well damped against the reset path's ~1.5 nS. The OTA's output is folded
  (symmetrical OTA) so that vint may sit wherever the V-I needs it at every corner; its NMOS mirror is long and narrow because
  sg13_lv NMOS of a few um leak nA at VGS = 0 at fast_hot.
Headroom at 1.08 V: vrefc = VDD - I_u RX (bias) leaves M1 I_u RCP (~4 U_T + margin, PTAT) and M2 ~0.1 V above its V_DSsat at
both slow corners; the cascoded NMOS load below out keeps >= 0.25 V for a 20 fC swing. Every node of the DC loop carries >= ~1 nA
except MA4 (~75 pA into in), so Newton finds the operating point.} 0 -340 0 0 0.2 0.2 {}
T {Amplifier: in to out} 0 -60 0 0 0.3 0.3 {}
N 0 0 1600 0 {lab=vdd}
N 0 1000 1600 1000 {lab=vss}
N 0 380 620 380 {lab=in}
N 300 140 300 380 {lab=in}
N 300 140 860 140 {lab=in}
N 0 240 170 240 {lab=cal}
N 230 240 300 240 {lab=in}
N 680 380 900 380 {lab=out}
N 900 110 900 0 {lab=vdd}
N 900 140 930 140 {lab=vdd}
N 930 140 930 60 {lab=vdd}
N 930 60 900 60 {lab=vdd}
N 900 170 900 270 {lab=n1}
N 900 220 1060 220 {lab=n1}
N 1060 280 1060 320 {lab=vss}
N 900 300 1000 300 {lab=vdd}
N 860 300 730 300 {lab=vcs}
N 800 210 800 190 {lab=vdd}
N 800 270 800 300 {lab=vcs}
N 900 330 900 490 {lab=out}
N 900 380 1600 380 {lab=out}
N 900 520 860 520 {lab=vss}
N 1080 430 1080 410 {lab=vdd}
N 1080 460 1110 460 {lab=vdd}
N 1110 460 1110 410 {lab=vdd}
N 1110 410 1080 410 {lab=vdd}
N 1040 460 1020 460 {lab=vbp}
N 1080 490 1080 590 {lab=g4}
N 940 520 1080 520 {lab=g4}
N 1080 650 1080 1000 {lab=vss}
N 1080 620 1120 620 {lab=vss}
N 1120 620 1120 1000 {lab=vss}
N 900 550 900 730 {lab=nc}
N 900 620 1040 620 {lab=nc}
N 900 790 900 1000 {lab=vss}
N 900 760 940 760 {lab=vss}
N 940 760 940 1000 {lab=vss}
N 580 530 580 510 {lab=vdd}
N 580 560 610 560 {lab=vdd}
N 610 560 610 510 {lab=vdd}
N 610 510 580 510 {lab=vdd}
N 540 560 520 560 {lab=vbp}
N 580 590 580 730 {lab=nbd}
N 540 760 520 760 {lab=nbd}
N 520 760 520 700 {lab=nbd}
N 520 700 580 700 {lab=nbd}
N 580 790 580 1000 {lab=vss}
N 580 760 620 760 {lab=vss}
N 620 760 620 1000 {lab=vss}
N 580 650 670 650 {lab=nbd}
N 730 650 780 650 {lab=nbf}
N 780 650 780 760 {lab=nbf}
N 780 760 860 760 {lab=nbf}
N 780 760 780 820 {lab=nbf}
N 780 880 780 1000 {lab=vss}
C {devices/iopin.sym} 0 380 0 1 {name=p1 lab=in}
C {devices/opin.sym} 1600 380 0 0 {name=p2 lab=out}
C {devices/ipin.sym} 0 240 0 0 {name=p3 lab=cal}
C {devices/ipin.sym} 0 700 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} 0 560 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} 0 740 0 0 {name=p6 lab=vcasn}
C {devices/ipin.sym} 0 600 0 0 {name=p7 lab=vcasp}
C {devices/ipin.sym} 0 640 0 0 {name=p8 lab=vrefc}
C {devices/iopin.sym} 0 0 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} 0 1000 0 1 {name=p10 lab=vss}
T {bias inputs, joined by label;
vbn and vcasn are not used} 20 780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 240 3 0 {name=CINJ model=cap_cmim w=5.774e-6 l=5.774e-6 m=1 spiceprefix=X}
T {CINJ: Cinj 50 fF calibration} 130 280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 650 380 1 0 {name=CF1 model=cap_cmim w=8.165e-6 l=8.165e-6 m=1 spiceprefix=X}
T {CF1: Cf1 100 fF: fixed by
the shaper's Cc/Cf1} 590 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 140 0 0 {name=M1 l=0.5u w=2000u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M1: input, 2000u/0.5u (1000 um2): weak inversion at
~62 uA, gm 1.64 mS at typ for white noise; WL against
1/f, L short for gm and against gate current} 990 70 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 900 200 0 0 {name=l1 lab=n1}
C {sg13g2_pr/rppd.sym} 1060 250 0 0 {name=RB w=2e-6 l=300.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1060 320 0 1 {name=l2 lab=vss}
T {RB: bleed 39k: carries ~27 uA of M1's
current quietly (4kT/R ~2% of M1's noise)} 1240 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 300 0 0 {name=M2 l=2u w=256u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 300 0 1 {name=l3 lab=vdd}
T {M2: cascode at ~35 uA, 256u/2u: W/L 128 for V_DSsat ~0.10-0.14 V
(near weak inversion), so it sits ~0.1 V above it under vrefc at
1.08 V; L=2u for gm2 r_o2; wider gains little more and its Cgs
(~2 pF) kicks vcs through CCS} 1240 290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 300 3 0 {name=RCS w=0.5e-6 l=972.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 670 300 0 0 {name=l4 lab=vcasp}
T {RCS: 500k: filters vcasp (the bias
core's noise, ~19 % of the output noise
unfiltered); gate current only} 420 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 240 0 0 {name=CCS model=cap_cmim w=115.47e-6 l=115.47e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 190 0 0 {name=l5 lab=vdd}
C {devices/lab_wire.sym} 780 300 0 0 {name=l41 lab=vcs}
T {CCS: 20 pF (16 kHz with RCS), > 10x M2's Cgs: n1's
kick through Cgs moves vcs < 10 % (the old 5 pF
made a slow doublet)} 420 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 520 0 1 {name=M4 l=1u w=128u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 520 0 0 {name=l6 lab=vss}
T {M4: load cascode, regulated by MGB (sg13_lv NMOS
r_o is poor even at long L: the booster keeps
R_down >> R_up); wide so out's compliance is
nc + ~0.1 V} 640 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 460 0 0 {name=MGP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 410 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 1020 460 0 0 {name=l8 lab=vbp}
T {MGP: booster load I_u from vbp} 1160 450 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1080 560 0 0 {name=l9 lab=g4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 620 0 0 {name=MGB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MGB: cascode booster: holds nc at
V_GS(I_u) ~0.3 V, above M3's V_DSsat} 1160 640 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 900 680 0 0 {name=l10 lab=nc}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 760 0 0 {name=M3 l=8u w=51.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M3: load sink 32 I_u, moderate inversion
(gm/I ~10, lower gm than M1) and large WL
against thermal and 1/f noise} 980 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 560 0 0 {name=MBP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 510 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 520 560 0 0 {name=l12 lab=vbp}
T {MBP: I_u from vbp, equal to
the bias reference 4u/2u} 330 480 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 580 620 0 0 {name=l13 lab=nbd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 760 0 0 {name=M3D l=8u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M3D: replica diode of
M3 at I_u (1:32)} 380 820 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 650 3 0 {name=RF w=0.5e-6 l=3892e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {RF: filter 2M: corner under
the shaper band; drop = M3
gate current x R < 1 mV} 600 675 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 820 760 0 0 {name=l14 lab=nbf}
C {sg13g2_pr/cap_cmim.sym} 780 850 0 1 {name=CF model=cap_cmim w=115.47e-6 l=115.47e-6 m=1 spiceprefix=X}
T {CF: filter 20 pF cmim} 640 900 0 0 0.15 0.15 {}
T {DC feedback: out to in. Left: the ~100 pA reset (pair MA1/MA2, 1:100 PMOS divider MA3/MA4). Right: the leakage compensation
(symmetrical OTA MB1-MB8 into CINT, V-I converter MVI/RVI, 50:1 sink MND/MNO). MTP/MTD set both tails.} 0 1180 0 0 0.3 0.3 {}
N 0 1300 2260 1300 {lab=vdd}
N 0 2200 2260 2200 {lab=vss}
C {devices/lab_pin.sym} 0 1300 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 0 2200 0 0 {name=l16 lab=vss}
N 200 1390 200 1300 {lab=vdd}
N 200 1420 240 1420 {lab=vdd}
N 240 1420 240 1300 {lab=vdd}
N 160 1420 140 1420 {lab=vbp}
N 200 1450 200 1970 {lab=nt}
N 240 2000 520 2000 {lab=nt}
N 280 2000 280 1900 {lab=nt}
N 280 1900 200 1900 {lab=nt}
N 200 2030 200 2200 {lab=vss}
N 200 2000 160 2000 {lab=vss}
N 160 2000 160 2200 {lab=vss}
N 420 1700 400 1700 {lab=vrefc}
N 460 1670 460 1300 {lab=vdd}
N 460 1730 460 1800 {lab=ta}
N 460 1700 500 1700 {lab=vss}
N 640 1700 620 1700 {lab=out}
N 680 1450 680 1670 {lab=pa}
N 680 1730 680 1800 {lab=ta}
N 680 1700 720 1700 {lab=vss}
N 460 1800 680 1800 {lab=ta}
N 560 1970 560 1800 {lab=ta}
N 560 2030 560 2200 {lab=vss}
N 560 2000 600 2000 {lab=vss}
N 600 2000 600 2200 {lab=vss}
N 680 1390 680 1300 {lab=vdd}
N 680 1420 640 1420 {lab=vdd}
N 640 1420 640 1300 {lab=vdd}
N 720 1420 800 1420 {lab=pa}
N 740 1420 740 1500 {lab=pa}
N 740 1500 680 1500 {lab=pa}
N 840 1390 840 1300 {lab=vdd}
N 840 1420 880 1420 {lab=vdd}
N 880 1420 880 1300 {lab=vdd}
N 840 1450 840 1620 {lab=in}
N 1100 1390 1100 1300 {lab=vdd}
N 1100 1420 1060 1420 {lab=vdd}
N 1060 1420 1060 1300 {lab=vdd}
N 1260 1390 1260 1300 {lab=vdd}
N 1260 1420 1300 1420 {lab=vdd}
N 1300 1420 1300 1300 {lab=vdd}
N 1140 1420 1220 1420 {lab=pb2}
N 1200 1420 1200 1500 {lab=pb2}
N 1200 1500 1260 1500 {lab=pb2}
N 1260 1450 1260 1670 {lab=pb2}
N 1100 1450 1100 1970 {lab=nb}
N 1460 1390 1460 1300 {lab=vdd}
N 1460 1420 1420 1420 {lab=vdd}
N 1420 1420 1420 1300 {lab=vdd}
N 1620 1390 1620 1300 {lab=vdd}
N 1620 1420 1660 1420 {lab=vdd}
N 1660 1420 1660 1300 {lab=vdd}
N 1500 1420 1580 1420 {lab=pb1}
N 1520 1420 1520 1500 {lab=pb1}
N 1520 1500 1460 1500 {lab=pb1}
N 1460 1450 1460 1670 {lab=pb1}
N 1220 1700 1200 1700 {lab=vrefc}
N 1260 1700 1300 1700 {lab=vss}
N 1420 1700 1400 1700 {lab=out}
N 1460 1700 1500 1700 {lab=vss}
N 1260 1730 1260 1800 {lab=tb}
N 1460 1730 1460 1800 {lab=tb}
N 1260 1800 1460 1800 {lab=tb}
N 1360 1970 1360 1800 {lab=tb}
N 1320 2000 1300 2000 {lab=nt}
N 1360 2030 1360 2200 {lab=vss}
N 1360 2000 1400 2000 {lab=vss}
N 1100 2030 1100 2200 {lab=vss}
N 1100 2000 1060 2000 {lab=vss}
N 1060 2000 1060 2200 {lab=vss}
N 1140 2000 1180 2000 {lab=nb}
N 1160 2000 1160 1940 {lab=nb}
N 1160 1940 1100 1940 {lab=nb}
N 1180 2000 1180 2120 {lab=nb}
N 1180 2120 1560 2120 {lab=nb}
N 1560 2120 1560 2000 {lab=nb}
N 1560 2000 1580 2000 {lab=nb}
N 1620 1450 1620 1970 {lab=vint}
N 1620 2030 1620 2200 {lab=vss}
N 1620 2000 1660 2000 {lab=vss}
N 1660 2000 1660 2200 {lab=vss}
N 1760 1390 1760 1300 {lab=vdd}
N 1760 1450 1760 1560 {lab=vint}
N 1620 1560 1920 1560 {lab=vint}
N 1960 1410 1960 1300 {lab=vdd}
N 1960 1470 1960 1530 {lab=xv}
N 1960 1560 2000 1560 {lab=vdd}
N 1960 1590 1960 1970 {lab=nd}
N 1960 2030 1960 2200 {lab=vss}
N 1960 2000 1920 2000 {lab=vss}
N 1920 2000 1920 2200 {lab=vss}
N 2000 2000 2100 2000 {lab=nd}
N 2040 2000 2040 1940 {lab=nd}
N 2040 1940 1960 1940 {lab=nd}
N 2140 1970 2140 1880 {lab=in}
N 2140 2030 2140 2200 {lab=vss}
N 2140 2000 2180 2000 {lab=vss}
N 2180 2000 2180 2200 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 1420 0 0 {name=MTP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 1420 0 0 {name=l17 lab=vbp}
T {MTP: I_u from vbp for MTD} 260 1360 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 200 1700 0 0 {name=l18 lab=nt}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2000 0 1 {name=MTD l=4u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MTD: tail reference diode W/L 10
at I_u, deep weak inversion: one
diode sets both pA-free tails by ratio} 230 2060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1700 0 0 {name=MA2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 1700 0 0 {name=l19 lab=vrefc}
C {devices/lab_pin.sym} 500 1700 0 1 {name=l20 lab=vss}
T {MA2: reset pair,
vrefc side} 300 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1700 0 0 {name=MA1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1700 0 0 {name=l21 lab=out}
C {devices/lab_pin.sym} 720 1700 0 1 {name=l22 lab=vss}
T {MA1: reset pair, out side (weak
inversion at ~6 nA, matched to MA2)} 740 1740 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 520 1800 0 0 {name=l23 lab=ta}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 2000 0 0 {name=MAT l=16u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MAT: reset tail ~12 nA from MTD (ratio
set by simulation: narrow/long devices
carry less than W/L says); nA, so the
pair is well conditioned} 640 1990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1420 0 1 {name=MA3 l=2u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MA3: divider
diode W/L 10} 540 1470 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 680 1600 0 0 {name=l24 lab=pa}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1420 0 0 {name=MA4 l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 840 1620 0 0 {name=l25 lab=in}
T {MA4: divider out W/L 1/16 (~1:100 with the long-L
Vth shift): ~75 pA into in at balance, 0 to ~150 pA:
the <= ~100 pA reset; small gate (10 um2) against
tunnelling shot noise at in} 860 1500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1420 0 1 {name=MB6 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MB6: 1:1, MB2's
current to MB7} 940 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1420 0 0 {name=MB5 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MB5: vrefc-side
diode, as MB3} 1280 1510 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1260 1600 0 0 {name=l26 lab=pb2}
C {devices/lab_wire.sym} 1100 1800 0 0 {name=l27 lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1700 0 0 {name=MB2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 1700 0 0 {name=l28 lab=vrefc}
C {devices/lab_pin.sym} 1300 1700 0 1 {name=l29 lab=vss}
T {MB2: integrator
pair, vrefc side} 1130 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1420 0 1 {name=MB3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MB3: folded output (symmetrical OTA), so vint may sit anywhere from ~0.1 V
to VDD-0.1 V at every corner: out-side diode, L=4u for r_o} 1320 1230 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1460 1600 0 0 {name=l30 lab=pb1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1420 0 0 {name=MB4 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MB4: 1:1, sources MB1's
current into vint} 1680 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1700 0 0 {name=MB1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 1700 0 0 {name=l31 lab=out}
C {devices/lab_pin.sym} 1500 1700 0 1 {name=l32 lab=vss}
T {MB1: integrator pair, out side
(weak inversion at ~1 nA)} 1480 1740 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1320 1800 0 0 {name=l33 lab=tb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 2000 0 0 {name=MBT l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 2000 0 0 {name=l34 lab=nt}
C {devices/lab_pin.sym} 1400 2000 0 1 {name=l40 lab=vss}
T {MBT: integrator tail ~2 nA from MTD: gm ~30 nS
into CINT, slow enough (zero ~100 Hz) to be
damped by the reset's ~1.5 nS} 1200 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2000 0 1 {name=MB7 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MB7: NMOS diode of the folded branch,
W/L 1/67: a 2u/4u NMOS leaks ~4 nA at
VGS=0 at fast_hot, this ~0.1 nA} 860 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=MB8 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MB8: 1:1 with MB7 (same leakage
argument), sinks MB2's current from
vint: out < vrefc lowers vint,
raising the sink} 1680 2040 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1620 1760 0 0 {name=l35 lab=vint}
C {sg13g2_pr/cap_cmim.sym} 1760 1420 0 0 {name=CINT model=cap_cmim w=115.47e-6 l=115.47e-6 m=1 spiceprefix=X}
T {CINT: integrator 20 pF cmim to vdd (the V-I's
reference): zero of the slow loop well under
the reset's ~15 kHz} 1680 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1960 1440 0 0 {name=RVI w=0.5e-6 l=972.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {RVI: 500k: caps the V-I's gm at 2 uS, so
the sink's gm <= 40 nS at every corner} 2140 1400 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1960 1500 0 0 {name=l36 lab=xv}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 1560 0 0 {name=MVI l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 1560 0 1 {name=l37 lab=vdd}
T {MVI: V-I converter, degenerated by RVI:
I = (VDD - vint - V_SG)/RVI, 0 to ~0.5 uA} 2060 1600 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1960 1800 0 0 {name=l38 lab=nd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 2000 0 1 {name=MND l=2u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MND: sink mirror
diode W/L 7.5} 1790 1900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 2000 0 0 {name=MNO l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2140 1880 0 1 {name=l39 lab=in}
T {MNO: sink W/L 0.15 (1:50 by W/L, ~1:100 measured): takes
the input's gate current (0.5-5 nA) from in; capacity
> 2.5x the fast_hot gate current; tiny, so little
capacitance and tunnelling at in} 2220 1920 0 0 0.15 0.15 {}
T {Wire loads (R6): the Cw_* capacitors estimate the route of a plausible floorplan at about 0.15 fF/um to vss:
M1 (2000u in 20 fingers of 100u, a block about 30 x 100 um) makes n1 and out long; the DC-loop devices sit
in a small block beside it. A drawn leaf loses them with its schematic (the extraction brings its own).} 0 -140 0 0 0.2 0.2 {}
N 1400 380 1400 410 {lab=out}
C {devices/capa.sym} 1400 440 0 0 {name=Cw_out m=1 value=30f}
C {devices/lab_pin.sym} 1400 470 0 1 {name=l42 lab=vss}
T {Cw_out: ~200 um of route at 0.15 fF/um, 30 fF: M2's drain
bus, M4, CF1 at M1's gate side (M1 is 20 fingers of 100u),
the DC-loop pair gates (MA1, MB1) and the output pin} 1420 490 0 0 0.15 0.15 {}
C {devices/capa.sym} 980 250 0 0 {name=Cw_n1 m=1 value=22.5f}
C {devices/lab_pin.sym} 980 280 0 1 {name=l43 lab=vss}
T {Cw_n1: ~150 um of route at 0.15 fF/um, 22.5 fF:
M1's drain bus over its 20 fingers, M2, RB} 1240 180 0 0 0.15 0.15 {}
N 1080 540 1180 540 {lab=g4}
C {devices/capa.sym} 1180 570 0 0 {name=Cw_g4 m=1 value=6f}
C {devices/lab_pin.sym} 1180 600 0 1 {name=l44 lab=vss}
T {Cw_g4: ~40 um, 6 fF: MGP,
MGB, M4's gate} 1260 560 0 0 0.15 0.15 {}
N 1620 1700 1700 1700 {lab=vint}
C {devices/capa.sym} 1700 1730 0 0 {name=Cw_vint m=1 value=4.5f}
C {devices/lab_pin.sym} 1700 1760 0 1 {name=l45 lab=vss}
T {Cw_vint: ~30 um, 4.5 fF (CINT 20 pF)} 1720 1780 0 0 0.15 0.15 {}
N 680 1540 740 1540 {lab=pa}
C {devices/capa.sym} 740 1570 0 0 {name=Cw_pa m=1 value=6f}
C {devices/lab_pin.sym} 740 1600 0 1 {name=l46 lab=vss}
T {Cw_pa: ~40 um, 6 fF: MA3, MA4's gate} 700 1640 0 0 0.15 0.15 {}
N 1460 1560 1530 1560 {lab=pb1}
C {devices/capa.sym} 1530 1590 0 0 {name=Cw_pb1 m=1 value=3f}
C {devices/lab_pin.sym} 1530 1620 0 1 {name=l47 lab=vss}
T {Cw_pb1: 20 um, 3 fF} 1470 1640 0 0 0.15 0.15 {}
N 1260 1560 1330 1560 {lab=pb2}
C {devices/capa.sym} 1330 1590 0 0 {name=Cw_pb2 m=1 value=3f}
C {devices/lab_pin.sym} 1330 1620 0 1 {name=l48 lab=vss}
T {Cw_pb2: 20 um, 3 fF} 1270 1640 0 0 0.15 0.15 {}
N 1100 1700 1030 1700 {lab=nb}
C {devices/capa.sym} 1030 1730 0 0 {name=Cw_nb m=1 value=3f}
C {devices/lab_pin.sym} 1030 1760 0 0 {name=l49 lab=vss}
T {Cw_nb: 20 um, 3 fF} 960 1790 0 0 0.15 0.15 {}
N 1960 1720 2040 1720 {lab=nd}
C {devices/capa.sym} 2040 1750 0 0 {name=Cw_nd m=1 value=6f}
C {devices/lab_pin.sym} 2040 1780 0 1 {name=l50 lab=vss}
T {Cw_nd: ~40 um, 6 fF: MVI, MND, MNO's gate} 2060 1800 0 0 0.15 0.15 {}
N 620 1800 620 1830 {lab=ta}
C {devices/capa.sym} 620 1860 0 0 {name=Cw_ta m=1 value=1.5f}
C {devices/lab_pin.sym} 620 1890 0 1 {name=l51 lab=vss}
T {Cw_ta: 10 um, 1.5 fF} 640 1910 0 0 0.15 0.15 {}
N 1420 1800 1420 1830 {lab=tb}
C {devices/capa.sym} 1420 1860 0 0 {name=Cw_tb m=1 value=1.5f}
C {devices/lab_pin.sym} 1420 1890 0 1 {name=l52 lab=vss}
T {Cw_tb: 10 um, 1.5 fF} 1440 1905 0 0 0.15 0.15 {}
