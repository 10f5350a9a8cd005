v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: weak-inversion beta multiplier (rppd), start-up, filtered vbp/vbn, I.R levels} 0 -260 0 0 0.35 0.35 {}
T {Core (MP1, MP2, MN1, MN2, RS): I_u = n U_T ln(8) / RS = 1 uA, PTAT over R. pg and ng are mirrored into the branches
on the left (pg: vref/vcl, vcasn, vbp) and on the right (ng: start-up, vbn, vrefc, vcasp).
vrefc (csa_out's DC level) hangs from VDD by I_u RX: the csa's PMOS side (M1 at I_u RCP, M2 near weak inversion)
needs a PTAT voltage under VDD, and at 1.08 V the NMOS side below csa_out still has >= 0.25 V for a 20 fC swing. A
vrefc built up from ground (V_GS + I_u R, PTAT) rose to 0.75 V at slow_hot and squeezed M2 out of saturation there.} 0 -200 0 0 0.2 0.2 {}
N 0 0 2520 0 {lab=vdd}
N 0 960 2520 960 {lab=vss}
N 180 220 1120 220 {lab=pg}
N 120 90 120 0 {lab=vdd}
N 120 120 80 120 {lab=vdd}
N 80 120 80 0 {lab=vdd}
N 160 120 180 120 {lab=pg}
N 180 120 180 220 {lab=pg}
N 120 150 120 330 {lab=vcl}
N 120 260 300 260 {lab=vcl}
N 120 390 120 500 {lab=vref}
N 120 460 300 460 {lab=vref}
N 260 460 260 530 {lab=vref}
N 120 560 120 960 {lab=vss}
N 260 590 260 960 {lab=vss}
N 520 90 520 0 {lab=vdd}
N 520 120 480 120 {lab=vdd}
N 480 120 480 0 {lab=vdd}
N 560 120 580 120 {lab=pg}
N 580 120 580 220 {lab=pg}
N 520 150 520 360 {lab=vcasn}
N 520 300 700 300 {lab=vcasn}
N 660 300 660 530 {lab=vcasn}
N 660 590 660 960 {lab=vss}
N 520 420 520 730 {lab=nd}
N 560 760 580 760 {lab=nd}
N 580 760 580 700 {lab=nd}
N 580 700 520 700 {lab=nd}
N 520 790 520 960 {lab=vss}
N 520 760 480 760 {lab=vss}
N 480 760 480 960 {lab=vss}
N 840 190 840 220 {lab=pg}
N 840 130 980 130 {lab=vbp}
N 940 90 940 130 {lab=vbp}
N 940 30 940 0 {lab=vdd}
N 1120 90 1120 0 {lab=vdd}
N 1120 120 1080 120 {lab=vdd}
N 1080 120 1080 0 {lab=vdd}
N 1400 90 1400 0 {lab=vdd}
N 1400 120 1440 120 {lab=vdd}
N 1440 120 1440 0 {lab=vdd}
N 1160 120 1360 120 {lab=pg}
N 1200 120 1200 190 {lab=pg}
N 1200 190 1120 190 {lab=pg}
N 1120 150 1120 730 {lab=pg}
N 1400 150 1400 730 {lab=ng}
N 1160 760 1360 760 {lab=ng}
N 1340 760 1340 690 {lab=ng}
N 1340 690 1400 690 {lab=ng}
N 1120 790 1120 830 {lab=ns}
N 1120 890 1120 960 {lab=vss}
N 1120 760 1080 760 {lab=vss}
N 1080 760 1080 960 {lab=vss}
N 1400 790 1400 960 {lab=vss}
N 1400 760 1440 760 {lab=vss}
N 1440 760 1440 960 {lab=vss}
N 1250 410 1250 360 {lab=pg}
N 1250 360 1120 360 {lab=pg}
N 1250 470 1250 520 {lab=ng}
N 1250 520 1400 520 {lab=ng}
N 1250 440 1330 440 {lab=vss}
N 1580 560 1190 560 {lab=su}
N 1190 560 1190 440 {lab=su}
N 1190 440 1210 440 {lab=su}
N 1400 660 2300 660 {lab=ng}
N 1580 90 1580 0 {lab=vdd}
N 1540 120 1520 120 {lab=vss}
N 1580 120 1620 120 {lab=vdd}
N 1620 120 1620 0 {lab=vdd}
N 1580 150 1580 730 {lab=su}
N 1540 760 1520 760 {lab=ng}
N 1520 760 1520 660 {lab=ng}
N 1580 790 1580 960 {lab=vss}
N 1580 760 1620 760 {lab=vss}
N 1620 760 1620 960 {lab=vss}
N 1760 690 1760 660 {lab=ng}
N 1760 750 1760 790 {lab=vbn}
N 1760 790 1900 790 {lab=vbn}
N 1860 790 1860 820 {lab=vbn}
N 1860 880 1860 960 {lab=vss}
N 2060 30 2060 0 {lab=vdd}
N 2060 90 2060 730 {lab=vrefc}
N 2160 110 2160 0 {lab=vdd}
N 2160 170 2160 200 {lab=vrefc}
N 2160 200 2060 200 {lab=vrefc}
N 2060 300 2200 300 {lab=vrefc}
N 2020 760 2000 760 {lab=ng}
N 2000 760 2000 660 {lab=ng}
N 2060 790 2060 960 {lab=vss}
N 2060 760 2100 760 {lab=vss}
N 2100 760 2100 960 {lab=vss}
N 2360 30 2360 0 {lab=vdd}
N 2360 90 2360 190 {lab=xcp}
N 2360 220 2400 220 {lab=vdd}
N 2400 220 2400 0 {lab=vdd}
N 2320 220 2300 220 {lab=vcasp}
N 2300 220 2300 290 {lab=vcasp}
N 2300 290 2360 290 {lab=vcasp}
N 2360 250 2360 730 {lab=vcasp}
N 2480 110 2480 0 {lab=vdd}
N 2480 170 2480 360 {lab=vcasp}
N 2480 360 2360 360 {lab=vcasp}
N 2360 420 2520 420 {lab=vcasp}
N 2320 760 2300 760 {lab=ng}
N 2300 760 2300 660 {lab=ng}
N 2360 790 2360 960 {lab=vss}
N 2360 760 2400 760 {lab=vss}
N 2400 760 2400 960 {lab=vss}
C {devices/opin.sym} 980 130 0 0 {name=p1 lab=vbp}
C {devices/opin.sym} 1900 790 0 0 {name=p2 lab=vbn}
C {devices/opin.sym} 2520 420 0 0 {name=p3 lab=vcasp}
C {devices/opin.sym} 700 300 0 0 {name=p4 lab=vcasn}
C {devices/opin.sym} 300 460 0 0 {name=p5 lab=vref}
C {devices/opin.sym} 2200 300 0 0 {name=p6 lab=vrefc}
C {devices/opin.sym} 300 260 0 0 {name=p7 lab=vcl}
C {devices/iopin.sym} 0 0 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} 0 960 0 1 {name=p9 lab=vss}
C {devices/lab_wire.sym} 760 220 0 0 {name=l1 lab=pg}
C {devices/lab_wire.sym} 1900 660 0 0 {name=l2 lab=ng}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 120 0 1 {name=MPV l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPV: I_u into
the vref string} 200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 120 360 0 0 {name=RCL w=0.5e-6 l=431.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {RCL: 222k:
vcl = vref + ~0.2 V} 200 330 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 120 530 0 0 {name=RREF w=0.5e-6 l=281.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {RREF: 145k: vref ~0.13 V} 20 620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 560 0 0 {name=CRF model=cap_cmim w=25.82e-6 l=25.82e-6 m=2 spiceprefix=X}
T {CRF: 2 pF decoupling (2 units of
25.82 um: the kit's cmim generator
draws 30 um at most)} 280 620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 120 0 1 {name=MPA l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPA: I_u into
the vcasn string} 600 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 520 390 0 0 {name=RB w=0.5e-6 l=554.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {RB: 285k: vcasn =
V_GS(vbn) + ~0.25 V} 540 440 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 520 620 0 0 {name=l3 lab=nd}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 760 0 1 {name=MND l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MND: diode = the vbn
reference: V_GS(vbn)} 530 820 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 660 560 0 0 {name=CCN model=cap_cmim w=25.82e-6 l=25.82e-6 m=2 spiceprefix=X}
T {CCN: 2 pF decoupling (2 units,
as CRF)} 680 620 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 160 2 0 {name=RFP w=0.5e-6 l=972.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {RFP: 500k filter: the loads' gate
current (<100 pA) x R < 50 uV} 760 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 940 60 2 0 {name=CFP model=cap_cmim w=25.82e-6 l=25.82e-6 m=10 spiceprefix=X}
T {CFP: 10 pF to vdd:
~30 kHz corner (10 units of
25.82 um: one MIM may hold
5625 um2 at most, MIM.g)} 990 150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 120 0 1 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP1: core diode = the vbp
reference 4u/2u at I_u} 1140 235 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 120 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP2: core mirror 1:1} 1260 285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1230 440 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1330 440 0 1 {name=l4 lab=vss}
T {MS3: kick: pg->ng while su is high;
Vgs = -ng when running, off even
at fast_hot} 1135 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 760 0 1 {name=MN1 l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN1: 8x MN2 (K=8), weak
inversion: I R = n Ut ln 8} 1050 690 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 760 0 0 {name=MN2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN2: core diode = the vbn
reference 2u/2u at I_u} 1180 820 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1120 810 0 0 {name=l5 lab=ns}
C {sg13g2_pr/rppd.sym} 1120 860 0 0 {name=RS w=0.5e-6 l=194.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {RS: 100k rppd sets
I_u = 1 uA (I ~ T/R)} 1050 860 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 120 0 0 {name=MS1 l=150u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l6 lab=vss}
T {MS1: always-on weak pull-up
(~40 nA), long so it costs little} 1660 165 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1580 400 0 0 {name=l7 lab=su}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 760 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MS2: pulls su low once ng is
up (sinks >> MS1 at every corner)} 1640 820 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1760 720 0 0 {name=RFN w=0.5e-6 l=972.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {RFN: 500k filter, as RFP} 1690 625 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1860 850 0 0 {name=CFN model=cap_cmim w=25.82e-6 l=25.82e-6 m=10 spiceprefix=X}
T {CFN: 10 pF:
~30 kHz corner (10 units, as CFP)} 1880 900 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2060 60 0 0 {name=RX w=0.5e-6 l=690.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {RX: 355k: vrefc = VDD - I_u RX, PTAT below
VDD like the csa's PMOS side needs (I_u RCP
+ M2's V_SD): 0.40 V at slow_hot (vrefc 0.68),
0.31 V at slow_cold (0.77), 0.41 V at typ} 2030 20 0 1 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2160 140 2 0 {name=CRC model=cap_cmim w=25.82e-6 l=25.82e-6 m=2 spiceprefix=X}
T {CRC: 2 pF decoupling to vdd
(vrefc is VDD-referenced; 2 units, as CRF)} 2080 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 760 0 0 {name=MNR l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNR: I_u sink of the vrefc branch
(V_DS = vrefc >= 0.7 V)} 2120 820 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2360 60 0 0 {name=RCP w=0.5e-6 l=311.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {RCP: 160k: V_SD of the csa input device
= I_u RCP, PTAT like its V_DSsat (~4 U_T):
0.12 V at slow_cold, 0.16-0.17 V at typ
and slow_hot} 2540 40 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 2360 150 0 0 {name=l8 lab=xcp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 220 0 0 {name=MPR l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPR: replica of the csa cascode
256u/2u at ~35 uA (8u/2u at I_u: same
density and L), so n1 = VDD - I_u RCP} 2540 200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2480 140 2 0 {name=CCP model=cap_cmim w=25.82e-6 l=25.82e-6 m=2 spiceprefix=X}
T {CCP: 2 pF decoupling to vdd (2 units, as CRF)} 2500 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 760 0 0 {name=MNCP l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNCP: I_u sink} 2420 820 0 0 0.15 0.15 {}
