# Column load of cells/column_load.spice, drawn with the kit's device procedures.
# Run from the project root by `make layout`; writes build/layout/column_load.gds.
#
# Floorplan (x right, y up, um):
#   bottom row  XMcas and XMbias in one guard ring, XMpd and XMpm in their n-well beside it
#   top row     the vbn copies XMsink and XMref between two dummies, in a guard ring
#   left edge   vss trunk (metal 3); right edge vdd trunk (metal 3); both run the full height
# Ports: col (metal 2) at the bottom edge below XMcas, vbn (metal 2) at the top edge.

units microns
drc off
load column_load
box 0 0 0 0

# ---------------------------------------------------------------- helpers
source layout/primitives.tcl
source layout/one_finger.tcl

# ---------------------------------------------------------------- plan
set TOP 16.8
set RIGHT 22.2
set W2 0.4
set W3 0.6
set xVSS 0.3
set xVDD 21.9
set xNCAS 5.0
set xPREF 12.9
set yC 4.35            ;# bottom row
set yP 6.025           ;# PMOS, raised so that its vcas strip meets the vcas bar
set yM 12.55           ;# matching row
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_lvt

# ================================================================ matching row
# The sink XMsink (one 4/2 vbn unit, as in the op-amp's bias diode) and XMref (2/2), the
# cascode branch's copy of vbn, side by side in one orientation: gates vertical, drain on the
# left strip and source on the right. A dummy of each one's own size on its outer side gives
# both the same surroundings.
foreach {name x w} {XDL 3.4 4 XMsink 6.4 4 XMref 9.4 2 XDR 12.4 2} {
    dev $name $nfet $x $yM w $w l 2 nf 1 guard 0
}
set yVSS_M [expr {$yM - 0.6}]
set yPREF_M $yM
set yNCAS_M [expr {$yM + 0.6}]
foreach name {XDL XMsink XMref XDR} { via1 [right $name] $yVSS_M }
foreach name {XDL XDR} {
    via1 [left $name] $yVSS_M
    jog $name 1 -1
}
via1 [left XMsink] $yNCAS_M
via1 [left XMref] $yPREF_M
H m2 $xVSS [right XDR] $yVSS_M $W2
H m2 $xNCAS [left XMsink] $yNCAS_M $W2
H m2 [left XMref] $xPREF $yPREF_M $W2
# vbn on the top pads, up through the ring to the port
set yg [padY XMsink 1]
H m1 [expr {6.4 - [padHalf XMsink]}] 9.55 $yg 0.23
V m1 9.4 [padY XMref 1] 16.4 0.3
via1 9.4 16.4
set rB [ring 1.2 9.2 14.6 15.88 0.29 psubdiff psubdiffcont]
via1 [lindex $rB 0] $yVSS_M

# ================================================================ cascode and its bias
# XMcas with its drain on col, and the long XMbias diode beside it, in one ring
dev XMcas $nfet 2.9 $yC w 4 l 1 nf 1 guard 0
dev XMbias $nfet 7.6 $yC w 1 l 6 nf 1 guard 0
# col straight down from the drain strip to the port
set yCOL [expr {$yC - 1.5}]
via1 [left XMcas] $yCOL
V m2 [left XMcas] 0 $yCOL $W2
# ncas up to the sinks
set yNCAS_C [expr {$yC + 1.2}]
via1 [right XMcas] $yNCAS_C
H m2 [right XMcas] $xNCAS $yNCAS_C $W2
via2 $xNCAS $yNCAS_C
via2 $xNCAS $yNCAS_M
V m3 $xNCAS $yNCAS_C $yNCAS_M $W3
# XMbias: source to vss, gate onto its drain, gate up to XMcas's gate level (vcas)
via1 [right XMbias] $yC
H m2 $xVSS [right XMbias] $yC $W2
jog XMbias -1 1
set yVCAS [padY XMcas 1]
set xVCAS 10.5
H m1 [expr {2.9 - [padHalf XMcas]}] [expr {$xVCAS + 0.16}] $yVCAS 0.23
V m1 7.6 [padY XMbias 1] $yVCAS 0.3
via1 $xVCAS $yVCAS
set rA [ring 1.2 1.0 11.8 7.68 0.29 psubdiff psubdiffcont]
via1 [lindex $rA 0] $yC

# ================================================================ PMOS copy, own n-well
# XMpd and XMpm side by side in one orientation, drains on the left strips
dev XMpd $pfet 15.15 $yP w 2 l 2 nf 1 guard 0
dev XMpm $pfet 18.55 $yP w 2 l 2 nf 1 guard 0
set yVDD_P $yP
via1 [right XMpd] $yVDD_P
via1 [right XMpm] $yVDD_P
via1 [left XMpd] [expr {$yP - 0.6}]
via1 [left XMpm] $yVCAS
H m2 $xVCAS [left XMpm] $yVCAS $W2
H m2 $xPREF [left XMpd] [expr {$yP - 0.6}] $W2
via2 $xPREF [expr {$yP - 0.6}]
via2 $xPREF $yPREF_M
V m3 $xPREF [expr {$yP - 0.6}] $yPREF_M $W3
# gates on the bottom pads, XMpd's tied to its drain
set ypg [padY XMpd -1 1]
H m1 [expr {15.15 - [padHalf XMpd]}] [expr {18.55 + [padHalf XMpm]}] $ypg 0.23
jog XMpd -1 -1 1
R nwell 12.61 3.455 21.09 8.595
set rN [ring 12.79 3.635 20.91 8.415 0.29 nsubdiff nsubdiffcont]
H m2 [right XMpd] $xVDD $yVDD_P $W2
via1 [lindex $rN 2] $yVDD_P

# ================================================================ trunks and ports
V m3 $xVSS 0 $TOP $W3
via2 $xVSS $yC
via2 $xVSS $yVSS_M
V m3 $xVDD 0 $TOP $W3
via2 $xVDD $yVDD_P

pin col m2 [expr {[left XMcas]-0.2}] 0 [expr {[left XMcas]+0.2}] 0.6
pin vbn m2 9.2 [expr {$TOP-0.6}] 9.6 $TOP
pin vss m3 [expr {$xVSS-0.3}] 0 [expr {$xVSS+0.3}] 0.6
pin vdd m3 [expr {$xVDD-0.3}] 0 [expr {$xVDD+0.3}] 0.6
V m2 9.4 16.4 $TOP $W2

select top cell
puts "column_load bbox [box values]"
file mkdir build/layout
gds write build/layout/column_load.gds
if {![info exists ::keep_open]} { quit -noprompt }
