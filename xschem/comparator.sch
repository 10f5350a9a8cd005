v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: continuous-time, two stages and an output inverter. out is high while inp > inn. Hysteresis by positive feedback: while out is high, MHS/MH pull I_h out of the diode side (n1a), so out falls only when inp < inn - V_hys; the rising trip stays at inn.} -400 -620 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -540 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -510 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -480 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -400 -450 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -400 -420 0 0 {name=p5 lab=vbp}
C {devices/iopin.sym} -400 -390 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MT l=2u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {tail W/L 12u/2u, 3 fingers of the 4u reference: I_t = 3 uA} 60 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -250 0 0 {name=M1 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -280 0 1 {name=l12 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -180 -220 0 1 {name=l13 sig_type=std_logic lab=n1a}
C {devices/lab_pin.sym} -220 -250 0 0 {name=l14 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -180 -250 0 1 {name=l15 sig_type=std_logic lab=tail}
T {input pair W/L 8u/1u, bulk at tail (own n-well): Vsg ~0.35-0.4 V leaves the tail headroom for inputs to 0.5 V at 1.08 V; 8 um2 against offset (2.4 mV sigma with the load, 32 seeds)} -140 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=M2 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l16 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l17 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l18 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l19 sig_type=std_logic lab=tail}
T {matched to M1} 260 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -100 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l20 sig_type=std_logic lab=n1a}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l22 sig_type=std_logic lab=n1a}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l23 sig_type=std_logic lab=vss}
T {mirror load W/L 2u/2u: 4 um2 against offset, L long for gain} -140 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l24 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l26 sig_type=std_logic lab=n1a}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l27 sig_type=std_logic lab=vss}
T {matched to M3} 260 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -60 0 0 {name=MHS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -480 -90 0 1 {name=l28 sig_type=std_logic lab=n1a}
C {devices/lab_pin.sym} -480 -30 0 1 {name=l29 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} -520 -60 0 0 {name=l30 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -480 -60 0 1 {name=l31 sig_type=std_logic lab=vss}
T {hysteresis switch W/L 0.5u/0.13u, on while out is high} -440 -80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 60 0 0 {name=MH l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -480 30 0 1 {name=l32 sig_type=std_logic lab=h}
C {devices/lab_pin.sym} -480 90 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -520 60 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -480 60 0 1 {name=l35 sig_type=std_logic lab=vss}
T {I_h = 2 uA from vbn (W/L 4u/2u): I_h/I_t = 2/3 sets V_hys ~ 2nU_T atanh(I_h/I_t) = 64-80 mV over corners (>= 2 sigma of sh_out noise, DR-8)} -440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l36 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l38 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l39 sig_type=std_logic lab=vss}
T {second stage W/L 1u/0.5u: small gate (~4 fF) keeps n1 fast (delay ~10-30 ns); trips near the balance level of n1} 560 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M6 l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l41 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {second-stage load W/L 8u/2u, 2 fingers: 2 uA, flows only while out is high (n2 rests at vdd, no inverter crowbar)} 560 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l45 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l46 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {output inverter P W/L 1u/0.13u: full swing into ~10 fF in ~1 ns} 860 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l48 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l50 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l51 sig_type=std_logic lab=vss}
T {output inverter N W/L 0.5u/0.13u} 860 -120 0 0 0.15 0.15 {}
