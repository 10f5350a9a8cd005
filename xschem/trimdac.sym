v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 160 60 160 {}
L 4 -60 -20 -60 160 {}
L 4 60 -20 60 160 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vth dir=in}
L 7 -80 0 -60 0 {}
T {vth} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
L 7 60 0 80 0 {}
T {out} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=t4 dir=in}
L 7 -80 20 -60 20 {}
T {t4} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=t3 dir=in}
L 7 -80 40 -60 40 {}
T {t3} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=t2 dir=in}
L 7 -80 60 -60 60 {}
T {t2} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=t1 dir=in}
L 7 -80 80 -60 80 {}
T {t1} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=t0 dir=in}
L 7 -80 100 -60 100 {}
T {t0} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vbp dir=in}
L 7 -80 120 -60 120 {}
T {vbp} -55 114 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout}
L 7 60 20 80 20 {}
T {vdd} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
L 7 60 40 80 40 {}
T {vss} 55 34 0 1 0.2 0.2 {}
T {@symname} -30 165 0 0 0.2 0.2 {}
T {@name} -30 -40 0 0 0.2 0.2 {}
