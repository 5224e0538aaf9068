# Drawing primitives shared by the layout scripts, which source this file from the project root.

# rectangles snapped to the 5 nm grid
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc R {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]] [g [expr {min($y1,$y2)}]] \
               [g [expr {max($x1,$x2)}]] [g [expr {max($y1,$y2)}]]
    paint $layer
}

# wires: horizontal at y, vertical at x, both of width w
proc H {layer x1 x2 y w} { R $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}] }
proc V {layer x y1 y2 w} { R $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2 }
proc sq {layer x y h} { R $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }

# vias with their landing pads
proc mcon {x y} { sq viali $x $y 0.085; sq li $x $y 0.165; sq m1 $x $y 0.145 }
proc via1 {x y} { sq via1 $x $y 0.13; sq m1 $x $y 0.16; sq m2 $x $y 0.16 }
proc via2 {x y} { sq via2 $x $y 0.14; sq m2 $x $y 0.185; sq m3 $x $y 0.185 }
proc via3 {x y} { sq via3 $x $y 0.16; sq m3 $x $y 0.19; sq m4 $x $y 0.19 }
proc via12 {x y} { via1 $x $y; via2 $x $y }

# a port: a drawn shape in the top cell with its label
proc pin {name layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
