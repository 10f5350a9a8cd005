v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trimdac: 5-bit offset-binary threshold trim, vth_ch = vth + (code - 16) I_lsb R_t (DR-2)} 0 -260 0 0 0.35 0.35 {}
T {Unit PMOS sources mirror vbp; bit k steers 2^k units into out (NMOS switch, gate tk) or dumps them to vss (PMOS switch,
gate tk): no inverters, and the supply current does not change with the code. A fixed 16-unit NMOS sink, fed by 4 unit
PMOS sources through a 4-unit NMOS diode, returns the code-16 current. Each unit is one element of a vector instance
(MU4a[15:0] and so on, on bus nets): every unit is its own device with its own mismatch draw.} 0 -200 0 0 0.2 0.2 {}
N 0 0 2740 0 {lab=vdd}
N 0 900 2740 900 {lab=vss}
N 0 600 70 600 {lab=vth}
N 130 600 2500 600 {lab=out}
C {devices/ipin.sym} 0 600 0 0 {name=p1 lab=vth}
C {devices/opin.sym} 2500 600 0 0 {name=p2 lab=out}
C {devices/ipin.sym} 0 1000 0 0 {name=p3 lab=t4}
C {devices/ipin.sym} 0 1040 0 0 {name=p4 lab=t3}
C {devices/ipin.sym} 0 1080 0 0 {name=p5 lab=t2}
C {devices/ipin.sym} 0 1120 0 0 {name=p6 lab=t1}
C {devices/ipin.sym} 0 1160 0 0 {name=p7 lab=t0}
C {devices/ipin.sym} 0 1200 0 0 {name=p8 lab=vbp}
C {devices/iopin.sym} 0 0 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} 0 900 0 1 {name=p10 lab=vss}
T {trim bits t4..t0 and vbp: joined by label at the gates} 20 1220 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 100 600 3 0 {name=R_t w=0.5e-6 l=184.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {R_t: rppd 0.5u x 184.8u (~93 kOhm typ): LSB = I_lsb R_t, 4.2 mV
at typ (I_lsb 45 nA from the bias cell's vbp). I_lsb follows the bias's
I_u, 0.64x typ's at slow_cold: this length gives 2.9 mV there, so codes
0 and 31 reach +-44 mV (10 % over the +-40 mV rows) at every corner,
and no longer, since the LSB sets the dispersion after trim.
rppd tracks the bias resistor.} 20 720 0 0 0.15 0.15 {}
T {bit 4: 16 units} 430 20 0 0 0.2 0.2 {}
N 260 60 260 380 {lab=vbp}
C {devices/lab_pin.sym} 260 60 0 0 {name=l1 lab=vbp}
N 300 70 300 0 {lab=vdd}
N 300 130 300 210 {lab=mu4m1[15:0]}
N 300 270 300 350 {lab=mu4m2[15:0]}
N 300 100 410 100 {lab=vdd}
N 300 240 410 240 {lab=vdd}
N 300 380 410 380 {lab=vdd}
N 410 380 410 0 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 100 0 0 {name=MU4a[15:0] l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 240 0 0 {name=MU4b[15:0] l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 380 0 0 {name=MU4c[15:0] l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 300 170 0 1 {name=l2 lab=mu4m1[15:0]}
C {devices/lab_wire.sym} 300 310 0 1 {name=l3 lab=mu4m2[15:0]}
T {MU4a, MU4b, MU4c: the unit source, 3 x 0.5u/2u
PMOS in series (W/L_eff = 1/24 of the vbp
reference: I_lsb ~50 nA); three L=2u devices,
not one narrow W, so I_lsb tracks the reference
over corners; every unit and every series
device its own instance (a vector element)
for mismatch} 430 60 0 0 0.15 0.15 {}
N 300 410 300 470 {lab=s4}
N 300 440 520 440 {lab=s4}
N 520 440 520 470 {lab=s4}
C {devices/lab_wire.sym} 410 440 0 0 {name=l4 lab=s4}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 500 0 0 {name=MSO4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 260 500 240 500 {lab=t4}
C {devices/lab_pin.sym} 240 500 0 0 {name=l5 lab=t4}
N 300 530 300 600 {lab=out}
N 300 500 350 500 {lab=vss}
C {devices/lab_pin.sym} 350 500 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 500 0 0 {name=MSD4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 500 460 500 {lab=t4}
C {devices/lab_pin.sym} 460 500 0 0 {name=l7 lab=t4}
N 520 530 520 560 {lab=vss}
C {devices/lab_pin.sym} 520 560 0 1 {name=l8 lab=vss}
N 520 500 570 500 {lab=vdd}
C {devices/lab_pin.sym} 570 500 0 1 {name=l9 lab=vdd}
T {MSO4: steer to out, on at t=1: 0.3u/0.5u, L over minimum
against off leakage; out <= 0.5 V leaves >= 0.5 V of drive.
MSD4: dump to vss, on at t=0: 0.3u/0.5u; holds s4 near
|Vtp| so the unit stays saturated.} 260 630 0 0 0.15 0.15 {}
T {bit 3: 8 units} 850 20 0 0 0.2 0.2 {}
N 680 60 680 380 {lab=vbp}
C {devices/lab_pin.sym} 680 60 0 0 {name=l10 lab=vbp}
N 720 70 720 0 {lab=vdd}
N 720 130 720 210 {lab=mu3m1[7:0]}
N 720 270 720 350 {lab=mu3m2[7:0]}
N 720 100 830 100 {lab=vdd}
N 720 240 830 240 {lab=vdd}
N 720 380 830 380 {lab=vdd}
N 830 380 830 0 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=MU3a[7:0] l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 240 0 0 {name=MU3b[7:0] l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 380 0 0 {name=MU3c[7:0] l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 720 170 0 1 {name=l11 lab=mu3m1[7:0]}
C {devices/lab_wire.sym} 720 310 0 1 {name=l12 lab=mu3m2[7:0]}
T {MU3a/b/c: bit 3 units,
as the bit 4 unit} 850 60 0 0 0.15 0.15 {}
N 720 410 720 470 {lab=s3}
N 720 440 940 440 {lab=s3}
N 940 440 940 470 {lab=s3}
C {devices/lab_wire.sym} 830 440 0 0 {name=l13 lab=s3}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=MSO3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 680 500 660 500 {lab=t3}
C {devices/lab_pin.sym} 660 500 0 0 {name=l14 lab=t3}
N 720 530 720 600 {lab=out}
N 720 500 770 500 {lab=vss}
C {devices/lab_pin.sym} 770 500 0 1 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 500 0 0 {name=MSD3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 900 500 880 500 {lab=t3}
C {devices/lab_pin.sym} 880 500 0 0 {name=l16 lab=t3}
N 940 530 940 560 {lab=vss}
C {devices/lab_pin.sym} 940 560 0 1 {name=l17 lab=vss}
N 940 500 990 500 {lab=vdd}
C {devices/lab_pin.sym} 990 500 0 1 {name=l18 lab=vdd}
T {MSO3, MSD3: as MSO4, MSD4} 680 630 0 0 0.15 0.15 {}
T {bit 2: 4 units} 1270 20 0 0 0.2 0.2 {}
N 1100 60 1100 380 {lab=vbp}
C {devices/lab_pin.sym} 1100 60 0 0 {name=l19 lab=vbp}
N 1140 70 1140 0 {lab=vdd}
N 1140 130 1140 210 {lab=mu2m1[3:0]}
N 1140 270 1140 350 {lab=mu2m2[3:0]}
N 1140 100 1250 100 {lab=vdd}
N 1140 240 1250 240 {lab=vdd}
N 1140 380 1250 380 {lab=vdd}
N 1250 380 1250 0 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 100 0 0 {name=MU2a[3:0] l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 240 0 0 {name=MU2b[3:0] l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 380 0 0 {name=MU2c[3:0] l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 1140 170 0 1 {name=l20 lab=mu2m1[3:0]}
C {devices/lab_wire.sym} 1140 310 0 1 {name=l21 lab=mu2m2[3:0]}
T {MU2a/b/c: bit 2 units,
as the bit 4 unit} 1270 60 0 0 0.15 0.15 {}
N 1140 410 1140 470 {lab=s2}
N 1140 440 1360 440 {lab=s2}
N 1360 440 1360 470 {lab=s2}
C {devices/lab_wire.sym} 1250 440 0 0 {name=l22 lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 500 0 0 {name=MSO2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1100 500 1080 500 {lab=t2}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l23 lab=t2}
N 1140 530 1140 600 {lab=out}
N 1140 500 1190 500 {lab=vss}
C {devices/lab_pin.sym} 1190 500 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 500 0 0 {name=MSD2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 500 1300 500 {lab=t2}
C {devices/lab_pin.sym} 1300 500 0 0 {name=l25 lab=t2}
N 1360 530 1360 560 {lab=vss}
C {devices/lab_pin.sym} 1360 560 0 1 {name=l26 lab=vss}
N 1360 500 1410 500 {lab=vdd}
C {devices/lab_pin.sym} 1410 500 0 1 {name=l27 lab=vdd}
T {MSO2, MSD2: as MSO4, MSD4} 1100 630 0 0 0.15 0.15 {}
T {bit 1: 2 units} 1690 20 0 0 0.2 0.2 {}
N 1520 60 1520 380 {lab=vbp}
C {devices/lab_pin.sym} 1520 60 0 0 {name=l28 lab=vbp}
N 1560 70 1560 0 {lab=vdd}
N 1560 130 1560 210 {lab=mu1m1[1:0]}
N 1560 270 1560 350 {lab=mu1m2[1:0]}
N 1560 100 1670 100 {lab=vdd}
N 1560 240 1670 240 {lab=vdd}
N 1560 380 1670 380 {lab=vdd}
N 1670 380 1670 0 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 100 0 0 {name=MU1a[1:0] l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 240 0 0 {name=MU1b[1:0] l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 380 0 0 {name=MU1c[1:0] l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 1560 170 0 1 {name=l29 lab=mu1m1[1:0]}
C {devices/lab_wire.sym} 1560 310 0 1 {name=l30 lab=mu1m2[1:0]}
T {MU1a/b/c: bit 1 units,
as the bit 4 unit} 1690 60 0 0 0.15 0.15 {}
N 1560 410 1560 470 {lab=s1}
N 1560 440 1780 440 {lab=s1}
N 1780 440 1780 470 {lab=s1}
C {devices/lab_wire.sym} 1670 440 0 0 {name=l31 lab=s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 500 0 0 {name=MSO1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 500 1500 500 {lab=t1}
C {devices/lab_pin.sym} 1500 500 0 0 {name=l32 lab=t1}
N 1560 530 1560 600 {lab=out}
N 1560 500 1610 500 {lab=vss}
C {devices/lab_pin.sym} 1610 500 0 1 {name=l33 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 500 0 0 {name=MSD1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1740 500 1720 500 {lab=t1}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l34 lab=t1}
N 1780 530 1780 560 {lab=vss}
C {devices/lab_pin.sym} 1780 560 0 1 {name=l35 lab=vss}
N 1780 500 1830 500 {lab=vdd}
C {devices/lab_pin.sym} 1830 500 0 1 {name=l36 lab=vdd}
T {MSO1, MSD1: as MSO4, MSD4} 1520 630 0 0 0.15 0.15 {}
T {bit 0: 1 unit} 2110 20 0 0 0.2 0.2 {}
N 1940 60 1940 380 {lab=vbp}
C {devices/lab_pin.sym} 1940 60 0 0 {name=l37 lab=vbp}
N 1980 70 1980 0 {lab=vdd}
N 1980 130 1980 210 {lab=mu0m1}
N 1980 270 1980 350 {lab=mu0m2}
N 1980 100 2090 100 {lab=vdd}
N 1980 240 2090 240 {lab=vdd}
N 1980 380 2090 380 {lab=vdd}
N 2090 380 2090 0 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 100 0 0 {name=MU0a l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 240 0 0 {name=MU0b l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 380 0 0 {name=MU0c l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 1980 170 0 1 {name=l38 lab=mu0m1}
C {devices/lab_wire.sym} 1980 310 0 1 {name=l39 lab=mu0m2}
T {MU0a/b/c: the bit 0 unit,
as the bit 4 unit} 2110 60 0 0 0.15 0.15 {}
N 1980 410 1980 470 {lab=s0}
N 1980 440 2200 440 {lab=s0}
N 2200 440 2200 470 {lab=s0}
C {devices/lab_wire.sym} 2090 440 0 0 {name=l40 lab=s0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 500 0 0 {name=MSO0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1940 500 1920 500 {lab=t0}
C {devices/lab_pin.sym} 1920 500 0 0 {name=l41 lab=t0}
N 1980 530 1980 600 {lab=out}
N 1980 500 2030 500 {lab=vss}
C {devices/lab_pin.sym} 2030 500 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 500 0 0 {name=MSD0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2160 500 2140 500 {lab=t0}
C {devices/lab_pin.sym} 2140 500 0 0 {name=l43 lab=t0}
N 2200 530 2200 560 {lab=vss}
C {devices/lab_pin.sym} 2200 560 0 1 {name=l44 lab=vss}
N 2200 500 2250 500 {lab=vdd}
C {devices/lab_pin.sym} 2250 500 0 1 {name=l45 lab=vdd}
T {MSO0, MSD0: as MSO4, MSD4} 1940 630 0 0 0.15 0.15 {}
T {feed: 4 units} 2730 20 0 0 0.2 0.2 {}
N 2560 60 2560 380 {lab=vbp}
C {devices/lab_pin.sym} 2560 60 0 0 {name=l46 lab=vbp}
N 2600 70 2600 0 {lab=vdd}
N 2600 130 2600 210 {lab=mfm1[3:0]}
N 2600 270 2600 350 {lab=mfm2[3:0]}
N 2600 100 2710 100 {lab=vdd}
N 2600 240 2710 240 {lab=vdd}
N 2600 380 2710 380 {lab=vdd}
N 2710 380 2710 0 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 100 0 0 {name=MFa[3:0] l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 240 0 0 {name=MFb[3:0] l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 380 0 0 {name=MFc[3:0] l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 2600 170 0 1 {name=l47 lab=mfm1[3:0]}
C {devices/lab_wire.sym} 2600 310 0 1 {name=l48 lab=mfm2[3:0]}
T {MFa/b/c: feed units, as the DAC
units: the sink tracks I_lsb} 2730 60 0 0 0.15 0.15 {}
N 2600 410 2600 690 {lab=nd}
C {devices/lab_wire.sym} 2600 550 0 0 {name=l49 lab=nd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 720 0 1 {name=MSa[15:0] l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 820 0 1 {name=MSb[15:0] l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2420 690 2420 600 {lab=out}
N 2420 750 2420 790 {lab=ms[15:0]}
C {devices/lab_wire.sym} 2420 770 0 1 {name=l52 lab=ms[15:0]}
N 2420 850 2420 900 {lab=vss}
N 2420 720 2380 720 {lab=vss}
N 2420 820 2380 820 {lab=vss}
N 2380 720 2380 900 {lab=vss}
N 2460 720 2560 720 {lab=nd}
N 2460 820 2560 820 {lab=nd}
T {MSa, MSb[15:0]: the sink unit, two 0.3u/8u
in series (its inner node ms), = the diode unit;
16 units vs 4: 16 I_lsb. Twice the 8u unit's
gate length, so the diode's V_GS rises to out's
level: nd 0.26-0.34 V over corners against out
~0.29 V (one 8u unit: 0.21-0.32 V), and half
its drain conductance: code 16 within 0.6 mV.
Vdsat ~0.12 V keeps compliance at out >= 0.2 V} 2020 740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 720 0 0 {name=MDa[3:0] l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 820 0 0 {name=MDb[3:0] l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2540 720 2540 650 {lab=nd}
N 2540 650 2600 650 {lab=nd}
N 2540 720 2540 820 {lab=nd}
N 2600 750 2600 790 {lab=md[3:0]}
C {devices/lab_wire.sym} 2600 770 0 0 {name=l53 lab=md[3:0]}
N 2600 850 2600 900 {lab=vss}
N 2600 720 2640 720 {lab=vss}
N 2600 820 2640 820 {lab=vss}
N 2640 720 2640 900 {lab=vss}
T {MDa, MDb[3:0]: the diode unit, as the sink
unit (inner node md): in moderate inversion
nd sits near out at code 16, so the mirror
error from the drain voltage cancels there
(slow_cold 0.34 V, fast_hot 0.26 V, out 0.29 V)} 2680 760 0 0 0.15 0.15 {}
T {Wire loads (R6): Cw_out and Cw_nd estimate the route of a plausible floorplan (35 units of three 0.5u/2u PMOS
in a row about 110 um long, the switches below, the sinks at the end) at about 0.15 fF/um to vss; a drawn leaf
loses them with its schematic.} 0 -70 0 0 0.2 0.2 {}
N 180 600 180 630 {lab=out}
C {devices/capa.sym} 180 660 0 0 {name=Cw_out m=1 value=22.5f}
C {devices/lab_pin.sym} 180 690 0 1 {name=l50 lab=vss}
T {Cw_out: ~150 um of route at 0.15 fF/um, 22.5 fF: along the 31 unit
switches and the 16 sinks, R_t, and on to the comparator's inn} 20 770 0 0 0.15 0.15 {}
N 2600 500 2680 500 {lab=nd}
C {devices/capa.sym} 2680 530 0 0 {name=Cw_nd m=1 value=9f}
C {devices/lab_pin.sym} 2680 560 0 1 {name=l51 lab=vss}
T {Cw_nd: ~60 um of route at 0.15 fF/um,
9 fF: feed units, 4 diodes, 16 sink gates} 2760 520 0 0 0.15 0.15 {}
