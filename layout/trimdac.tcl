# trimdac: the layout of Javlo's trim DAC leaf (xschem/trimdac.sch), IHP SG13G2, drawn by hand in Magic.
# Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/trimdac.tcl
# writes build/layout/trimdac.gds. Coordinates in um, origin at the cell's lower left.
#
# Devices are the kit's Magic generators (sg13g2::sg13_lv_pmos/nmos, sg13g2::rppd), each placed with its centre
# at the given point; wiring is metal1 in a device, metal2 and metal3 along rows and up the edges.
#   Unit sources (top, vdd n-well): 35 units of three 0.5u/2u PMOS in series (one generator cell of three
#   fingers each), in a 5 x 7 array that is point-symmetric about its centre for every bit: bit 0 in the
#   middle, and each unit of bits 1-4 and of the sink's feed (F) has its twin at the mirrored place, so each
#   bit's centroid is the array's centre. A dummy unit ends every row and a dummy row lies above and below;
#   dummies have gate, source and drain at vdd (off; netgen drops them as shorted). All units face one way.
#   Each unit's drain goes on metal2 down to its bit's metal3 track under the row; tracks run to metal2
#   columns at the right edge, where each bit's steering pair sits.
#   Sink (bottom left): 16 sink and 4 diode units, each two 0.3u/8u NMOS in series (two fingers joined by
#   their own diffusion strip), in ten rows of one pair (the pair shares its drain strip), a dummy at each row
#   end; the two diode rows sit at the point-symmetric places (rows 2 and 7).
#   R_t (bottom): rppd 0.5u x 184.8u as three 61.6 um bars in series (LVS adds series lengths).
#   The unit array, the steering pairs and the right-hand columns sit yu = 17 um higher than the first drawing,
#   whose five sink rows and two R_t bars the ten rows and three bars replace.

set out_dir build/layout
set yu 17.0                    ;# the lift of everything above the sink (see the header)
file mkdir $out_dir
drc off
load trimdac -silent

proc R {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}
proc V1 {x y} {
    R m1 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    R m2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    R via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
proc V2 {x y} {
    R m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    R m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    R via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
proc STACK {x y} {
    V1 $x $y
    V2 $x $y
}
# a kit device from Magic's generator, its centre at (x, y), turned by orient (0 or 90)
proc DEV {name gen x y orient args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    box values 0 0 0 0
    getcell $def $orient child 0 0 parent $x $y
    identify $name
    select clear
}
proc MOS {name type x y args} {
    DEV $name $type $x $y 0 {*}$args guard 0 viasrc 0 viadrn 0 viagate 0 doports 0
}
proc PORT {name layer x1 y1 x2 y2 idx class use} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
    port class $class
    port use $use
}

# ---------------- unit source array (vdd n-well) ----------------
# columns c = -1 (dummy), 0..6, 7 (dummy) at x = 14 + 8 c; rows r = -1 (dummy), 0..4, 5 (dummy) at y = yu + 30.1 + 4.6 r.
# A unit (3 gates, strips at x - 3.57, -1.19, +1.19, +3.57): source strip (left) down to the row's vdd bar,
# drain strip (right) to its bit's track, gates on the row's vbp bar (top).
set rows {
    {4 4 3 4 3 4 4}
    {4 3 F 4 2 3 4}
    {F 2 1 0 1 2 F}
    {4 3 2 4 F 3 4}
    {4 4 3 4 3 4 4}
}
# per net: its track's offset under the row (metal3) and its column at the right edge (metal2)
array set slot {4 -1.2 3 -1.8 2 -2.4 F -3.0 1 -1.2 0 -1.8}
array set spine {4 75.0 3 75.6 2 76.2 1 76.8 0 77.4 F 78.0}

R nwell 1.7 [expr {$yu+21.3}] 81.6 [expr {$yu+54.0}]
for {set r -1} {$r <= 5} {incr r} {
    set y [expr {$yu + 30.1 + 4.6*$r}]
    # the row's vdd bar on an n-well tap, and the source strips down to it
    R nsd  2.0  [expr {$y-3.85}] 74.0 [expr {$y-3.25}]
    R nsc  2.15 [expr {$y-3.7}]  73.85 [expr {$y-3.4}]
    R m1   0.0  [expr {$y-3.75}] 74.0 [expr {$y-3.35}]
    for {set c -1} {$c <= 7} {incr c} {
        set x [expr {14.0 + 8.0*$c}]
        set dummy [expr {$r < 0 || $r > 4 || $c < 0 || $c > 6}]
        MOS U${r}_$c sg13_lv_pmos $x $y w 0.5 l 2 nf 3 topc 1 botc 0 conn_gates 1
        R m1 [expr {$x-3.70}] [expr {$y-3.35}] [expr {$x-3.44}] [expr {$y-0.2}]
        if {$dummy} {
            # dummy: gates and every strip at vdd
            R m1 [expr {$x-3.70}] [expr {$y-0.275}] [expr {$x-3.35}] [expr {$y+0.455}]
            foreach dx {-1.19 1.19 3.57} {
                R m1 [expr {$x+$dx-0.13}] [expr {$y-3.35}] [expr {$x+$dx+0.13}] [expr {$y-0.2}]
            }
            continue
        }
        # drain: metal2 down to the bit's track
        set net [lindex $rows $r $c]
        set xd [expr {$x + 3.57}]
        set yt [expr {$y + $slot($net)}]
        V1 $xd [expr {$y-0.095}]
        R m2 [expr {$xd-0.1}] $yt [expr {$xd+0.1}] [expr {$y-0.095}]
        V2 $xd $yt
        if {![info exists tx($r,$net)] || $xd < $tx($r,$net)} {set tx($r,$net) $xd}
    }
    if {$r < 0 || $r > 4} continue
    # tracks: from the row's leftmost unit of the net to the net's column
    foreach net {4 3 2 1 0 F} {
        if {![info exists tx($r,$net)]} continue
        set yt [expr {$y + $slot($net)}]
        R m3 [expr {$tx($r,$net)-0.1}] [expr {$yt-0.1}] [expr {$spine($net)+0.1}] [expr {$yt+0.1}]
        V2 $spine($net) $yt
    }
    # vbp: the row's gate bars joined, on metal2 over the left dummy to the vbp column
    R m1 10.43 [expr {$y+0.295}] 65.57 [expr {$y+0.455}]
    V1 11.0 [expr {$y+0.375}]
    R m2 0.9 [expr {$y+0.275}] 11.15 [expr {$y+0.475}]
}
R m2  0.9  [expr {$yu+30.3}]  1.1 [expr {$yu+49.0}]      ;# vbp column
R m1  0.0  [expr {$yu+21.75}] 0.4 [expr {$yu+53.1}]      ;# vdd column

# ---------------- steering pairs, one per bit, right of the columns ----------------
# bit k at y_k = yu + 30.2 + 4.6 k (row k): MSD (PMOS, in the n-well) dumps s_k to vss, MSO (NMOS) steers it to out,
# both gated by t_k. s_k comes from its column on metal3.
foreach k {0 1 2 3 4} {
    set y [expr {$yu + 30.1 + 4.6*$k + 0.1}]
    MOS MSD$k sg13_lv_pmos 80.5 $y w 0.3 l 0.5 nf 1 topc 1 botc 0   ;# strips 80.06 vss, 80.94 s_k
    MOS MSO$k sg13_lv_nmos 83.5 $y w 0.3 l 0.5 nf 1 topc 1 botc 0   ;# strips 83.06 s_k, 83.94 out
    R m1 80.94 [expr {$y-0.175}] 83.06 [expr {$y-0.015}]            ;# s_k between the two
    STACK 82.0 [expr {$y-0.3}]
    R m3 [expr {$spine($k)-0.1}] [expr {$y-0.4}] 82.1 [expr {$y-0.2}]
    V2 $spine($k) [expr {$y-0.3}]
    R m1 80.27 [expr {$y+0.195}] 83.73 [expr {$y+0.355}]            ;# t_k on both gates
    V1 82.0 [expr {$y+0.4}]
    R m2 82.0 [expr {$y+0.3}] 88.5 [expr {$y+0.5}]                 ;# t_k to the right edge
    R m1 79.2 [expr {$y-0.175}] 80.19 [expr {$y-0.015}]             ;# MSD's drain to the vss column
    R m1 83.81 [expr {$y-0.175}] 84.8 [expr {$y-0.015}]             ;# MSO's source to the out column
}
# s_k columns: from the highest track of the bit (or its pair) to the lowest
foreach {x1 y1 x2 y2} {74.9 28.7 75.1 48.6  75.5 28.1 75.7 46.9  76.1 32.1 76.3 41.7  76.7 34.4 76.9 38.3
                       77.3 29.8 77.5 37.7  77.9 20.8 78.1 41.1} {
    R m2 $x1 [expr {$yu+$y1}] $x2 [expr {$yu+$y2}]   ;# s4, s3, s2, s1, s0, and nd down to the sink
}
R m1 78.8  0.4 79.2 [expr {$yu+49.0}]       ;# vss column (dump side)
R m1 84.8  7.1 85.2 [expr {$yu+49.0}]       ;# out column (steered side)
# a substrate tap beside the NMOS switches, to vss
R psd 86.6 [expr {$yu+26.0}] 87.6 [expr {$yu+50.0}]
R psc 86.8 [expr {$yu+26.2}] 87.4 [expr {$yu+49.8}]
R m1  86.8  0.4 87.4 [expr {$yu+49.9}]

# ---------------- sink: 16 sink and 4 diode units, each two 0.3u/8u in series; ten rows dummy A A B B dummy ----
# strips j at 1.86 + 8.38 j: vss 0 1 5 6, the pair's drain 3; unit A is fingers 1-2 (vss, strip 2, drain), unit B
# fingers 3-4 (drain, strip 4, vss): strips 2 and 4 are each unit's inner node, on its own diffusion only.
# Gate pads k from 2.07 + 8.38 k. Diode rows (drain nd): 2 and 7; the others sink (drain out).
for {set n 0} {$n <= 9} {incr n} {
    set y [expr {10.0 + 3.0*$n}]
    MOS MN$n sg13_lv_nmos 27.0 $y w 0.3 l 8 nf 6 topc 1 botc 0
    R psd 1.0  [expr {$y-2.2}] 53.0 [expr {$y-1.6}]
    R psc 1.15 [expr {$y-2.05}] 52.85 [expr {$y-1.75}]
    R m1  0.0  [expr {$y-2.1}] 53.0 [expr {$y-1.7}]
    foreach j {0 1 5 6} {
        set x [expr {1.86 + 8.38*$j}]
        R m1 [expr {$x-0.13}] [expr {$y-1.7}] [expr {$x+0.13}] [expr {$y-0.1}]
    }
    foreach j {2 4} {
        # an inner node's strip: metal1 down a little, for its area (M1.d); it joins nothing
        set x [expr {1.86 + 8.38*$j}]
        R m1 [expr {$x-0.13}] [expr {$y-0.6}] [expr {$x+0.13}] [expr {$y-0.1}]
    }
    R m1 1.73 [expr {$y-0.175}] 2.2 [expr {$y+0.355}]       ;# dummy gates to vss
    R m1 51.8 [expr {$y-0.175}] 52.27 [expr {$y+0.355}]
    R m1 10.45 [expr {$y+0.195}] 43.55 [expr {$y+0.415}]    ;# gates of the two units' four fingers: nd
    V1 43.2 [expr {$y+0.305}]
    R m2 43.05 [expr {$y+0.205}] 55.2 [expr {$y+0.405}]
    V2 55.0 [expr {$y+0.305}]
    set x [expr {1.86 + 8.38*3}]
    if {$n == 2 || $n == 7} {
        R m1 [expr {$x-0.13}] [expr {$y-1.35}] [expr {$x+0.13}] [expr {$y-0.1}]
        V1 $x [expr {$y-1.2}]
        R m2 $x [expr {$y-1.3}] 55.2 [expr {$y-1.1}]
        V2 55.0 [expr {$y-1.2}]
    } else {
        R m1 [expr {$x-0.13}] [expr {$y-0.75}] [expr {$x+0.13}] [expr {$y-0.1}]
        V1 $x [expr {$y-0.6}]
        R m2 $x [expr {$y-0.7}] 54.2 [expr {$y-0.5}]
        V2 54.0 [expr {$y-0.6}]
    }
}
R m1  0.0  0.4  0.4 35.3       ;# vss column (sink side)
R m3 53.9  7.05 54.1 37.6      ;# out column of the sink
R m3 54.9 10.1  55.1 38.2      ;# nd column of the sink
R m3 54.9 37.9  78.1 38.1      ;# nd across to the feed units' column
V2 78.0 38.0

# ---------------- R_t: three 61.6 um rppd bars in series, vth at the lowest one's right end, out at the top one's
# left end. A bar's contacts sit 31.08 um either side of its centre.
DEV RT1 rppd 35.0 2.5 90 w 0.5 l 61.6 nx 1 bar 0 guard 0 vias 0 doports 0
DEV RT2 rppd 35.0 4.5 90 w 0.5 l 61.6 nx 1 bar 0 guard 0 vias 0 doports 0
DEV RT3 rppd 35.0 6.5 90 w 0.5 l 61.6 nx 1 bar 0 guard 0 vias 0 doports 0
R m1  3.775 2.27 4.065 4.73    ;# RT1 and RT2 joined at the left
R m1 65.935 4.27 66.225 6.73   ;# RT2 and RT3 joined at the right
R m1  3.775 6.27 4.065 7.4     ;# out: up from RT3's left end
V1 3.92 7.25
R m2  3.77  7.15 85.15 7.35    ;# out: R_t to the sink's and the switches' out columns
V2 54.0 7.25
V1 85.0 7.25
R m1 65.9  2.35 70.0  2.65     ;# vth
# vss bar along the bottom (substrate tap)
R psd 0.2  0.3  88.0 0.9
R psc 0.35 0.45 87.85 0.75
R m1  0.0  0.4  88.0 0.8

# ---------------- ports ----------------
PORT vth  m1 69.6  2.35 70.0  2.65  1 input  signal
PORT out  m1 84.8 12.0  85.2 12.4   2 output signal
PORT t4   m2 88.1 [expr {$yu+48.9}]  88.5 [expr {$yu+49.1}]  3 input  signal
PORT t3   m2 88.1 [expr {$yu+44.3}]  88.5 [expr {$yu+44.5}]  4 input  signal
PORT t2   m2 88.1 [expr {$yu+39.7}]  88.5 [expr {$yu+39.9}]  5 input  signal
PORT t1   m2 88.1 [expr {$yu+35.1}]  88.5 [expr {$yu+35.3}]  6 input  signal
PORT t0   m2 88.1 [expr {$yu+30.5}]  88.5 [expr {$yu+30.7}]  7 input  signal
PORT vbp  m2  0.9 [expr {$yu+30.3}]   1.1 [expr {$yu+30.7}]  8 input  signal
PORT vdd  m1  0.0 [expr {$yu+40.0}]   0.4 [expr {$yu+40.4}]  9 inout  power
PORT vss  m1  0.0  0.4   0.4  0.8  10 inout  ground

select top cell
drc on
drc check
drc catchup
set errs [drc listall why]
puts "trimdac: Magic DRC: [expr {[llength $errs] / 2}] rules violated"
foreach {why boxes} $errs {
    puts "trimdac:   $why ([llength $boxes] places: [lrange $boxes 0 2])"
}
gds write $out_dir/trimdac.gds
puts "trimdac: wrote $out_dir/trimdac.gds"
quit -noprompt
