# The analog column as one strip: the five drawn blocks and the nets between them.
# Run from the project root by `make layout` after the blocks; writes build/layout/enna_column.gds
# with the top cell enna_column_analog.
#
# Floorplan (x across the column, y along it, um), from the pixel end up:
#   B0          col bus (metal 2); ports col, sn, vdd and vss on the bottom edge
#   column_load
#   B1          vbn and the load's supplies
#   cds         its top pins face the op-amp
#   C1          sn, vo and the control lines into cds and the op-amp
#   opamp       mirrored, so that inn sits near cds's sn
#   C2          d1, d2 and vbn to the DAC, vo and vo_amp to the gap beside it, supplies
#   row         sample_hold at the top left, trim_dac on the right
#   T           code lines (metal 4), mode lines, out, vo, vo_amp, the bias and control ports on
#               the top edge
# Metal 5 carries the supplies along the right margin and the control lines across the op-amp
# and the DAC. Nothing crosses cds on metal 5, because its top plates are the summing node.
# Layers in the channels: metal 2 across, metal 3 and 4 along.

units microns
drc off
gds readonly true
foreach block {column_load cds opamp sample_hold trim_dac} {
    gds read build/layout/$block.gds
}
load enna_column_analog
box 0 0 0 0

# ---------------------------------------------------------------- helpers
source layout/primitives.tcl

# via3m with its metal 3 pad grown to the layer's minimum area, since a stack has no other metal 3
proc via3m {x y} { via3 $x $y; sq m3 $x $y 0.25 }
proc via4 {x y} { sq via4 $x $y 0.59; sq m4 $x $y 0.65; sq m5 $x $y 0.8 }
# stacks between metal 2 and the layer named
proc up3 {x y} { via2 $x $y }
proc up4 {x y} { via2 $x $y; via3m $x $y }
proc up5 {x y} { via2 $x $y; via3m $x $y; via4 $x $y }
# A block with its bounding box's lower-left corner at (x, y); orient h mirrors it left to right.
proc place {block x y {orient ""}} {
    box values [g $x] [g $y] [g $x] [g $y]
    if {$orient eq ""} { getcell $block } else { getcell $block $orient }
}

# ---------------------------------------------------------------- plan
set W 122.5            ;# strip width, the op-amp's
set W2 0.4             ;# metal 2 track
set W3 0.4             ;# metal 3 and 4 track
set W5 1.6             ;# metal 5 track
# rows
set yL 4.0             ;# column_load
set yC 27.0            ;# cds
set yO 118.2           ;# opamp
set yR 194.8           ;# sample_hold and trim_dac
set hR 186.485         ;# trim_dac height, the row's
set yT [expr {$yR + $hR}]
set TOP [expr {$yT + 7.0}]
set Yc [expr {$yC + 77.2}]      ;# cds top
set Yo2 [expr {$yO + 60.6}]     ;# opamp top
set ySH [expr {$yT - 45.0}]     ;# sample_hold bottom
# block offsets: cds and trim_dac have their boxes' left edges at 0.3 and 0.4
set xD [expr {$W - 71.825}]     ;# trim_dac box left edge
set dD [expr {$xD - 0.4}]       ;# trim_dac x offset
# supplies on metal 5 in the right margin, where no block but the op-amp and the DAC lies below
set xVSS 116.0; set xVDD 120.8  ;# rail centres, 3 um wide
set xVSSd 116.5; set xVDDd 121.5 ;# where a supply stack lands, inside its rail
# right-margin trunks (metal 3), down to the bottom edge or up from B1
set xVBN 111.0; set xSN 113.0
# tracks in the gap between sample_hold and trim_dac (metal 3), up to the top edge
set xVO 45.4; set xH 47.5; set xVA 49.6
# metal 5 tracks across the op-amp and the DAC
set mIBIAS 78.2; set mVCM 81.4; set mG1N 84.6; set mG1 87.8; set mG8N 91.0
set mG8 94.2; set mRST 97.4; set mVO 74.6; set mVBN $xVBN

# ================================================================ blocks
place column_load 0 $yL
place cds 0 $yC
place opamp 0 $yO h
place sample_hold 0 $ySH
place trim_dac $xD $yR

# block pins in strip coordinates
proc cdsx {x} { return [expr {$x - 0.3}] }
proc opx {x} { return [expr {$::W - $x}] }
proc dacx {x} { return [expr {$x + $::dD}] }

# ================================================================ supplies
foreach x [list $xVSS $xVDD] { V m5 $x 0 $TOP 3.0 }
pin vss m5 [expr {$xVSS-1.5}] 0 [expr {$xVSS+1.5}] 1.0
pin vdd m5 [expr {$xVDD-1.5}] 0 [expr {$xVDD+1.5}] 1.0

# column_load: its metal 3 trunks run its whole height; taken to the rails across B1
V m3 0.3 [expr {$yL+16.8}] 22.2 0.6
via2 0.3 22.2
H m2 0.3 $xVSSd 22.2 $W2
up5 $xVSSd 22.2
V m3 21.9 [expr {$yL+16.8}] 24.6 0.6
via2 21.9 24.6
H m2 21.9 $xVDDd 24.6 $W2
up5 $xVDDd 24.6

# cds: bottom pins on metal 4 dropped to the same tracks
set x [cdsx 108.0]
V m4 $x 22.2 [expr {$yC+0.6}] $W3
via3m $x 22.2; via2 $x 22.2
set x [cdsx 106.8]
V m4 $x 24.6 [expr {$yC+0.6}] $W3
via3m $x 24.6; via2 $x 24.6

# opamp: vss on metal 2 at its lower right, vdd on metal 3 at its upper right
V m2 [opx 0.5] [expr {$yO-1.0}] [expr {$yO+0.4}] 0.8
H m2 $xVSSd [opx 0.1] [expr {$yO-1.0}] 0.6
up5 $xVSSd [expr {$yO-1.0}]
set x [opx 0.7]
V m3 $x [expr {$Yo2-0.4}] [expr {$Yo2+1.0}] 0.6
via3m $x [expr {$Yo2+1.0}]
via4 $xVDDd [expr {$Yo2+1.0}]
H m4 $x $xVDDd [expr {$Yo2+1.0}] 0.6

# trim_dac: vdd at its lower left and vss along its right edge, both on metal 2; sample_hold's
# vdd (metal 2) and vss (metal 3) at its bottom edge. Taken down to two metal 4 tracks in C2.
set yC2vdd [expr {$Yo2 + 9.5}]
set yC2vss [expr {$Yo2 + 11.0}]
set x [dacx 1.0]
V m2 $x $yC2vdd [expr {$yR+0.4}] 0.32
up4 $x $yC2vdd
set x [dacx 71.84]
V m2 $x $yC2vss [expr {$yR+0.4}] 0.4
up4 $x $yC2vss
# the via stays 1.34 um clear of the block's first capacitor
V m2 11.0 [expr {$ySH-2.2}] [expr {$ySH+0.4}] 0.6
via2 11.0 [expr {$ySH-2.2}]
V m3 11.0 $yC2vdd [expr {$ySH-2.2}] $W3
via3m 11.0 $yC2vdd
V m3 20.5 $yC2vss [expr {$ySH+0.4}] 1.0
via3m 20.5 $yC2vss
H m4 11.0 $xVDDd $yC2vdd 0.6
H m4 20.5 [dacx 71.84] $yC2vss 0.6
via4 $xVDDd $yC2vdd
via4 $xVSSd $yC2vss

# ================================================================ col
# The column line enters at the bottom edge under the load and runs on a metal 2 bus to cds,
# whose bottom-plate pin it reaches on metal 3 beside the load.
set yBUS 1.6
V m2 2.25 0 [expr {$yL+0.5}] $W2
H m2 2.05 [cdsx 93.4] $yBUS 0.6
set x [cdsx 93.2]
via2 $x $yBUS
V m3 $x $yBUS [expr {$yC-1.0}] $W3
via2 $x [expr {$yC-1.0}]
V m2 $x [expr {$yC-1.0}] [expr {$yC+0.6}] $W2
pin col m2 2.05 0 2.45 0.6

# ================================================================ vbn
# From the load's top pin across B1 to a trunk in the right margin, into C1, to the op-amp, and
# on metal 5 across the op-amp to the DAC.
set yVBN1 23.4
V m2 9.4 [expr {$yL+16.4}] [expr {$yL+17.4}] 0.32
via2 9.4 [expr {$yL+17.4}]
V m3 9.4 [expr {$yL+17.4}] $yVBN1 $W3
via2 9.4 $yVBN1
H m2 9.4 $xVBN $yVBN1 $W2
via2 $xVBN $yVBN1

# ================================================================ C1
# tracks on metal 2, lowest first; cds pins rise on metal 4, op-amp pins drop on metal 3
set y [expr {$Yc + 1.0}]
foreach net {sn vbn rst g8n g8 g1n g1 vcm vo} {
    set yt($net) $y
    set y [expr {$y + 1.0}]
}
# a cds pin on metal 4 up to its track, and down onto metal 2 there
proc rise {xc y} {
    V m4 $xc [expr {$::Yc-0.6}] $y $::W3
    via3m $xc $y; via2 $xc $y
}
# an op-amp pin on metal 3 down to its track
proc drop {xo y} {
    V m3 $xo $y [expr {$::yO+0.6}] $::W3
    via2 $xo $y
}

# sn: cds to the op-amp's inn, and a trunk to the bottom edge
rise [cdsx 91.4] $yt(sn)
H m2 [cdsx 91.4] [opx 2.0] $yt(sn) $W2
drop [opx 2.0] $yt(sn)
via2 $xSN $yt(sn)
V m3 $xSN 0 $yt(sn) $W3
pin sn m3 [expr {$xSN-0.2}] 0 [expr {$xSN+0.2}] 0.6

# vo: cds to metal 5 towards the sample-and-hold; its track is the farthest from sn's
rise [cdsx 102.0] $yt(vo)
H m2 $mVO [cdsx 102.0] $yt(vo) $W2
up5 $mVO $yt(vo)

# vbn: trunk up to its track, the op-amp's pin, and metal 5 upwards
V m3 $xVBN $yVBN1 $yt(vbn) $W3
H m2 $xVBN [opx 8.0] $yt(vbn) $W2
up5 $xVBN $yt(vbn)
drop [opx 8.0] $yt(vbn)

# control lines from metal 5
up5 $mRST $yt(rst)
H m2 $mRST [cdsx 100.9] $yt(rst) $W2
set x [cdsx 100.9]
V m2 $x [expr {$Yc-0.6}] [expr {$Yc+0.3}] 0.32
via2 $x [expr {$Yc+0.3}]
V m3 $x [expr {$Yc+0.3}] $yt(rst) $W3
via2 $x $yt(rst)

up5 $mG8N $yt(g8n)
H m2 $mG8N [cdsx 103.2] $yt(g8n) $W2
rise [cdsx 103.2] $yt(g8n)

up5 $mG8 $yt(g8)
H m2 $mG8 [cdsx 109.2] $yt(g8) $W2
rise [cdsx 109.2] $yt(g8)

up5 $mG1N $yt(g1n)
H m2 [opx 56.2] [cdsx 105.6] $yt(g1n) $W2
rise [cdsx 105.6] $yt(g1n)
drop [opx 56.2] $yt(g1n)

up5 $mG1 $yt(g1)
H m2 [opx 55.0] [cdsx 104.4] $yt(g1) $W2
rise [cdsx 104.4] $yt(g1)
drop [opx 55.0] $yt(g1)

up5 $mVCM $yt(vcm)
H m2 $mVCM [opx 3.2] $yt(vcm) $W2
drop [opx 3.2] $yt(vcm)

# ibias straight down from its track onto the pin
set x [opx 44.5]
V m3 $x [expr {$yO-1.5}] [expr {$yO+0.6}] $W3
via2 $x [expr {$yO-1.5}]; via3m $x [expr {$yO-1.5}]; via4 $x [expr {$yO-1.5}]
H m5 $x $mIBIAS [expr {$yO-1.5}] $W5

# ================================================================ metal 5 across the op-amp
foreach m [list $mVCM $mG1N $mG1 $mG8N $mG8 $mRST] t {vcm g1n g1 g8n g8 rst} {
    V m5 $m [expr {$yt($t)-0.8}] $TOP $W5
}
V m5 $mIBIAS [expr {$yO-2.3}] $TOP $W5
foreach m [list $mVO $mVBN] t [list vo vbn] {
    V m5 $m [expr {$yt($t)-0.8}] [expr {$Yo2+6.0}] $W5
}

# ================================================================ C2
# d1 and d2 from the op-amp's top to the DAC's bottom; d2 above d1 so that they do not cross
set yD1 [expr {$Yo2 + 1.6}]
set yD2 [expr {$Yo2 + 2.8}]
foreach net {d1 d2} xo {35.1 36.3} xd {6.18 7.82} yy [list $yD1 $yD2] {
    set x [opx $xo]
    V m3 $x [expr {$Yo2-0.6}] $yy $W3
    via2 $x $yy
    H m2 [dacx $xd] $x $yy $W2
    V m2 [dacx $xd] $yy [expr {$yR+0.4}] $W2
}
# vbn from metal 5 to the DAC's pin
set yB [expr {$Yo2 + 4.0}]
up5 $mVBN $yB
H m2 [dacx 58.0] $mVBN $yB $W2
V m2 [dacx 58.0] $yB [expr {$yR+0.4}] $W2
# vo_amp: the op-amp's output pin on metal 4 across C2 to the gap beside the DAC, and up to the
# top edge, apart from vo until the level above joins them
set yA [expr {$Yo2 + 3.8}]
set x [opx 58.6]
V m3 $x [expr {$Yo2-0.6}] $yA $W3
via3m $x $yA
H m4 $xVA $x $yA 0.6
via3m $xVA $yA
V m3 $xVA $yA $TOP $W3
pin vo_amp m3 [expr {$xVA-0.2}] [expr {$TOP-0.6}] [expr {$xVA+0.2}] $TOP
# vo: from metal 5 on a metal 4 track to the left margin, then up to the sample-and-hold's in
set yV [expr {$Yo2 + 6.0}]
via4 $mVO $yV
H m4 0.3 $mVO $yV 0.6
via3m 0.3 $yV
V m3 0.3 $yV [expr {$ySH+0.6}] 0.6
via3m $xVO $yV
V m3 $xVO $yV $TOP $W3
pin vo m3 [expr {$xVO-0.2}] [expr {$TOP-0.6}] [expr {$xVO+0.2}] $TOP

# ================================================================ sample_hold
# hold comes down the gap beside the DAC and under the block to its pin
set yH [expr {$ySH - 3.5}]
V m3 $xH $yH $TOP $W3
via2 $xH $yH
H m2 7.3 $xH $yH $W2
V m2 7.3 $yH [expr {$ySH+0.4}] 0.32
pin hold m3 [expr {$xH-0.2}] [expr {$TOP-0.6}] [expr {$xH+0.2}] $TOP
# out straight up to the top edge
V m3 1.3 [expr {$yT-0.6}] $TOP 0.6
pin out m3 1.0 [expr {$TOP-0.6}] 1.6 $TOP

# ================================================================ T
# code lines straight up from the DAC's pins (metal 4)
for {set k 0} {$k < 32} {incr k} {
    set x [dacx [expr {9.6 + 0.7 * $k}]]
    V m4 $x [expr {$yT-0.6}] $TOP $W3
    pin u$k m4 [expr {$x-0.2}] [expr {$TOP-0.6}] [expr {$x+0.2}] $TOP
}
# mode lines: up from the DAC's pins to the top edge, and across T on metal 2 to their metal 5 tracks
set y [expr {$yT + 1.0}]
foreach net {g8 g1 g8_n g1_n} xd {1.6 2.5 3.4 4.3} m [list $mG8 $mG1 $mG8N $mG1N] {
    set x [dacx $xd]
    V m3 $x [expr {$yT-0.6}] $TOP $W3
    pin $net m3 [expr {$x-0.2}] [expr {$TOP-0.6}] [expr {$x+0.2}] $TOP
    via2 $x $y
    H m2 $x $m $y $W2
    up5 $m $y
    set y [expr {$y + 1.0}]
}
# the DAC's second vdd pin, at its top left, on metal 2 above the mode lines to the rail
set x [dacx 1.0]
set y [expr {$yT + 5.9}]
V m2 $x [expr {$yT-0.4}] $y 0.32
H m2 $x $xVDDd $y $W2
up5 $xVDDd $y

foreach net {ibias vcm rst} m [list $mIBIAS $mVCM $mRST] {
    pin $net m5 [expr {$m-0.8}] [expr {$TOP-1.0}] [expr {$m+0.8}] $TOP
}
pin vss m5 [expr {$xVSS-1.5}] [expr {$TOP-1.0}] [expr {$xVSS+1.5}] $TOP
pin vdd m5 [expr {$xVDD-1.5}] [expr {$TOP-1.0}] [expr {$xVDD+1.5}] $TOP

select top cell
puts "enna_column_analog bbox [box values]"
file mkdir build/layout
gds write build/layout/enna_column.gds
if {![info exists ::keep_open]} { quit -noprompt }
