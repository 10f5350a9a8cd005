v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=sense dir=in}
L 7 -80 -80 -60 -80 {}
T {sense} -55 -86 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ref dir=in}
L 7 -80 -40 -60 -40 {}
T {ref} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=fb dir=inout}
L 7 -80 0 -60 0 {}
T {fb} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vcl dir=in}
L 7 -80 40 -60 40 {}
T {vcl} -55 34 0 0 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=vbn dir=in}
L 7 60 -80 80 -80 {}
T {vbn} 55 -86 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vbp dir=in}
L 7 60 -40 80 -40 {}
T {vbp} 55 -46 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=vdd dir=inout}
L 7 60 0 80 0 {}
T {vdd} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
L 7 60 40 80 40 {}
T {vss} 55 34 0 1 0.15 0.15 {}
T {@symname} -30 -130 0 0 0.2 0.2 {}
T {@name} -30 105 0 0 0.2 0.2 {}
