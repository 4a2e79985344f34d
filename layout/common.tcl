# Drawing procedures shared by the layout scripts (coordinates in um)

# Each device is drawn by the kit's generator into its own cell, centred on
# that cell's origin, and placed by its origin.
proc device {name kind settings} {
    load $name -force
    box values 0 0 0 0
    set parameters [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $settings]
    sky130::sky130_fd_pr__${kind}_draw $parameters
}

proc place {name x y {orientation 0}} {
    box position ${x}um ${y}um
    getcell $name $orientation child 0 0
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via1 on a vertical 0.23 um strip: its metal1 pad runs along the strip
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.5
    square metal3 $x $y 0.5
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
    square via3 $x $y 0.32
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
