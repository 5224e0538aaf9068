# CDS stage of cells/cds.spice, drawn with the kit's device procedures.
# Run from the project root by `make layout`; writes build/layout/cds.gds.
#
# Floorplan (x right, y up, um):
#   bottom      bottom-plate buses on metal 3 (sb, fb, vo, col, vss), col port
#   left        7 x 5 array of 10 x 10 MIM units, the twelve in use in its middle 5 x 3
#   top         top-plate buses: ft and st on metal 3, sn on metal 4
#   right       risers, the switches and ties in two groups, then the metal 4 trunks
# Top plates are collected on metal 4 between the unit columns, bottom plates on metal 2
# under the units. Metal 5 stays free.

units microns
drc off
load cds
box 0 0 0 0

# ---------------------------------------------------------------- helpers
source layout/primitives.tcl

proc via23 {x y} { via2 $x $y; via3 $x $y; sq m3 $x $y 0.25 }
proc via123 {x y} { via1 $x $y; via23 $x $y }

# A device from the kit's procedure, centred on (cx, cy); the kit draws MOS devices centred
# on the box it is given, with their tap ring 0.265 inside the bounding box.
proc dev {name type cx cy args} {
    set p [sky130::${type}_defaults]
    foreach {k v} $args { dict set p $k $v }
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [g [expr {$cx - ($x2 - $x1) / 2.0}]] [g [expr {$cy - ($y2 - $y1) / 2.0}]]
    select clear
    set nf [expr {[dict exists $p nf] ? [dict get $p nf] : 1}]
    set hw [expr {($x2 - $x1) / 2.0 - 0.265}]
    set hh [expr {($y2 - $y1) / 2.0 - 0.265}]
    set ::D($name) [list $cx $cy [dict get $p w] [dict get $p l] $nf $hw $hh]
}
# source/drain strip k and gate k centres (finger pitch l + 0.29)
proc sx {name k} {
    lassign $::D($name) cx cy w l nf
    return [expr {$cx + ($k - $nf / 2.0) * ($l + 0.29)}]
}
proc gx {name k} {
    lassign $::D($name) cx cy w l nf
    return [expr {$cx + ($k + 0.5 - $nf / 2.0) * ($l + 0.29)}]
}
# gate pad centre below (-1) or above (+1) the channel; even fingers are contacted below,
# odd fingers above
proc padY {name side {pfet 0}} {
    lassign $::D($name) cx cy w l nf
    set d [expr {$pfet ? 0.32 : 0.275}]
    return [expr {$cy + $side * ($w / 2.0 + $d)}]
}
# tap ring centre lines: right side x, and bottom and top y
proc ringX {name} { lassign $::D($name) cx cy w l nf hw hh; return [expr {$cx + $hw}] }
proc ringB {name} { lassign $::D($name) cx cy w l nf hw hh; return [expr {$cy - $hh}] }
proc ringT {name} { lassign $::D($name) cx cy w l nf hw hh; return [expr {$cy + $hh}] }

# Gate of a device brought out to metal 2 right of its ring at height y. Every gate pad
# in use is joined by a metal 1 bar that runs out over the ring.
proc gate {name y {pfet 0}} {
    lassign $::D($name) cx cy w l nf
    set xo [expr {[ringX $name] + 0.55}]
    foreach side {-1 1} {
        if {$nf == 1 && $side == 1} { continue }
        set yp [padY $name $side $pfet]
        H m1 [expr {[gx $name 0] - 0.145}] $xo $yp 0.23
        via1 $xo $yp
    }
    V m2 $xo [padY $name -1 $pfet] [expr {$nf == 1 ? $y : max($y, [padY $name 1 $pfet])}] 0.32
    if {$nf > 1} { V m2 $xo $y [padY $name -1 $pfet] 0.32 }
    return $xo
}
# the unused gate pad of a one-finger device gets metal 1 up to the minimum area
proc padfill {name {side 1} {pfet 0}} {
    set yp [padY $name $side $pfet]
    R m1 [expr {[gx $name 0] - 0.145}] [expr {$yp - 0.115 * $side}] [expr {[gx $name 0] + 0.145}] [expr {$yp + 0.3 * $side}]
}
# strips k... joined on metal 2 at height y, run left to x
proc strips {name ks y xl} {
    foreach k $ks { via1 [sx $name $k] $y }
    H m2 $xl [sx $name [lindex $ks end]] $y 0.32
}
# the tap ring tied near its top right corner and run right to x on metal 2, above the gate
proc ringtie {name xr} {
    set xo [expr {[ringX $name] - 0.4}]
    set y [ringT $name]
    sq viali $xo $y 0.085
    R m1 [expr {$xo - 0.3}] [expr {$y - 0.145}] [expr {$xo + 0.3}] [expr {$y + 0.145}]
    via1 $xo $y
    H m2 $xo $xr $y 0.32
    return $y
}
# strip k tied through a short metal 1 jog to its right, clear of the next strip's via
proc jog {name k y} {
    set x [expr {[sx $name $k] + 0.45}]
    H m1 [sx $name $k] [expr {$x + 0.115}] $y 0.23
    return $x
}


# ---------------------------------------------------------------- plan
set TOP 77.2
# array: unit columns at X0 + PX c, rows at Y0 + PY r (c 0..6, r 0..4), ring of dummies
set X0 0.3; set PX 12.6
set Y0 6.6; set PY 13.0
proc ux {c} { return [expr {$::X0 + $::PX * $c}] }
proc uy {r} { return [expr {$::Y0 + $::PY * $r}] }
# top-plate track between columns k and k+1
proc tx {k} { return [expr {[ux $k] + 11.5}] }
# bottom-zone buses (metal 3), top to bottom
set ySB 5.8; set yFB 4.6; set yVO 3.4; set yCOL 2.2; set yVSS 1.0
# top-zone buses: ft and st on metal 3, sn on metal 4
set yFT 72.0; set yST 74.0; set ySN 76.0
# risers beside the array and metal 4 trunks on the right
set xRsb 88.0; set xRfb 89.0; set xRvo 90.0; set xRcol 91.0
set xRft 88.0; set xRst 89.8; set xRsn 91.4
set xVO 102.0; set xG8N 103.2; set xG1 104.4; set xG1N 105.6; set xVDD 106.8; set xVSS 108.0
set xG8 109.2
set RIGHT 109.8

# ================================================================ capacitor array
# Common centroid in both axes: Cs1-4 (A), Cf (F, the centre unit), Cs5-8 (B) and Cf2-4 (G)
# each have their centroid on the array's centre, so a linear gradient moves every unit
# group alike and no mode's ratio. F is alone, so it takes the centre, and G (three units)
# has one unit in each row. The three inner dummies (D) fill the middle and the ring of
# dummies gives every unit in use the same neighbours. The unit below F is a dummy, since
# F's bottom plate (vo) runs along its lower edge.
#   row 3:  B  B  A  G  D
#   row 2:  D  A  F  G  A
#   row 1:  G  A  D  B  B
set core {
    3 {XCs5 B XCs6 B XCs1 A XCf2 G - D}
    2 {- D XCs2 A XCf F XCf3 G XCs3 A}
    1 {XCf4 G XCs4 A - D XCs7 B XCs8 B}
}
set mim sky130_fd_pr__cap_mim_m3_1
# Units are turned so that the kit's bottom-plate strip (metal 4) lies along the lower edge.
# The columns leave room for one metal 4 track between top plates, 1.3 um from each, since
# every femtofarad on sn, st or ft adds to the summing node's parasitic in some mode.
proc unit {name c r} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w 10
    dict set p l 10
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    select cell $name
    rotate 90
    move to [g [ux $c]] [g [uy $r]]
    select clear
}
# bottom-plate tap: via2 in the plate's lower margin, clear of the capm, onto a metal 2 track
proc bottom {c r p} { via2 [expr {[ux $c] + $p}] [expr {[uy $r] + 1.05}] }
# a dummy's top plate joined to its own bottom-plate strip
proc tietop {c r} { V m4 [expr {[ux $c] + 5.2}] [expr {[uy $r] + 0.3}] [expr {[uy $r] + 2.2}] 1.0 }

set kind [dict create]
for {set c 0} {$c <= 6} {incr c} {
    for {set r 0} {$r <= 4} {incr r} { dict set kind $c,$r D }
}
foreach {r units} $core {
    set c 1
    foreach {name k} $units {
        dict set kind $c,$r $k
        if {$k ne "D"} { unit $name $c $r }
        incr c
    }
}
set nd 0
for {set c 0} {$c <= 6} {incr c} {
    for {set r 0} {$r <= 4} {incr r} {
        if {[dict get $kind $c,$r] eq "D"} {
            unit XDUM[incr nd] $c $r
            tietop $c $r
        }
    }
}

# ---------------------------------------------------------------- bottom plates
# Each column has a vss track (p 1.0) and a track for each net in use there (p 3.0, 5.0),
# run down under the units to its bus, as high as the column's top unit on that net. The
# tracks lie under the plates, away from the top-plate tracks.
set bottomNet {A col F vo B sb G fb D vss}
set tracks {
    1 {fb 3.0 sb 5.0}
    2 {col 3.0 sb 5.0}
    3 {vo 3.0 col 5.0}
    4 {sb 3.0 fb 5.0}
    5 {sb 3.0 col 5.0}
}
set busY [dict create sb $ySB fb $yFB vo $yVO col $yCOL vss $yVSS]
for {set c 0} {$c <= 6} {incr c} {
    for {set r 0} {$r <= 4} {incr r} {
        if {[dict get $kind $c,$r] eq "D"} { bottom $c $r 1.0 }
    }
    V m2 [expr {[ux $c] + 1.0}] [expr {$yVSS - 0.2}] [expr {[uy 4] + 1.25}] 0.4
    via2 [expr {[ux $c] + 1.0}] $yVSS
}
foreach {c list} $tracks {
    foreach {net p} $list {
        set rtop 0
        for {set r 1} {$r <= 3} {incr r} {
            if {[dict get $bottomNet [dict get $kind $c,$r]] eq $net} {
                bottom $c $r [expr {$p}]
                set rtop $r
            }
        }
        if {$rtop == 0} { continue }
        set x [expr {[ux $c] + $p}]
        set yb [dict get $busY $net]
        V m2 $x [expr {$yb - 0.2}] [expr {[uy $rtop] + 1.25}] 0.4
        via2 $x $yb
    }
}
# buses: each ends at its riser, the upper ones further left, so no riser crosses a bus
foreach {net y xr} [list sb $ySB $xRsb fb $yFB $xRfb vo $yVO $xRvo col $yCOL $xRcol] {
    H m3 [ux 0] [expr {$xr + 0.25}] $y 0.6
}
H m3 [ux 0] [expr {$xVSS + 0.3}] $yVSS 0.6
via3 $xVSS $yVSS
# col also reaches the bottom edge, on metal 2 under the vss bus
H m3 $xRcol 93.45 $yCOL 0.6
via2 93.2 $yCOL

# ---------------------------------------------------------------- top plates
# One metal 4 track between each pair of columns, from the top-zone bus down to its lowest
# row. A unit's plate is joined to the track beside it that carries its net, from the
# plate's nearer side. sn has the tracks beside F and the right-hand A; st and ft take the
# others.
set topNet {A sn F sn B st G ft}
set chans {
    0 ft 1
    1 st 3
    2 sn 1
    3 ft 2
    4 st 1
    5 sn 2
}
foreach {k net rlow} $chans {
    set x [tx $k]
    set ytop [dict get {ft 72.2 st 74.2 sn 76.2} $net]
    V m4 $x [expr {[uy $rlow] + 6.16}] $ytop 0.4
    if {$net eq "ft"} { via3 $x $yFT }
    if {$net eq "st"} { via3 $x $yST }
    set CH($k) [list $net $rlow]
}
for {set c 1} {$c <= 5} {incr c} {
    for {set r 1} {$r <= 3} {incr r} {
        set k [dict get $kind $c,$r]
        if {$k eq "D"} { continue }
        set net [dict get $topNet $k]
        set y [expr {[uy $r] + 6.66}]
        foreach ch [list [expr {$c - 1}] $c] {
            lassign $CH($ch) n rlow
            if {$n ne $net || $r < $rlow} { continue }
            if {$ch == $c} { H m4 [expr {[ux $c] + 9.5}] [tx $ch] $y 1.0 } else { H m4 [tx $ch] [expr {[ux $c] + 0.9}] $y 1.0 }
            break
        }
    }
}
H m3 [tx 0] [expr {$xRft + 0.2}] $yFT 0.4
H m3 [tx 1] [expr {$xRst + 0.2}] $yST 0.4
H m4 [tx 2] [expr {$xRsn + 0.2}] $ySN 0.4

# ---------------------------------------------------------------- risers
# bottom-plate nets up the right side to the lower devices
V m3 $xRsb $ySB 34.3 0.5
V m3 $xRfb $yFB 23.3 0.5
V m3 $xRvo $yVO 26.2 0.5
V m3 $xRcol $yCOL 31.3 0.5
# vo joins its trunk above the lower devices' vo strips
via3 $xRvo 26.0
H m4 $xRvo $xVO 26.0 0.6
# top-plate nets down to the upper devices
V m3 $xRft 40.0 [expr {$yFT + 0.2}] 0.4
V m3 $xRst 43.0 [expr {$yST + 0.2}] 0.4
V m4 $xRsn 47.0 [expr {$ySN + 0.2}] 0.4

# ================================================================ lower devices
# Beside the bottom buses, from the bottom: the two plate ties, the vo gate of the gain-1
# group (NMOS, then PMOS) and the column switch of the gain-8 group. Terminals run left to
# the risers, gates and ring ties right to the trunks.
set XC 94.6
set nf sky130_fd_pr__nfet_01v8
set pf sky130_fd_pr__pfet_01v8
set pfl sky130_fd_pr__pfet_01v8_lvt

# a plate tie: plate on the left strip, vss on the right, gate from the lower pad
proc tie {name cy l riser gline gy} {
    dev $name $::nf $::XC $cy w 0.42 l $l nf 1
    strips $name 0 $cy $riser
    via2 $riser $cy
    via1 [sx $name 1] $cy
    H m2 [sx $name 1] $::xVSS $cy 0.32
    via23 $::xVSS $cy
    set xo [gate $name $gy]
    padfill $name
    H m2 $xo $gline $gy 0.32
    via23 $gline $gy
}
tie XMf_tie_bottom 8.4 0.5 $xRfb $xG1N 7.0
tie XMs_tie_bottom 12.0 0.5 $xRsb $xG8N 10.6

# XMf_von: vo on the middle strip, feedback_bottom on the outer ones, gate g1
dev XMf_von $nf $XC 16.6 w 4 l 0.3 nf 2
strips XMf_von {0 2} 15.4 $xRfb
via2 $xRfb 15.4
strips XMf_von 1 17.8 $xRvo
via2 $xRvo 17.8
set xo [gate XMf_von 14.0]
H m2 $xo $xG1 14.0 0.32
via23 $xG1 14.0
via23 $xVSS [ringtie XMf_von $xVSS]

# XMf_vop: the PMOS of the same gate, gate g1_n, body vdd
dev XMf_vop $pfl $XC 24.4 w 6 l 0.35 nf 2
strips XMf_vop {0 2} 22.8 $xRfb
via2 $xRfb 22.8
strips XMf_vop 1 25.0 $xRvo
via2 $xRvo 25.0
set xo [gate XMf_vop 21.0 1]
H m2 $xo $xG1N 21.0 0.32
via23 $xG1N 21.0
via23 $xVDD [ringtie XMf_vop $xVDD]

# XMs_col: column to sample_bottom, four fingers, gate g8_n, body vdd
dev XMs_col $pf $XC 32.4 w 5 l 0.25 nf 4
strips XMs_col {0 2 4} 31.0 $xRcol
via2 $xRcol 31.0
strips XMs_col {1 3} 34.0 $xRsb
via2 $xRsb 34.0
set xo [gate XMs_col 29.0 1]
H m2 $xo $xG8N 29.0 0.32
via23 $xG8N 29.0
via23 $xVDD [ringtie XMs_col $xVDD]
# one n-well for both PMOS, since their own wells would sit closer than nwell.2a allows
R nwell [expr {$XC - 2.2}] 19.8 [expr {$XC + 2.2}] 36.3

# ================================================================ upper devices
# From the bottom: the top-plate ties and the two summing-node switches beside the risers,
# then the reset switch with its half-size dummy and the two clock inverters above them.
tie XMf_tie_top 41.2 1 $xRft $xG1N 39.8
tie XMs_tie_top 44.6 1 $xRst $xG8N 43.2

# XMf_sn and XMs_sn: the plate on the left strip, sn on the right one, both run left
foreach {name cy riser gline gy} [list XMf_sn 49.0 $xRft $xG1 47.0 XMs_sn 54.4 $xRst $xG8 52.4] {
    dev $name $nf $XC $cy w 3 l 0.3 nf 1
    strips $name 0 [expr {$cy - 0.4}] $riser
    via2 $riser [expr {$cy - 0.4}]
    strips $name 1 [expr {$cy + 0.6}] $xRsn
    via23 $xRsn [expr {$cy + 0.6}]
    set xo [gate $name $gy]
    padfill $name
    H m2 $xo $gline $gy 0.32
    via23 $gline $gy
}

# XMdum: both strips on sn, gate rstn; XMrst: sn to vo, gate rstp. The reset switch sits
# next to its dummy, so the dummy takes back the charge of the same channel edge.
set XR 93.6
dev XMdum $nf $XR 58.6 w 0.42 l 0.15 nf 1
H m1 [sx XMdum 0] [sx XMdum 1] 58.6 0.23
strips XMdum 0 58.6 $xRsn
via23 $xRsn 58.6
set xDum [gate XMdum 58.115]
padfill XMdum
dev XMrst $nf $XR 61.6 w 0.84 l 0.15 nf 1
strips XMrst 0 61.6 $xRsn
via23 $xRsn 61.6
set x [jog XMrst 1 61.6]
via12 $x 61.6
H m3 $x [expr {$xVO + 0.25}] 61.6 0.5
via3 $xVO 61.6
set xRstG [gate XMrst [padY XMrst -1]]
padfill XMrst

# clock inverters: rst to rstn (XMn1, XMp1), rstn to rstp (XMn2, XMp2); NMOS below, PMOS
# above, outputs on the left strips, supplies on metal 1 rails below and above
set yN 65.4; set yP 70.2; set yMid 67.8
set yVSSr 63.6; set yVDDr 72.0
foreach {n p cx} {XMn2 XMp2 96.8 XMn1 XMp1 100.0} {
    dev $n $nf $cx $yN w 0.42 l 0.15 nf 1
    dev $p $pf $cx $yP w 0.84 l 0.15 nf 1
    # input: lower pad of the PMOS to the upper pad of the NMOS, and a stub right
    V m1 [gx $n 0] [padY $n 1] [padY $p -1 1] 0.23
    H m1 [gx $n 0] [expr {$cx + 1.015}] $yMid 0.23
    via1 [expr {$cx + 0.9}] $yMid
    padfill $n -1
    padfill $p 1 1
    # output: left strips to a metal 2 line left of the pair
    set xo [expr {$cx - 1.2}]
    foreach d [list $n $p] y [list $yN $yP] {
        via1 [sx $d 0] $y
        H m2 $xo [sx $d 0] $y 0.32
    }
    set ::OUT($cx) $xo
    # supplies: right strips jog right and run to the rails
    set x [jog $n 1 $yN]
    V m1 $x $yVSSr $yN 0.23
    set x [jog $p 1 $yP]
    V m1 $x $yP $yVDDr 0.23
    # n-well ring to the vdd rail
    set xt [expr {$cx - 0.6}]
    sq viali $xt [ringT $p] 0.085
    V m1 $xt [expr {[ringT $p] - 0.145}] $yVDDr 0.29
}
R nwell 95.2 [expr {$yP - 1.6}] 101.6 [expr {$yP + 1.6}]
H m1 96.0 $xVSS $yVSSr 0.3
H m1 96.0 $xVDD $yVDDr 0.3
via123 $xVSS $yVSSr
via123 $xVDD $yVDDr
# rstn: inverter 1's output to inverter 2's input and the dummy's gate
set xN1 $OUT(100.0); set xN2 $OUT(96.8)
V m2 $xN1 58.115 $yP 0.32
H m2 [expr {96.8 + 0.9}] $xN1 $yMid 0.32
H m2 $xDum $xN1 58.115 0.32
# rstp: inverter 2's output to the reset switch's gate
V m2 $xN2 [padY XMrst -1] $yP 0.32
H m2 $xRstG $xN2 [padY XMrst -1] 0.32
# rst from the top edge to inverter 1's input
V m2 [expr {100.0 + 0.9}] $yMid $TOP 0.32

# ================================================================ trunks
# metal 4, full height for the supplies and the mode lines that both device groups use
foreach x [list $xVO $xG8N $xG1 $xG1N $xVDD $xVSS] { V m4 $x 0 $TOP 0.6 }
V m4 $xG8 52.0 $TOP 0.6
V m4 $xRsn $ySN $TOP 0.4

# ================================================================ ports
pin col m2 [expr {93.2 - 0.2}] 0 [expr {93.2 + 0.2}] [expr {$yCOL + 0.2}]
pin vss m4 [expr {$xVSS - 0.3}] 0 [expr {$xVSS + 0.3}] 0.6
pin vdd m4 [expr {$xVDD - 0.3}] 0 [expr {$xVDD + 0.3}] 0.6
pin sn m4 [expr {$xRsn - 0.2}] [expr {$TOP - 0.6}] [expr {$xRsn + 0.2}] $TOP
pin vo m4 [expr {$xVO - 0.3}] [expr {$TOP - 0.6}] [expr {$xVO + 0.3}] $TOP
pin rst m2 [expr {100.9 - 0.16}] [expr {$TOP - 0.6}] [expr {100.9 + 0.16}] $TOP
pin g1 m4 [expr {$xG1 - 0.3}] [expr {$TOP - 0.6}] [expr {$xG1 + 0.3}] $TOP
pin g1_n m4 [expr {$xG1N - 0.3}] [expr {$TOP - 0.6}] [expr {$xG1N + 0.3}] $TOP
pin g8 m4 [expr {$xG8 - 0.3}] [expr {$TOP - 0.6}] [expr {$xG8 + 0.3}] $TOP
pin g8_n m4 [expr {$xG8N - 0.3}] [expr {$TOP - 0.6}] [expr {$xG8N + 0.3}] $TOP
box values [expr {$xVDD - 0.3}] [expr {$TOP - 0.6}] [expr {$xVDD + 0.3}] $TOP
label vdd c m4
box values [expr {$xVSS - 0.3}] [expr {$TOP - 0.6}] [expr {$xVSS + 0.3}] $TOP
label vss c m4

select top cell
puts "cds bbox [box values]"
file mkdir build/layout
gds write build/layout/cds.gds
if {![info exists ::keep_open]} { quit -noprompt }
