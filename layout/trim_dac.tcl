# trim_dac: bias copy along the bottom, then 56 sinks and two dummies, switch pairs on their left

load trim_dac
snap internal

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Place a kit device with its diffusion's lower-left corner at x y. The kit
# puts the poly (nfet) or n-well (pfet) corner at the box, hence the offsets.
proc device {model name x y w l gate} {
    set p [sky130::${model}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p guard 0
    dict set p topc [expr {$gate eq "top"}]
    dict set p botc [expr {$gate eq "bottom"}]
    if {[string match *pfet* $model]} {
        set x [expr {$x - 0.18}]
        set y [expr {$y - ($gate eq "bottom" ? 0.5 : 0.31)}]
    } else {
        set y [expr {$y - ($gate eq "bottom" ? 0.44 : 0.13)}]
    }
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$model $name {*}$p
}

# Substrate or well tap strip, contacted up to metal 1
proc tap {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect m1 $x1 $y1 $x2 $y2
}

# Floor plan
# The bias copy fills a band of the array's width at the bottom, next to the
# d1, d2, vbn and supply ports, and the sink rows stack above it.
set band 11.5
set pitch 3.0
set rows 58
proc row_y {row} { return [expr {$::band + 2.0 + $::pitch * $row}] }
set y_top [expr {[row_y [expr {$rows - 1}]] + 1.86}]

# The top tap strip's implant reaches 0.125 um above it, so the top ports run to there.
set y_edge [expr {$y_top + 0.125}]

# Columns, switch side: n-tap, inverter pfet and nfet, vss bus, switch pair
set x_ntap 0.8
set x_pinv 2.035
set x_ninv 4.035
set x_vss_left 4.62
set x_switch1 6.035
set x_switch2 7.235
set x_d1 6.18
set x_d2 7.82

# Mode lines on metal 3 up the switch side, over the n-well
set x_g8 1.6
set x_g1 2.5
set x_g8_n 3.4

# Columns, sink side: three series devices, vbu bus, vss bus
set sink_x {9.0 30.2 51.4}
set x_sink_right 71.835
set x_vbu 45.0

# Thermometer lines on metal 4 over the first sinks, u0 on the left. Each
# leaves its row for the top edge, where the code register sits.
# A metal 3 sheet on vss lies between the lines and the sinks. Without it each
# u edge kicked vbu through the sink gates under its line, and vbu took some
# 2 us to recover, so steps read up to 10% off in the trim bench's walk.
proc x_u {bit} { return [expr {9.6 + 0.7 * $bit}] }
set shield_x1 9.1
set shield_x2 33.5
set risers {}

# Row order, bottom to top. X is a dummy sink, D a local diode sink, G a diode
# sink that gain 1 switches in, E one that gain 8 switches out, H1 and H2 the
# two sinks of the half-size diode that gain 8 switches in, h1 and h2 the half
# unit's two sinks and uK the unit of thermometer bit K.
# Units are taken alternately above and below the centre, so the gradient
# errors of the units that are on cancel in pairs and never add up to much
# more than that of the last unit switched. The diodes of every mode (D and E
# at gain 4, D, E and G at gain 1, D and H at gain 8) are spread with their
# centroid within a tenth of a row of the centre, so vbu carries the array's
# mean in each. The half unit sits next to the centre, where the gradient does
# least. The dummies give the end sinks the same surroundings as the rest, and
# LVS drops them.
set order {
    X
    u29 D u27 E u25 u23 D u21 u19 D u17 u15 D u13 G u11 u9 G u7 G u5 u3 D u1 G
    h1 h2 G
    u0 D H1 H2 u2 D u4 u6 G u8 u10 G u12 D u14 u16 G u18 D u20 u22 D u24 u26 E u28 D u30
    X
}

# Sink: three W=1 L=20 devices in series, since L=20 is the longest model bin.
# Gates are joined along the top. Pads sit 0.03 to 0.26 um inside each end of the diffusion.
proc sink {row kind} {
    set y [row_y $row]
    foreach x $::sink_x segment {a b c} {
        device sky130_fd_pr__nfet_01v8 sink${row}_$segment $x [expr {$y - 0.5}] 1 20 top
    }
    set first [lindex $::sink_x 0]
    set last [lindex $::sink_x end]
    rect m1 [expr {$first + 0.31}] [expr {$y + 0.66}] [expr {$last + 20.27}] [expr {$y + 0.89}]

    # series nodes; a dummy has every terminal on vss
    foreach left [lrange $::sink_x 0 end-1] right [lrange $::sink_x 1 end] {
        set x1 [expr {$left + 20.32}]
        set x2 [expr {$right + 0.26}]
        rect m1 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
        if {$kind eq "X"} { rect m1 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.89}] }
    }
    if {$kind in {X D}} {
        rect m1 [expr {$first + 0.03}] [expr {$y - 0.5}] [expr {$first + 0.4}] [expr {$y + 0.89}]
    }
    if {$kind eq "X"} {
        rect m1 [expr {$last + 20.2}] [expr {$y - 0.5}] [expr {$last + 20.55}] [expr {$y + 0.89}]
    } else {
        via1 $::x_vbu [expr {$y + 0.775}]
    }
    if {$kind ni {h1 h2 H1 H2}} { via1 $::x_sink_right $y }
}

# Switch pair and local inverter of one unit, u high steers the tail to d2.
# Sizes are the schematic's: minimum switches for least charge kicked into
# d1 and d2, and an inverter pfet twice the nfet for a balanced edge.
proc switch_pair {row bit} {
    set y [row_y $row]
    device sky130_fd_pr__pfet_01v8 XMp_u$bit $::x_pinv [expr {$y - 0.42}] 0.84 0.15 top
    device sky130_fd_pr__nfet_01v8 XMn_u$bit $::x_ninv [expr {$y - 0.21}] 0.42 0.15 top
    device sky130_fd_pr__nfet_01v8 XMs1_u$bit $::x_switch1 [expr {$y - 0.21}] 0.42 0.15 bottom
    device sky130_fd_pr__nfet_01v8 XMs2_u$bit $::x_switch2 [expr {$y - 0.21}] 0.42 0.15 top

    # u from its line to the three gates, on metal 2 over the tap strip above
    # the row, which keeps it off the sink gates
    set x_track [x_u $bit]
    set y_line [expr {$y + 1.655}]
    rect m1 1.54 [expr {$y + 0.97}] 8.56 [expr {$y + 1.2}]
    rect m1 8.24 [expr {$y + 0.97}] 8.56 [expr {$y + 1.815}]
    via1 8.4 $y_line
    rect m2 8.24 [expr {$y + 1.495}] [expr {$x_track + 0.2}] [expr {$y + 1.815}]
    lappend ::risers $x_track $y_line
    rect m1 2.255 [expr {$y + 0.625}] 2.545 [expr {$y + 1.2}]
    rect m1 4.255 [expr {$y + 0.37}] 4.545 [expr {$y + 1.2}]
    rect m1 7.455 [expr {$y + 0.37}] 7.745 [expr {$y + 1.2}]

    # inverter supplies and output ub to the d1 switch gate
    rect m1 1.2 [expr {$y - 0.21}] 2.295 [expr {$y + 0.21}]
    via1 $::x_vss_left $y
    rect m1 2.505 [expr {$y - 0.21}] 4.295 [expr {$y + 0.21}]
    rect m1 3.3 [expr {$y - 0.6}] 3.53 [expr {$y + 0.1}]
    rect m1 3.3 [expr {$y - 0.6}] 6.545 [expr {$y - 0.37}]

    # tail from between the switches to the sink
    # The d1 and d2 buses mirror each other about the tail, so both see the same switch geometry.
    rect m1 6.505 [expr {$y - 0.21}] 7.495 [expr {$y + 0.21}]
    rect m1 6.885 [expr {$y - 0.6}] 7.115 [expr {$y + 0.1}]
    rect m1 6.885 [expr {$y - 0.6}] 9.26 [expr {$y - 0.37}]
    via1 $::x_d1 $y
    via1 $::x_d2 $y
}

# Mode switch of a G, E or H1 diode, in the place of a unit's d2 switch: the
# left terminal goes up to the gate line (vbu), the right one to the sink's
# drain, and the gate, contacted below, to its mode line. d1 and d2 pass
# overhead on metal 2 without a via.
proc mode_switch {row bus} {
    set y [row_y $row]
    device sky130_fd_pr__nfet_01v8 XMm$row $::x_switch2 [expr {$y - 0.21}] 0.42 0.15 bottom
    rect m1 7.265 [expr {$y - 0.21}] 7.495 [expr {$y + 0.89}]
    rect m1 7.265 [expr {$y + 0.66}] 9.31 [expr {$y + 0.89}]
    rect m1 7.71 [expr {$y - 0.21}] 9.26 [expr {$y + 0.21}]
    set yg [expr {$y - 0.485}]
    rect m1 [expr {$bus - 0.16}] [expr {$y - 0.6}] 7.745 [expr {$y - 0.37}]
    via1 $bus $yg
    via2 $bus $yg
    rect m3 [expr {$bus - 0.2}] $yg [expr {$bus + 0.2}] $::y_edge
}

# Array
for {set row 0} {$row < $rows} {incr row} {
    set kind [lindex $order $row]
    set y [row_y $row]
    sink $row $kind
    if {[string match u* $kind]} { switch_pair $row [string range $kind 1 end] }
    if {$kind eq "G"} { mode_switch $row $x_g1 }
    if {$kind eq "E"} { mode_switch $row $x_g8_n }
    if {$kind eq "H1"} { mode_switch $row $x_g8 }
    if {$kind eq "h1"} { switch_pair $row 31 }

    # The two sinks of a half part join at their right ends, and the upper one's
    # left end goes down to the tap strip between them.
    if {$kind in {h1 H1}} {
        rect m1 71.82 [expr {$y - 0.5}] 72.05 [expr {$y + $pitch + 0.5}]
    }
    if {$kind in {h2 H2}} {
        rect m1 9.03 [expr {$y - $pitch + 1.86}] 9.26 [expr {$y - 0.5}]
    }
}

# Substrate taps between rows, all on vss. Above a unit row the strip leaves
# a gap where its u line climbs onto metal 2.
for {set row -1} {$row < $rows} {incr row} {
    set kind [lindex $order $row]
    set y [expr {[row_y $row] + 1.45}]
    set x_right [expr {$kind in {h1 H1} ? 71.5 : 72.1}]
    if {[string match u* $kind] || $kind eq "h1"} {
        tap psubdiff psc 3.7 $y 8.0 [expr {$y + 0.41}]
        tap psubdiff psc 8.8 $y $x_right [expr {$y + 0.41}]
        via1 33.0 [expr {$y + 0.205}]
        via2 33.0 [expr {$y + 0.205}]
    } else {
        tap psubdiff psc 3.7 $y $x_right [expr {$y + 0.41}]
        if {$row >= 0} {
            via1 20.45 [expr {$y + 0.205}]
            via2 20.45 [expr {$y + 0.205}]
        }
    }
    if {$x_right > 72} { via1 $x_sink_right [expr {$y + 0.205}] }
    via1 $x_vss_left [expr {$y + 0.205}]
}

# Shield sheet over the first sinks, with a hole where each u line rises to
# metal 4. A sheet this wide needs 0.4 um to its holes' pads.
rect m3 $shield_x1 [expr {[row_y 0] - 1.55}] $shield_x2 $y_top
foreach {x y} $risers {
    box [um [expr {$x - 0.65}]] [um [expr {$y - 0.65}]] [um [expr {$x + 0.65}]] [um [expr {$y + 1.15}]]
    erase m3
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.75}]
    via2 $x $y
    via3 $x [expr {$y + 0.5}]
    rect m4 [expr {$x - 0.15}] [expr {$y + 0.5}] [expr {$x + 0.15}] $y_edge
}

# Inverter n-well and its vdd tap along the switch side, down through the band
rect nwell 0.4 0.4 3.2 [expr {$y_top - 0.6}]
tap nsubdiff nsc $x_ntap 0.8 [expr {$x_ntap + 0.41}] [expr {$y_top - 0.8}]
rect m1 0.7 0 1.3 $y_top

# Vertical buses
rect m2 [expr {$x_vss_left - 0.2}] 0 [expr {$x_vss_left + 0.2}] [expr {$y_top - 0.2}]
rect m2 [expr {$x_d1 - 0.2}] 0 [expr {$x_d1 + 0.2}] [expr {$y_top - 1.5}]
rect m2 [expr {$x_d2 - 0.2}] 0 [expr {$x_d2 + 0.2}] [expr {$y_top - 1.5}]
rect m2 [expr {$x_sink_right - 0.2}] 0 [expr {$x_sink_right + 0.2}] $y_edge
rect m2 [expr {$x_vbu - 0.2}] 1.84 [expr {$x_vbu + 0.2}] [expr {[row_y [expr {$rows - 2}]] + 0.935}]

# Bias copy: the vbn stack and the PMOS mirror that feeds vbu, drawn as one
# group in the band so that another bias can take its place.
proc bias_copy {} {
    # PMOS mirror, L=40 in two segments as in the schematic, as a 2 x 2 common
    # centroid: diode segments on one diagonal and output segments on the other,
    # so a gradient either way leaves the 3.9/4 ratio alone. The lower row has its
    # gates contacted on top and the upper row below, so one strap joins all four.
    set y_a 1.0
    set y_b 6.2
    rect nwell 0.4 0.4 51.0 11.4
    device sky130_fd_pr__pfet_01v8_lvt XMpd1 9.0 $y_a 4 20 top
    device sky130_fd_pr__pfet_01v8_lvt XMpo1 30.2 $y_a 3.9 20 top
    device sky130_fd_pr__pfet_01v8_lvt XMpo2 9.0 [expr {$y_b + 0.1}] 3.9 20 bottom
    device sky130_fd_pr__pfet_01v8_lvt XMpd2 30.2 $y_b 4 20 bottom

    # pgate: the gate strap, and the diode's drain into it
    rect m1 9.31 5.205 50.47 5.995
    rect m1 9.03 $y_a 9.4 5.435

    # pmid on metal 2 and pout on metal 3, crossing between the rows
    via1 29.435 3.0
    rect m2 29.275 3.0 29.595 5.76
    rect m2 29.275 5.44 30.505 5.76
    rect m2 30.185 5.6 30.505 8.2
    via1 30.345 8.2
    via1 30.345 3.0
    via2 30.345 3.0
    rect m3 30.195 3.0 30.495 5.75
    rect m3 29.285 5.45 30.495 5.75
    rect m3 29.285 5.6 29.585 8.2
    via1 29.435 8.2
    via2 29.435 8.2

    # output drain to the vbu bus
    via1 50.635 2.0
    rect m2 44.8 1.84 50.795 2.16

    # sources to the vdd tap above the upper row
    tap nsubdiff nsc 0.8 10.79 50.8 11.2
    rect m1 9.03 10.2 9.26 10.79
    rect m1 50.52 10.2 50.75 10.79

    # Stack of five vbn units (4/2, as the op-amp's) from pgate down to vss,
    # clear of the mirror's n-well
    for {set k 1} {$k <= 5} {incr k} {
        set x [expr {52.8 + 3.2 * ($k - 1)}]
        device sky130_fd_pr__nfet_01v8 XMb$k $x 1.0 4 2 top
        if {$k < 5} { rect m1 [expr {$x + 2.32}] 1.0 [expr {$x + 3.46}] 5.0 }
    }
    rect m1 53.11 5.16 68.07 5.39
    tap psubdiff psc 52.0 0.24 72.1 0.65
    rect m1 67.92 0.24 68.15 5.0
    via1 $::x_sink_right 0.445

    # pgate from the stack's top drain, over the vbn strap on metal 2
    via1 52.945 3.0
    rect m2 52.785 3.0 53.105 5.76
    rect m2 49.84 5.44 53.105 5.76
    via1 50.0 5.6

    # vbn to the bottom edge
    via1 58.0 5.275
    rect m2 57.8 0 58.2 5.275
}
bias_copy

# Port labels at the block edges: the code and mode lines on top, facing the
# code register, and the analog ports below, facing the sample-and-hold
proc edge_label {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}
for {set bit 0} {$bit < 32} {incr bit} {
    set x [x_u $bit]
    edge_label u$bit metal4 [expr {$x - 0.15}] [expr {$y_edge - 0.3}] [expr {$x + 0.15}] $y_edge
}
edge_label g1 metal3 [expr {$x_g1 - 0.2}] [expr {$y_edge - 0.3}] [expr {$x_g1 + 0.2}] $y_edge
edge_label g8 metal3 [expr {$x_g8 - 0.2}] [expr {$y_edge - 0.3}] [expr {$x_g8 + 0.2}] $y_edge
edge_label g8_n metal3 [expr {$x_g8_n - 0.2}] [expr {$y_edge - 0.3}] [expr {$x_g8_n + 0.2}] $y_edge
rect m3 4.1 [expr {$y_edge - 0.6}] 4.5 $y_edge
edge_label g1_n metal3 4.1 [expr {$y_edge - 0.3}] 4.5 $y_edge

# supplies reachable at both edges
via1 1.0 0.3
rect m2 0.84 0 1.16 0.3
via1 1.0 [expr {$y_top - 0.3}]
rect m2 0.84 [expr {$y_top - 0.3}] 1.16 $y_edge
edge_label vdd metal2 0.84 0 1.16 0.3
edge_label vdd metal2 0.84 [expr {$y_edge - 0.3}] 1.16 $y_edge
edge_label vss metal2 [expr {$x_sink_right - 0.2}] 0 [expr {$x_sink_right + 0.2}] 0.3
edge_label vss metal2 [expr {$x_sink_right - 0.2}] [expr {$y_edge - 0.3}] [expr {$x_sink_right + 0.2}] $y_edge
edge_label d1 metal2 [expr {$x_d1 - 0.2}] 0 [expr {$x_d1 + 0.2}] 0.3
edge_label d2 metal2 [expr {$x_d2 - 0.2}] 0 [expr {$x_d2 + 0.2}] 0.3
edge_label vbn metal2 57.8 0 58.2 0.3

gds write build/layout/trim_dac.gds
