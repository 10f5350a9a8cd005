# comparator: the layout of Javlo's comparator leaf (xschem/comparator.sch), IHP SG13G2, drawn by hand in Magic.
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/comparator.tcl
# writes build/layout/comparator.gds. Coordinates in um, origin at the cell's lower left.
#
# Devices are the kit's Magic generators (sg13g2::sg13_lv_nmos/pmos), each placed with its centre at the given
# point; wiring is metal1 inside a row, metal2 along rows, metal3 between rows. Rows, bottom to top:
#   A  (y 2.6)  NMOS: MH (I_h source), MHS (hysteresis switch), M5 (second stage), M8 (output inverter N)
#   B  (y 5.95) NMOS mirror load M3/M4: ten 0.5u/2u fingers, dummy A A B B B B A A dummy (A = M3, B = M4)
#   C  (y 9.2)  PMOS input pair M1/M2 in its own n-well at tail: ten 2u/1u fingers, dummy A A B B B B A A dummy
#   D  (y 14.6) PMOS in the vdd n-well: tail source MT, second-stage load M6, output inverter P M7
# Each matched row is common-centroid in x (A and B both centred on the row's middle), every finger of a
# device sits between the same neighbours' kinds, and the dummies at both ends are gate-, source- and
# drain-tied to the row's source rail (vss, tail), so they are off and netgen drops them as shorted.
# Supplies: vss on a substrate-tap bar under rows A and B, vdd on an n-well tap bar over row D, tail on
# an n-well tap bar under row C. Ports are labelled on metal at the cell's edges.

set out_dir build/layout
file mkdir $out_dir
drc off
load comparator -silent

# paint LAYER over the rectangle (x1, y1)-(x2, y2) in um
proc R {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}
# via1 (metal1-metal2) centred at (x, y), with 0.3 um landing pads on both metals
proc V1 {x y} {
    R m1 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    R m2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    R via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# via2 (metal2-metal3) centred at (x, y); pads 0.4 um square (metal2 and metal3 minimum area, 0.144 um2)
proc V2 {x y} {
    R m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    R m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    R via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# metal1 to metal3 at (x, y)
proc STACK {x y} {
    V1 $x $y
    V2 $x $y
}
# a kit device from Magic's generator, its centre at (x, y); no guard ring, no vias or labels of its own
proc DEV {name type x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args guard 0 viasrc 0 viadrn 0 viagate 0 doports 0
    set def [instance list celldef $name]
    select cell $name
    delete
    box values 0 0 0 0
    getcell $def child 0 0 parent $x $y
    identify $name
    select clear
}
# a port label on LAYER over the rectangle
proc PORT {name layer x1 y1 x2 y2 idx class use} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
    port class $class
    port use $use
}

# ---------------- row A: MH, MHS, M5, M8 (NMOS, gates contacted on top, sources down to the vss bar) -------------
DEV MH  sg13_lv_nmos  4.3   2.6 w 2   l 2    nf 2 topc 1 botc 0 conn_gates 1 ;# strips 1.92 h, 4.3 vss, 6.68 h
DEV MHS sg13_lv_nmos  8.545 2.6 w 0.5 l 0.13 nf 1 topc 1 botc 0              ;# strips 8.29 h, 8.8 n1a
DEV M5  sg13_lv_nmos  23.0  2.6 w 1   l 0.5  nf 1 topc 1 botc 0              ;# strips 22.56 vss, 23.44 n2
DEV M8  sg13_lv_nmos  26.6  2.6 w 0.5 l 0.13 nf 1 topc 1 botc 0              ;# strips 26.345 vss, 26.855 out

# vss: substrate-tap bar along the bottom, sources down to it
R psd  0.2  0.3  28.0 0.9
R psc  0.35 0.45 27.85 0.75
R m1   0.0  0.4  28.0 0.8
R m1   4.17 0.8   4.43 1.6     ;# MH source
R m1   22.43 0.8 22.69 2.1     ;# M5 source
R m1   26.215 0.8 26.475 2.35  ;# M8 source
# h: MH's two drains (metal2 over its source) and MHS's source
V1 1.92 2.5
V1 6.68 2.5
R m2   1.92 2.4  6.68 2.6
R m1   6.68 2.4  8.29 2.6
# vbn: MH's gate bar to the left edge
R m1   2.35 3.645 2.65 4.0
V1 2.5 3.85
R m2   0.0  3.75  2.65 3.95
# n1a at MHS's drain, up on metal3
STACK 8.8 2.5
# out: MHS's gate up to the out track (metal2), which runs to the out column
R m1   8.395 2.895 8.695 4.35
V1 8.545 4.2
R m2   8.4  4.1  27.95 4.3
V2 27.8 4.2
# n1 down onto M5's gate
STACK 23.0 3.35
# n2: M5's drain and M8's gate to the n2 column
R m1   23.44 2.4  25.65 2.6
R m1   25.35 2.4  25.65 3.055
R m1   25.35 2.895 26.6 3.055
STACK 25.5 2.5
# out: M8's drain to the out column
R m1   26.855 2.4 27.95 2.6
STACK 27.8 2.5

# ---------------- row B: mirror load M3/M4, 0.5u/2u fingers, dummy A A B B B B A A dummy ----------------
# strips j at 3.10 + 2.38 j: vss 0 1 3 5 7 9 10, n1a 2 8 (M3), n1 4 6 (M4); gates k pads 3.31-5.27 + 2.38 k
DEV MLD sg13_lv_nmos 15.0 5.95 w 0.5 l 2 nf 10 topc 1 botc 0
R psd  0.2  4.6  27.3 5.2
R psc  0.35 4.75 27.15 5.05
R m1   0.3  4.7  27.3 5.1
R m1   0.3  0.4   0.7 5.1      ;# the two vss bars joined at the left edge
foreach j {0 1 3 5 7 9 10} {
    set x [expr {3.10 + 2.38*$j}]
    R m1 [expr {$x-0.13}] 5.1 [expr {$x+0.13}] 5.7
}
# gates 1-8 on one bar (n1a); M3's drains (strips 2, 8) up to it: the diode
R m1   5.69 6.245 24.31 6.465
foreach j {2 8} {
    set x [expr {3.10 + 2.38*$j}]
    R m1 [expr {$x-0.13}] 6.0 [expr {$x+0.13}] 6.3
}
# dummies: gate to the outer strip (vss)
R m1   2.97 5.675  3.4 6.405
R m1   26.6 5.675 27.03 6.405
# n1: M4's drains on metal2 to the n1 column
V1 12.62 5.855
V1 17.38 5.855
R m2   12.47 5.755 23.15 5.955
V2 23.0 5.855
# n1a column lands on the gate bar
STACK 8.8 6.355

# ---------------- row C: input pair M1/M2 in the tail n-well, 2u/1u fingers, dummy A A B B B B A A dummy --------
# strips j at 8.10 + 1.38 j: tail 0 1 3 5 7 9 10, n1a 2 8 (M1), n1 4 6 (M2); gate k pad centres 8.79 + 1.38 k
DEV MIN sg13_lv_pmos 15.0 9.2 w 2 l 1 nf 10 topc 1 botc 0
R nwell 7.3  6.7 22.7 10.6
R nsd  7.6  6.95 22.4 7.55
R nsc  7.75 7.1  22.25 7.4
R m1   3.85 7.05 22.4 7.45     ;# tail bar: the well's tap and the pair's sources
foreach j {0 1 3 5 7 9 10} {
    set x [expr {8.10 + 1.38*$j}]
    R m1 [expr {$x-0.13}] 7.45 [expr {$x+0.13}] 8.2
}
# dummies: gate to the outer strip (tail)
R m1   7.97  9.9 8.4  10.405
R m1   21.6  9.9 22.03 10.405
# inp on gates 1 2 7 8 (M1), inn on gates 3-6 (M2), each on its metal2 rail to the left edge
foreach k {1 2 7 8} {
    set x [expr {8.79 + 1.38*$k}]
    R m1 [expr {$x-0.15}] 10.245 [expr {$x+0.15}] 11.0
    V1 $x 10.85
}
R m2   0.0 10.75 19.98 10.95
foreach k {3 4 5 6} {
    set x [expr {8.79 + 1.38*$k}]
    R m1 [expr {$x-0.15}] 10.245 [expr {$x+0.15}] 11.6
    V1 $x 11.45
}
R m2   0.0 11.35 17.22 11.55
# drains: n1a (strips 2, 8) and n1 (strips 4, 6) on metal2 across the row to their columns
V1 10.86 9.4
V1 19.14 9.4
R m2   8.6  9.3 19.29 9.5
V2 8.8 9.4
V1 13.62 8.7
V1 16.38 8.7
R m2   13.47 8.6 23.15 8.8
V2 23.0 8.7

# ---------------- row D: MT, M6, M7 in the vdd n-well (gates contacted below, sources up to the vdd bar) --------
DEV MT sg13_lv_pmos  9.0 14.6 w 4 l 2    nf 3 topc 0 botc 1 conn_gates 1 ;# strips 5.43 vdd, 7.81 tail, 10.19 vdd, 12.57 tail
DEV M6 sg13_lv_pmos 17.0 14.6 w 4 l 2    nf 2 topc 0 botc 1 conn_gates 1 ;# strips 14.62 vdd, 17.0 n2, 19.38 vdd
DEV M7 sg13_lv_pmos 23.0 16.0 w 1 l 0.13 nf 1 topc 0 botc 1              ;# strips 22.745 vdd, 23.255 out
R nwell 4.5 11.9 24.4 18.2
R nsd  4.9  17.25 24.0 17.85
R nsc  5.05 17.4  23.85 17.7
R m1   0.0  17.35 24.0 17.75
foreach x {5.43 10.19 14.62 19.38} {
    R m1 [expr {$x-0.13}] 16.6 [expr {$x+0.13}] 17.35
}
R m1   22.615 16.5 22.875 17.35
# vbp: the gate bars of MT and M6 to the left edge
R m1   6.35 11.95 6.65 12.555
V1 6.5 12.1
R m1   15.85 11.95 16.15 12.555
V1 16.0 12.1
R m2   0.0 12.0 16.15 12.2
# tail: MT's drains to the tail column, down to the tail bar
V1 7.81 14.6
V1 12.57 14.6
R m2   3.85 14.5 12.72 14.7
V2 4.0 14.6
R m3   3.9  7.1  4.1 14.75
STACK 4.0 7.25
# n2: M6's drain and M7's gate on metal2 to the n2 column
V1 17.0 14.6
R m2   16.85 14.5 25.65 14.7
R m1   22.85 14.45 23.15 15.455
V1 23.0 14.6
V2 25.5 14.6
# out: M7's drain to the out column
R m1   23.255 15.9 27.95 16.1
STACK 27.8 16.0

# ---------------- columns (metal3) ----------------
R m3   8.7  2.3   8.9  9.6     ;# n1a: MHS drain, mirror gates and M3's drains, M1's drains
R m3  22.9  3.15 23.1  8.9     ;# n1: M5's gate, M4's drains, M2's drains
R m3  25.4  2.3  25.6 14.8     ;# n2: M5's drain, M8's gate, M6's drain, M7's gate
R m3  27.7  2.3  27.9 16.2     ;# out: M8's and M7's drains, MHS's gate

# ---------------- ports ----------------
PORT inp  m2  0.0 10.75 0.4 10.95 1 input  signal
PORT inn  m2  0.0 11.35 0.4 11.55 2 input  signal
PORT out  m3 27.7  9.0 27.9  9.4  3 output signal
PORT vbn  m2  0.0  3.75 0.4  3.95 4 input  signal
PORT vbp  m2  0.0 12.0  0.4 12.2  5 input  signal
PORT vdd  m1  0.0 17.35 0.4 17.75 6 inout  power
PORT vss  m1  0.0  0.4  0.4  0.8  7 inout  ground

# Magic's own rules first (the sign-off's DRC is the kit's KLayout deck, on the GDS)
select top cell
drc on
drc check
drc catchup
set errs [drc listall why]
puts "comparator: Magic DRC: [expr {[llength $errs] / 2}] rules violated"
foreach {why boxes} $errs {
    puts "comparator:   $why ([llength $boxes] places)"
}
gds write $out_dir/comparator.gds
puts "comparator: wrote $out_dir/comparator.gds"
quit -noprompt
