# Op-amp of cells/opamp.spice, drawn with the kit's device procedures.
# Run from the project root by `make layout`; writes build/layout/opamp.gds.
#
# Floorplan (x right, y up, um):
#   left edge   trunks on metal 3: vdd, inn, inp, tail; ports inn, inp, vbn at the bottom edge
#   bottom      vss bus (metal 2), XMRF1/2 filter devices, NMOS bias row
#   middle      native input pair (2 x 6, guard ring) and native cascodes beside it
#   top         one n-well: second stage XM6, mirror load XM3/XM4, XM5P
#   right       XRB, XRZ, the gain-1 switch, out trunk, XCC over XCF, then XCX1 over XCX2
# Layers: metal 1 runs vertically inside devices, metal 2 horizontally, metal 3 vertically.

units microns
drc off
load opamp
box 0 0 0 0

# ---------------------------------------------------------------- helpers
source layout/primitives.tcl

# A device from the kit's procedure (magic::gencell places its bounding box at the box's
# lower-left corner). The kit draws MOS devices and resistors centred on their origin, so
# the box centre is the origin: dev puts it at (cx, cy).
proc gen {name type args} {
    set p [sky130::${type}_defaults]
    foreach {k v} $args { dict set p $k $v }
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$p
    select cell $name
    set bb [box values]
    set nf [expr {[dict exists $p nf] ? [dict get $p nf] : 1}]
    set ::D($name) [list 0 0 [dict get $p w] [dict get $p l] $nf]
    return $bb
}
proc moveto {name x y} {
    select cell $name
    move to [g $x] [g $y]
    select clear
}
proc dev {name type cx cy args} {
    lassign [gen $name $type {*}$args] x1 y1 x2 y2
    moveto $name [expr {$cx - ($x2 - $x1) / 2.0}] [expr {$cy - ($y2 - $y1) / 2.0}]
    lset ::D($name) 0 $cx
    lset ::D($name) 1 $cy
}
# Place a cell's bounding box lower-left at (x, y); returns the bounding box.
proc place_ll {name type x y args} {
    lassign [gen $name $type {*}$args] x1 y1 x2 y2
    moveto $name $x $y
    return [list [g $x] [g $y] [g [expr {$x + $x2 - $x1}]] [g [expr {$y + $y2 - $y1}]]]
}
# MOS geometry of the kit's generator: finger pitch l + 0.29, strips and gates centred.
proc sx {name k} {
    lassign $::D($name) cx cy w l nf
    return [expr {$cx + ($k - $nf / 2.0) * ($l + 0.29)}]
}
proc gx {name k} {
    lassign $::D($name) cx cy w l nf
    return [expr {$cx + ($k + 0.5 - $nf / 2.0) * ($l + 0.29)}]
}
# gate contact pad centre, top (+1) or bottom (-1); nfet 0.275, pfet 0.32 past the channel
proc padY {name side {pfet 0}} {
    lassign $::D($name) cx cy w l nf
    set d [expr {$pfet ? 0.32 : 0.275}]
    return [expr {$cy + $side * ($w / 2.0 + $d)}]
}
proc padHalf {name} { lassign $::D($name) cx cy w l nf; return [expr {$l / 2.0 - 0.02}] }

# Tap ring: outer box, diffusion width dw, contact and li strips 0.17 wide in its middle.
proc ring {x1 y1 x2 y2 dw diff cont {metal 0}} {
    set c [expr {$dw / 2.0}]
    foreach {a b cc d} [list $x1 $y1 $x2 [expr {$y1+$dw}] \
                              $x1 [expr {$y2-$dw}] $x2 $y2 \
                              $x1 $y1 [expr {$x1+$dw}] $y2 \
                              [expr {$x2-$dw}] $y1 $x2 $y2] {
        R $diff $a $b $cc $d
    }
    set xa [expr {$x1 + $c}]; set xb [expr {$x2 - $c}]
    set ya [expr {$y1 + $c}]; set yb [expr {$y2 - $c}]
    # contacts stop short of the corners (licon.7, li.5); li runs all round
    H $cont [expr {$xa+0.35}] [expr {$xb-0.35}] $ya 0.17
    H $cont [expr {$xa+0.35}] [expr {$xb-0.35}] $yb 0.17
    V $cont $xa [expr {$ya+0.35}] [expr {$yb-0.35}] 0.17
    V $cont $xb [expr {$ya+0.35}] [expr {$yb-0.35}] 0.17
    H li [expr {$xa-0.085}] [expr {$xb+0.085}] $ya 0.17
    H li [expr {$xa-0.085}] [expr {$xb+0.085}] $yb 0.17
    V li $xa [expr {$ya-0.085}] [expr {$yb+0.085}] 0.17
    V li $xb [expr {$ya-0.085}] [expr {$yb+0.085}] 0.17
    # metal 1 over the sides (1), or over all four sides (2)
    if {$metal >= 1} {
        foreach x [list $xa $xb] {
            V viali $x [expr {$ya+0.3}] [expr {$yb-0.3}] 0.17
            V m1 $x [expr {$ya-0.06}] [expr {$yb+0.06}] 0.29
        }
    }
    if {$metal >= 2} {
        foreach y [list $ya $yb] {
            H viali [expr {$xa+0.3}] [expr {$xb-0.3}] $y 0.17
            H m1 [expr {$xa-0.145}] [expr {$xb+0.145}] $y 0.29
        }
    }
    return [list $xa $ya $xb $yb]
}

# ---------------------------------------------------------------- plan
set TOP 60.6           ;# block top edge
set W2 0.4             ;# metal 2 bar width
set W3 0.6             ;# metal 3 trunk width
# left trunks (metal 3)
set xVDD 0.7; set xINN 2.0; set xINP 3.2; set xTAIL 4.4
# rows
set YR 2.8             ;# XMRF filter devices
set Yb 9.5             ;# NMOS bias row
set Y2 22.6            ;# lower row of the input pair
set Y1 34.7            ;# upper row of the input pair
set Yp 52.2            ;# PMOS row
# trunks between pair and cascodes, right of the cascodes, and on the right
set xX1 24.5; set xX2 25.7
set xD1 35.1; set xD2 36.3; set xVCAS 48.3
set xOUT 58.6
set xVBS 59.6          ;# vbs stack up to XCF's top plate
set RIGHT 122.5        ;# block right edge

# ================================================================ NMOS bias row
# Every vbn unit in one row: one 22-finger nfet_01v8 4/2, fingers XMT2, XM7A-F, XMT0-1, XMB0-5,
# XM7G-L, XM5N. One diffusion and one orientation for all, and the bias diode XMB0-5 in the
# middle, so that each copy sits as near the diode as the row allows and a gradient along
# the row shifts the two XM7 groups on either side of it in opposite directions. The tail
# and XM5N each have an odd finger, which only an end of the row can hold, so drains are on
# the even strips and sources on the odd ones.
set XBc 31.57
dev XBIAS sky130_fd_pr__nfet_01v8 $XBc $Yb w 4 l 2 nf 22 guard 1
set t1 [expr {$Yb + 1.4}]   ;# out
set t2 [expr {$Yb + 0.55}]  ;# tail (left), vcas (right)
set t3 [expr {$Yb - 0.3}]   ;# vbn
set t4 [expr {$Yb - 1.15}]  ;# vss
set ySBS [expr {$Yb - 3.6}] ;# vbs track below the row
set yVBN [expr {$Yb + 3.5}] ;# vbn track above the row
# sources (odd strips) to vss
for {set k 1} {$k <= 21} {incr k 2} { via1 [sx XBIAS $k] $t4 }
H m2 [sx XBIAS 1] $xOUT $t4 $W2
# drains
foreach k {2 4 6 16 18 20} { via1 [sx XBIAS $k] $t1 }
H m2 [sx XBIAS 2] $xOUT $t1 $W2
foreach k {0 8} { via1 [sx XBIAS $k] $t2 }
H m2 $xTAIL [sx XBIAS 8] $t2 $W2
foreach k {10 12 14} {
    via1 [sx XBIAS $k] $t3
    V m1 [sx XBIAS $k] [expr {$Yb + 1.8}] [padY XBIAS 1] 0.23
}
H m2 0 [sx XBIAS 14] $t3 $W2
# vbn leaves at the bottom edge, towards the column load below
set xVBN 8.0
via2 $xVBN $t3
V m3 $xVBN 0 $t3 $W3
via1 [sx XBIAS 22] $t2
H m2 $xVCAS [sx XBIAS 22] $t2 $W2
# gates: vbn on top for fingers 7..14, 0 and 21 on top alone, vbs at the bottom for 1..6 and 15..20
set h [padHalf XBIAS]
H m1 [expr {[gx XBIAS 7]-$h}] [expr {[gx XBIAS 14]+$h}] [padY XBIAS 1] 0.23
H m1 [expr {[gx XBIAS 1]-$h}] [expr {[gx XBIAS 6]+$h}] [padY XBIAS -1] 0.23
H m1 [expr {[gx XBIAS 15]-$h}] [expr {[gx XBIAS 20]+$h}] [padY XBIAS -1] 0.23
foreach k {0 11 21} {
    V m1 [gx XBIAS $k] [padY XBIAS 1] $yVBN 0.3
    via1 [gx XBIAS $k] $yVBN
}
H m2 [gx XBIAS 0] [gx XBIAS 21] $yVBN $W2
foreach k {1 15} {
    V m1 [gx XBIAS $k] [padY XBIAS -1] $ySBS 0.3
    via1 [gx XBIAS $k] $ySBS
}
# guard ring onto the vss track, since strip 0 is a drain
set xr [expr {$XBc - 25.76}]
mcon $xr $t4
via1 $xr $t4
H m2 $xr [sx XBIAS 1] $t4 $W2

# ================================================================ XMRF1, XMRF2
# Two 1/20 triode segments in series in one diffusion: vbn | vbm | vbs, gates on vdd.
dev XMRF sky130_fd_pr__nfet_01v8 $XBc $YR w 1 l 20 nf 2 guard 1
set yg [padY XMRF 1]
H m1 $xVDD [expr {[gx XMRF 1] + [padHalf XMRF]}] $yg 0.23
via12 $xVDD $yg
# vbn end up to the vbn bar on metal 3
via12 [sx XMRF 0] $YR
V m3 [sx XMRF 0] $YR $t3 $W3
via2 [sx XMRF 0] $t3
# vbs end up to the vbs track
via1 [sx XMRF 2] $YR
V m2 [sx XMRF 2] $YR $ySBS $W2
H m2 [gx XBIAS 1] $xVBS $ySBS $W2
# vss bus along the bottom edge and the ring onto it
H m2 0 $RIGHT 0.4 0.8
set yrb [expr {$YR - 1.285}]
foreach x {15 31 47} {
    mcon $x $yrb
    V m1 $x 0.4 $yrb 0.3
    via1 $x 0.4
}
# vss from the bias row down to the bus
via2 $xOUT $t4
V m3 $xOUT 0.4 $t4 $W3
via2 $xOUT 0.4

# ================================================================ input pair
# Two-dimensional common centroid, ABBA over BAAB (A = XM1 on inn, B = XM2 on inp): both
# sides share one centroid, so linear gradients of threshold and oxide cancel in x and y.
# A dummy at each row end gives every active device the same neighbours (etch, stress).
set Dp 2.8
set PX0 7.63
set pairRows [list \
    $Y1 {XD1L XM1A XM2A XM2B XM1B XD1R} {D A B B A D} \
    $Y2 {XD2L XM2C XM1C XM1D XM2D XD2R} {D B A A B D}]
set nvt sky130_fd_pr__nfet_03v3_nvt
foreach {Y names kinds} $pairRows {
    for {set i 0} {$i < 6} {incr i} {
        set n [lindex $names $i]
        dev $n $nvt [expr {$PX0 + $i*$Dp}] $Y w 10 l 0.9 nf 1 guard 0
    }
}
# row wiring: drain on the left strip, source (tail) on the right, same orientation everywhere
foreach {Y names kinds} $pairRows {
    set yX1 [expr {$Y + 3}]; set yX2 [expr {$Y - 3}]
    set up [expr {$Y == $Y1}]
    for {set i 0} {$i < 6} {incr i} {
        set n [lindex $names $i]; set k [lindex $kinds $i]
        set x [expr {$PX0 + $i*$Dp}]
        if {$k eq "D"} {
            # dummy: gate, source and drain on vss, tied to the guard ring
            R m1 [expr {$x-0.71}] [expr {$Y+4.6}] [expr {$x+0.71}] [expr {$Y+5.39}]
            if {$i == 0} { set xs [expr {$x-0.595}]; set xg [expr {$PX0-1.885}] } \
            else         { set xs [expr {$x+0.595}]; set xg [expr {$x+1.885}] }
            V m1 $xs $Y [expr {$Y+4.7}] 0.23
            H m1 $xg $xs $Y 0.3
            mcon $xg $Y
            continue
        }
        via1 [expr {$x+0.595}] $Y
        if {$k eq "A"} { via1 [expr {$x-0.595}] $yX1 } else { via1 [expr {$x-0.595}] $yX2 }
        # gate: top pads of the upper row, bottom pads of the lower row
        if {$up} {
            set yp [expr {$Y + 5.275}]
            set yb [expr {$k eq "A" ? $Y + 8.2 : $Y + 7.4}]
        } else {
            set yp [expr {$Y - 5.275}]
            set yb [expr {$k eq "A" ? $Y - 8.2 : $Y - 7.4}]
        }
        V m1 $x $yp $yb 0.3
        via1 $x $yb
    }
    H m2 $xTAIL [expr {$PX0 + 4*$Dp + 0.595}] $Y $W2
    via2 $xTAIL $Y
}
# x1 and x2 bars: row 1 x1 and row 2 x2 run on into the cascodes
set CX 30.42
H m2 [expr {$PX0 + $Dp - 0.595}] $CX [expr {$Y1+3}] $W2
H m2 [expr {$PX0 + 2*$Dp - 0.595}] $xX2 [expr {$Y1-3}] $W2
H m2 [expr {$PX0 + 2*$Dp - 0.595}] $xX1 [expr {$Y2+3}] $W2
H m2 [expr {$PX0 + $Dp - 0.595}] $CX [expr {$Y2-3}] $W2
via2 $xX1 [expr {$Y1+3}]; via2 $xX1 [expr {$Y2+3}]; V m3 $xX1 [expr {$Y2+3}] [expr {$Y1+3}] $W3
via2 $xX2 [expr {$Y1-3}]; via2 $xX2 [expr {$Y2-3}]; V m3 $xX2 [expr {$Y2-3}] [expr {$Y1-3}] $W3
# gate bars: inn and inp, joined on the left trunks; the upper ones are the ports
set xe [expr {$PX0 + 4*$Dp + 0.16}]
H m2 $xINN $xe [expr {$Y1+8.2}] $W2
H m2 $xINP $xe [expr {$Y1+7.4}] $W2
H m2 $xINN $xe [expr {$Y2-8.2}] $W2
H m2 $xINP $xe [expr {$Y2-7.4}] $W2
foreach {x ya yb} [list $xINN [expr {$Y2-8.2}] [expr {$Y1+8.2}] $xINP [expr {$Y2-7.4}] [expr {$Y1+7.4}]] {
    via2 $x $ya; via2 $x $yb; V m3 $x $ya $yb $W3
}
# both inputs leave at the bottom edge, towards cds and the strip's channel below
V m3 $xINN 0 [expr {$Y2-8.2}] $W3
V m3 $xINP 0 [expr {$Y2-7.4}] $W3
V m3 $xTAIL $t2 $Y1 $W3
via2 $xTAIL $t2
# substrate guard ring around the pair (vss, metal 1 on its sides): the pair's bodies see
# one tap all round, and substrate current from the bias row stops at the ring
set pr [ring 5.6 [expr {$Y2-6.73}] 23.66 [expr {$Y1+6.73}] 0.29 mvpsubdiff mvpsubdiffcont 1]
# ring to the bias row's ring
V m1 6.4 [expr {$Yb+2.785}] [lindex $pr 1] 0.3
mcon 6.4 [expr {$Yb+2.785}]
mcon 6.4 [lindex $pr 1]
H m1 [lindex $pr 0] 6.4 [lindex $pr 1] 0.29

# ================================================================ native cascodes
# Beside the pair, one row for each side level with the pair's rows, in the pair's
# orientation, so both sides see the same surroundings. Each side is one four-finger native
# d | y | x | y | d: the upper and lower devices twice in parallel, in one diffusion.
dev XMC1 $nvt $CX $Y1 w 10 l 0.9 nf 4 guard 0
dev XMC2 $nvt $CX $Y2 w 10 l 0.9 nf 4 guard 0
# casc 1: x1 on strip 2 (bar from the pair), y1 on 1 and 3, d1 on 0 and 4
via1 [sx XMC1 2] [expr {$Y1+3}]
foreach k {1 3} { via1 [sx XMC1 $k] $Y1 }
H m2 [sx XMC1 1] [sx XMC1 3] $Y1 $W2
foreach k {0 4} { via1 [sx XMC1 $k] [expr {$Y1-3}] }
H m2 [sx XMC1 0] $xD1 [expr {$Y1-3}] $W2
# casc 2
via1 [sx XMC2 2] [expr {$Y2-3}]
foreach k {1 3} { via1 [sx XMC2 $k] $Y2 }
H m2 [sx XMC2 1] [sx XMC2 3] $Y2 $W2
foreach k {0 4} { via1 [sx XMC2 $k] [expr {$Y2+3}] }
H m2 [sx XMC2 0] $xD2 [expr {$Y2+3}] $W2
# all eight gates on one plate between the rows (vcas)
set h [padHalf XMC1]
R m1 [expr {[gx XMC1 0]-$h}] [expr {$Y2+5.16}] [expr {[gx XMC1 3]+$h}] [expr {$Y1-5.16}]
set yVC [expr {($Y1+$Y2)/2.0}]
via1 [expr {[gx XMC1 3]+0.2}] $yVC
H m2 [expr {[gx XMC1 3]+0.2}] $xVCAS $yVC $W2
set cr [ring 26.6 [expr {$Y2-6.73}] 34.235 [expr {$Y1+6.73}] 0.29 mvpsubdiff mvpsubdiffcont 1]
V m1 27.4 [expr {$Yb+2.785}] [lindex $cr 1] 0.3
mcon 27.4 [expr {$Yb+2.785}]
mcon 27.4 [lindex $cr 1]
H m1 [lindex $cr 0] 27.4 [lindex $cr 1] 0.29

# trunks d1, d2 (up to the mirror and the top edge) and vcas
via2 $xD1 [expr {$Y1-3}]; V m3 $xD1 [expr {$Y1-3}] $TOP $W3
via2 $xD2 [expr {$Y2+3}]; V m3 $xD2 [expr {$Y2+3}] $TOP $W3
via2 $xVCAS $yVC; via2 $xVCAS $t2
set yVP [expr {$Yp - 1.0}]
V m3 $xVCAS $t2 $yVP $W3
via2 $xVCAS $yVP

# ================================================================ PMOS: one n-well
# The mirror load, the second stage and XM5P share one n-well and one vdd tap ring: one
# body potential for the load and XM6, whose gate sits on the load's output d2.
set pfl sky130_fd_pr__pfet_01v8_lvt
# second stage, twelve fingers of 12/1.5: vdd on even strips, out on odd
dev XM6 $pfl 18.0 $Yp w 12 l 1.5 nf 12 guard 0
# mirror load interdigitated ABBA (XM3A XM4A XM4B XM3B): XM3 and XM4 share one centroid,
# so a gradient along the row moves both sides alike; drain on the left strip of each
set MX {32.2 36.8 41.4 46.0}
foreach n {XM3A XM4A XM4B XM3B} x $MX { dev $n $pfl $x $Yp w 9 l 3 nf 1 guard 0 }
# cascode bias diode
dev XM5P $pfl 50.8 [expr {$Yp+0.5}] w 4 l 2 nf 1 guard 0

set yVDD [expr {$Yp + 2.0}]
set yO6 [expr {$Yp + 4.5}]
set yD1 [expr {$Yp + 0.7}]
set yD2 [expr {$Yp - 0.6}]
set yG6 [expr {$Yp - 7.2}]
for {set k 0} {$k <= 12} {incr k} {
    if {$k % 2 == 0} { via1 [sx XM6 $k] $yVDD } else { via1 [sx XM6 $k] $yO6 }
}
H m2 [sx XM6 1] $xOUT $yO6 $W2
via2 $xOUT $yO6
set h [padHalf XM6]
set ypg [padY XM6 -1 1]
H m1 [expr {[gx XM6 0]-$h}] [expr {[gx XM6 11]+$h}] $ypg 0.23
V m1 [gx XM6 11] $ypg $yG6 0.3
via1 [gx XM6 11] $yG6
H m2 [gx XM6 11] $xD2 $yG6 $W2
via2 $xD2 $yG6
foreach n {XM3A XM4A XM4B XM3B} {
    via1 [sx $n 1] $yVDD
    if {[string match XM3* $n]} { via1 [sx $n 0] $yD1 } else { via1 [sx $n 0] $yD2 }
}
H m2 [sx XM3A 0] [sx XM3B 0] $yD1 $W2
H m2 [sx XM4A 0] [sx XM4B 0] $yD2 $W2
via2 $xD1 $yD1; via2 $xD2 $yD2
set h [padHalf XM3A]
set ypm [padY XM3A -1 1]
H m1 [expr {[gx XM3A 0]-$h}] [expr {[gx XM3B 0]+$h}] $ypm 0.23
via12 $xD1 $ypm
# XM5P: gate to drain (strip 0), source on vdd
via1 [sx XM5P 1] $yVDD
via1 [sx XM5P 0] $yVP
H m2 $xVCAS [sx XM5P 0] $yVP $W2
R m1 [expr {[sx XM5P 0]-0.115}] [expr {$Yp+0.5+1.8}] [expr {[sx XM5P 0]+0.45}] [expr {[padY XM5P 1 1]+0.115}]
# n-well and its vdd tap ring with metal 1 all round
R nwell 5.6 [expr {$Y1+9.0}] 54.3 [expr {$TOP-0.4}]
set nr [ring 5.78 [expr {$Y1+9.18}] 54.12 [expr {$TOP-0.58}] 0.29 nsubdiff nsubdiffcont 2]
H m2 [lindex $nr 0] [lindex $nr 2] $yVDD $W2
via1 [lindex $nr 0] $yVDD
via1 [lindex $nr 2] $yVDD
# vdd trunk on the left edge, from the ring down to the XMRF gates
set yv 50.0
via1 [lindex $nr 0] $yv
H m2 $xVDD [lindex $nr 0] $yv $W2
via2 $xVDD $yv
V m3 $xVDD $yg $TOP $W3

# ================================================================ resistors
# XRB: the reference's poly link, ibias on top, vbn below
set psr sky130_fd_pr__res_high_po_5p73
dev XRB $psr 42.5 18.5 l 1
via1 42.5 16.5
V m2 42.5 $yVBN 16.5 $W2
via12 44.5 20.5
V m3 44.5 0 20.5 $W3
# XRZ: zero-setting resistor, d2 below, mz on top
dev XRZ sky130_fd_pr__res_high_po_0p35 40.0 35.5 l 7
sq m1 40.0 31.0 0.16
via1 40.0 31.0
H m2 $xD2 46.5 31.0 $W2
via2 $xD2 31.0
sq m1 40.0 40.0 0.16
via1 40.0 40.0; via2 40.0 40.0; via3 40.0 40.0; sq m3 40.0 40.0 0.25
# XRX: the gain-1 capacitor's resistor beside XRZ, d2 below, mc on top
dev XRX sky130_fd_pr__res_high_po_0p35 46.5 32.5 l 1
sq m1 46.5 31.0 0.16
via1 46.5 31.0
sq m1 46.5 34.0 0.16
via1 46.5 34.0; via2 46.5 34.0; via3 46.5 34.0; sq m3 46.5 34.0 0.25
V m1 46.5 [expr {$Yb+2.785}] 29.44 0.3
mcon 46.5 [expr {$Yb+2.785}]; mcon 46.5 29.44
# guard rings of XRB and XRZ to the bias row's ring
V m1 40.0 [expr {$Yb+2.785}] 15.44 0.3
mcon 40.0 [expr {$Yb+2.785}]; mcon 40.0 15.44
V m1 40.0 21.645 29.44 0.3
mcon 40.0 21.645; mcon 40.0 29.44

# ================================================================ gain-1 switch
# XMXN and XMXP between out and mx, below the n-well and left of the out trunk, each in a ring
# of its own. The left strip of each is mx, which runs down and along y = 15 under XCF to the
# XCX column; the right strip is out. g1 and g1_n come up from the bottom edge on metal 3, and
# keep 1.2 um from the out trunk, which counts as XCC's bottom plate (capm.2b_a).
set XTx 54.0
set yTN 24.0
set yTP 35.5
set xG1 55.0; set xG1N 56.2; set xMX 51.0; set yMX 15.0
dev XMXN sky130_fd_pr__nfet_01v8 $XTx $yTN w 2 l 0.15 nf 1 guard 0
R nwell 51.6 [expr {$yTP-3.1}] 56.4 [expr {$yTP+3.1}]
dev XMXP $pfl $XTx $yTP w 2 l 0.35 nf 1 guard 0
set tn [ring 52.0 [expr {$yTN-2.8}] 56.0 [expr {$yTN+2.8}] 0.29 psubdiff psubdiffcont 1]
set tp [ring 51.78 [expr {$yTP-2.92}] 56.22 [expr {$yTP+2.92}] 0.29 nsubdiff nsubdiffcont 1]
# strips: mx on the left, out on the right, vias staggered since the strips are close
via1 [sx XMXN 0] [expr {$yTN+0.5}]
via1 [sx XMXN 1] [expr {$yTN-0.5}]
via1 [sx XMXP 0] [expr {$yTP+0.5}]
via1 [sx XMXP 1] [expr {$yTP-0.5}]
H m2 $xMX [sx XMXN 0] [expr {$yTN+0.5}] $W2
H m2 $xMX [sx XMXP 0] [expr {$yTP+0.5}] $W2
V m2 $xMX $yMX [expr {$yTP+0.5}] $W2
H m2 [sx XMXN 1] $xOUT [expr {$yTN-0.5}] $W2
H m2 [sx XMXP 1] $xOUT [expr {$yTP-0.5}] $W2
via2 $xOUT [expr {$yTN-0.5}]
via2 $xOUT [expr {$yTP-0.5}]
# gates: g1 from below the NMOS, g1_n from above the PMOS; the unused pads get metal 1 up to
# the minimum area
R m1 [expr {[gx XMXN 0]-0.115}] [padY XMXN 1] [expr {[gx XMXN 0]+0.115}] [expr {[padY XMXN 1]+0.5}]
R m1 [expr {[gx XMXP 0]-0.115}] [expr {[padY XMXP -1 1]-0.5}] [expr {[gx XMXP 0]+0.115}] [padY XMXP -1 1]
set yg1 [expr {$yTN-3.6}]
set yg1n [expr {$yTP+3.8}]
V m1 [gx XMXN 0] [padY XMXN -1] $yg1 0.3
via1 [gx XMXN 0] $yg1
H m2 [gx XMXN 0] $xG1 $yg1 $W2
via2 $xG1 $yg1
V m3 $xG1 0 $yg1 $W3
V m1 [gx XMXP 0] [padY XMXP 1 1] $yg1n 0.3
via1 [gx XMXP 0] $yg1n
H m2 [gx XMXP 0] $xG1N $yg1n $W2
via2 $xG1N $yg1n
V m3 $xG1N 0 $yg1n $W3
# rings: the NMOS's down to the bias row's ring, the PMOS's up to the n-well ring
V m1 [lindex $tn 0] [expr {$Yb+2.785}] [lindex $tn 1] 0.29
mcon [lindex $tn 0] [expr {$Yb+2.785}]
V m1 [lindex $tp 0] [lindex $tp 3] [lindex $nr 1] 0.29

# ================================================================ capacitors
# Beside the devices on metal 3/4. XCC: bottom plate (metal 3) abuts the out trunk.
set mim sky130_fd_pr__cap_mim_m3_1
set bbC [place_ll XCC $mim [expr {$xOUT + $W3/2.0}] [expr {$TOP - 29.7}] w 29.2 l 29.2]
# XCF: capm at least 1.34 from unrelated metal 3 (capm.11); its plate reaches the vss bus
# below the capm, since a via2 may not sit under it (capm.8)
set bbF [place_ll XCF $mim 61.3 1.3 w 22.2 l 22.2]
V m3 $xOUT $t1 $TOP $W3
via2 $xOUT $t1
# mz: metal 4 from XRZ into XCC's top plate
H m4 40.0 [expr {[lindex $bbC 0] + 4.0}] 40.0 1.0
# vbs: metal 4 into XCF's top plate
via2 $xVBS $ySBS; via3 $xVBS $ySBS; sq m3 $xVBS $ySBS 0.25
H m4 $xVBS [expr {[lindex $bbF 0] + 4.0}] $ySBS 1.0
# XCF's bottom plate onto the vss bus
R m3 [expr {[lindex $bbF 0]+0.6}] 0.1 [expr {[lindex $bbF 2]-2.0}] [expr {[lindex $bbF 1]+0.2}]
foreach x {62.4 65.4 68.4 71.4 74.4 77.4 80.4} { via2 $x 0.4 }

# XCX1 over XCX2, right of XCC: top plates on mc, bottom plates on mx.
set xX [expr {[lindex $bbC 2] + 1.4}]
set bbX1 [place_ll XCX1 $mim $xX [expr {$TOP - 29.7}] w 29.2 l 29.2]
set bbX2 [place_ll XCX2 $mim $xX [expr {[lindex $bbX1 1] - 30.6}] w 29.2 l 29.2]
# mc: metal 4 from XRX down and under XCC into XCX2's top plate, and up into XCX1's.
# Every top plate is entered from its left, because the kit's cell brings the bottom plate up to
# metal 4 along its right edge.
V m4 46.5 27.4 34.0 1.0
H m4 46.5 [expr {$xX + 4.0}] 27.4 1.0
V m4 [expr {$xX + 4.0}] [expr {[lindex $bbX2 3] - 4.0}] [expr {[lindex $bbX1 1] + 4.0}] 1.0
# mx: the two bottom plates joined across their whole width, since two plates closer than
# 1.2 um fail capm.2b even on one net, and the track from the switch
R m3 $xX [expr {[lindex $bbX2 3] - 0.5}] [lindex $bbX1 2] [expr {[lindex $bbX1 1] + 0.5}]
H m2 $xMX [expr {$xX - 2.4}] $yMX $W2
via2 [expr {$xX - 2.4}] $yMX
H m3 [expr {$xX - 2.6}] [expr {$xX + 1.0}] $yMX 0.6

# ================================================================ ports
pin inn m3 [expr {$xINN-0.3}] 0 [expr {$xINN+0.3}] 0.6
pin inp m3 [expr {$xINP-0.3}] 0 [expr {$xINP+0.3}] 0.6
pin vbn m3 [expr {$xVBN-0.3}] 0 [expr {$xVBN+0.3}] 0.6
pin vss m2 0 0 1.0 0.8
pin ibias m3 [expr {44.5-0.3}] 0 [expr {44.5+0.3}] 0.6
pin vdd m3 [expr {$xVDD-0.3}] [expr {$TOP-0.6}] [expr {$xVDD+0.3}] $TOP
pin d1 m3 [expr {$xD1-0.3}] [expr {$TOP-0.6}] [expr {$xD1+0.3}] $TOP
pin d2 m3 [expr {$xD2-0.3}] [expr {$TOP-0.6}] [expr {$xD2+0.3}] $TOP
pin out m3 [expr {$xOUT-0.3}] [expr {$TOP-0.6}] [expr {$xOUT+0.3}] $TOP
pin g1 m3 [expr {$xG1-0.3}] 0 [expr {$xG1+0.3}] 0.6
pin g1_n m3 [expr {$xG1N-0.3}] 0 [expr {$xG1N+0.3}] 0.6

select top cell
puts "opamp bbox [box values]"
file mkdir build/layout
gds write build/layout/opamp.gds
if {![info exists ::keep_open]} { quit -noprompt }
