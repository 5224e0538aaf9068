# Sample-and-hold of cells/sample_hold.spice, drawn with the kit's device procedures.
# Run from the project root by `make layout`; writes build/layout/sample_hold.gds.
#
# Floorplan (x right, y up, um):
#   left edge   in (metal 3, down to the bottom edge) and out (metal 3, up to the top edge)
#   array       6 x 7 cells of cap_mim_m3_1 5 x 5, the outer ring and one inner cell dummies
#   under it    the transmission gate and its two inverters, bottom left, below the vss plate
# The bottom plates form one metal 3 sheet on vss that reaches both edges; vdd is a metal 2
# trunk under the array that does the same.

units microns
drc off
load sample_hold
box 0 0 0 0

# ---------------------------------------------------------------- helpers
source layout/primitives.tcl
source layout/one_finger.tcl

# ---------------------------------------------------------------- plan
set W2 0.32
set xIN 0.3            ;# in channel (metal 3)
set xOUT 1.3           ;# out channel (metal 3), 1.34 um clear of the nearest capm
set xA 2.8             ;# array's left edge
set PX 7.0             ;# cell pitch
set PY 6.6
set NX 6
set NY 7
set TOP [expr {($NY - 1) * $PY + 5.4}]
set RIGHT [expr {$xA + ($NX - 1) * $PX + 6.86}]
set yN 3.4             ;# NMOS row
set yP 10.0            ;# PMOS row
set cT 3.3             ;# transmission gate
set c2 5.3             ;# second inverter (holdn to holdp)
set c1 7.3             ;# first inverter (hold to holdn)
set xGAP 8.9           ;# between the first two columns of capm, where a via2 may sit
set xVDD 11.0
set nl sky130_fd_pr__nfet_01v8_lvt
set pl sky130_fd_pr__pfet_01v8_lvt
set nf sky130_fd_pr__nfet_01v8
set pf sky130_fd_pr__pfet_01v8

# ================================================================ switch and drivers
# The gate sits next to the channels, the inverters to its right. NMOS in one substrate ring,
# PMOS in one n-well; every gate is vertical.
dev XMn $nl $cT $yN w 3 l 0.15 nf 1 guard 0
dev XMp $pl $cT $yP w 3 l 0.35 nf 1 guard 0
dev XMn2 $nf $c2 $yN w 0.84 l 0.15 nf 1 guard 0
dev XMp2 $pf $c2 $yP w 1.68 l 0.15 nf 1 guard 0
dev XMn1 $nf $c1 $yN w 0.84 l 0.15 nf 1 guard 0
dev XMp1 $pf $c1 $yP w 1.68 l 0.15 nf 1 guard 0

# out on the left strips, in on the right, vias staggered since the strips are 0.44 apart
foreach {name y} [list XMn $yN XMp $yP] {
    via1 [left $name] [expr {$y + 0.8}]
    H m2 $xOUT [left $name] [expr {$y + 0.8}] $W2
    via2 $xOUT [expr {$y + 0.8}]
    via1 [right $name] [expr {$y - 0.8}]
    H m2 $xIN [right $name] [expr {$y - 0.8}] $W2
    via2 $xIN [expr {$y - 0.8}]
}
V m3 $xIN 0 [expr {$yP - 0.8}] 0.6
V m3 $xOUT [expr {$yN + 0.8}] $TOP 0.6

# inverters: drain on the left strip, source on the right
foreach c [list $c1 $c2] n {XMn1 XMn2} p {XMp1 XMp2} {
    via1 [left $n] [expr {$yN + 0.26}]
    via1 [left $p] [expr {$yP - 0.5}]
    V m2 [left $n] [expr {$yN + 0.26}] [expr {$yP - 0.5}] $W2
    via1 [right $n] [expr {$yN - 0.26}]
    via1 [right $p] [expr {$yP + 0.5}]
    V m1 $c [padY $n 1] [padY $p -1 1] 0.29
}
H m2 [right XMn2] $xGAP [expr {$yN - 0.26}] $W2
H m2 [right XMp2] $xVDD [expr {$yP + 0.5}] $W2
via2 $xGAP [expr {$yN - 0.26}]
# holdn to the second inverter's gate, holdp to the NMOS gate of the switch
set yH [padY XMn 1]
H m2 [left XMn1] [expr {$c2 + 0.5}] $yH $W2
via1 [expr {$c2 + 0.5}] $yH
H m1 $c2 [expr {$c2 + 0.5}] $yH 0.23
H m2 [expr {$cT + 0.7}] [left XMn2] $yH $W2
via1 [expr {$cT + 0.7}] $yH
H m1 $cT [expr {$cT + 0.7}] $yH 0.23
# holdn to the PMOS gate of the switch, under the PMOS row
H m1 $cT $c2 [padY XMp -1 1] 0.23
# hold from the first inverter's bottom pad down to the port
V m1 $c1 [padY XMn1 -1] 0.3 0.29
via1 $c1 0.3

# unused gate pads grown outwards to the metal 1 minimum area
foreach {name side pfet} {XMn -1 0 XMn2 -1 0 XMp 1 1 XMp2 1 1 XMp1 1 1} {
    set y [padY $name $side $pfet]
    lassign $::D($name) cx
    R m1 [expr {$cx - 0.145}] $y [expr {$cx + 0.145}] [expr {$y + $side * 0.45}]
}

set rP [ring 1.8 0.56 8.56 6.24 0.29 psubdiff psubdiffcont]
via1 [lindex $rP 2] [expr {$yN - 0.26}]
R nwell 1.585 6.93 8.92 13.07
set rN [ring 1.765 7.11 8.74 12.89 0.29 nsubdiff nsubdiffcont]
via1 [lindex $rN 2] [expr {$yP + 0.5}]
V m2 $xVDD 0 $TOP 0.6

# ================================================================ hold capacitor
# Every cell is the 5 x 5 unit, so the hold node keeps its ratio to the next stage's input and
# the ADC's DAC over the cap corners. A ring of dummy cells gives each active cell the same
# neighbours (etch, fringe). The nineteenth unit leaves one inner place over, which is a
# dummy too, in the corner of the active block so that no column's spine has to cross it.
set mim sky130_fd_pr__cap_mim_m3_1
set n 0
for {set i 0} {$i < $NX} {incr i} {
    for {set j 0} {$j < $NY} {incr j} {
        set x [expr {$xA + $i * $PX}]
        set y [expr {$j * $PY}]
        set dummy [expr {$i == 0 || $j == 0 || $i == $NX - 1 || $j == $NY - 1 || ($i == 1 && $j == 1)}]
        if {$dummy} { set name XCd${i}_$j } else { incr n; set name XCh$n }
        box values 0 0 0 0
        set p [sky130::${mim}_defaults]
        dict set p w 5; dict set p l 5
        magic::gencell sky130::$mim $name {*}$p
        select cell $name
        move to [g $x] [g $y]
        select clear
        # a dummy's top plate onto its own bottom plate, through the kit's metal 4 contact strip
        if {$dummy} { R m4 [expr {$x + 4.9}] [expr {$y + 2.4}] [expr {$x + 6.45}] [expr {$y + 3.0}] }
    }
}
if {$n != 19} { error "hold capacitor has $n cells" }
# bottom plates: one metal 3 sheet on vss
R m3 $xA 0 $RIGHT $TOP
# top plates: a metal 4 spine up each active column, joined by a bus in the gap between the
# middle rows and taken left to the out channel
set yBUS [expr {2 * $PY + 5.4 + ($PY - 5.4) / 2.0}]
for {set i 1} {$i < $NX - 1} {incr i} {
    set x [expr {$xA + $i * $PX + 2.7}]
    set j0 [expr {$i == 1 ? 2 : 1}]
    V m4 $x [expr {$j0 * $PY + 2.0}] [expr {($NY - 2) * $PY + 3.4}] 1.0
}
H m4 $xOUT [expr {$xA + ($NX - 2) * $PX + 2.7}] $yBUS 0.5
via3 $xOUT $yBUS

# ================================================================ ports
pin in m3 [expr {$xIN-0.3}] 0 [expr {$xIN+0.3}] 0.6
pin out m3 [expr {$xOUT-0.3}] [expr {$TOP-0.6}] [expr {$xOUT+0.3}] $TOP
pin hold m2 [expr {$c1-0.16}] 0 [expr {$c1+0.16}] 0.46
pin vdd m2 [expr {$xVDD-0.3}] 0 [expr {$xVDD+0.3}] 0.6
pin vss m3 20.0 0 21.0 0.6

select top cell
puts "sample_hold bbox [box values]"
file mkdir build/layout
gds write build/layout/sample_hold.gds
if {![info exists ::keep_open]} { quit -noprompt }
