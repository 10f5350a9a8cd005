# blr: the layout of Javlo's baseline restorer leaf (xschem/blr.sch), IHP SG13G2, drawn by hand in Magic.
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/blr.tcl
# writes build/layout/blr.gds. Coordinates in um, origin at the cell's lower left.
#
# Devices are the kit's Magic generators (sg13g2::sg13_lv_nmos/pmos), each placed with its centre at the given
# point; wiring is metal1 inside a row, metal2 along rows, metal3 between rows. Rows, bottom to top:
#   vss tap bar
#   1 (y 2.0)  NMOS mirror d1: [dummy, 20 x M3, dummy] [M5] [dummy, 20 x M3, dummy], 0.5u/1u units
#   vss tap bar
#   2 (y 5.0)  NMOS mirror d2: [dummy, 20 x M4, dummy] [dummy, 16 x M6, dummy] [dummy, 20 x M4, dummy], 0.5u/1u units
#   metal2 tracks vbp, ref, sense
#   3          PMOS in three n-wells: tail (the pair M1/M2), vdd (the tail stack Mt[6:0] and Mib), vs (M7, M8,
#              Mps); each well's tap bar on top (tail, vdd, vs)
# The mirrors: M5 (one unit, 40:1 with M3) and M6 (sixteen units, 40:16 with M4) each in their own active island
# at the middle of their row, between two equal islands of twenty M3 (M4) fingers on shared diffusion, so M3's
# centroid is M5's and M4's is M6's. Each island ends in a dummy finger (gate, source, drain on vss) that keeps
# the outer units' poly neighbours like the inner ones'. Row 1 keeps its one-unit middle, so it is shorter; each
# row's ratio is common-centroid on its own.
# The pair: M1 and M2 each as two 0.25u/2.6u fingers in parallel (W 0.5u, netgen adds the widths), in the order
# M1 M2 M2 M1 on shared diffusion (strips d1 tail d2 tail d1): common-centroid, both on the same tail source
# strips; a dummy island at each end (gate, source, drain and well on tail). Splitting the 0.5u finger in two
# costs little: on the schematic with the pair so split, the blr bench gave g_b +2.3 to +3.3 % and V_on
# -2.5 mV at typ, slow_cold and fast_hot.
# Mt[6:0]: one seven-finger 4u/2u device on shared diffusion, strips vdd ts0 ... ts5 tail: the series stack.
# Mps: 24u/0.5u as six 4u/0.5u fingers. M7 (eight 1u/2u fingers) and M8 (two 1u/2u in series, vs m8s fb on shared
# diffusion) in the order [dummy, 4 x M7] [M8 M8] [4 x M7, dummy]: common-centroid, M7's eight gates centred on
# M8's two; the dummies' pins on vs.

set out_dir build/layout
file mkdir $out_dir
drc off
load blr -silent

# paint LAYER over the rectangle (x1, y1)-(x2, y2) in um
proc R {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}
proc SQ {layer x y s} {
    set h [expr {$s/2.0}]
    R $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
# via1 (metal1-metal2) centred at (x, y), with 0.3 um landing pads on both metals
proc V1 {x y} {
    SQ m1 $x $y 0.3
    SQ m2 $x $y 0.3
    SQ via1 $x $y 0.2
}
# via2 (metal2-metal3) centred at (x, y); pads 0.4 um square (metal2 and metal3 minimum area, 0.144 um2)
proc V2 {x y} {
    SQ m2 $x $y 0.4
    SQ m3 $x $y 0.4
    SQ via2 $x $y 0.2
}
# metal1 to metal3 at (x, y)
proc STACK {x y} {
    V1 $x $y
    V2 $x $y
}
# a vertical metal strip of width w centred on x from y1 to y2
proc VS {layer x y1 y2 {w 0.26}} {
    set h [expr {$w/2.0}]
    R $layer [expr {$x-$h}] $y1 [expr {$x+$h}] $y2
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
# a net name (no port), so the extraction keeps the schematic's inner net names
proc NAME {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
}
# x of strip j of an nf-finger device centred at xc, strip pitch p
proc SX {xc nf p j} { return [expr {$xc + ($j - $nf/2.0)*$p}] }

# ---------------- vss tap bars (under rows 1 and 2), joined at the left edge ----------------
foreach {y0} {0.3 3.3} {
    R psd  0.2 $y0 90.26 [expr {$y0+0.6}]
    R psc  0.35 [expr {$y0+0.15}] 90.11 [expr {$y0+0.45}]
    R m1   0.0 [expr {$y0+0.1}] 90.46 [expr {$y0+0.5}]
}
R m1 0.0 0.4 0.4 3.8

# ---------------- rows 1 and 2: the mirrors ----------------
# islands a and b: 22 fingers 0.5u/1u (pitch 1.38), strips 0..22: vss on 0, 1, 3, ... 21, 22, the diode's
# drain on 2, 4, ... 20; fingers 0 and 21 are dummies. Between them the output: one unit (strips vss, out), or an
# island of nout fingers with a dummy at each end (strips vss on 0, 1, 3, ... nout+1, nout+2, out on 2, 4, ...
# nout), its drains joined by a metal2 bar below the gates' poly (over the vss strips only).
proc MIRROR {row yc diode out xcol xa xm xb nout} {
    set ybar [expr {$yc+0.275}]
    foreach {isl xc} [list a $xa b $xb] {
        DEV M$row$isl sg13_lv_nmos $xc $yc w 0.5 l 1 nf 22 topc 1 botc 0
        for {set j 0} {$j <= 22} {incr j} {
            set x [SX $xc 22 1.38 $j]
            if {$j == 0 || $j == 22 || $j % 2 == 1} {
                VS m1 $x [expr {$yc-1.6}] [expr {$yc-0.2}]
            } else {
                VS m1 $x [expr {$yc}] [expr {$ybar+0.1}]
            }
        }
        # the dummies' gates to their outer strip (vss)
        set x0 [SX $xc 22 1.38 0]
        set x22 [SX $xc 22 1.38 22]
        R m1 [expr {$x0-0.13}] [expr {$yc-0.1}] [expr {$x0+0.56}] [expr {$yc+0.455}]
        R m1 [expr {$x22-0.56}] [expr {$yc-0.1}] [expr {$x22+0.13}] [expr {$yc+0.455}]
        # gates 1-20 and the diode's drains on one bar, up to the row's metal2 line at its inner end
        R m1 [expr {$x0+1.59}] $ybar [expr {$x22-1.59}] [expr {$yc+0.675}]
        if {$isl == "a"} { V1 [expr {$x22-2.0}] [expr {$yc+0.525}] } else { V1 [expr {$x0+2.0}] [expr {$yc+0.525}] }
    }
    if {$nout == 1} {
        DEV M$row$out sg13_lv_nmos $xm $yc w 0.5 l 1 nf 1 topc 1 botc 0
        VS m1 [expr {$xm-0.69}] [expr {$yc-1.6}] [expr {$yc-0.2}]
        R m1 [expr {$xm-0.48}] $ybar [expr {$xm+0.48}] [expr {$yc+0.675}]
    } else {
        set nf [expr {$nout+2}]
        DEV M$row$out sg13_lv_nmos $xm $yc w 0.5 l 1 nf $nf topc 1 botc 0
        for {set j 0} {$j <= $nf} {incr j} {
            set x [SX $xm $nf 1.38 $j]
            if {$j == 0 || $j == $nf || $j % 2 == 1} {
                VS m1 $x [expr {$yc-1.6}] [expr {$yc-0.2}]
            } else {
                VS m1 $x [expr {$yc-0.75}] [expr {$yc}]
                V1 $x [expr {$yc-0.7}]
            }
        }
        set x0 [SX $xm $nf 1.38 0]
        set xn [SX $xm $nf 1.38 $nf]
        R m1 [expr {$x0-0.13}] [expr {$yc-0.1}] [expr {$x0+0.56}] [expr {$yc+0.455}]
        R m1 [expr {$xn-0.56}] [expr {$yc-0.1}] [expr {$xn+0.13}] [expr {$yc+0.455}]
        R m1 [expr {$x0+1.59}] $ybar [expr {$xn-1.59}] [expr {$yc+0.675}]
        R m2 [expr {$x0+2.61}] [expr {$yc-0.8}] [expr {$xn-2.61}] [expr {$yc-0.6}]
    }
    V1 $xm [expr {$yc+0.525}]
    # the row's diode net on metal2, from the pair's column (xcol) to island b's end: no longer than it must be
    set xe [expr {[SX $xb 22 1.38 0] + 2.15}]
    R m2 [expr {$xcol-0.2}] [expr {$yc+0.425}] $xe [expr {$yc+0.625}]
    NAME $diode m2 20.0 [expr {$yc+0.425}] 21.0 [expr {$yc+0.625}]
}
MIRROR 1 2.0 d1 5 5.42 16.33 33.5 50.67 1
MIRROR 2 5.0 d2 6 11.5 16.33 45.23 74.13 16
# fb: M5's drain strip down past M3's drains, on metal2 over vss strips only to the fb column and the port
# at the right edge (first drawing: along the strips' middle, over M3's drains, 1.3 fF of d1-fb)
set xd [expr {33.5+0.69}]
VS m1 $xd 1.05 1.9
V1 $xd 1.2
R m2 [expr {$xd-0.15}] 1.1 90.46 1.3
# d7: M6's drain bar (metal2 below its island's gates) up a metal3 column at the island's middle, along y 7.7
# (metal3, over no drain of d2) to M7's gates (a bar over the gates' poly gave 3.6 fF of d2-d7)
V2 45.23 4.3
R m3 45.13 4.3 45.33 7.8
R m3 45.13 7.6 65.72 7.8

# ---------------- the PMOS band ----------------
set yp 8.3    ;# the pair's row
set yt 10.3   ;# Mt, Mps
set y78 10.0  ;# M7/M8
set ymib 9.0  ;# Mib

# -- tail well: the pair, strips d1 tail d2 tail d1 (x 5.42 8.46 11.5 14.54 17.58), pads at the bottom:
#    sense on fingers 0 and 3 (x 6.94, 16.06), ref on 1 and 2 (9.98, 13.02); dummy islands at 2.6 and 20.4
DEV MP sg13_lv_pmos 11.5 $yp w 0.25 l 2.6 nf 4 topc 0 botc 1
DEV MPdl sg13_lv_pmos 2.6 $yp w 0.25 l 2.6 nf 1 topc 0 botc 1
DEV MPdr sg13_lv_pmos 20.4 $yp w 0.25 l 2.6 nf 1 topc 0 botc 1
R nwell 0.6 7.5 22.4 10.7
R nsd  0.9  9.8 22.1 10.4
R nsc  1.05 9.95 21.95 10.25
R m1   0.9  9.9 22.1 10.3
NAME tail m1 3.0 9.9 4.0 10.3
# tail: the pair's source strips and the dummies' strips up to the tail bar
foreach x {8.46 14.54 1.08 4.12 18.88 21.92} {
    VS m1 $x [expr {$yp}] 10.0
}
# dummies: gate to their outer strip
R m1 0.95 7.97 1.6 8.5
R m1 21.4 7.97 22.05 8.5
# d1: the outer strips, metal2 across the row, metal3 down to row 1's d1 line
foreach x {5.42 17.58} {
    VS m1 $x [expr {$yp}] 8.85
    V1 $x 8.7
}
R m2 5.27 8.6 17.73 8.8
V2 5.42 8.7
R m3 5.32 2.525 5.52 8.7
V2 5.42 2.525
# d2: the middle strip, metal3 down to row 2's d2 line
VS m1 11.5 [expr {$yp+0.015}] 9.45
STACK 11.5 9.3
R m3 11.4 5.525 11.6 9.3
V2 11.5 5.525
# ref: pads 1 and 2 on a bar, down to the ref track (metal2, y 6.7) to the left edge
R m1 8.70 7.97 14.30 8.13
VS m1 11.5 6.55 8.1 0.3
V1 11.5 6.7
R m2 0.0 6.6 11.65 6.8
# sense: pads 0 and 3 down to the sense track (y 7.3) to the left edge
foreach x {6.94 16.06} {
    VS m1 $x 7.15 8.1 0.3
    V1 $x 7.3
}
R m2 0.0 7.2 16.21 7.4

# -- vdd well: Mt[6:0] (strips 25.17 vdd, 27.55 ts0 ... 39.45 ts5, 41.83 tail; gates on one bar below) and Mib
DEV MT sg13_lv_pmos 33.5 $yt w 4 l 2 nf 7 topc 0 botc 1 conn_gates 1
DEV MIB sg13_lv_pmos 45.0 $ymib w 1.5 l 2 nf 1 topc 0 botc 1
R nwell 24.4 7.5 46.9 13.7
R nsd  24.7 12.8 46.6 13.4
R nsc  24.85 12.95 46.45 13.25
R m1   0.0 12.9 46.6 13.3
VS m1 25.17 12.0 12.9
# tail: Mt's last strip on metal2 to the tail bar
V1 41.83 11.5
R m2 20.0 11.4 41.98 11.6
R m2 20.0 10.0 20.2 11.6
V1 20.1 10.1
# vbp: Mt's gate bar and Mib's gate down to the vbp track (y 6.1) to the left edge
VS m1 33.5 5.95 8.2 0.3
V1 33.5 6.1
VS m1 45.0 5.95 8.15 0.3
V1 45.0 6.1
R m2 0.0 6.0 45.15 6.2
# Mib: source (43.81) up to the vdd bar, drain (46.19, vs) on metal2 to the vs well
VS m1 43.81 [expr {$ymib+0.02}] 12.9
VS m1 46.19 [expr {$ymib+0.02}] 10.25
V1 46.19 10.1
R m2 46.04 10.0 50.36 10.2

# -- vs well: M7 in two islands of four fingers with a dummy at the outer end (a: strips 50.21 vs, 52.59 vs,
#    54.97 d7, 57.35 vs, 59.73 d7, 62.11 vs; b: 68.93 vs, 71.31 d7, 73.69 vs, 76.07 d7, 78.45 vs, 80.83 vs), M8
#    between them (strips 63.14 vs, 65.52 m8s, 67.9 fb), all gates on one d7 bar below; Mps (strips 81.86 vs,
#    82.74 vss, 83.62 vs, 84.5 vss, 85.38 vs, 86.26 vss, 87.14 vs; gates on one bar below: fb)
DEV M7A sg13_lv_pmos 56.16 $y78 w 1 l 2 nf 5 topc 0 botc 1
DEV M8 sg13_lv_pmos 65.52 $y78 w 1 l 2 nf 2 topc 0 botc 1
DEV M7B sg13_lv_pmos 74.88 $y78 w 1 l 2 nf 5 topc 0 botc 1
DEV MPS sg13_lv_pmos 84.5 $yt w 4 l 0.5 nf 6 topc 0 botc 1 conn_gates 1
R nwell 49.6 7.5 88.9 13.7
R nsd  49.9 12.8 88.6 13.4
R nsc  50.05 12.95 88.45 13.25
R m1   49.9 12.9 88.6 13.3
NAME vs m1 60.0 12.9 61.0 13.3
# vs: M7's and M8's sources and the dummies' strips up to the vs bar
foreach x {50.21 52.59 57.35 62.11 63.14 68.93 73.69 78.45 80.83} {
    VS m1 $x [expr {$y78}] 12.9
}
foreach x {81.86 83.62 85.38 87.14} {
    VS m1 $x 12.0 12.9
}
V1 50.21 10.1
# dummies: gate to their outer strip
R m1 50.08 9.295 50.6 9.7
R m1 80.44 9.295 80.96 9.7
# d7: M7's drain strips down onto the gates' bar (M7, a diode, and M8), down to the d7 run at the middle
foreach x {54.97 59.73 71.31 76.07} {
    R m1 [expr {$x-0.13}] 9.295 [expr {$x+0.13}] 9.8
}
R m1 52.8 9.295 78.24 9.455
NAME d7 m1 55.5 9.295 56.5 9.455
NAME m8s m1 65.39 9.9 65.65 10.3
VS m1 65.52 7.85 9.4 0.3
STACK 65.52 8.0
# fb: M8's drain on metal2 to the fb column (metal3), Mps's gate bar onto it, the column down to fb's line
V1 67.9 10.3
R m2 67.75 10.1 68.6 10.5
V2 68.4 10.3
VS m1 82.55 7.35 8.2 0.3
V1 82.55 7.5
R m2 68.2 7.4 82.7 7.6
V2 68.4 7.5
R m3 68.3 1.2 68.5 10.3
V2 68.4 1.2
# vss: Mps's drains on metal2, down a metal3 column to the second vss bar
foreach x {82.74 84.5 86.26} {
    V1 $x 11.0
}
R m2 82.59 10.9 86.41 11.1
V2 86.26 11.0
R m3 86.16 3.6 86.36 11.0
STACK 86.26 3.6

# ---------------- ports ----------------
PORT sense m2  0.0  7.2  0.4  7.4  1 input  signal
PORT ref   m2  0.0  6.6  0.4  6.8  2 input  signal
PORT fb    m2 90.06 1.1 90.46  1.3  3 inout signal
R m2 0.0 11.2 0.4 11.6
PORT vcl   m2  0.0 11.2  0.4 11.6  4 input  signal
R m2 0.0 11.9 0.4 12.3
PORT vbn   m2  0.0 11.9  0.4 12.3  5 input  signal
PORT vbp   m2  0.0  6.0  0.4  6.2  6 input  signal
PORT vdd   m1  0.0 12.9  0.4 13.3  7 inout  power
PORT vss   m1  0.0  0.4  0.4  0.8  8 inout  ground

# Magic's own rules first (the sign-off's DRC is the kit's KLayout deck, on the GDS)
select top cell
drc on
drc check
drc catchup
set errs [drc listall why]
puts "blr: Magic DRC: [expr {[llength $errs] / 2}] rules violated"
foreach {why boxes} $errs {
    puts "blr:   $why ([llength $boxes] places)"
    foreach b [lrange $boxes 0 3] { puts "blr:     $b" }
}
gds write $out_dir/blr.gds
puts "blr: wrote $out_dir/blr.gds"
quit -noprompt
