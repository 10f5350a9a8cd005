v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: weak-inversion beta multiplier (rppd), start-up, filtered vbp/vbn, I.R levels} -400 -520 0 0 0.35 0.35 {}
C {devices/opin.sym} -400 -440 0 0 {name=p1 lab=vbp}
C {devices/opin.sym} -400 -410 0 0 {name=p2 lab=vbn}
C {devices/opin.sym} -400 -380 0 0 {name=p3 lab=vcasp}
C {devices/opin.sym} -400 -350 0 0 {name=p4 lab=vcasn}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=vref}
C {devices/opin.sym} -400 -290 0 0 {name=p6 lab=vrefc}
C {devices/opin.sym} -400 -260 0 0 {name=p7 lab=vcl}
C {devices/iopin.sym} -400 -230 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=pg}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {MP1: core diode = the vbp reference 4u/2u at I_u} 70 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=pg}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=ng}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {MP2: core mirror 1:1} 490 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=ng}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=ng}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {MN2: core diode = the vbn reference 2u/2u at I_u} 910 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MN1 l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=pg}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=ng}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=ns}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {MN1: 8x MN2 (K=8), weak inversion: I R = n Ut ln 8} 1330 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RS w=0.5e-6 l=194.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=l17 lab=ns}
C {devices/lab_pin.sym} 1680 30 0 1 {name=l18 lab=vss}
T {RS: 100k rppd sets I_u = 1 uA (I ~ T/R)} 1750 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MS1 l=150u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l21 lab=su}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l22 lab=vdd}
T {MS1: always-on weak pull-up (~40 nA), long so it costs little} 2170 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l23 lab=su}
C {devices/lab_pin.sym} -20 260 0 0 {name=l24 lab=ng}
C {devices/lab_pin.sym} 20 290 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 20 260 0 1 {name=l26 lab=vss}
T {MS2: pulls su low once ng is up (sinks >> MS1 at every corner)} 70 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 1 {name=l27 lab=pg}
C {devices/lab_pin.sym} 400 260 0 0 {name=l28 lab=su}
C {devices/lab_pin.sym} 440 290 0 1 {name=l29 lab=ng}
C {devices/lab_pin.sym} 440 260 0 1 {name=l30 lab=vss}
T {MS3: kick: pg->ng while su is high; Vgs = -ng when running, off even at fast_hot} 490 200 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 260 0 0 {name=RFP w=0.5e-6 l=972.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 230 0 1 {name=l31 lab=pg}
C {devices/lab_pin.sym} 840 290 0 1 {name=l32 lab=vbp}
T {RFP: 500k filter: loads' gate current (<100 pA) x R < 50 uV} 910 200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 260 0 0 {name=CFP model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l34 lab=vbp}
T {CFP: 10 pF to vdd: ~30 kHz corner} 1330 200 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1680 260 0 0 {name=RFN w=0.5e-6 l=972.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 230 0 1 {name=l35 lab=ng}
C {devices/lab_pin.sym} 1680 290 0 1 {name=l36 lab=vbn}
T {RFN: 500k filter, as RFP} 1750 200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 260 0 0 {name=CFN model=cap_cmim w=81.65e-6 l=81.65e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l37 lab=vbn}
C {devices/lab_pin.sym} 2100 290 0 1 {name=l38 lab=vss}
T {CFN: 10 pF: ~30 kHz corner} 2170 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPA l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} -20 520 0 0 {name=l40 lab=pg}
C {devices/lab_pin.sym} 20 550 0 1 {name=l41 lab=vrefc}
C {devices/lab_pin.sym} 20 520 0 1 {name=l42 lab=vdd}
T {MPA: I_u into the vrefc/vcasn string} 70 460 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 520 0 0 {name=RA w=0.5e-6 l=408.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 490 0 1 {name=l43 lab=vrefc}
C {devices/lab_pin.sym} 420 550 0 1 {name=l44 lab=vcasn}
T {RA: 210k: vrefc = vcasn + I_u RA} 490 460 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 520 0 0 {name=RB w=0.5e-6 l=554.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 490 0 1 {name=l45 lab=vcasn}
C {devices/lab_pin.sym} 840 550 0 1 {name=l46 lab=nd}
T {RB: 285k: vcasn = V_GS(vbn) + ~0.25 V} 910 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=MND l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l47 lab=nd}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l48 lab=nd}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1280 520 0 1 {name=l50 lab=vss}
T {MND: diode = the vbn reference: V_GS(vbn)} 1330 460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1680 520 0 0 {name=CRC model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 490 0 1 {name=l51 lab=vrefc}
C {devices/lab_pin.sym} 1680 550 0 1 {name=l52 lab=vss}
T {CRC: 2 pF decoupling} 1750 460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 520 0 0 {name=CCN model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 490 0 1 {name=l53 lab=vcasn}
C {devices/lab_pin.sym} 2100 550 0 1 {name=l54 lab=vss}
T {CCN: 2 pF decoupling} 2170 460 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=RCP w=0.5e-6 l=291.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 750 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 0 810 0 1 {name=l56 lab=xcp}
T {RCP: 150k: ~0.15 V = V_SD of the csa input device} 70 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=MPR l=4u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 750 0 1 {name=l57 lab=xcp}
C {devices/lab_pin.sym} 400 780 0 0 {name=l58 lab=vcasp}
C {devices/lab_pin.sym} 440 810 0 1 {name=l59 lab=vcasp}
C {devices/lab_pin.sym} 440 780 0 1 {name=l60 lab=vdd}
T {MPR: replica of the csa cascode 320u/4u at 32 I_u} 490 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=MNCP l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 750 0 1 {name=l61 lab=vcasp}
C {devices/lab_pin.sym} 820 780 0 0 {name=l62 lab=ng}
C {devices/lab_pin.sym} 860 810 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 860 780 0 1 {name=l64 lab=vss}
T {MNCP: I_u sink} 910 720 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 780 0 0 {name=CCP model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 750 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1260 810 0 1 {name=l66 lab=vcasp}
T {CCP: 2 pF decoupling to vdd} 1330 720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 780 0 0 {name=MPV l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 750 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1660 780 0 0 {name=l68 lab=pg}
C {devices/lab_pin.sym} 1700 810 0 1 {name=l69 lab=vcl}
C {devices/lab_pin.sym} 1700 780 0 1 {name=l70 lab=vdd}
T {MPV: I_u into the vref string} 1750 720 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 780 0 0 {name=RCL w=0.5e-6 l=431.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 750 0 1 {name=l71 lab=vcl}
C {devices/lab_pin.sym} 2100 810 0 1 {name=l72 lab=vref}
T {RCL: 222k: vcl = vref + ~0.2 V} 2170 720 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=RREF w=0.5e-6 l=281.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1010 0 1 {name=l73 lab=vref}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l74 lab=vss}
T {RREF: 145k: vref ~0.13 V} 70 980 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 1040 0 0 {name=CRF model=cap_cmim w=36.51e-6 l=36.51e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1010 0 1 {name=l75 lab=vref}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l76 lab=vss}
T {CRF: 2 pF decoupling} 490 980 0 0 0.15 0.15 {}
