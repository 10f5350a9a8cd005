v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vth dir=in}
L 7 -80 -100 -60 -100 {}
T {vth} -55 -106 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=out dir=out}
L 7 -80 -60 -60 -60 {}
T {out} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=t4 dir=in}
L 7 -80 -20 -60 -20 {}
T {t4} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=t3 dir=in}
L 7 -80 20 -60 20 {}
T {t3} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=t2 dir=in}
L 7 -80 60 -60 60 {}
T {t2} -55 54 0 0 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=t1 dir=in}
L 7 60 -100 80 -100 {}
T {t1} 55 -106 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=t0 dir=in}
L 7 60 -60 80 -60 {}
T {t0} 55 -66 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vbp dir=in}
L 7 60 -20 80 -20 {}
T {vbp} 55 -26 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout}
L 7 60 20 80 20 {}
T {vdd} 55 14 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
L 7 60 60 80 60 {}
T {vss} 55 54 0 1 0.15 0.15 {}
T {@symname} -30 -150 0 0 0.2 0.2 {}
T {@name} -30 125 0 0 0.2 0.2 {}
