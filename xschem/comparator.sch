v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: continuous-time, two stages and an output inverter; out is high while inp > inn} 0 -200 0 0 0.35 0.35 {}
T {Hysteresis by positive feedback: while out is high, MHS and MH pull I_h out of the diode side (n1a),
so out falls only when inp < inn - V_hys; the rising trip stays at inn.} 0 -140 0 0 0.2 0.2 {}
N 0 0 1240 0 {lab=vdd}
N 0 800 1240 800 {lab=vss}
N 0 80 480 80 {lab=vbp}
N 520 50 520 0 {lab=vdd}
N 520 80 560 80 {lab=vdd}
N 560 80 560 0 {lab=vdd}
N 520 110 520 160 {lab=tail}
N 400 160 680 160 {lab=tail}
N 0 260 360 260 {lab=inp}
N 400 230 400 160 {lab=tail}
N 400 260 440 260 {lab=tail}
N 440 260 440 160 {lab=tail}
N 400 290 400 610 {lab=n1a}
N 400 670 400 800 {lab=vss}
N 400 640 360 640 {lab=vss}
N 360 640 360 800 {lab=vss}
N 440 640 600 640 {lab=n1a}
N 480 640 480 560 {lab=n1a}
N 480 560 400 560 {lab=n1a}
N 600 260 580 260 {lab=inn}
N 640 230 640 160 {lab=tail}
N 640 260 680 260 {lab=tail}
N 680 260 680 160 {lab=tail}
N 640 290 640 610 {lab=n1}
N 640 670 640 800 {lab=vss}
N 640 640 680 640 {lab=vss}
N 680 640 680 800 {lab=vss}
N 180 470 160 470 {lab=out}
N 220 440 220 400 {lab=n1a}
N 220 400 400 400 {lab=n1a}
N 220 470 260 470 {lab=vss}
N 260 470 260 800 {lab=vss}
N 220 500 220 610 {lab=h}
N 0 640 180 640 {lab=vbn}
N 220 640 260 640 {lab=vss}
N 220 670 220 800 {lab=vss}
N 880 70 880 0 {lab=vdd}
N 840 100 820 100 {lab=vbp}
N 880 100 920 100 {lab=vdd}
N 920 100 920 0 {lab=vdd}
N 880 130 880 530 {lab=n2}
N 640 560 840 560 {lab=n1}
N 880 590 880 800 {lab=vss}
N 880 560 920 560 {lab=vss}
N 920 560 920 800 {lab=vss}
N 880 350 1000 350 {lab=n2}
N 1000 260 1000 440 {lab=n2}
N 1000 260 1040 260 {lab=n2}
N 1000 440 1040 440 {lab=n2}
N 1080 230 1080 0 {lab=vdd}
N 1080 260 1120 260 {lab=vdd}
N 1120 260 1120 0 {lab=vdd}
N 1080 290 1080 410 {lab=out}
N 1080 350 1240 350 {lab=out}
N 1080 470 1080 800 {lab=vss}
N 1080 440 1120 440 {lab=vss}
N 1120 440 1120 800 {lab=vss}
C {devices/ipin.sym} 0 260 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 580 260 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 1240 350 0 0 {name=p3 lab=out}
C {devices/ipin.sym} 0 640 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} 0 80 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} 0 0 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 800 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 80 0 0 {name=MT l=2u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MT: 12u/2u, 3 fingers of the
4u reference: I_t = 3 uA} 250 95 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 600 160 0 0 {name=l1 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 260 0 0 {name=M1 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M1: input pair 8u/1u, bulk at tail (own n-well):
Vsg ~0.35-0.4 V leaves the tail headroom for
inputs to 0.5 V at 1.08 V; 8 um2 against offset
(2.4 mV sigma with the load, 32 seeds)} 20 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 260 0 0 {name=M2 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M2: matched to M1} 700 290 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 400 480 0 0 {name=l2 lab=n1a}
C {devices/lab_wire.sym} 640 480 0 0 {name=l3 lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 640 0 1 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M3: mirror load 2u/2u: 4 um2
against offset, L long for gain} 420 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 640 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M4: matched to M3} 700 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 470 0 0 {name=MHS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 160 470 0 0 {name=l4 lab=out}
T {MHS: hysteresis switch 0.5u/0.13u,
on while out is high} 20 350 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 220 560 0 0 {name=l5 lab=h}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=MH l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MH: I_h = 2 uA from vbn (4u/2u):
I_h/I_t = 2/3 sets V_hys ~ 2 n U_T
atanh(I_h/I_t) = 64-80 mV over corners
(>= 2 sigma of sh_out noise, DR-8)} 20 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 100 0 0 {name=M6 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 100 0 0 {name=l6 lab=vbp}
T {M6: second-stage load 8u/2u,
2 fingers: 2 uA, flows only while
out is high (n2 rests at vdd, no
inverter crowbar)} 615 112 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 880 250 0 0 {name=l7 lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 560 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M5: second stage 1u/0.5u: a small gate
(~4 fF) keeps n1 fast (delay ~10-30 ns);
trips near the balance level of n1} 665 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 260 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M7: output inverter P 1u/0.13u:
full swing into ~10 fF in ~1 ns} 1140 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 440 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M8: output inverter N 0.5u/0.13u} 1140 480 0 0 0.15 0.15 {}
T {Wire loads (R6): Cw_tail, Cw_n1a, Cw_n1 and Cw_n2 estimate the route of a plausible floorplan (the cell about
30 x 30 um) at about 0.15 fF/um to vss; a drawn leaf loses them with its schematic.} 0 -70 0 0 0.2 0.2 {}
N 620 140 620 160 {lab=tail}
C {devices/capa.sym} 620 110 2 0 {name=Cw_tail m=1 value=3f}
C {devices/lab_pin.sym} 620 80 0 1 {name=l8 lab=vss}
T {Cw_tail: ~20 um, 3 fF} 700 40 0 0 0.15 0.15 {}
C {devices/capa.sym} 300 430 0 0 {name=Cw_n1a m=1 value=4.5f}
C {devices/lab_pin.sym} 300 460 0 1 {name=l9 lab=vss}
T {Cw_n1a: ~30 um, 4.5 fF} 230 365 0 0 0.15 0.15 {}
N 760 560 760 590 {lab=n1}
C {devices/capa.sym} 760 620 0 0 {name=Cw_n1 m=1 value=3f}
C {devices/lab_pin.sym} 760 650 0 1 {name=l10 lab=vss}
T {Cw_n1: ~20 um, 3 fF} 790 660 0 0 0.15 0.15 {}
N 880 200 820 200 {lab=n2}
C {devices/capa.sym} 820 230 0 1 {name=Cw_n2 m=1 value=3f}
C {devices/lab_pin.sym} 820 260 0 0 {name=l11 lab=vss}
T {Cw_n2: ~20 um, 3 fF} 700 175 0 0 0.15 0.15 {}
