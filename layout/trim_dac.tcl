# trim_dac: an array of 53 sinks and two dummies, switch pairs on its left, bias copy on top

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
        set y [expr {$y - 0.31}]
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
set pitch 3.0
set rows 55
proc row_y {row} { return [expr {2.0 + $::pitch * $row}] }

# The bias copy and mirror sit above the array, so they move up with its rows.
proc ty {y} { return [expr {$y + $::pitch * ($::rows - 48)}] }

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
set x_g1 2.5
set x_g8_n 3.4

# Columns, sink side: three series devices, vbu bus, vss bus
set sink_x {9.0 30.2 51.4}
set x_sink_right 71.835
set x_vbu 25.345

# Row order, bottom to top. X is a dummy sink, D a local diode sink, G a diode
# sink that gain 1 switches in, E the one that gain 8 switches out, h1 and h2
# the half unit's two sinks and uK the unit of thermometer bit K.
# Units are taken alternately above and below the centre, so the gradient
# errors of the units that are on cancel in pairs and never add up to much
# more than that of the last unit switched. The diodes of every mode (D and E
# at gain 4, D, E and G at gain 1, D at gain 8) are spread with their centroid
# within a quarter row of the centre, so vbu carries the array's mean in each.
# The half unit sits next to the centre, where the gradient does least. The
# dummies give the end sinks the same surroundings as the rest, and LVS drops
# them.
set order {
    X
    u29 D u27 E u25 u23 D u21 u19 D u17 u15 D u13 G u11 u9 G u7 G u5 u3 D u1
    h1 h2 G
    u0 D u2 D u4 u6 G u8 u10 G u12 D u14 u16 G u18 D u20 u22 D u24 u26 E u28 D u30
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
    if {$kind ni {h1 h2}} { via1 $::x_sink_right $y }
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

    # u from the block edge to the three gates
    rect m2 0 [expr {$y + 0.925}] 1.86 [expr {$y + 1.245}]
    box [um 0] [um [expr {$y + 0.925}]] [um 0.3] [um [expr {$y + 1.245}]]
    label u$bit c metal2
    via1 1.7 [expr {$y + 1.085}]
    rect m1 1.54 [expr {$y + 0.97}] 7.745 [expr {$y + 1.2}]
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

# Mode switch of a G or E diode, in the place of a unit's d2 switch: the left
# terminal goes up to the gate line (vbu), the right one to the sink's drain,
# and the gate, contacted below, to its mode line. d1 and d2 pass overhead on
# metal 2 without a via.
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
}

# Array
for {set row 0} {$row < $rows} {incr row} {
    set kind [lindex $order $row]
    sink $row $kind
    if {[string match u* $kind]} { switch_pair $row [string range $kind 1 end] }
    if {$kind eq "G"} { mode_switch $row $x_g1; set top_g1 [row_y $row] }
    if {$kind eq "E"} { mode_switch $row $x_g8_n; set top_g8_n [row_y $row] }
    if {$kind eq "h1"} {
        switch_pair $row 31
        set y [row_y $row]
        rect m1 71.82 [expr {$y - 0.5}] 72.05 [expr {$y + $pitch + 0.5}]
    }
    if {$kind eq "h2"} {
        set y [row_y $row]
        rect m1 9.03 [expr {$y - $pitch + 1.86}] 9.26 [expr {$y - 0.5}]
    }
}

# Substrate taps between rows, all on vss
for {set row -1} {$row < $rows} {incr row} {
    set y [expr {[row_y $row] + 1.45}]
    if {[lindex $order $row] eq "h1"} {
        tap psubdiff psc 3.7 $y 71.5 [expr {$y + 0.41}]
    } else {
        tap psubdiff psc 3.7 $y 72.1 [expr {$y + 0.41}]
        via1 $x_sink_right [expr {$y + 0.205}]
    }
    via1 $x_vss_left [expr {$y + 0.205}]
}

# Inverter n-well and its vdd tap along the switch side
set y_top_row [expr {[row_y [expr {$rows - 1}]] + 1.86}]
rect nwell 0.4 0.4 3.2 [ty 150.0]
tap nsubdiff nsc $x_ntap 0.8 [expr {$x_ntap + 0.41}] [ty 150.71]
rect m1 0.7 0 1.3 [ty 150.71]

# Vertical buses
rect m2 [expr {$x_vss_left - 0.2}] 0 [expr {$x_vss_left + 0.2}] [expr {$y_top_row - 0.2}]
rect m2 [expr {$x_d1 - 0.2}] 0 [expr {$x_d1 + 0.2}] [expr {$y_top_row - 1.5}]
rect m2 [expr {$x_d2 - 0.2}] 0 [expr {$x_d2 + 0.2}] [expr {$y_top_row - 1.5}]
rect m2 [expr {$x_sink_right - 0.2}] 0 [expr {$x_sink_right + 0.2}] [expr {$y_top_row - 0.2}]
rect m2 [expr {$x_vbu - 0.2}] [row_y 0] [expr {$x_vbu + 0.2}] [ty 153.51]
rect m3 [expr {$x_g1 - 0.2}] 0 [expr {$x_g1 + 0.2}] [expr {$top_g1 - 0.285}]
rect m3 [expr {$x_g8_n - 0.2}] 0 [expr {$x_g8_n + 0.2}] [expr {$top_g8_n - 0.285}]

# Bias copy: five vbn units (4/2, as the op-amp's) in series above the array
set y_stack [ty 145.5]
for {set k 1} {$k <= 5} {incr k} {
    set x [expr {4.0 + 3.2 * ($k - 1)}]
    device sky130_fd_pr__nfet_01v8 XMb$k $x $y_stack 4 2 top
    if {$k < 5} { rect m1 [expr {$x + 2.32}] $y_stack [expr {$x + 3.46}] [expr {$y_stack + 4}] }
}
rect m1 4.31 [ty 149.66] 19.07 [ty 149.89]
rect m1 19.12 $y_top_row 19.35 $y_stack
via1 14.89 [ty 149.775]
via1 4.145 [ty 147.5]

# PMOS mirror, L=40 in two segments as in the schematic
# XMpd1 XMpo1 XMpo2 XMpd2 from left to right, so the diode pair and the output
# pair share one centroid and an x gradient leaves the 3.8/4 ratio alone.
# The diffusion tops are aligned, so the 3.8 and 4 um gate strips meet.
rect nwell 0.4 [ty 150.0] 88.6 [ty 156.2]
tap nsubdiff nsc 0.8 [ty 150.3] 88.3 [ty 150.71]
set mirror {
    XMpd1 4 XMpo1 3.8 XMpo2 3.8 XMpd2 4
}
set x 4.0
foreach {name width} $mirror {
    device sky130_fd_pr__pfet_01v8_lvt $name $x [expr {[ty 155.3] - $width}] $width 20 top
    set x [expr {$x + 21.2}]
}
rect m1 4.31 [ty 155.505] 87.87 [ty 155.735]
rect m1 4.03 [ty 154.0] 4.4 [ty 155.735]
via1 4.145 [ty 153.3]
rect m2 3.945 [ty 147.34] 4.345 [ty 153.46]
via1 25.345 [ty 153.35]
rect m1 45.52 [ty 151.4] 46.66 [ty 155.3]
rect m1 66.72 [ty 150.5] 67.86 [ty 155.3]
foreach x {24.435 88.035} {
    via1 $x [ty 153.3]
    via2 $x [ty 153.3]
}
rect m3 24.235 [ty 153.1] 88.235 [ty 153.5]

# vbn from the top edge
rect m2 14.69 [ty 149.615] 15.09 [ty 156.2]

# Port labels at the block edges
proc edge_label {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}
edge_label vbn metal2 14.69 [ty 155.9] 15.09 [ty 156.2]
edge_label vdd metal1 0.7 0 1.3 0.3
edge_label vss metal2 [expr {$x_sink_right - 0.2}] 0 [expr {$x_sink_right + 0.2}] 0.3
edge_label d1 metal2 [expr {$x_d1 - 0.2}] 0 [expr {$x_d1 + 0.2}] 0.3
edge_label d2 metal2 [expr {$x_d2 - 0.2}] 0 [expr {$x_d2 + 0.2}] 0.3
edge_label g1 metal3 [expr {$x_g1 - 0.2}] 0 [expr {$x_g1 + 0.2}] 0.3
edge_label g8_n metal3 [expr {$x_g8_n - 0.2}] 0 [expr {$x_g8_n + 0.2}] 0.3
rect m3 4.1 0 4.5 0.6
edge_label g1_n metal3 4.1 0 4.5 0.3
rect m3 5.0 0 5.4 0.6
edge_label g8 metal3 5.0 0 5.4 0.3

gds write build/layout/trim_dac.gds
