# bias: the layout of Javlo's bias leaf (xschem/bias.sch), IHP SG13G2, drawn by hand in Magic.
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bias.tcl
# writes build/layout/bias.gds. Coordinates in um, origin at the cell's lower left.
#
# Area: 202.0 um x 114.7 um (23,180 um2), set by the capacitor array, which lies over everything else.
#
# Floorplan, bottom to top, under the array:
#   vss substrate-tap bar; the NMOS row: [dummy] MN1 (4 fingers) MN2 MN1 (4 fingers) [dummy], then MND, MNR,
#   MNCP and the start-up's MS2, MS3; a channel of metal3 tracks (ng, vcasp); the PMOS row in the vdd n-well:
#   MPV, [dummy] MP1 MP2 [dummy], MPA, MPR; the vdd tap bar; the start-up's MS1 (0.15u/150u, one piece,
#   lying along the row, with the core beside it); a channel of metal3 tracks; field A, the level-setting
#   resistors; a channel; field B, the two 500k filter resistors. Every resistor is one rppd snake (one device,
#   one body) or two snakes joined by metal3: 17 rppd devices in all (at 3bd3959, 188 bars joined by metal1,
#   each junction a node of the extraction, which simulated 10x slower than the schematic).
# Columns: vss, pg and ng on metal2 up the left edge; under the array's two right columns, metal2 risers of
#   vref, vcasn, vrefc, vcasp and vdd up to their capacitors.
# The capacitor array: 7 x 4 units of one 25.82 um cap_cmim at a 29 um pitch (the kit's generator draws 30 um
#   at most, and one MIM may hold 5625 um2). The bottom plates (Metal5, facing the resistors and tracks under
#   the array) are all on a supply: vss in rows 0-1, vdd in rows 2-3. Top plates (TopMetal1): vbn (CFN, columns
#   0-4), vref (CRF, column 5), vcasn (CCN, column 6) in rows 0-1; vbp (CFP, columns 0-4), vcasp (CCP, column
#   5), vrefc (CRC, column 6) in rows 2-3. Netgen adds the parallel units' areas and perimeters: the schematic
#   gives each capacitor the same units (m=10 and m=2), top plate first.
#
# Matching:
#   MN1:MN2 (8:1): MN2 alone in its island between two islands of four MN1 fingers, each ending in a dummy
#     island (gate, source and drain on vss), so MN1's centroid is MN2's.
#   MP1:MP2: one 4u/2u finger each, as the schematic says, side by side on one island sharing their vdd source
#     strip (strips pg vdd ng), a dummy island of the same 4u/2u finger off each outer strip (gate, source and
#     drain on vdd), so the pair is mirror-symmetric about its centre line; MPV and MPA (the vcl and vcasn
#     mirrors) one 4u/2u finger each, mirrored about the same line. Not a common centroid: that needs two fingers
#     a device, and two 2u fingers carry 5.2 % more than one 4u finger at the same V_GS (narrow-width effect),
#     while every vbp mirror in the channel (the shaper's Mld, the blr's tail, the trimdac's units, the
#     comparator's tail) is a 4u/2u unit; drawn so, vbp lost 5-7 % in those units. A mirror error e of MP1:MP2
#     moves I_u = n U_T ln(8 (1+e))/RS only by e/ln 8 (under 0.5 % for the gradients that a common centroid
#     would cancel over this 5 um pair; random mismatch is set by the same 8 um2 of gate either way), so the
#     width is the larger error and the pair is drawn for it.
#   Resistors: every rppd is a snake of vertical 0.5 um fingers at a 1.4 um pitch (one orientation; 22.7 to
#     25.2 um long, all centred on the field's centre line), joined by 0.5 um bends of the resistor body; each
#     snake's fingers are of one length, set so that Magic's l (n fingers + 0.9 um a bend) is the schematic's
#     (netgen adds the two halves' lengths). Field A holds the resistors whose ratio to RS sets a level (RX:
#     vrefc, RCP: vcasp, RREF and RCL: vref and vcl, RB: vcasn) as two mirror halves about the field's centre,
#     RS one snake across the middle:
#       D D RX RB RCL RCP RREF RS | RS RREF RCP RCL RB RX D D
#     so each resistor's centroid is RS's (a linear gradient in x cancels in every ratio; all fingers span the
#     same y). The halves of each resistor are joined by a metal3 track. A dummy pair (one two-finger snake on
#     vss) ends the field on each side.
#   Field B: RFP and RFN (filters, no ratio), one 40-finger snake each, dummy pairs at the ends.
#   No vbp or vbn wire runs along a resistor: their tracks lie between the fields, vbn's exit from the array
#     goes down a gap between two fingers and round the end of field A, vbp's comes down right of field B.

set out_dir build/layout
file mkdir $out_dir
drc off
load bias -silent

# ---------------- helpers ----------------
proc R {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}
proc SQ {layer x y s} {
    set h [expr {$s/2.0}]
    R $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
# via1 with 0.3 um pads; via2, via3, via4 with 0.4 um pads (minimum area)
proc V1 {x y} { SQ m1 $x $y 0.3; SQ m2 $x $y 0.3; SQ via1 $x $y 0.2 }
proc V2 {x y} { SQ m2 $x $y 0.4; SQ m3 $x $y 0.4; SQ via2 $x $y 0.2 }
proc V3 {x y} { SQ m3 $x $y 0.4; SQ m4 $x $y 0.4; SQ via3 $x $y 0.2 }
proc V4 {x y} { SQ m4 $x $y 0.4; SQ m5 $x $y 0.4; SQ via4 $x $y 0.2 }
# TopVia1 (Metal5 to TopMetal1) as in the shaper
proc V5 {x y} { SQ m5 $x $y 0.62; SQ m6 $x $y 1.64; SQ via5 $x $y 0.62 }
proc STACK {x y} { V1 $x $y; V2 $x $y }
# horizontal wire on LAYER from x1 to x2 at y (width w), vertical from y1 to y2 at x
proc HW {layer x1 x2 y {w 0.2}} {
    set h [expr {$w/2.0}]
    R $layer [expr {min($x1,$x2)-$h}] [expr {$y-$h}] [expr {max($x1,$x2)+$h}] [expr {$y+$h}]
}
proc VW {layer x y1 y2 {w 0.2}} {
    set h [expr {$w/2.0}]
    R $layer [expr {$x-$h}] [expr {min($y1,$y2)-$h}] [expr {$x+$h}] [expr {max($y1,$y2)+$h}]
}
# a kit device from Magic's generator, its centre at (x, y)
proc GEN {name gen x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    box values 0 0 0 0
    getcell $def child 0 0 parent $x $y
    identify $name
    select clear
}
proc MOS {name type x y args} {
    GEN $name $type $x $y {*}$args guard 0 viasrc 0 viadrn 0 viagate 0 doports 0
}
proc CAPDEF {name w} {
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $w l $w doports 0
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

# ---------------- resistor fields ----------------
set P 1.4                       ;# bar pitch (SalBlock space 0.42 um between bars)
set X0 9.0                      ;# x of bar position 0 in both fields
proc BX {n} { global P X0; return [expr {$X0 + $P*$n}] }
# head contact centre above (+1) or below (-1) a bar of length l centred at yc
proc HY {yc l side} { return [expr {$yc + $side*($l/2.0 + 0.28)}] }
# M1 link between the heads of two bars (same length) on one side
proc LINK {x1 x2 yh} { R m1 [expr {$x1-0.23}] [expr {$yh-0.1}] [expr {$x2+0.23}] [expr {$yh+0.1}] }
# a terminal: the head's metal1 carried 0.6 um out, via1 there, metal2 on to a metal3 track at yt (via2)
proc TERM {x yh side yt} {
    set yv [expr {$yh + $side*0.45}]
    R m1 [expr {$x-0.15}] [expr {min($yh,$yv)-0.15}] [expr {$x+0.15}] [expr {max($yh,$yv)+0.15}]
    V1 $x $yv
    VW m2 $x $yv $yt
    V2 $x $yt
}
# a snake resistor, one rppd device in a cell of its own (Magic's generator with snake 1 leaves a gap of 0.13 um
# of bare poly between the last finger and its head, so the device opens: drawn here with the generator's
# sizes). Fingers 0.5 um wide at the positions in plist (outer to inner), each fl long centred at yc, joined by
# 0.5 um bends of ppolyres alternately at the top and the bottom (the first at the top); the first finger runs ext
# further down. Heads as the generator's straight rppd (poly 0.28 um past the body to the contact's centre).
# Magic extracts l = n fl + ext + (n-1)(P - 0.5): each bend adds the 0.9 um gap it crosses.
# Returns the first head's y and the side (-1/+1) and y of the last head.
proc HEAD {x yend side} {
    set y2 [expr {$yend + $side*0.43}]
    R poly [expr {$x-0.25}] [expr {min($yend,$y2)}] [expr {$x+0.25}] [expr {max($yend,$y2)}]
    set c1 [expr {$yend + $side*0.2}]
    set c2 [expr {$yend + $side*0.36}]
    R pc [expr {$x-0.18}] [expr {min($c1,$c2)}] [expr {$x+0.18}] [expr {max($c1,$c2)}]
    R m1 [expr {$x-0.23}] [expr {min($c1,$c2)}] [expr {$x+0.23}] [expr {max($c1,$c2)}]
}
proc SNAKE {cell plist fl yc {ext 0}} {
    load $cell -silent
    set yt [expr {$yc + $fl/2.0}]
    set yb [expr {$yc - $fl/2.0}]
    set n [llength $plist]
    for {set i 0} {$i < $n} {incr i} {
        set x [BX [lindex $plist $i]]
        R pres [expr {$x-0.25}] [expr {$i == 0 ? $yb-$ext : $yb}] [expr {$x+0.25}] $yt
        if {$i < $n-1} {
            set x2 [BX [lindex $plist [expr {$i+1}]]]
            set xa [expr {min($x,$x2)-0.25}]
            set xb [expr {max($x,$x2)+0.25}]
            if {$i % 2 == 0} { R pres $xa [expr {$yt-0.5}] $xb $yt } else { R pres $xa $yb $xb [expr {$yb+0.5}] }
        }
    }
    set y0 [expr {$yb-$ext}]
    HEAD [BX [lindex $plist 0]] $y0 -1
    set xl [BX [lindex $plist end]]
    if {$n % 2 == 0} { set side -1; set ye $yb } else { set side 1; set ye $yt }
    HEAD $xl $ye $side
    load bias
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    identify $cell
    select clear
    return [list [expr {$y0 - 0.28}] $side [expr {$ye + $side*0.28}]]
}
# the finger length (on the 0.01 um grid) and the first finger's extension that give n fingers at pitch P the
# total length l between the heads
proc FINGERS {l n} {
    global P
    set body [expr {$l - ($n-1)*($P-0.5)}]
    set fl [expr {floor($body/$n*100.0 + 1e-9)/100.0}]
    set ext [expr {round(($body - $n*$fl)*200.0)/200.0}]
    return [list $fl $ext]
}
proc RANGE {a b} {
    set r {}
    if {$a <= $b} { for {set i $a} {$i <= $b} {incr i} { lappend r $i } } else { for {set i $a} {$i >= $b} {incr i -1} { lappend r $i } }
    return $r
}

# channel tracks (metal3): mid channel between MS1 and field A, high channel between the fields
array set T {
    su 17.3 vss 17.9 vdd 18.5 lRX 19.1 lRCP 19.7 lREF 20.3 vcl 20.9 vcasn 21.5 vref 22.1 vrefc 22.7
    xcp 23.3 ns 23.9 nd 24.5
    lRB 52.4 lRCL 53.0 pg 53.6 ng 54.2 vbp 54.8 vbn 55.4 hvss 56.0
}

# ---- field A: level-setting resistors, centre y 38.5 ----
set yA 38.5
# name, fingers a half, total length (um, as the schematic), left terminal's track, right terminal's track, link
# track; RS is one snake across the centre
set fieldA {
    RX   14 690.6 vdd   vrefc lRX
    RB   11 554.4 vcasn nd    lRB
    RCL   9 431.8 vcl   vref  lRCL
    RCP   6 311.1 vdd   xcp   lRCP
    RREF  6 281.9 vref  vss   lREF
}
set pos 2
foreach {name n ltot tl tr tlink} $fieldA {
    set left  [RANGE $pos [expr {$pos+$n-1}]]
    set right [RANGE [expr {103-$pos}] [expr {103-$pos-$n+1}]]
    lassign [FINGERS [expr {$ltot/2.0}] $n] fl ext
    lassign [SNAKE ${name}_L $left $fl $yA $ext] y0L sideL yeL
    lassign [SNAKE ${name}_R $right $fl $yA $ext] y0R sideR yeR
    # terminals: the outer fingers' bottom heads
    TERM [BX [lindex $left 0]]  $y0L -1 $T($tl)
    TERM [BX [lindex $right 0]] $y0R -1 $T($tr)
    # the halves joined at their inner fingers by a metal3 track
    set xi [BX [lindex $left end]]
    set xj [BX [lindex $right end]]
    TERM $xi $yeL $sideL $T($tlink)
    TERM $xj $yeR $sideR $T($tlink)
    HW m3 $xi $xj $T($tlink)
    set pos [expr {$pos+$n}]
}
# RS: one snake of 8 fingers, 48 to 55 (ns at 48, vss at 55)
lassign [FINGERS 194.3 8] fl ext
lassign [SNAKE RS [RANGE 48 55] $fl $yA $ext] y0 side ye
TERM [BX 48] $y0 -1 $T(ns)
TERM [BX 55] $ye $side $T(vss)
# dummies: 0-1 and 102-103, each pair one two-finger snake with both heads on vss
foreach {a b} {0 1 102 103} {
    lassign [SNAKE DA$a [list $a $b] 24.3 $yA] y0 side ye
    LINK [BX $a] [BX $b] $y0
}
TERM [BX 0]   [HY $yA 24.3 -1] -1 $T(vss)
TERM [BX 103] [HY $yA 24.3 -1] -1 $T(vss)

# ---- field B: RFP (pg to vbp) and RFN (ng to vbn), one snake of 40 fingers each, centre y 69.0 ----
set yB 69.0
lassign [FINGERS 972.8 40] fl ext
lassign [SNAKE RFP [RANGE 2 41] $fl $yB $ext] y0 side ye
TERM [BX 2]  $y0 -1 $T(pg)
TERM [BX 41] $ye $side $T(vbp)
lassign [SNAKE RFN [RANGE 42 81] $fl $yB $ext] y0 side ye
TERM [BX 42] $y0 -1 $T(ng)
TERM [BX 81] $ye $side $T(vbn)
foreach {a b} {0 1 82 83} {
    lassign [SNAKE DB$a [list $a $b] 24.32 $yB] y0 side ye
    LINK [BX $a] [BX $b] $y0
}
TERM [BX 0]  [HY $yB 24.32 -1] -1 $T(hvss)
TERM [BX 83] [HY $yB 24.32 -1] -1 $T(hvss)

# ---------------- NMOS row (centre y 3.2, gates contacted on top) ----------------
set yN 3.2
# vss substrate-tap bar
R psd  9.8  0.3 69.0 0.9
R psc  9.95 0.45 68.85 0.75
R m1   0.0  0.4 176.0 0.8
MOS DNL  sg13_lv_nmos 11.34 $yN w 2 l 2 nf 1 topc 1 botc 0
MOS MN1A sg13_lv_nmos 18.79 $yN w 2 l 2 nf 4 topc 1 botc 0
MOS MN2  sg13_lv_nmos 26.24 $yN w 2 l 2 nf 1 topc 1 botc 0
MOS MN1B sg13_lv_nmos 33.69 $yN w 2 l 2 nf 4 topc 1 botc 0
MOS DNR  sg13_lv_nmos 41.14 $yN w 2 l 2 nf 1 topc 1 botc 0
MOS MND  sg13_lv_nmos 52.0  $yN w 2 l 2 nf 1 topc 1 botc 0
MOS MNR  sg13_lv_nmos 56.0  $yN w 2 l 2 nf 1 topc 1 botc 0
MOS MNCP sg13_lv_nmos 60.0  $yN w 2 l 2 nf 1 topc 1 botc 0
MOS MS2  sg13_lv_nmos 64.0  $yN w 2 l 1 nf 1 topc 1 botc 0
MOS MS3  sg13_lv_nmos 67.5  $yN w 1 l 1 nf 1 topc 1 botc 0
# strips: vss down to the bar
foreach x {10.15 12.53 25.05 39.95 42.33 50.81 54.81 58.81 63.31} {
    R m1 [expr {$x-0.13}] 0.8 [expr {$x+0.13}] 2.3
}
# dummies: gate to their outer strip (vss)
R m1 10.02 3.9 10.45 4.405
R m1 41.9  3.9 42.46 4.405
# ns: MN1's source strips on metal2 (y 2.5) to the ns riser at x 74
foreach x {14.03 18.79 23.55 28.93 33.69 38.45} { V1 $x 2.5 }
HW m2 14.03 74.0 2.5
NAME ns m2 44.0 2.4 45.0 2.6
# pg: MN1's drains and MS3's drain on metal2 (y 3.3), out to the pg column at x 2.0
foreach x {16.41 21.17 31.31 36.07 66.81} { V1 $x 3.3 }
HW m2 2.0 66.81 3.3
NAME pg m2 44.0 3.2 45.0 3.4
# ng: gate bar of MN1, MN2, MN1 (MN2's drain up onto it); gate bar of MNR, MNCP, MS2
R m1 14.24 4.245 38.24 4.405
R m1 27.3  3.9   27.56 4.405
R m1 55.02 4.245 64.48 4.405
# ng on metal3 (y 4.7): the bars, MP2's drain column (x 28.19), MS3's source, the ng column (x 3.2)
foreach x {37.26 56.0} {
    R m1 [expr {$x-0.15}] 4.245 [expr {$x+0.15}] 4.85
    STACK $x 4.7
}
V1 68.19 3.1
VW m2 68.19 3.1 4.7
V2 68.19 4.7
HW m3 3.2 68.19 4.7
V2 3.2 4.7
NAME ng m3 44.0 4.6 45.0 4.8
# MND: diode (drain 53.19 up to its gate pad)
R m1 52.9 3.9 53.32 4.405
# risers from the NMOS drains: nd, vrefc, vcasp, su
foreach x {53.19 57.19 61.19 64.69} { V1 $x 3.85 }
VW m2 53.19 3.85 $T(nd)
V2 53.19 $T(nd)
VW m2 57.19 3.85 $T(vrefc)
V2 57.19 $T(vrefc)
VW m2 61.19 3.85 6.5
V2 61.19 6.5
VW m2 64.69 3.85 $T(su)
V2 64.69 $T(su)
# su: MS3's gate up to metal2, over to MS2's drain riser
R m1 67.35 3.745 67.65 5.05
V1 67.5 4.9
HW m2 64.69 67.5 4.9
NAME su m2 65.5 4.8 66.5 5.0
NAME nd m2 53.09 6.0 53.29 7.0
# ns riser (x 74) up to its track
VW m2 74.0 2.5 $T(ns)
V2 74.0 $T(ns)

# ---------------- PMOS row (vdd n-well; every device w 4 at y 12.0, the diffusion's bottom edge at y 10.0;
# gates contacted below) ----------------
# MPV [D] MP1 MP2 [D] MPA MPR, one 4u/2u finger each (MPR two). MP1 and MP2 are one two-finger island with the
# vdd strip between them (strips pg vdd ng), mirror-symmetric about x 25.81, each with a dummy island of the
# same finger (all on vdd) 1.5 um off its outer strip; MPV and MPA mirror each other about the same line.
R nwell 9.5 9.4 164.6 17.0
MOS MPV  sg13_lv_pmos 16.48 12.0 w 4 l 2 nf 1 topc 0 botc 1
MOS DPL  sg13_lv_pmos 20.74 12.0 w 4 l 2 nf 1 topc 0 botc 1
MOS MP12 sg13_lv_pmos 25.81 12.0 w 4 l 2 nf 2 topc 0 botc 1
MOS DPR  sg13_lv_pmos 30.88 12.0 w 4 l 2 nf 1 topc 0 botc 1
MOS MPA  sg13_lv_pmos 35.14 12.0 w 4 l 2 nf 1 topc 0 botc 1
MOS MPR  sg13_lv_pmos 45.91 12.0 w 4 l 2 nf 2 topc 0 botc 1
# vdd tap bar; metal1 out to the vdd riser at x 181
# (the tap runs the well's whole length: no P+ in the well may lie more than 20 um from it, LU.a)
R nsd  9.8  14.8 164.3 15.4
R nsc  9.95 14.95 164.15 15.25
R m1   9.8  14.9 181.15 15.3
# vdd strips up to the bar: MPV's source, both dummies' strips, the pair's shared source, MPA's source
foreach x {15.29 19.55 21.93 25.81 29.69 32.07 36.33} {
    R m1 [expr {$x-0.13}] 11.9 [expr {$x+0.13}] 14.9
}
# dummies: gate to their outer strip (vdd), mirrored
R m1 19.42 9.795 19.88 10.3
R m1 31.74 9.795 32.2  10.3
# pg: gate bars of MPV, MP12, MPA (extended down), joined on metal2 (y 9.55); MP1's drain (23.43) down onto it
R m1 15.5  9.4 17.46 9.955
R m1 23.64 9.4 27.98 9.955
R m1 34.16 9.4 36.12 9.955
foreach x {16.48 25.81 35.14} { V1 $x 9.55 }
HW m2 11.2 35.14 9.55
V2 11.2 9.55
HW m3 2.0 11.2 9.55
V2 2.0 9.55
V1 23.43 11.0
VW m2 23.43 9.55 11.0
# ng: MP2's drain (28.19) down a metal3 column to the ng track (y 4.7)
STACK 28.19 11.7
VW m3 28.19 4.7 11.7
# vcl, vcasn: MPV's and MPA's drains (their inner strips) up to their tracks
V1 17.67 11.5
VW m2 17.67 11.5 $T(vcl)
V2 17.67 $T(vcl)
V1 33.95 11.5
VW m2 33.95 11.5 $T(vcasn)
V2 33.95 $T(vcasn)
# MPR: gate bar, diode (45.91 down onto it), vcasp down to its track (y 6.5); xcp strips joined, up to xcp
R m1 43.74 9.4 48.08 9.955
R m1 45.78 9.8 46.04 10.3
V1 45.91 9.55
VW m2 45.91 6.5 9.55
V2 45.91 6.5
HW m3 45.91 180.0 6.5
NAME vcasp m3 70.0 6.4 71.0 6.6
V1 43.53 13.5
V1 48.29 13.5
HW m2 43.53 48.29 13.5
VW m2 48.29 13.5 $T(xcp)
V2 48.29 $T(xcp)
NAME xcp m2 44.0 13.4 45.0 13.6

# ---------------- MS1: 0.15u/150u PMOS in one piece along the row (source vdd left, drain su right) -------------
set xs1 88.0
set ys1 16.3
MOS MS1 sg13_lv_pmos $xs1 $ys1 w 0.15 l 150 nf 1 topc 1 botc 0
# source (left contact) down to the vdd bar
R m1 [expr {$xs1-75.35}] 15.2 [expr {$xs1-75.09}] [expr {$ys1-0.02}]
# gate (vss): the contact bar on top, up to the vss track
V1 100.0 [expr {$ys1+0.205}]
VW m2 100.0 [expr {$ys1+0.205}] $T(vss)
V2 100.0 $T(vss)
# drain (su): up to the su track
R m1 [expr {$xs1+75.09}] [expr {$ys1-0.18}] [expr {$xs1+75.9}] [expr {$ys1-0.02}]
set xd1 [expr {$xs1+75.75}]
R m1 [expr {$xd1-0.15}] [expr {$ys1-0.18}] [expr {$xd1+0.15}] [expr {$ys1+0.6}]
V1 $xd1 [expr {$ys1+0.45}]
VW m2 $xd1 [expr {$ys1+0.45}] $T(su) 0.4
V2 $xd1 $T(su)

# ---------------- tracks ----------------
HW m3 64.69 $xd1 $T(su)
HW m3 1.0 [BX 103] $T(vss)
HW m3 [BX 2] 71.0 $T(vdd)
HW m3 17.67 [BX 27] $T(vcl)
HW m3 [BX 16] 178.0 $T(vcasn)
HW m3 [BX 42] 177.0 $T(vref)
HW m3 57.19 179.0 $T(vrefc)
HW m3 48.29 [BX 67] $T(xcp)
HW m3 74.0 [BX 48] $T(ns)
HW m3 53.19 [BX 87] $T(nd)
HW m3 2.0 [BX 2] $T(pg)
HW m3 3.2 [BX 42] $T(ng)
HW m3 [BX 41] 141.0 $T(vbp)
HW m3 [BX 81] 156.0 $T(vbn)
HW m3 1.0 [BX 83] $T(hvss)
# vdd: the track down to the vdd bar at x 71
STACK 71.0 15.1
VW m2 71.0 15.1 $T(vdd)
V2 71.0 $T(vdd)
# left columns (metal2): vss (x 1.0), pg (x 2.0), ng (x 3.2)
V1 1.0 0.6
VW m2 1.0 0.6 $T(hvss)
V2 1.0 $T(vss)
V2 1.0 $T(hvss)
VW m2 2.0 3.3 $T(pg)
V2 2.0 $T(pg)
VW m2 3.2 4.7 $T(ng)
V2 3.2 $T(ng)

# ---------------- capacitor array: 7 x 4 units of 25.82 um, pitch 29 ----------------
set unit [CAPDEF cunit 25.82]
proc CX {i} { return [expr {14.5 + 29.0*$i}] }
proc CY {j} { return [expr {14.5 + 29.0*$j}] }
for {set i 0} {$i < 7} {incr i} {
    for {set j 0} {$j < 4} {incr j} {
        PLACE $unit C$i.$j [CX $i] [CY $j]
    }
}
# Every bottom plate (Metal5, the plate that faces the resistors and tracks under the array) is on a supply:
# vss in rows 0-1, vdd in rows 2-3, joined by Metal5 tabs 0.5 um across the corridors, those across the
# horizontal corridors 6 um right of the columns' centres, clear of the top plates' TopVia1 islands there. The
# top plates (TopMetal1 straps 1.64 um) carry the filtered and decoupled nodes: vbn (CFN, columns 0-4), vref
# (CRF, column 5) and vcasn (CCN, column 6) in rows 0-1; vbp (CFP, columns 0-4), vcasp (CCP, column 5) and vrefc
# (CRC, column 6) in rows 2-3.
foreach j {0 1 2 3} { HW m5 [CX 0] [CX 6] [CY $j] 0.5 }
for {set i 0} {$i < 7} {incr i} {
    VW m5 [expr {[CX $i]+6.0}] [CY 0] [CY 1] 0.5
    VW m5 [expr {[CX $i]+6.0}] [CY 2] [CY 3] 0.5
}
foreach j {0 1 2 3} { HW m6 [CX 0] [CX 4] [CY $j] 1.64 }
for {set i 0} {$i < 7} {incr i} {
    VW m6 [CX $i] [CY 0] [CY 1] 1.64
    VW m6 [CX $i] [CY 2] [CY 3] 1.64
}
# A top plate leaves through a TopVia1 under its own vertical strap, where it crosses a horizontal corridor
# (there the nearest other TopMetal1 is 1.64 um or more away), onto a Metal5 island, down to metal4.
proc TOPDOWN {x y} { V5 $x $y; V4 $x $y }
# vbn: under column 4's strap (y 29), metal4 down the gap between two of field A's fingers (x 130.1) to below
# the field's heads (y 24.6), right past the field's end (x 156), up to its track (y 55.4): no vbn wire runs
# along a resistor
TOPDOWN [CX 4] 29.0
HW m4 130.1 [CX 4] 29.0 0.4
VW m4 130.1 29.0 24.6
HW m4 130.1 156.0 24.6
VW m4 156.0 24.6 $T(vbn)
V3 156.0 $T(vbn)
# vbp: under column 4's strap (y 87), metal4 down to its track (y 54.8), right of field B (which ends at x 125.5)
TOPDOWN [CX 4] 87.0
VW m4 [CX 4] 87.0 $T(vbp)
V3 [CX 4] $T(vbp)
# vss: from the tap bar's metal1 at x 174 up to a Metal5 tab from unit (6,0)
VW m1 174.0 0.6 3.0 0.3
STACK 174.0 3.0
V3 174.0 3.0
V4 174.0 3.0
HW m5 174.0 175.5 3.0 0.5
# vref: under column 5's strap (y 29), metal4 to its riser (x 177), the riser down to the vref track
TOPDOWN [CX 5] 29.0
HW m4 [CX 5] 177.0 29.0
V3 177.0 29.0
V2 177.0 29.0
V2 177.0 $T(vref)
VW m2 177.0 $T(vref) 29.0
# vcasn: under column 6's strap (y 29), metal4 to its riser (x 178)
TOPDOWN [CX 6] 29.0
HW m4 178.0 [CX 6] 29.0
V3 178.0 29.0
V2 178.0 29.0
V2 178.0 $T(vcasn)
VW m2 178.0 $T(vcasn) 29.0
# vcasp: under column 5's strap (y 87), metal4 to its riser (x 180), which comes up from its track (y 6.5)
TOPDOWN [CX 5] 87.0
HW m4 [CX 5] 180.0 87.0
V3 180.0 87.0
V2 180.0 87.0
V2 180.0 6.5
VW m2 180.0 6.5 87.0
# vrefc: under column 6's strap (y 87), metal4 down to y 84, metal3 to its riser (x 179)
TOPDOWN [CX 6] 87.0
VW m4 [CX 6] 87.0 84.0
V3 [CX 6] 84.0
HW m3 179.0 [CX 6] 84.0
V2 179.0 84.0
V2 179.0 $T(vrefc)
VW m2 179.0 $T(vrefc) 84.0
# vdd: riser x 181 from the vdd bar up to y 80, metal3 to x 174, a Metal5 tab into unit (6,2)
V1 181.0 15.1
VW m2 181.0 15.1 80.0
V2 181.0 80.0
HW m3 174.0 181.0 80.0
V3 174.0 80.0
V4 174.0 80.0
HW m5 174.0 175.5 80.0 0.5

# ---------------- ports ----------------
PORT vbp   m3 140.0 [expr {$T(vbp)-0.1}] 141.0 [expr {$T(vbp)+0.1}] 1 output signal
PORT vbn   m3 140.0 [expr {$T(vbn)-0.1}] 141.0 [expr {$T(vbn)+0.1}] 2 output signal
PORT vcasp m2 179.9 30.0 180.1 31.0 3 output signal
PORT vcasn m2 177.9 25.0 178.1 26.0 4 output signal
PORT vref  m3 170.0 [expr {$T(vref)-0.1}] 171.0 [expr {$T(vref)+0.1}] 5 output signal
PORT vrefc m2 178.9 50.0 179.1 51.0 6 output signal
PORT vcl   m3 20.0 [expr {$T(vcl)-0.1}] 21.0 [expr {$T(vcl)+0.1}] 7 output signal
PORT vdd   m1 175.0 14.9 176.0 15.3 8 inout power
PORT vss   m1 170.0 0.4 171.0 0.8 9 inout ground

# Magic's own rules first (the sign-off's DRC is the kit's KLayout deck, on the GDS)
select top cell
drc on
drc check
drc catchup
set errs [drc listall why]
puts "bias: Magic DRC: [expr {[llength $errs] / 2}] rules violated"
foreach {why boxes} $errs {
    puts "bias:   $why ([llength $boxes] places)"
    foreach b [lrange $boxes 0 3] { puts "bias:     $b" }
}
select top cell
puts "bias: size [box width] x [box height] (internal units)"
gds write $out_dir/bias.gds
puts "bias: wrote $out_dir/bias.gds"
quit -noprompt
