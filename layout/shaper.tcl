# shaper: the layout of Javlo's shaper leaf (xschem/shaper.sch), IHP SG13G2, drawn by hand in Magic.
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/shaper.tcl
# writes build/layout/shaper.gds. Coordinates in um, origin at the cell's lower left.
#
# Floorplan, bottom to top:
#   the capacitor array (Cc, 66 units of a 2.25 um cap_cmim, and Cf2, 2 units of 2.15 um, on the same 68-place
#   grid) at the lower left, Cx (one 13.5 um cap_cmim) at the lower right; a substrate-tap bar (vss); the NMOS row Min, Mcas, Msk, Msf; four metal2
#   tracks (vcasn, vbn, shx, vbp); the PMOS Mld in the vdd n-well; the n-well tap bar (vdd) on top.
#
# The array: 8 columns x 9 rows at a 4.05 um pitch (the kit generator's 0.6 um MIM spacing), its four corners
# left empty: 68 units, symmetric about the centre under both mirrors and a half turn. Cf2's two units are the
# two middle units of the middle row, so both are surrounded by Cc units on every side and their centroid is
# the array's centre, as is that of Cc's 66. No dummies: the ratio Cc/Cf2 (the gain, 1/Cf2 the blr loop's
# crossover) is met by the count and the two unit sizes (Cf2's 2.15 um units since R12: the gain's margin at
# slow_hot; both sizes' area and perimeter parts track over process), the units on the array's edge are all Cc's (26 of 66), and the gain
# row's range (90-160 mV/fC) and the cmim's own process spread dwarf an edge bias spread over Cc. Nothing in
# the cell needs them for DRC (the kit's density rules are a chip-level fill matter).
# Plates (a MIM's top plate comes first in the schematic):
#   bottom (Metal5) of all 68 units = fb, one mesh of 0.5 um Metal5 tabs along the plates' edges (no Metal5
#     wider than 30 um, so the kit's slit rule does not apply);
#   top (TopMetal1) of Cc's 66 = in, each up a TopVia2 to TopMetal2 straps along the rows;
#   top of Cf2's 2 = shx, joined on TopMetal1 between them, up on TopMetal2 (TopVia2) and out along row 4 to
#     Cx's top plate.
# Cx: top plate (TopMetal1) = shx, down through TopVia1 and a metal3 column to the transistors; bottom plate
#   (Metal5) = vss, down a via stack to the substrate-tap bar.
# Netgen merges the 66 (and the 2) parallel units into one cap_cmim each by area (the kit's setup: parallel
# enable, area add), which matches the schematic's m=66 (m=2) instance.

set out_dir build/layout
file mkdir $out_dir
drc off
load shaper -silent

# paint LAYER over the rectangle (x1, y1)-(x2, y2) in um
proc R {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}
# a square of side s centred at (x, y)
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
# via2 (metal2-metal3), via3 (metal3-metal4), via4 (metal4-metal5), pads 0.4 um square (minimum area)
proc V2 {x y} {
    SQ m2 $x $y 0.4
    SQ m3 $x $y 0.4
    SQ via2 $x $y 0.2
}
proc V3 {x y} {
    SQ m3 $x $y 0.4
    SQ m4 $x $y 0.4
    SQ via3 $x $y 0.2
}
proc V4 {x y} {
    SQ m4 $x $y 0.4
    SQ m5 $x $y 0.4
    SQ via4 $x $y 0.2
}
# TopVia1 (metal5-TopMetal1): 0.62 um on Metal5, TopMetal1 at its 1.64 um minimum width around it
proc V5 {x y} {
    SQ m5 $x $y 0.62
    SQ m6 $x $y 1.64
    SQ via5 $x $y 0.62
}
# TopVia2 (TopMetal1-TopMetal2): 1.9 um on TopMetal1, TopMetal2 at its 2 um minimum width
proc V6 {x y} {
    SQ m6 $x $y 1.9
    SQ m7 $x $y 2.0
    SQ via6 $x $y 1.9
}
# metal1 to metal3, and metal3 to metal5, at (x, y)
proc STACK {x y} {
    V1 $x $y
    V2 $x $y
}
proc STACK35 {x y} {
    V3 $x $y
    V4 $x $y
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
# one cap_cmim cell definition from the generator (no ports), to be placed many times by PLACE
proc CAPDEF {name w l} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $w l $l doports 0
    set def [instance list celldef $name]
    select cell $name
    delete
    select clear
    return $def
}
proc PLACE {def name x y} {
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
# a net name (no port) on LAYER over the rectangle, so the extraction keeps the schematic's inner net names
proc NAME {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
}

# ---------------- the capacitor array: Cc (66) and Cf2 (2) ----------------
set P   4.05   ;# unit pitch: 2.25 um MIM + 0.6 um spacing (MIM.b) + 2 x 0.6 um Metal5 enclosure (MIM.c) - 0.6 um
set X0  2.5    ;# centre of column 0
set Y0  2.5    ;# centre of row 0
proc XC {i} { global P X0; return [expr {$X0 + $i*$P}] }
proc YC {j} { global P Y0; return [expr {$Y0 + $j*$P}] }
set unit [CAPDEF cunit 2.25 2.25]
set cf2u 2.15   ;# Cf2's unit, smaller than Cc's (R12): the gain's 1/Cf2
set unitf [CAPDEF cfunit $cf2u $cf2u]
set corners {{0 0} {7 0} {0 8} {7 8}}
set cf2 {{3 4} {4 4}}
set n 0
for {set i 0} {$i < 8} {incr i} {
    for {set j 0} {$j < 9} {incr j} {
        if {[lsearch -exact $corners [list $i $j]] >= 0} continue
        if {[lsearch -exact $cf2 [list $i $j]] >= 0} {
            PLACE $unitf C$i.$j [XC $i] [YC $j]
        } else {
            PLACE $unit C$i.$j [XC $i] [YC $j]
        }
        incr n
    }
}
puts "shaper: $n cmim units in the array"
# fb: the bottom plates joined by 0.5 um Metal5 tabs along the plates' top and right edges, clear of the
# TopMetal1 straps (in, shx) that run along the units' centre lines: no Metal5 of fb under them outside the
# plates (first drawing, tabs on the centre lines: 24.4 fF in-fb and 1.1 fF shx-fb in the extraction)
for {set j 0} {$j < 9} {incr j} {
    set i0 [expr {($j == 0 || $j == 8) ? 1 : 0}]
    set i1 [expr {($j == 0 || $j == 8) ? 6 : 7}]
    R m5 [XC $i0] [expr {[YC $j]+1.225}] [XC $i1] [expr {[YC $j]+1.725}]
}
for {set i 0} {$i < 8} {incr i} {
    set j0 [expr {($i == 0 || $i == 7) ? 1 : 0}]
    set j1 [expr {($i == 0 || $i == 7) ? 7 : 8}]
    R m5 [expr {[XC $i]+1.225}] [YC $j0] [expr {[XC $i]+1.725}] [YC $j1]
}
# in: Cc's top plates, each up through a TopVia2 (its TopMetal1 pad widened to 1.9 um) onto TopMetal2 straps
# along the rows, joined by a TopMetal2 spine over column 0. TopMetal1 straps between units cross the 0.6 um
# Metal5 margins of both plates (0.14 fF of in-fb a crossing in Magic's extraction, 70 crossings in the first
# drawing); TopMetal2 is some 5 um further from Metal5. Row 4 carries the shx route (TopMetal2) to the right of
# Cf2, so the three Cc units there, (5..7, 4), join row 5 by TopMetal1 straps instead.
set hw 0.925
for {set i 0} {$i < 8} {incr i} {
    for {set j 0} {$j < 9} {incr j} {
        if {[lsearch -exact $corners [list $i $j]] >= 0} continue
        if {[lsearch -exact $cf2 [list $i $j]] >= 0} continue
        if {$j == 4 && $i >= 5} continue
        V6 [XC $i] [YC $j]
    }
}
for {set j 0} {$j < 9} {incr j} {
    set i1 [expr {($j == 0 || $j == 8) ? 6 : ($j == 4 ? 2 : 7)}]
    R m7 [expr {[XC 0]-1.0}] [expr {[YC $j]-1.0}] [expr {[XC $i1]+1.0}] [expr {[YC $j]+1.0}]
}
R m7 [expr {[XC 0]-1.0}] [YC 0] [expr {[XC 0]+1.0}] [YC 8]
foreach i {5 6 7} {
    R m6 [expr {[XC $i]-$hw}] [YC 4] [expr {[XC $i]+$hw}] [YC 5]
}
# in: to the port at the left edge along row 4
R m7 0.0 [expr {[YC 4]-1.0}] [XC 0] [expr {[YC 4]+1.0}]
# shx: Cf2's two top plates joined between them (1.9 um for TopVia2), up to TopMetal2 at the array's centre
set xcf [expr {([XC 3] + [XC 4])/2.0}]
set ycf [YC 4]
R m6 [XC 3] [expr {$ycf-0.95}] [XC 4] [expr {$ycf+0.95}]
V6 $xcf $ycf

# ---------------- Cx: 13.5 um cmim, top plate shx, bottom plate vss ----------------
set cxx 43.5
set cxy 22.0
set cxs 13.5   ;# Cx's side (R12: 14.5 um before)
set cxh [expr {$cxs/2.0}]
PLACE [CAPDEF cx $cxs $cxs] CX $cxx $cxy
# shx: TopMetal2 from Cf2 out over columns 5-7 to a TopVia2 beside Cx (clear of its MIM), TopMetal1 into
# Cx's top plate
set xv6 34.4
R m7 $xcf [expr {$ycf-1.0}] $xv6 [expr {$ycf+1.0}]
V6 $xv6 $ycf
R m6 [expr {$xv6-0.95}] [expr {$ycf-0.95}] [expr {$cxx-$cxh+0.75}] [expr {$ycf+0.95}]
# shx: TopMetal1 up out of Cx's top plate to a TopVia1, Metal5 island, via4/via3 onto the shx column (metal3)
set xsx 37.82
R m6 [expr {$xsx-0.82}] [expr {$cxy+$cxh-0.75}] [expr {$xsx+0.82}] 33.2
V5 $xsx 32.4
R m5 [expr {$xsx-0.5}] 31.0 [expr {$xsx+0.5}] 32.71
STACK35 $xsx 31.35
# vss: Cx's bottom plate (Metal5) up a tab to a via stack, then a metal3 column to the tap bar
set xcv 48.5
R m5 [expr {$xcv-0.5}] [expr {$cxy+$cxh+0.55}] [expr {$xcv+0.5}] 31.55
STACK35 $xcv 31.35
R m3 [expr {$xcv-0.1}] 31.15 [expr {$xcv+0.1}] 39.3
STACK $xcv 39.1
# fb: a Metal5 tab up out of unit (1, 8), a via stack 1.3 um clear of its MIM (MIM.i), a metal3 column to Min
set xfb [XC 1]
R m5 [expr {$xfb-0.5}] [YC 8] [expr {$xfb+0.5}] 37.6
STACK35 $xfb 37.4

# ---------------- vss: substrate-tap bar under the NMOS row ----------------
R psd  0.2  38.8 51.0 39.4
R psc  0.35 38.95 50.85 39.25
R m1   0.0  38.9 51.0 39.3

# ---------------- NMOS row (centre y 41.0, gates contacted on top) ----------------
# Min 2u/2u: strips 5.36 vss, 7.74 nc. Mcas 2u/0.5u: strips 9.56 nc, 10.44 shx. Msk 2u/2u: strips 12.81 vss,
# 15.19 out. Msf 1u/2u: strips 17.81 out, 20.19 vdd.
DEV Min  sg13_lv_nmos  $xfb 41.0 w 2 l 2   nf 1 topc 1 botc 0
DEV Mcas sg13_lv_nmos  10.0 41.0 w 2 l 0.5 nf 1 topc 1 botc 0
DEV Msk  sg13_lv_nmos  14.0 41.0 w 2 l 2   nf 1 topc 1 botc 0
DEV Msf  sg13_lv_nmos  19.0 41.0 w 1 l 2   nf 1 topc 1 botc 0
# sources down to the vss bar
R m1   5.23  39.3 5.49  40.1
R m1  12.68  39.3 12.94 40.1
# nc: Min's drain to Mcas's source
R m1   7.61  40.75 9.69 41.05
NAME nc m1 8.0 40.75 9.3 41.05
# out: Msk's drain to Msf's source, on metal2 to the right edge
R m1  15.06  40.5 17.94 40.8
V1 16.5 40.65
R m2  16.35  40.55 51.0 40.75
# fb: Min's gate up to the fb column (metal3) and the fb track (metal2) to the left edge
R m3  [expr {$xfb-0.1}] 37.2 [expr {$xfb+0.1}] 42.8
R m1  [expr {$xfb-0.15}] 42.1 [expr {$xfb+0.15}] 42.75
STACK $xfb 42.6
R m2  0.0 42.5 $xfb 42.7
# vcasn: Mcas's gate to its track
R m1   9.85 42.1 10.15 43.35
V1 10.0 43.2
R m2   0.0 43.1 10.15 43.3
# vbn: Msk's gate to its track
R m1  13.85 42.1 14.15 43.95
V1 14.0 43.8
R m2   0.0 43.7 14.15 43.9
# shx: Mcas's drain (a jog clear of its gate contact), Msf's gate, Mld's drain (metal3) and the column from Cx
R m1  10.31 41.45 11.32 41.75
R m1  11.06 41.45 11.32 44.55
STACK 11.19 44.4
R m1  18.85 41.6 19.15 44.55
V1 19.0 44.4
R m2  11.0 44.3 [expr {$xsx+0.15}] 44.5
V2 $xsx 44.4
R m3  [expr {$xsx-0.1}] 31.15 [expr {$xsx+0.1}] 44.6
NAME shx m2 22.0 44.3 30.0 44.5
# vdd: Msf's drain up to the vdd bar
R m1  20.06 40.5 21.06 40.8
R m1  20.8  40.5 21.06 51.3

# ---------------- PMOS Mld 5u/2u in the vdd n-well (centre y 47.5, gate contacted below) ----------------
# strips 8.81 vdd, 11.19 shx; its top edge at y 50.0 as when it was 4u wide, the well taken down with it
DEV Mld sg13_lv_pmos 10.0 47.5 w 5 l 2 nf 1 topc 0 botc 1
R nwell 7.4 44.6 22.0 51.8
R nsd  7.7  50.6 21.7 51.2
R nsc  7.85 50.75 21.55 51.05
R m1   0.0  50.7 21.7 51.1
R m1   8.68 49.7 8.94 50.7
# vbp: Mld's gate down to its track
R m1   9.85 44.85 10.15 45.9
V1 10.0 45.0
R m2   0.0 44.9 10.15 45.1
# shx: Mld's drain on metal3 down to the shx track
STACK 11.19 47.6
R m3  11.09 44.4 11.29 47.6

# ---------------- ports ----------------
PORT in    m7  0.0 [expr {[YC 4]-1.0}] 1.0 [expr {[YC 4]+1.0}] 1 input  signal
PORT out   m2 50.6 40.55 51.0 40.75 2 output signal
PORT fb    m2  0.0 42.5  0.4 42.7  3 inout  signal
PORT vbn   m2  0.0 43.7  0.4 43.9  4 input  signal
PORT vbp   m2  0.0 44.9  0.4 45.1  5 input  signal
PORT vcasn m2  0.0 43.1  0.4 43.3  6 input  signal
PORT vdd   m1  0.0 50.7  0.4 51.1  7 inout  power
PORT vss   m1  0.0 38.9  0.4 39.3  8 inout  ground

# Magic's own rules first (the sign-off's DRC is the kit's KLayout deck, on the GDS)
select top cell
drc on
drc check
drc catchup
set errs [drc listall why]
puts "shaper: Magic DRC: [expr {[llength $errs] / 2}] rules violated"
foreach {why boxes} $errs {
    puts "shaper:   $why ([llength $boxes] places)"
    foreach b [lrange $boxes 0 3] { puts "shaper:     $b" }
}
gds write $out_dir/shaper.gds
puts "shaper: wrote $out_dir/shaper.gds"
quit -noprompt
