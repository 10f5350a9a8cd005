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
B 5 -82.5 -102.5 -77.5 -97.5 {name=vbp dir=out}
L 7 -80 -100 -60 -100 {}
T {vbp} -55 -106 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vbn dir=out}
L 7 -80 -60 -60 -60 {}
T {vbn} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vcasp dir=out}
L 7 -80 -20 -60 -20 {}
T {vcasp} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vcasn dir=out}
L 7 -80 20 -60 20 {}
T {vcasn} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vref dir=out}
L 7 -80 60 -60 60 {}
T {vref} -55 54 0 0 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=vrefc dir=out}
L 7 60 -100 80 -100 {}
T {vrefc} 55 -106 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=vcl dir=out}
L 7 60 -60 80 -60 {}
T {vcl} 55 -66 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vdd dir=inout}
L 7 60 -20 80 -20 {}
T {vdd} 55 -26 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
L 7 60 20 80 20 {}
T {vss} 55 14 0 1 0.15 0.15 {}
T {@symname} -30 -150 0 0 0.2 0.2 {}
T {@name} -30 125 0 0 0.2 0.2 {}
