# Helpers for one-finger devices and tap rings, shared by the column load and the sample-and-hold;
# sourced after layout/primitives.tcl.

# A device from the kit's procedure, its origin (the centre of its bounding box) at (cx, cy)
proc dev {name type cx cy args} {
    set p [sky130::${type}_defaults]
    foreach {k v} $args { dict set p $k $v }
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [g [expr {$cx - ($x2 - $x1) / 2.0}]] [g [expr {$cy - ($y2 - $y1) / 2.0}]]
    select clear
    set ::D($name) [list $cx $cy [dict get $p w] [dict get $p l]]
}
# one-finger MOS: left strip, right strip, gate pad half width, pad centre above (+1) or below (-1)
proc left {name} { lassign $::D($name) cx cy w l; return [expr {$cx - ($l + 0.29) / 2.0}] }
proc right {name} { lassign $::D($name) cx cy w l; return [expr {$cx + ($l + 0.29) / 2.0}] }
proc padHalf {name} { lassign $::D($name) cx cy w l; return [expr {$l / 2.0 - 0.02}] }
proc padY {name side {pfet 0}} {
    lassign $::D($name) cx cy w l
    return [expr {$cy + $side * ($w / 2.0 + ($pfet ? 0.32 : 0.275))}]
}
# metal 1 from a gate pad onto the device's own left (-1) or right (+1) strip
proc jog {name side pad {pfet 0}} {
    lassign $::D($name) cx cy w l
    set x [expr {$side < 0 ? [left $name] : [right $name]}]
    set y [padY $name $pad $pfet]
    set ye [expr {$cy + $pad * ($w / 2.0 - 0.1)}]
    R m1 [expr {$x + $side * 0.115}] [expr {$y + $pad * 0.115}] [expr {$x - $side * 0.245}] $ye
}

# Tap ring: outer box, diffusion width dw; contacts stop short of the corners (licon.7, li.5),
# li runs all round and metal 1 covers the left and right sides.
proc ring {x1 y1 x2 y2 dw diff cont} {
    set c [expr {$dw / 2.0}]
    R $diff $x1 $y1 $x2 [expr {$y1+$dw}]
    R $diff $x1 [expr {$y2-$dw}] $x2 $y2
    R $diff $x1 $y1 [expr {$x1+$dw}] $y2
    R $diff [expr {$x2-$dw}] $y1 $x2 $y2
    set xa [expr {$x1 + $c}]; set xb [expr {$x2 - $c}]
    set ya [expr {$y1 + $c}]; set yb [expr {$y2 - $c}]
    H $cont [expr {$xa+0.35}] [expr {$xb-0.35}] $ya 0.17
    H $cont [expr {$xa+0.35}] [expr {$xb-0.35}] $yb 0.17
    V $cont $xa [expr {$ya+0.35}] [expr {$yb-0.35}] 0.17
    V $cont $xb [expr {$ya+0.35}] [expr {$yb-0.35}] 0.17
    H li [expr {$xa-0.085}] [expr {$xb+0.085}] $ya 0.17
    H li [expr {$xa-0.085}] [expr {$xb+0.085}] $yb 0.17
    V li $xa [expr {$ya-0.085}] [expr {$yb+0.085}] 0.17
    V li $xb [expr {$ya-0.085}] [expr {$yb+0.085}] 0.17
    foreach x [list $xa $xb] {
        V viali $x [expr {$ya+0.3}] [expr {$yb-0.3}] 0.17
        V m1 $x [expr {$ya-0.06}] [expr {$yb+0.06}] 0.29
    }
    return [list $xa $ya $xb $yb]
}
