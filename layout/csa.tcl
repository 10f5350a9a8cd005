# csa: the layout of Javlo's charge-sensitive amplifier leaf (xschem/csa.sch), IHP SG13G2, drawn by hand in Magic.
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/csa.tcl
# writes build/layout/csa.gds. Coordinates in um, origin at the cell's lower left.
# Area: 438.0 um x 174.0 um (76,219 um2), the bounding box of the drawing (signoff figure csa.area_um2).
#
# Floorplan:
#   left block (x 0-48): M1 (20 fingers of 100u/0.5u, vertical, in the vdd n-well) with RB (one rppd snake of
#     three 2 um fingers) beside it, the cascode M2 (16 fingers of 16u/2u) abutted above M1 so that n1 is one short metal2
#     plate between them, and the Cf1/Cinj unit array above M2: one row of three 5.77 um cap_cmim units, Cf1 Cinj
#     Cf1 (common centroid), with a free row of three unit sites above it for the range mode's three Cf1 units.
#     `in` is the units' bottom plate (Metal5), M1's gate bars (top and bottom) and a metal3 column at the left.
#   filter caps (x 56-434, y 14-136): CCS, CF, CINT, each 4 x 4 units of a 28.87 um cap_cmim (20.35 pF with the
#     perimeter); under them, at poly level, the long rppd resistors, each one snake of vertical 0.5 um fingers
#     at a 1.4 um pitch (one device, as in layout/bias.tcl): RCS (10 fingers) under CCS, RF (34) under CF, RVI
#     (86) under CINT, all far from `in`; each first head on top beside its column, the far end returned on
#     metal2 above the top bends. (At b633297: 78 bars joined by metal1, each junction a node of the
#     extraction; the channel's benches ran ~2-3x slower on the drawn csa than on its schematic.)
#   DC loop (x 56-358, y 134-174): NMOS row NB (0.3u long devices: the tail mirror stacks MBQ/MBT as one
#     six-finger strip, MB7C/MB7/MB8/MB8C as one four-finger strip; the integrator pairs MB1A/MB1B/MB2A/MB2B as
#     twelve two-finger units in a mirror-symmetric order between two dummies), NMOS row NA (M4, MGB, M3, M3D,
#     MCL, MCD, MCS, the reset pair MA1/MA2 as A B B A between two dummies, MAT) and the PMOS row P; MTD (one
#     40u finger) and MA3 (one 20u finger) stand apart at the right (x 340-358), drawn with the schematic's finger
#     width, since the kit's model gives a wide finger a lower threshold than the same width in narrow fingers.
#   bottom band (y 0-11): MBF as four 0.3u/200u pieces in series (two strips of two), MND (50 fingers of
#     0.3u/8u) with MNO at its left end.
# Wiring: metal1 in devices, metal2 tracks along the rows, metal3 columns between rows, Metal5/TopMetal for caps.
# Sizes that the margins work may change are parameters below (cap units, finger counts).

set out_dir build/layout
file mkdir $out_dir
drc off
load csa -silent

# ---------------- parameters ----------------
set CU   5.77     ;# Cf1/Cinj unit cmim side (Cinj = 1 unit, Cf1 = 2 units)
set FU   28.87    ;# filter cap unit side (CCS, CF, CINT = 16 units each)
set M1NF 20       ;# M1 fingers (100u/0.5u each)
set M1W  100
set M2NF 16       ;# M2 fingers (16u/2u each)

# ---------------- procs ----------------
proc R {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}
proc SQ {layer x y s} {
    set h [expr {$s/2.0}]
    R $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
proc V1 {x y} { SQ m1 $x $y 0.3; SQ m2 $x $y 0.3; SQ via1 $x $y 0.2 }
proc V2 {x y} { SQ m2 $x $y 0.4; SQ m3 $x $y 0.4; SQ via2 $x $y 0.2 }
proc V3 {x y} { SQ m3 $x $y 0.4; SQ m4 $x $y 0.4; SQ via3 $x $y 0.2 }
proc V4 {x y} { SQ m4 $x $y 0.4; SQ m5 $x $y 0.4; SQ via4 $x $y 0.2 }
proc V5 {x y} { SQ m5 $x $y 0.62; SQ m6 $x $y 1.64; SQ via5 $x $y 0.62 }
proc V6 {x y} { SQ m6 $x $y 1.9; SQ m7 $x $y 2.0; SQ via6 $x $y 1.9 }
proc STACK {x y} { V1 $x $y; V2 $x $y }
proc STACK35 {x y} { V3 $x $y; V4 $x $y }
# metal5 down to metal1
proc DOWN5 {x y} { V4 $x $y; V3 $x $y; V2 $x $y; V1 $x $y }
# a kit device from Magic's generator, its centre at (x, y), turned by orient
proc GEN {name type x y orient args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    box values 0 0 0 0
    getcell $def $orient child 0 0 parent $x $y
    identify $name
    select clear
    return $def
}
# a MOS: w per finger, nf fingers; gate contacts on top (side t) or below (side b). Its geometry is kept for the
# wiring procs: strip j at SX, strips from SB to ST, the gate pads from GB to GT.
proc MOS {name type x y w l nf side args} {
    global D
    set tc [expr {$side eq "t"}]
    set bc [expr {$side eq "b"}]
    GEN $name $type $x $y 0 w $w l $l nf $nf topc $tc botc $bc guard 0 viasrc 0 viadrn 0 viagate 0 doports 0 {*}$args
    set D($name) [list $x $y $w $l $nf $side]
}
proc SX {name j} {
    global D
    lassign $D($name) x y w l nf
    return [expr {$x + ($j - $nf/2.0)*($l + 0.38)}]
}
proc SB {name} {
    global D
    lassign $D($name) x y w l nf side
    set s [expr {$side eq "t" ? -0.095 : 0.095}]
    return [expr {$y + $s - $w/2.0 + 0.07}]
}
proc ST {name} {
    global D
    lassign $D($name) x y w l nf side
    set s [expr {$side eq "t" ? -0.095 : 0.095}]
    return [expr {$y + $s + $w/2.0 - 0.07}]
}
proc GB {name} {
    global D
    lassign $D($name) x y w l nf side
    if {$side eq "t"} { return [expr {$y + $w/2.0 + 0.045}] }
    return [expr {$y - $w/2.0 - 0.205}]
}
proc GT {name} { return [expr {[GB $name] + 0.16}] }
# strip j of a device to a metal2 track at yt (a metal1 stub and a via1), below (t side) or above the device
proc SD {name j yt} {
    set x [SX $name $j]
    if {$yt < [SB $name]} {
        R m1 [expr {$x-0.13}] $yt [expr {$x+0.13}] [expr {[SB $name]+0.05}]
    } else {
        R m1 [expr {$x-0.13}] [expr {[ST $name]-0.05}] [expr {$x+0.13}] $yt
    }
    V1 $x $yt
}
# strip j straight onto a metal1 bar edge at yb (a tap bar of its own net)
proc SM1 {name j yb} {
    set x [SX $name $j]
    if {$yb < [SB $name]} {
        R m1 [expr {$x-0.13}] $yb [expr {$x+0.13}] [expr {[SB $name]+0.05}]
    } else {
        R m1 [expr {$x-0.13}] [expr {[ST $name]-0.05}] [expr {$x+0.13}] $yb
    }
}
# a metal1 bar over the gate pads of fingers k0..k1
proc GBAR {name k0 k1} {
    R m1 [expr {[SX $name $k0]+0.21}] [GB $name] [expr {[SX $name [expr {$k1+1}]]-0.21}] [GT $name]
}
# the gate pad at x to a metal2 track at yt (a stub away from the device and a via1)
proc G {name x yt} {
    if {$yt > [GT $name]} {
        R m1 [expr {$x-0.13}] [GB $name] [expr {$x+0.13}] $yt
    } else {
        R m1 [expr {$x-0.13}] $yt [expr {$x+0.13}] [GT $name]
    }
    V1 $x $yt
}
# a diode: the outer strip j (0 or nf) joined to the gate pads beside it
proc DIODE {name j} {
    global D
    lassign $D($name) x y w l nf side
    set xs [SX $name $j]
    if {$side eq "t"} { set y0 [expr {[ST $name]-0.2}]; set y1 [GT $name] } else { set y0 [GB $name]; set y1 [expr {[SB $name]+0.2}] }
    if {$j == 0} { R m1 [expr {$xs-0.13}] $y0 [expr {$xs+0.6}] $y1 } else { R m1 [expr {$xs-0.6}] $y0 [expr {$xs+0.13}] $y1 }
}
# a dummy (nf 1): both strips to the metal1 bar at yb, the gate joined to strip 0
proc DUMMY {name yb} {
    DIODE $name 0
    SM1 $name 0 $yb
    SM1 $name 1 $yb
}
proc T2 {y x0 x1} { R m2 $x0 [expr {$y-0.1}] $x1 [expr {$y+0.1}] }
proc T3 {x y0 y1} { R m3 [expr {$x-0.1}] $y0 [expr {$x+0.1}] $y1 }
proc PORT {name layer x1 y1 x2 y2 idx class use} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
    port class $class
    port use $use
}
proc NAME {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
}
# a p+ substrate tap bar (vss) and an n-well tap bar (vdd), metal1 on each
proc PTAP {x1 y1 x2 y2} {
    R psd $x1 $y1 $x2 $y2
    R psc [expr {$x1+0.15}] [expr {$y1+0.15}] [expr {$x2-0.15}] [expr {$y2-0.15}]
    R m1 [expr {$x1+0.1}] [expr {$y1+0.1}] [expr {$x2-0.1}] [expr {$y2-0.1}]
}
proc NTAP {x1 y1 x2 y2} {
    R nsd $x1 $y1 $x2 $y2
    R nsc [expr {$x1+0.15}] [expr {$y1+0.15}] [expr {$x2-0.15}] [expr {$y2-0.15}]
    R m1 [expr {$x1+0.1}] [expr {$y1+0.1}] [expr {$x2-0.1}] [expr {$y2-0.1}]
}

# ---------------- snake resistors ----------------
# Each long rppd is one snake, one device in a cell of its own, as in layout/bias.tcl (Magic's generator with
# snake 1 leaves 0.13 um of bare poly between the last finger and its head, so its device opens): vertical
# fingers of width w at the x positions in xlist, the body from yt - fl to yt, joined by bends of the body
# (w tall) alternately at the bottom and the top (the first at the bottom), so the first head is on top and the
# last on top for an even count; the last finger runs ext further at its free end. Heads as the generator's
# straight rppd: poly 0.43 um past the body, the contact 0.2-0.36 um past it (w - 0.14 wide), metal1 w - 0.04.
# Magic extracts l = n fl + ext + the gap each bend crosses (pitch - w); FINGERS sets fl and ext from that.
# Returns the first head's contact centre {x y} and the last head's {x y}.
proc HEAD {x yend side w} {
    set hw [expr {$w/2.0}]
    set y2 [expr {$yend + $side*0.43}]
    R poly [expr {$x-$hw}] [expr {min($yend,$y2)}] [expr {$x+$hw}] [expr {max($yend,$y2)}]
    set c1 [expr {$yend + $side*0.2}]
    set c2 [expr {$yend + $side*0.36}]
    R pc [expr {$x-$hw+0.07}] [expr {min($c1,$c2)}] [expr {$x+$hw-0.07}] [expr {max($c1,$c2)}]
    R m1 [expr {$x-$hw+0.02}] [expr {min($c1,$c2)}] [expr {$x+$hw-0.02}] [expr {max($c1,$c2)}]
}
proc SNAKE {cell xlist w fl yt {ext 0}} {
    load $cell -silent
    set hw [expr {$w/2.0}]
    set yb [expr {$yt - $fl}]
    set n [llength $xlist]
    for {set i 0} {$i < $n} {incr i} {
        set x [lindex $xlist $i]
        set y1 $yb
        set y2 $yt
        if {$i == $n-1} { if {$n % 2 == 0} { set y2 [expr {$yt+$ext}] } else { set y1 [expr {$yb-$ext}] } }
        R pres [expr {$x-$hw}] $y1 [expr {$x+$hw}] $y2
        if {$i < $n-1} {
            set x2 [lindex $xlist [expr {$i+1}]]
            set xa [expr {min($x,$x2)-$hw}]
            set xb [expr {max($x,$x2)+$hw}]
            if {$i % 2 == 0} { R pres $xa $yb $xb [expr {$yb+$w}] } else { R pres $xa [expr {$yt-$w}] $xb $yt }
        }
    }
    set x0 [lindex $xlist 0]
    HEAD $x0 $yt 1 $w
    set xl [lindex $xlist end]
    if {$n % 2 == 0} { set side 1; set ye [expr {$yt+$ext}] } else { set side -1; set ye [expr {$yb-$ext}] }
    HEAD $xl $ye $side $w
    load csa
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    identify $cell
    select clear
    return [list $x0 [expr {$yt + 0.28}] $xl [expr {$ye + $side*0.28}]]
}
# the finger length (0.01 um grid) and the last finger's extension that give n fingers of width w at pitch p
# the length l between the heads
proc FINGERS {l n w p} {
    set body [expr {$l - ($n-1)*($p-$w)}]
    set fl [expr {floor($body/$n*100.0 + 1e-9)/100.0}]
    set ext [expr {round(($body - $n*$fl)*200.0)/200.0}]
    return [list $fl $ext]
}
# x positions of n fingers from x0 at pitch p (p < 0: leftward)
proc XS {x0 n p} {
    set r {}
    for {set i 0} {$i < $n} {incr i} { lappend r [expr {$x0 + $i*$p}] }
    return $r
}

# ================= bottom band: MBF (4 x 0.3u/200u in series) and MND/MNO (1:50 sink mirror) =================
PTAP 0.2 0.3 438.0 0.9                       ;# vss bar along the bottom
# MBF1/MBF2: strips tb, f1, f2; MBF3/MBF4: strips vss, f3, f2 (gates nt). The joints are the shared strips.
MOS MBFA sg13_lv_nmos 220.0 3.0 0.3 200 2 t
MOS MBFB sg13_lv_nmos 220.0 6.0 0.3 200 2 t
GBAR MBFA 0 1
GBAR MBFB 0 1
# f2: the right ends joined outside the gate pads
R m1 [SX MBFA 2] [SB MBFA] 421.2 [ST MBFA]
R m1 420.9 [SB MBFA] 421.2 [ST MBFB]
R m1 [SX MBFB 2] [SB MBFB] 421.2 [ST MBFB]
# vss: MBF4's end strip down round the left end to the bottom bar
R m1 [expr {[SX MBFB 0]-0.13}] 4.8 [expr {[SX MBFB 0]+0.13}] [expr {[SB MBFB]+0.05}]
R m1 16.5 4.8 [expr {[SX MBFB 0]+0.13}] 5.1
R m1 16.5 0.4 16.8 5.1
# tb: MBF1's end strip to its column (x 48.5)
SD MBFA 0 2.2
T2 2.2 [SX MBFA 0] 48.6
V2 48.5 2.2
# nt: both gate bars joined at x 40, to the nt column (x 49.3)
R m1 39.87 [GB MBFA] 40.13 [GT MBFB]
V1 40.0 [expr {[GB MBFB]+0.08}]
T2 [expr {[GB MBFB]+0.08}] 40.0 49.4
V2 49.3 [expr {[GB MBFB]+0.08}]

PTAP 8.0 7.4 438.0 8.0                       ;# vss bar under MND
# MND: 50 fingers of 0.3u/8u, even strips vss, odd strips nd on the gate bar (diode); MNO at its left end
set ND_NF 50
MOS MND sg13_lv_nmos 224.5 9.5 0.3 8 $ND_NF t
MOS MNO sg13_lv_nmos 6.0 9.5 0.3 8 1 t
GBAR MND 0 [expr {$ND_NF-1}]
for {set j 0} {$j <= $ND_NF} {incr j} {
    set x [SX MND $j]
    if {$j % 2 == 0} {
        SM1 MND $j 7.9
    } else {
        R m1 [expr {$x-0.13}] [expr {[ST MND]-0.05}] [expr {$x+0.13}] [expr {[GB MND]+0.05}]
    }
}
SM1 MNO 1 7.9
R m1 [expr {[SX MNO 0]+0.21}] [GB MNO] [expr {[SX MND 0]+0.21}] [GT MNO]
# in: MNO's drain to the in column (x 4.5)
SD MNO 0 8.4
T2 8.4 [SX MNO 0] 4.6
V2 4.5 8.4
# nd: the gate bar to its column (x 50.1)
STACK 50.1 [expr {[GB MND]+0.08}]

# ================= left block: M1, RB, M2, the Cf1/Cinj array =================
# M1: 20 fingers of 100u/0.5u, gate contacted at both ends; sources (even strips) vdd, drains (odd) n1
GEN M1 sg13_lv_pmos 27.0 80.0 0 w $M1W l 0.5 nf $M1NF topc 1 botc 1 conn_gates 1 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0
set D(M1) [list 27.0 80.0 $M1W 0.5 $M1NF t]
R nwell 15.5 29.4 36.5 133.5
NTAP 16.0 31.0 16.8 129.0
foreach yv {33.0 126.0} {
    for {set j 0} {$j <= $M1NF} {incr j 2} { V1 [SX M1 $j] $yv }
    V1 16.4 $yv
    T2 $yv 16.25 [expr {[SX M1 $M1NF]+0.15}]
}
# n1: M1's drains, M2's sources and RB's top on one metal2 plate between M1 and M2
for {set j 1} {$j < $M1NF} {incr j 2} { V1 [SX M1 $j] 129.5 }
R m2 17.9 129.35 46.3 134.7
R m2 7.8 133.6 46.3 134.7
# in: M1's two gate bars to the in column (x 4.5)
R m1 4.35 130.14 18.4 130.30
STACK 4.5 130.22
R m1 4.35 29.70 18.4 29.86
STACK 4.5 29.78
T3 4.5 8.2 157.4

# RB: one 2 um snake of three fingers at a 3.2 um pitch (300.63 um), n1 at the first finger's top head, vss at
# the last finger's foot
lassign [FINGERS 300.63 3 2.0 3.2] fl ext
lassign [SNAKE RB [XS 38.4 3 3.2] 2.0 $fl 130.205 $ext] x0 y0 x1 y1
V1 $x0 $y0
V1 $x1 $y1
R m2 [expr {$x1-0.1}] 7.7 [expr {$x1+0.1}] $y1
V1 $x1 7.7

# M2: the cascode, 16 fingers of 16u/2u above M1; even strips n1 (on the plate), odd strips out, gates vcs
MOS M2 sg13_lv_pmos 27.0 142.1 16 2 $M2NF t conn_gates 1
R nwell 6.1 133.3 47.8 151.9
NTAP 6.4 134.0 7.2 151.6
NTAP 46.7 134.0 47.5 151.6
NTAP 6.4 150.9 47.5 151.6
for {set j 0} {$j <= $M2NF} {incr j 2} { V1 [SX M2 $j] 134.5 }
for {set j 1} {$j < $M2NF} {incr j 2} { V1 [SX M2 $j] 149.3 }
# out: M2's drains on the out bus, on through M4's drains to the out column (x 81.3)
R m2 9.0 149.2 81.4 149.4
# vdd: the M2 n-well's tap down to M1's tap column
V1 6.8 134.3
R m2 6.7 127.9 6.9 134.45
T2 128.0 6.7 16.55
V1 16.4 128.0
# vcs: M2's gate bar to the vcs column (x 53.5)
V1 45.5 [expr {[GB M2]+0.08}]
T2 [expr {[GB M2]+0.08}] 45.5 53.6
V2 53.5 [expr {[GB M2]+0.08}]
T3 53.5 130.0 [expr {[GB M2]+0.18}]

# Cf1/Cinj: one row of units (Cf1 Cinj Cf1), bottom plates in, top plates out, cal, out; row 1 free
set CP [expr {$CU + 1.8}]
set cy 157.2
set cx0 12.0
GEN CF1a cap_cmim [expr {$cx0 + 0*$CP}] $cy 0 w $CU l $CU doports 0
GEN CINJ cap_cmim [expr {$cx0 + 1*$CP}] $cy 0 w $CU l $CU doports 0
GEN CF1b cap_cmim [expr {$cx0 + 2*$CP}] $cy 0 w $CU l $CU doports 0
set cx1 [expr {$cx0 + $CP}]
set cx2 [expr {$cx0 + 2*$CP}]
set ph [expr {$CU/2.0 + 0.6}]
# in: the bottom plates joined, a tab left to the in column
R m5 [expr {$cx0+$ph-0.2}] [expr {$cy-0.5}] [expr {$cx1-$ph+0.2}] [expr {$cy+0.5}]
R m5 [expr {$cx1+$ph-0.2}] [expr {$cy-0.5}] [expr {$cx2-$ph+0.2}] [expr {$cy+0.5}]
R m5 4.1 [expr {$cy-0.5}] [expr {$cx0-$ph+0.2}] [expr {$cy+0.5}]
STACK35 4.5 $cy
V2 4.5 $cy
# out: Cf1's two top plates on TopMetal2 over Cinj, TopMetal1 out to a TopVia1 and down to the out bus
V6 $cx0 $cy
V6 $cx2 $cy
R m7 [expr {$cx0-1.0}] [expr {$cy-1.0}] [expr {$cx2+1.0}] [expr {$cy+1.0}]
R m6 $cx2 [expr {$cy-0.82}] 33.0 [expr {$cy+0.82}]
V5 33.0 $cy
STACK35 33.0 $cy
V2 33.0 $cy
R m2 32.9 149.3 33.1 $cy
# cal: Cinj's top plate up past the free row and out to the left edge
R m6 [expr {$cx1-0.82}] $cy [expr {$cx1+0.82}] 170.0
R m6 0.0 168.36 [expr {$cx1+0.82}] 170.0

# ================= filter caps: CCS (vdd / vcs), CF (nbf / vss), CINT (vdd / vint), 4 x 4 units each =========
set FP [expr {$FU + 1.8}]              ;# unit pitch: the unit, 2 x 0.6 um Metal5 enclosure, 0.6 um between plates
set FH [expr {$FU/2.0 + 0.6}]          ;# half a bottom plate
set TH [expr {$FU/2.0 - 0.2}]          ;# half a top plate (TopMetal1)
set AY 14.0
array set AX {CCS 56.0 CF 184.1 CINT 312.2}
proc FXC {a i} { global AX FP FH; return [expr {$AX($a) + $FH + $i*$FP}] }
proc FYC {j}   { global AY FP FH; return [expr {$AY + $FH + $j*$FP}] }
set fdef ""
foreach a {CCS CF CINT} {
    for {set i 0} {$i < 4} {incr i} {
        for {set j 0} {$j < 4} {incr j} {
            if {$fdef eq ""} {
                set fdef [GEN ${a}_$i$j cap_cmim [FXC $a $i] [FYC $j] 0 w $FU l $FU doports 0]
            } else {
                box values 0 0 0 0
                getcell $fdef child 0 0 parent [FXC $a $i] [FYC $j]
                identify ${a}_$i$j
                select clear
            }
            # bottom plates (Metal5) and top plates (TopMetal1) joined to the right and upward neighbours
            if {$i < 3} {
                R m5 [expr {[FXC $a $i]+$FH-0.2}] [expr {[FYC $j]-1.0}] [expr {[FXC $a [expr {$i+1}]]-$FH+0.2}] [expr {[FYC $j]+1.0}]
                R m6 [expr {[FXC $a $i]+$TH-0.2}] [expr {[FYC $j]-1.0}] [expr {[FXC $a [expr {$i+1}]]-$TH+0.2}] [expr {[FYC $j]+1.0}]
            }
            if {$j < 3} {
                R m5 [expr {[FXC $a $i]-1.0}] [expr {[FYC $j]+$FH-0.2}] [expr {[FXC $a $i]+1.0}] [expr {[FYC [expr {$j+1}]]-$FH+0.2}]
                R m6 [expr {[FXC $a $i]-1.0}] [expr {[FYC $j]+$TH-0.2}] [expr {[FXC $a $i]+1.0}] [expr {[FYC [expr {$j+1}]]-$TH+0.2}]
            }
        }
    }
}
set ytop [expr {[FYC 3]+$FH}]   ;# top of the arrays' Metal5
# vcs: CCS's bottom plate, a tab left to the vcs column (x 53.5) and down to RCS's first bar
R m5 53.1 129.5 [expr {$AX(CCS)+0.2}] 130.5
STACK35 53.5 130.0
STACK 53.5 130.0
# vss: CF's bottom plate down to the bar under MND at three places
foreach x {200.0 245.0 290.0} {
    R m5 [expr {$x-0.5}] 7.5 [expr {$x+0.5}] [expr {$AY+0.2}]
    DOWN5 $x 7.7
}
# nbf: CF's top plate, a TopMetal1 tab into the CCS-CF gap, a TopVia1 and down to metal1 (column x 181.1)
R m6 180.28 129.18 [expr {[FXC CF 0]-$TH+0.2}] 130.82
V5 181.1 130.0
STACK35 181.1 130.0
STACK 181.1 130.0
# vint: CINT's bottom plate, a tab into the CF-CINT gap (column x 309.6)
R m5 309.2 130.0 [expr {$AX(CINT)+0.2}] 131.0
STACK35 309.6 130.5
V2 309.6 130.5
# vdd: the top plates of CCS and CINT, TopMetal1 tabs up to a strap over the DC loop rows (y 168.5-170.5)
R m6 [expr {[FXC CCS 0]-0.82}] [expr {[FYC 3]+$TH-0.2}] [expr {[FXC CCS 0]+0.82}] 170.5
R m6 [expr {[FXC CINT 0]-0.82}] [expr {[FYC 3]+$TH-0.2}] [expr {[FXC CINT 0]+0.82}] 170.5
R m6 [expr {[FXC CCS 0]-0.82}] 168.86 [expr {[FXC CINT 0]+0.82}] 170.5
# and CINT's top plate out to the right edge for RVI's vdd end
R m6 [expr {[FXC CINT 3]+$TH-0.2}] 129.18 437.42 130.82
V5 436.6 130.0
STACK35 436.6 130.0
STACK 436.6 130.0

# ================= long rppd resistors under the filter caps: one snake each of 0.5 um fingers at 1.4 um =========
# Each snake's first head on top at y 130 beside its column; a return from the last head runs on metal2 at y 131.4,
# above the top bends (no track over a body).
set RP 1.4
# RCS 972.8 um under CCS, 10 fingers from x 57.5: vcs at the first head, vcasp at the last (returned to x 52.0)
lassign [FINGERS 972.8 10 0.5 $RP] fl ext
lassign [SNAKE RCS [XS 57.5 10 $RP] 0.5 $fl 129.72 $ext] x0 y0 x1 y1
R m1 53.35 [expr {$y0-0.08}] $x0 [expr {$y0+0.08}]
R m1 [expr {$x1-0.15}] $y1 [expr {$x1+0.15}] 131.55
V1 $x1 131.4
T2 131.4 51.9 [expr {$x1+0.15}]
# RF 3892 um under CF, 34 fingers from x 185.5: nbf at the first head, nbd at the last (returned to x 182.3)
lassign [FINGERS 3892.0 34 0.5 $RP] fl ext
lassign [SNAKE RF [XS 185.5 34 $RP] 0.5 $fl 129.72 $ext] x0 y0 x1 y1
R m1 181.0 [expr {$y0-0.08}] $x0 [expr {$y0+0.08}]
R m1 [expr {$x1-0.15}] $y1 [expr {$x1+0.15}] 131.55
V1 $x1 131.4
T2 131.4 182.1 [expr {$x1+0.15}]
V2 182.3 131.4
T3 182.3 131.4 143.0
T3 181.1 130.0 153.2
# RVI 3697.4 um under CINT, 86 fingers from x 432.5 leftward: vdd at the first head, xv at the last (x 313.5)
lassign [FINGERS 3697.4 86 0.5 $RP] fl ext
lassign [SNAKE RVI [XS 432.5 86 -$RP] 0.5 $fl 129.72 $ext] x0 y0 x1 y1
R m1 $x0 [expr {$y0-0.08}] 436.75 [expr {$y0+0.08}]
R m1 310.35 [expr {$y1-0.08}] $x1 [expr {$y1+0.08}]
STACK 310.5 $y1
T3 310.5 $y1 164.8

# ================= DC loop: NMOS row NB (y 139.5), NMOS row NA (y 148.8), PMOS row P (y 160.5) =================
# Metal2 tracks: NB sources/drains 137.2 tb, 137.8 pb1, 138.4 pb2, 138.95 (nb, vint); NB gates 140.6 (nq, nb),
# 141.2 out, 141.8 (nbc, vrefc); NA sources/drains 142.4 (out, vdd), 143.0 (g4, nbd, tb, ta, nt), 143.6 (in, pa),
# 144.2 vss; NA gates 153.8 (g4, nbf), 154.4 (nc, vcb), 155.0 out, 155.6 nt, 156.2 vrefc; P gates 156.8 pa,
# 157.4 (vbp, vint); P sources/drains 163.6 (local), 164.2 (nq, vint), 164.8 (nd, xv). Metal3 columns join them.
set yNB 139.5
set yNA 148.8
set yP  160.5
PTAP 56.0 136.0 341.0 136.6

# ---- row NB ----
# MBQ, MBQ2, MBQ3 | MBT3, MBT2, MBT: one strip of six 0.3u/20u fingers on nq: nq qx qy vss ty tx tb
MOS QT sg13_lv_nmos 120.0 $yNB 0.3 20 6 t conn_gates 1
DIODE QT 0
SM1 QT 3 136.5
SD QT 6 137.2
G QT 60.0 140.6
V2 60.0 140.6
NAME qx m1 [expr {[SX QT 1]-0.13}] [SB QT] [expr {[SX QT 1]+0.13}] [ST QT]
NAME qy m1 [expr {[SX QT 2]-0.13}] [SB QT] [expr {[SX QT 2]+0.13}] [ST QT]
NAME ty m1 [expr {[SX QT 4]-0.13}] [SB QT] [expr {[SX QT 4]+0.13}] [ST QT]
NAME tx m1 [expr {[SX QT 5]-0.13}] [SB QT] [expr {[SX QT 5]+0.13}] [ST QT]
# MB7C, MB7 | MB8, MB8C: one strip of four 0.3u/20u fingers: nbc nb vss nbo vint, gates nbc nb nb nbc
MOS M78 sg13_lv_nmos 225.56 $yNB 0.3 20 4 t
DIODE M78 0
G M78 186.0 141.8
G M78 265.0 141.8
GBAR M78 1 2
G M78 206.2 140.6
SD M78 1 138.95
T2 138.95 [SX M78 1] 206.3
V2 206.2 138.95
V2 206.2 140.6
T3 206.2 138.95 140.6
SM1 M78 2 136.5
NAME nbo m1 [expr {[SX M78 3]-0.13}] [SB M78] [expr {[SX M78 3]+0.13}] [ST M78]
SD M78 4 138.95
T2 138.95 [SX M78 4] 309.7
V2 309.6 138.95
# the integrator pairs: 24 fingers of 0.5u/2u, twelve two-finger units (sources tb shared), dummies at both ends
MOS PD1 sg13_lv_nmos 268.69 $yNB 0.5 2 1 t
DUMMY PD1 136.5
MOS PR sg13_lv_nmos 300.56 $yNB 0.5 2 24 t
MOS PD2 sg13_lv_nmos 332.19 $yNB 0.5 2 1 t
DUMMY PD2 136.5
set units {1A 2A 1B 2B 1A 2A 2A 1A 2B 1B 2A 1A}
for {set u 0} {$u < 12} {incr u} {
    set kind [lindex $units $u]
    GBAR PR [expr {2*$u}] [expr {2*$u+1}]
    set xd [SX PR [expr {2*$u+1}]]
    G PR $xd [expr {[string index $kind 0] eq "1" ? 141.2 : 141.8}]
    SD PR [expr {2*$u+1}] [expr {$kind eq "1A" || $kind eq "2B" ? 137.8 : 138.4}]
}
for {set j 0} {$j <= 24} {incr j 2} { SD PR $j 137.2 }
T2 137.2 48.4 [expr {[SX PR 24]+0.15}]             ;# tb, from the MBF column (x 48.5)
T2 137.8 134.9 [expr {[SX PR 23]+0.15}]            ;# pb1
T2 138.4 145.9 [expr {[SX PR 21]+0.15}]            ;# pb2
T2 140.6 59.85 60.15
T2 141.2 81.2 [expr {[SX PR 23]+0.15}]             ;# out
T2 141.8 155.8 [expr {265.0+0.15}]                 ;# nbc
T2 141.8 271.5 [expr {[SX PR 21]+0.15}]            ;# vrefc
V2 48.5 137.2
T3 48.5 2.2 137.2

# ---- row NA ----
MOS M4  sg13_lv_nmos 69.54  $yNA 8   1  16 t conn_gates 1    ;# even strips nc, odd out, gates g4
MOS MGB sg13_lv_nmos 83.19  $yNA 2   2  1  t                 ;# g4 vss, gate nc
MOS M3  sg13_lv_nmos 120.02 $yNA 6.4 8  8  t conn_gates 1    ;# even vss, odd nc, gates nbf
MOS M3D sg13_lv_nmos 159.69 $yNA 1.6 8  1  t                 ;# vss nbd, gate nbd
MOS MCL sg13_lv_nmos 167.69 $yNA 1   2  1  t                 ;# in out, gate vcb
MOS MCD sg13_lv_nmos 180.52 $yNA 1   2  8  t conn_gates 1    ;# even vss, odd vcb, gates vcb
MOS MCS sg13_lv_nmos 199.64 $yNA 1   2  6  t conn_gates 1    ;# even tb, odd out, gates vcb
MOS MD1 sg13_lv_nmos 210.69 $yNA 2   2  1  t                 ;# dummy
MOS MA  sg13_lv_nmos 218.26 $yNA 2   2  4  t                 ;# pa ta vdd ta pa: MA1 MA2 MA2 MA1
MOS MD2 sg13_lv_nmos 226.19 $yNA 2   2  1  t                 ;# dummy
MOS MAT sg13_lv_nmos 237.69 $yNA 4   16 1  t                 ;# ta vss, gate nt
# nc and out on metal2 buses across M4's and M3's strips
for {set j 0} {$j <= 16} {incr j} {
    if {$j % 2 == 0} { V1 [SX M4 $j] 146.0 } else { V1 [SX M4 $j] 149.3 }
}
foreach j {1 3 5 7} { V1 [SX M3 $j] 146.0 }
T2 146.0 [expr {[SX M4 0]-0.15}] [expr {[SX M3 7]+0.15}]
NAME nc m2 100.0 145.9 101.0 146.1
V2 81.3 149.3
# vss: M3's even strips, MGB, M3D, MCD, MAT, MTD and the dummies on the vss track (144.2)
foreach j {0 2 4 6 8} { SD M3 $j 144.2 }
SD MGB 1 144.2
SD M3D 0 144.2
foreach j {0 2 4 6 8} { SD MCD $j 144.2 }
SD MAT 1 144.2
foreach d {MD1 MD2} { DIODE $d 0; SD $d 0 144.2; SD $d 1 144.2 }
T2 144.2 [expr {[SX MGB 1]-0.15}] [expr {[SX MAT 1]+0.15}]
foreach x {170.0 240.0} { V2 $x 144.2; T3 $x 136.3 144.2; STACK $x 136.3 }
# out: MCL and MCS to the out track (142.4); MA1's gates (155.0)
SD MCL 1 142.4
foreach j {1 3 5} { SD MCS $j 142.4 }
# (short segments fed by columns up from the out track under row NB, 141.2: csa_out's wiring kept short)
T2 142.4 167.9 [expr {[SX MCS 5]+0.15}]
T3 168.0 141.2 142.4
V2 168.0 141.2
V2 168.0 142.4
G MA [expr {[SX MA 0]+1.19}] 155.0
G MA [expr {[SX MA 3]+1.19}] 155.0
T2 155.0 [expr {[SX MA 0]+1.04}] [expr {[SX MA 3]+1.34}]
T3 [expr {[SX MA 0]+1.19}] 141.2 155.0
V2 [expr {[SX MA 0]+1.19}] 141.2
V2 [expr {[SX MA 0]+1.19}] 155.0
T3 81.3 141.2 163.6
foreach y {141.2 163.6} { V2 81.3 $y }
# g4: M4's gate, MGB's drain, MGP's drain (column x 114.5)
G M4 70.0 153.8
SD MGB 0 143.0
T2 153.8 69.85 114.6
T2 143.0 [expr {[SX MGB 0]-0.15}] 114.6
T3 114.5 143.0 163.6
foreach y {143.0 153.8 163.6} { V2 114.5 $y }
# nc: MGB's gate (column x 85.2)
G MGB 83.19 154.4
T2 154.4 83.04 85.3
V2 85.2 154.4
V2 85.2 146.0
T3 85.2 146.0 154.4
# nbf: M3's gates to the nbf column (x 181.1) from CF and RF
G M3 120.0 153.8
T2 153.8 119.85 181.2
V2 181.1 153.8
T3 181.1 130.0 153.8
# nbd: M3D (diode), MBP's drain (column x 118.9), RF's end (column x 182.3)
DIODE M3D 1
SD M3D 1 143.0
T2 143.0 118.8 182.4
V2 118.9 143.0
V2 182.3 143.0
T3 118.9 143.0 163.6
V2 118.9 163.6
NAME nbd m2 170.0 142.9 171.0 143.1
# vcb: MCD's drains on a bus across it (148.7), the gates of MCL, MCD, MCS (154.4), MCP's drain (column x 134.0)
foreach j {1 3 5 7} { V1 [SX MCD $j] 148.7 }
T2 148.7 [expr {[SX MCD 1]-0.15}] 188.6
V2 188.5 148.7
V2 188.5 154.4
T3 188.5 148.7 154.4
G MCL 167.69 154.4
G MCD 180.52 154.4
G MCS 199.64 154.4
T2 154.4 133.9 199.8
T3 134.0 154.4 163.6
V2 134.0 154.4
V2 134.0 163.6
# tb: MCS's sources (143.0) to the tb column (x 207.5)
foreach j {0 2 4 6} { SD MCS $j 143.0 }
T2 143.0 [expr {[SX MCS 0]-0.15}] 207.6
V2 207.5 143.0
V2 207.5 137.2
T3 207.5 137.2 143.0
# in: MCL's drain (column x 165.9 up to the in route)
SD MCL 0 143.6
T2 143.6 165.8 [expr {[SX MCL 0]+0.15}]
V2 165.9 143.6
T3 165.9 143.6 171.6
# the reset pair: MA1 (gates 0, 3 on out), MA2 (gates 1, 2 on vrefc)
GBAR MA 1 2
G MA 217.0 156.2
T2 156.2 216.85 271.7
V2 271.6 156.2
V2 271.6 141.8
T3 271.6 141.8 156.2
SD MA 0 143.6
SD MA 4 143.6
T2 143.6 [expr {[SX MA 0]-0.15}] 224.1
V2 224.0 143.6
T3 224.0 143.6 156.8
V2 224.0 156.8
SD MA 1 143.0
SD MA 3 143.0
SD MAT 0 143.0
T2 143.0 [expr {[SX MA 1]-0.15}] [expr {[SX MAT 0]+0.15}]
NAME ta m2 226.0 142.9 227.0 143.1
SD MA 2 142.4
T2 142.4 [expr {[SX MA 2]-0.15}] 219.6
V2 219.5 142.4
T3 219.5 142.4 165.7
STACK 219.5 165.7
# nt: MAT's gate, MTD (diode), MTP's drain (column x 123.5), MBF's gates (column x 49.3)
G MAT 237.69 155.6
T2 155.6 49.2 347.34             ;# to MTD (drawn at the right)
V2 49.3 155.6
T3 49.3 6.2 155.6
V2 123.5 155.6
T3 123.5 155.6 163.6
V2 123.5 163.6
NAME nt m2 140.0 155.5 141.0 155.7

# ---- row P: PMOS in the vdd n-well, gate contacts below ----
R nwell 46.5 157.5 336.3 166.4
NTAP 46.8 165.4 336.0 166.0
R m1 46.8 151.0 47.4 166.0
MOS MA4  sg13_lv_pmos 66.69  $yP 1 16 1 b                 ;# in vdd, gate pa
MOS MA5  sg13_lv_pmos 89.69  $yP 2 2  1 b                 ;# vdd nq, gate pa
MOS MCH  sg13_lv_pmos 101.19 $yP 1 16 1 b                 ;# out vint, gate vbp
MOS MGP  sg13_lv_pmos 112.69 $yP 4 2  1 b                 ;# vdd g4, gate vbp
MOS MBP  sg13_lv_pmos 117.19 $yP 4 2  1 b                 ;# vdd nbd, gate vbp
MOS MTP  sg13_lv_pmos 121.69 $yP 4 2  1 b                 ;# vdd nt, gate vbp
MOS MCP  sg13_lv_pmos 129.19 $yP 1 8  1 b                 ;# vdd vcb, gate vbp
MOS MB35 sg13_lv_pmos 139.88 $yP 2 4  2 b conn_gates 1    ;# pb1 vdd vint, gates pb1 (MB3 diode, MB4)
MOS MB56 sg13_lv_pmos 150.88 $yP 2 4  2 b conn_gates 1    ;# pb2 vdd nbc, gates pb2 (MB5 diode, MB6)
MOS MVI  sg13_lv_pmos 158.69 $yP 4 2  1 b                 ;# nd xv, gate vint
# vdd: sources up to the n-well tap bar
SM1 MA4 1 165.5
SM1 MA5 0 165.5
foreach d {MGP MBP MTP MCP} { SM1 $d 0 165.5 }
SM1 MB35 1 165.5
SM1 MB56 1 165.5
# pa: the gates of MA4, MA3, MA5 (156.8), MA3's drains on a bus across it (160.5), the column from MA (x 224.0)
G MA4 66.69 156.8
G MA5 89.69 156.8
T2 156.8 66.54 357.34            ;# to MA3 (drawn at the right)
NAME pa m2 100.0 156.7 101.0 156.9
# in: MA4's drain, the in column (x 57.6) to the in route along the top (171.5)
SD MA4 0 163.6
T2 163.6 57.5 [expr {[SX MA4 0]+0.15}]
V2 57.6 163.6
T3 57.6 163.6 171.6
R m3 4.4 171.4 166.0 171.6
T3 4.5 157.2 171.6
# nq: MA5's drain, the column from QT (x 60.0)
SD MA5 1 164.2
T2 164.2 59.9 [expr {[SX MA5 1]+0.15}]
V2 60.0 164.2
T3 60.0 140.6 164.2
# out: MCH's source (163.6)
SD MCH 0 163.6
T2 163.6 81.2 [expr {[SX MCH 0]+0.15}]
# vbp: the gates of MCH, MGP, MBP, MTP, MCP (157.4)
foreach d {MCH MGP MBP MTP MCP} { G $d [lindex $D($d) 0] 157.4 }
T2 157.4 [expr {[lindex $D(MCH) 0]-0.15}] [expr {[lindex $D(MCP) 0]+0.15}]
# vint: MCH, MB4 (164.2) from the CINT column (x 309.6); MVI's gate (column x 161.5)
SD MCH 1 164.2
SD MB35 2 164.2
T2 164.2 [expr {[SX MCH 1]-0.15}] 309.7
V2 309.6 164.2
T3 309.6 130.5 164.2
G MVI 158.69 157.4
T2 157.4 158.54 161.6
V2 161.5 157.4
V2 161.5 164.2
T3 161.5 157.4 164.2
# g4, nbd, nt, vcb: single drains on short segments (163.6) to their columns
SD MGP 1 163.6
T2 163.6 [expr {[SX MGP 1]-0.15}] 114.6
SD MBP 1 163.6
R m2 [expr {[SX MBP 1]-0.15}] 163.4 119.1 163.8
SD MTP 1 163.6
T2 163.6 [expr {[SX MTP 1]-0.15}] 123.6
SD MCP 1 163.6
T2 163.6 [expr {[SX MCP 1]-0.15}] 134.1
# pb1: MB3 (diode) to the pairs' drains (column x 135.0); pb2: MB5 (diode) (column x 146.0)
DIODE MB35 0
SD MB35 0 163.6
T2 163.6 134.9 [expr {[SX MB35 0]+0.15}]
V2 135.0 163.6
R m2 134.8 163.4 [expr {[SX MB35 0]+0.15}] 163.8
V2 135.0 137.8
T3 135.0 137.8 163.6
DIODE MB56 0
SD MB56 0 163.6
T2 163.6 145.9 [expr {[SX MB56 0]+0.15}]
V2 146.0 163.6
R m2 145.8 163.4 [expr {[SX MB56 0]+0.15}] 163.8
V2 146.0 138.4
T3 146.0 138.4 163.6
# nbc: MB6's drain (column x 155.9 down to the nbc track, 141.8)
SD MB56 2 163.6
T2 163.6 155.8 [expr {[SX MB56 2]+0.15}]
V2 155.9 163.6
V2 155.9 141.8
T3 155.9 141.8 163.6
# nd: MVI's drain (164.8) from the nd column (x 50.1); xv: MVI's source (164.8) to the xv column (x 310.5)
SD MVI 0 164.8
T2 164.8 50.0 [expr {[SX MVI 0]+0.15}]
V2 50.1 164.8
T3 50.1 9.775 164.8
SD MVI 1 164.8
T2 164.8 [expr {[SX MVI 1]-0.15}] 310.6
V2 310.5 164.8
# vdd: the TopMetal1 strap down to the tap bar
V5 100.0 169.68
STACK35 100.0 169.68
V2 100.0 169.68
T3 100.0 165.7 169.68
STACK 100.0 165.7

# ---- MTD and MA3: one wide finger each, as in the schematic, right of the rows ----
# (the kit's PSP gives a 40u finger ~40 mV less V_GS than five 8u fingers at 1 uA: a diode that sets a ratio
# is drawn with the schematic's finger width)
MOS MTD sg13_lv_nmos 345.0 154.0 40 4 1 t                   ;# 40u/4u: vss nt, gate nt (diode)
PTAP 340.2 134.0 341.0 173.8
R m1 340.8 150.0 [expr {[SX MTD 0]+0.13}] 150.3
DIODE MTD 1
V1 [SX MTD 1] 155.6
MOS MA3 sg13_lv_pmos 356.0 157.0 20 2 1 t                   ;# 20u/2u: vdd pa, gate pa (diode)
R nwell 351.5 146.5 358.2 167.6
NTAP 352.2 147.0 353.0 166.8
R m1 352.5 160.0 [expr {[SX MA3 0]+0.13}] 160.3
DIODE MA3 1
V1 [SX MA3 1] 156.8
V1 352.6 165.7
V1 335.8 165.7
T2 165.7 335.65 352.75

# ---------------- vss links, net names ----------------
# the stacks' inner strips (no wire of their own) lengthened to metal1's minimum area
proc INNER {name j} { R m1 [expr {[SX $name $j]-0.13}] [expr {[SB $name]-0.3}] [expr {[SX $name $j]+0.13}] [ST $name] }
foreach j {1 2 4 5} { INNER QT $j }
INNER M78 3
INNER MBFA 1
INNER MBFB 1
R m1 12.0 0.4 12.4 7.9
R m1 436.6 0.4 437.0 7.9
STACK 179.8 136.3
STACK 179.8 7.7
T3 179.8 7.7 136.3
NAME n1  m2 20.0 131.0 21.0 132.0
NAME vcs m3 53.4 140.0 53.6 141.0
NAME vint m3 309.5 150.0 309.7 151.0
NAME xv  m3 310.4 150.0 310.6 151.0
NAME nd  m3 50.0 100.0 50.2 101.0
NAME tb  m3 48.4 100.0 48.6 101.0
NAME nq  m3 59.9 150.0 60.1 151.0
NAME g4  m3 114.4 150.0 114.6 151.0
NAME vcb m3 134.0 150.0 134.1 151.0
NAME pb1 m3 134.9 150.0 135.1 151.0
NAME pb2 m3 145.9 150.0 146.1 151.0
NAME nbc m3 155.8 150.0 156.0 151.0
NAME nb  m3 206.1 139.0 206.3 140.0
NAME nbf m3 181.0 140.0 181.2 141.0
NAME mf1 m1 [expr {[SX MBFA 1]-0.13}] [SB MBFA] [expr {[SX MBFA 1]+0.13}] [ST MBFA]
NAME mf2 m1 [expr {[SX MBFA 2]-0.13}] [SB MBFA] [expr {[SX MBFA 2]+0.13}] [ST MBFA]
NAME mf3 m1 [expr {[SX MBFB 1]-0.13}] [SB MBFB] [expr {[SX MBFB 1]+0.13}] [ST MBFB]

# ---------------- ports ----------------
PORT in    m3  4.4 60.0 4.6 61.0           1 inout  signal
PORT out   m2  70.0 149.2 71.0 149.4       2 output signal
PORT cal   m6  0.0 168.36 1.0 170.0        3 input  signal
R m2 0.0 172.0 1.0 172.2
PORT vbn   m2  0.0 172.0 1.0 172.2         4 input  signal
PORT vbp   m2  128.5 157.3 129.3 157.5     5 input  signal
R m2 0.0 172.6 1.0 172.8
PORT vcasn m2  0.0 172.6 1.0 172.8         6 input  signal
PORT vcasp m2  51.9 131.3 52.9 131.5        7 input  signal
PORT vrefc m2  268.0 156.1 269.0 156.3     8 input  signal
PORT vdd   m1  48.0 165.5 49.0 165.9       9 inout  power
PORT vss   m1  0.3 0.4 1.3 0.8            10 inout  ground

select top cell
drc on
drc check
drc catchup
set errs [drc listall why]
puts "csa: Magic DRC: [expr {[llength $errs] / 2}] rules violated"
foreach {why boxes} $errs {
    puts "csa:   $why ([llength $boxes] places)"
    foreach b [lrange $boxes 0 5] { puts "csa:     $b" }
}
set bb [box values]
gds write $out_dir/csa.gds
puts "csa: wrote $out_dir/csa.gds"
quit -noprompt
