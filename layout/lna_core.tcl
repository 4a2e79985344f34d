# lna_core layout, run by make from build/layout (coordinates in um)

source [file join [file dirname [file normalize [info script]]] common.tcl]

# metal from layer low to layer high over the area, with via arrays 0.1 um inside it
proc stack {x1 y1 x2 y2 low high} {
    for {set layer $low} {$layer <= $high} {incr layer} {
        rect metal$layer $x1 $y1 $x2 $y2
        if {$layer > $low} {
            rect via[expr {$layer - 1}] [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] \
                [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        }
    }
}

# Wiring of a transistor row of nf fingers centred on (0, y). Strips sit every
# 0.48 um and the even ones are drains. Drains go up to a metal2 bar in the upper
# half of the row and sources to one in the lower half. Each side listed in
# via2 (1 drains, -1 sources) gets a via2 row up to metal3.
# The gate heads along the top and bottom are joined by poly, li and a 1 um
# metal1 bar, and the two bars by metal1 just inside each end of the ring.
proc fingers {nf y via2} {
    set half [expr {$nf * 0.24}]
    set edge [expr {$half + 0.115}]
    set head [expr {$half - 0.075}]
    set bar [expr {$edge + 1.16}]
    foreach side {1 -1} {
        rect poly -$head [expr {$y + 1.11 * $side}] $head [expr {$y + 1.44 * $side}]
        rect li -$head [expr {$y + 1.19 * $side}] $head [expr {$y + 1.36 * $side}]
        rect metal1 -$bar [expr {$y + 1.16 * $side}] $bar [expr {$y + 2.16 * $side}]
        rect metal1 [expr {($edge + 0.16) * $side}] [expr {$y - 2.16}] [expr {$bar * $side}] [expr {$y + 2.16}]
    }

    for {set strip 0} {$strip <= $nf} {incr strip} {
        set x [expr {$strip * 0.48 - $half}]
        set side [expr {$strip % 2 ? -1 : 1}]
        via1 $x [expr {$y + 0.35 * $side}]
        via1 $x [expr {$y + 0.75 * $side}]
        rect metal1 [expr {$x - 0.13}] [expr {$y + 0.35 * $side}] [expr {$x + 0.13}] [expr {$y + 0.75 * $side}]
    }
    foreach side {1 -1} {
        rect metal2 [expr {-$half - 0.16}] [expr {$y + 0.15 * $side}] [expr {$half + 0.16}] [expr {$y + 0.95 * $side}]
    }
    foreach side $via2 {
        rect via2 -$half [expr {$y + 0.4 * $side}] $half [expr {$y + 0.75 * $side}]
    }
}

# Gate feed of a row: a metal2 pad with via1 and via2 on each stretch of a
# gate bar (y1 to y2) between the straps of the other nets
proc gate_pads {y1 y2 stretches} {
    foreach {x1 x2} $stretches {
        rect metal2 $x1 $y1 $x2 $y2
        rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

# stretches of a bar from left to right that skip straps of the given width at xs
proc between {left right xs width clearance} {
    set stretches {}
    set start $left
    foreach x $xs {
        lappend stretches $start [expr {$x - $width / 2.0 - $clearance}]
        set start [expr {$x + $width / 2.0 + $clearance}]
    }
    lappend stretches $start $right
    return $stretches
}

# Two more contact rows, 0.2 and 0.54 um from the body, on both heads of a poly
# resistor drawn in pieces of width w centred at the given x (body half-length
# half). Beside the generator's row at 0.88 um they take a 4 um piece's head from
# 30 to 12.6 ohm in Magic's resistive extraction, as a licon on poly is 152 ohm.
proc near_contacts {centres w half} {
    foreach x $centres {
        foreach side {1 -1} {
            foreach gap {0.2 0.54} {
                set y1 [expr {($half + $gap) * $side}]
                set y2 [expr {($half + $gap + 0.17) * $side}]
                box values [expr {$x - $w / 2.0 + 0.08}]um [expr {min($y1, $y2)}]um \
                    [expr {$x + $w / 2.0 - 0.08}]um [expr {max($y1, $y2)}]um
                paint pc
                paint mcon
            }
        }
    }
}

# devices
# L 0.15 is below the generator's min_allc, where it alternates the gate contacts.
# min_allc 0 keeps both on every finger, and fingers draws the bars that join the heads.
# Metal1 covers each strip only on the half towards its bar. Full-length strips side
# by side gave about half of the drain to source coupling (30 fF in M1).
set mos {w 2 l 0.15 guard 1 min_allc 0 set_x_to_guard 1.6 set_y_to_guard 1.2 viagt 100 viagb 100
    viadrn -45 viasrc +45}
device lna_core_m1 nfet_01v8 [dict merge $mos {nf 151}]
device lna_core_m2 nfet_01v8 [dict merge $mos {nf 86}]
# MD's rings carry contacts on their short sides and in islands along the
# long ones (LU.2). Contacts along all 13 rings gave Magic's resistive
# extraction 90,000 resistors on vss and slowed every resistive run.
device lna_core_md nfet_01v8 {w 10 l 4 nf 40 guard 1 set_y_to_guard 2.3 gtc 0 gbc 0 viagl 100}
device lna_core_rb res_high_po_0p35 {w 0.35 l 20 nx 2 guard 1 viagb 100}
device lna_core_rl res_high_po_1p41 {w 1.41 l 4 nx 5 guard 1 viagb 100}
device lna_core_cb cap_mim_m3_1 {w 38 l 38}
device lna_core_cc cap_mim_m3_1 {w 30 l 30 nx 4}
device lna_core_ct cap_mim_m3_1 {w 17.7 l 17.7}

# RGS in five parallel pieces of W 4 and RISO in two of W 5, with the
# generator's contact row moved to 0.88 um from the body (1.9 um by default) and
# two more rows nearer. Magic's resistive extraction joins each piece to its head
# at one point, so a 20 um head drawn by default reads 14.6 ohm against 2.6 ohm here.
device lna_core_rgs res_generic_po {w 4 l 3.3 nx 5 guard 0 res_to_endcont 0.965}
near_contacts {-8.42 -4.21 0 4.21 8.42} 4 1.65
rect metal1 -10.42 1.79 10.42 2.73
rect metal1 -10.42 -2.73 10.42 -1.79
device lna_core_riso res_generic_po {w 5 l 2.1 nx 2 guard 0 res_to_endcont 0.965}
near_contacts {-2.605 2.605} 5 1.05
rect metal1 -5.105 1.19 5.105 2.13
rect metal1 -5.105 -2.13 5.105 -1.19

load lna_core -force
box values 0 0 0 0

# cell edges: vss on the left, vdd on the right
set left -88.0
set right 101.0
set bottom -25.0
set top 240.0

# M1 at the origin, M2 above it
place lna_core_m1 0 0
fingers 151 0 {}
place lna_core_m2 0 6.4
fingers 86 6.4 1

# ring ties: M1 to M2 at both ends
rect metal1 -22.0 2.6 -21.0 3.8
rect metal1 21.0 2.6 22.0 3.8

# mid stays on metal2: M1's drain bar rises to M2's source bar through short straps
set mid {}
for {set x -20} {$x <= 20} {incr x 4} {
    rect metal2 [expr {$x - 0.25}] 0.5 [expr {$x + 0.25}] 5.9
    lappend mid $x
}

# src leaves M1's source bar on metal2 straps through the lower gate bar
set src {}
for {set x -34} {$x <= 34} {incr x 4} {
    rect metal2 [expr {$x - 0.5}] -5.0 [expr {$x + 0.5}] -0.5
    rect via2 [expr {$x - 0.4}] -4.9 [expr {$x + 0.4}] -3.4
    lappend src $x
}
stack -37.0 $bottom 37.0 -3.3 3 4

# M1's gate: both bars carry via1 and via2 between the straps up to metal3
# strips, and via3 along their whole length to a metal4 plate over the row
gate_pads 1.16 2.16 [between -37.515 37.515 $mid 0.5 0.2]
gate_pads -2.16 -1.16 [between -37.515 37.515 $src 1.0 0.2]
foreach {y1 y2} {1.16 2.16 -2.16 -1.16} {
    rect metal3 -37.515 $y1 37.515 $y2
    rect via3 -37.415 [expr {$y1 + 0.1}] 37.415 [expr {$y2 - 0.1}]
}
rect metal4 -37.515 -2.16 37.515 2.16

# M2's gate likewise to a metal4 plate, which rises to the CC top plates
gate_pads 4.24 5.24 [between -21.915 21.915 $mid 0.5 0.2]
gate_pads 7.56 8.56 {-21.915 21.915}
rect metal3 -21.915 4.24 21.915 5.24
rect metal3 -21.915 7.5 21.915 8.56
rect via3 -21.815 4.34 21.815 5.14
rect via3 -21.815 7.66 21.815 8.46
rect metal4 -21.915 4.24 21.915 8.56

# input capacitor CB, mirrored so that its bottom plate contact faces rf_in
place lna_core_cb -67.0 0 h
stack $left -3.0 -86.93 3.0 3 3

# RGS upright left of M1: gin on its left head, gate on its right
set rgs -42.6
place lna_core_rgs $rgs 0 90
foreach side {-1 1} {
    set x1 [expr {$rgs + 1.79 * $side}]
    set x2 [expr {$rgs + 2.73 * $side}]
    stack [expr {min($x1, $x2)}] -10.42 [expr {max($x1, $x2)}] 10.42 1 4
}

# gin to CB's top plate on metal4. The stack keeps 1.7 um from CB's
# bottom plate (capm.11).
rect metal4 -47.6 -10.42 [expr {$rgs - 1.79}] 10.42

# gate into the end of M1's plate, on metal3 and metal4
rect metal4 [expr {$rgs + 1.79}] -2.16 -37.515 2.16
foreach {y1 y2} {1.16 2.16 -2.16 -1.16} {
    rect metal3 [expr {$rgs + 1.79}] $y1 -37.515 $y2
}

# gate feed RB2 then RB1, right of M1 and turned down
set rb 40.06
place lna_core_rb $rb -11 v
rect metal1 37.4 -0.9 [expr {$rb - 0.29}] 0.9
rect metal1 [expr {$rb - 0.54}] -23.05 [expr {$rb + 0.54}] -22.75
rect metal1 [expr {$rb + 0.29}] -0.9 43.2 0.9
rect metal1 37.86 1.53 39.26 2.755
stack 42.2 -0.9 43.2 0.9 1 2
rect metal2 42.2 $bottom 43.2 0.9

# M1's ring to CC's bottom plates, which are vss
via1 -28.0 2.64
rect metal2 -28.25 2.48 -27.75 20.8
rect metal3 -28.6 19.9 -27.4 20.8
rect via2 -28.2 20.0 -27.8 20.6

# tank: M2's drains along a metal3 strip to a strap on the right
rect metal3 -20.7 6.5 22.6 7.2
stack 22.6 3.0 86.6 7.5 3 4

# load RL right of the core: three units from the tank's strap up to vdd, and a
# string of two beside them. The string's heads meet on metal2 under the vdd plate,
# and its far end goes to the vdd edge on metal2, clear of the tank's strap.
set rl_x 84.0
set rl_y 8.0
place lna_core_rl $rl_x $rl_y
foreach {x lower upper} {-3.78 3 3 -1.89 3 3 0 3 3 1.89 3 2 3.78 2 2} {
    set x1 [expr {$rl_x + $x - 0.655}]
    set x2 [expr {$rl_x + $x + 0.655}]
    stack $x1 [expr {$rl_y - 4.05}] $x2 [expr {$rl_y - 1.945}] 1 $lower
    stack $x1 [expr {$rl_y + 1.945}] $x2 [expr {$rl_y + 4.05}] 1 $upper
}
rect metal2 [expr {$rl_x + 1.235}] [expr {$rl_y + 1.945}] [expr {$rl_x + 4.435}] [expr {$rl_y + 4.05}]
rect metal2 [expr {$rl_x + 3.125}] [expr {$rl_y - 4.05}] 95.0 [expr {$rl_y - 1.945}]
rect via2 94.1 [expr {$rl_y - 3.95}] 94.9 [expr {$rl_y - 2.045}]

# RISO below the tank strap, rf_out to the lower edge
set riso_x 60.0
set riso_y -4.0
place lna_core_riso $riso_x $riso_y
stack [expr {$riso_x - 5.105}] [expr {$riso_y + 1.19}] [expr {$riso_x + 5.105}] [expr {$riso_y + 2.13}] 1 3
stack [expr {$riso_x - 5.105}] [expr {$riso_y - 2.13}] [expr {$riso_x + 5.105}] [expr {$riso_y - 1.19}] 1 3
rect metal3 [expr {$riso_x - 5.105}] [expr {$riso_y + 1.19}] [expr {$riso_x + 5.105}] 3.5
rect metal3 [expr {$riso_x - 5.105}] $bottom [expr {$riso_x + 5.105}] [expr {$riso_y - 1.19}]

# tuning capacitor CT: top plate to the tank on metal4, bottom plate to vdd
set ct_x 82.0
set ct_y 27.0
place lna_core_ct $ct_x $ct_y
rect metal4 62.0 3.0 73.0 30.0

# vdd on the right edge: RL's upper heads and CT's bottom plate join it
rect metal3 94.0 $bottom $right $top
rect metal3 [expr {$rl_x - 4.0}] [expr {$rl_y + 1.6}] 94.0 [expr {$ct_y - 8.0}]
rect metal3 [expr {$ct_x + 9.0}] [expr {$ct_y - 9.05}] 94.0 [expr {$ct_y + 9.05}]

# cascode gate capacitors CC in a row above, bottom plates joined into vss
set cc_x -15.5
set cc_y 36.0
place lna_core_cc $cc_x $cc_y
foreach gap {-33.06 0 33.06} {
    rect metal3 [expr {$cc_x + $gap - 0.6}] [expr {$cc_y - 15.2}] [expr {$cc_x + $gap + 0.6}] [expr {$cc_y + 15.2}]
}

# vcas from M2's plate into the top plates, clear of the bottom plate contacts
foreach {x1 x2} {-21.915 -18.3 -14.2 14.8 18.9 21.915} {
    rect metal4 $x1 8.0 $x2 [expr {$cc_y - 14.5}]
}

# and a bar over the row that joins all four top plates
rect metal4 [expr {$cc_x - 65.5}] [expr {$cc_y + 15.6}] [expr {$cc_x + 65.5}] [expr {$cc_y + 20.6}]
foreach {x1 x2} {-64.8 -35.8 -31.7 -2.8 1.3 30.3 34.4 63.3} {
    rect metal4 [expr {$cc_x + $x1}] [expr {$cc_y + 14.5}] [expr {$cc_x + $x2}] [expr {$cc_y + 15.6}]
}

# vss on the left edge, joined to CC's bottom plates
rect metal3 $left [expr {$cc_y - 15.2}] -81.0 $top

# Supply decoupling MD: twelve rows of 40 fingers with shared rings. Each row's
# sources and drains rise to a vss plate over it, its gate bars to vdd straps
# between the rows. The plates run to the vss edge and the straps to the vdd edge.
set md_x 6.5
set md_y 61.0
set md_pitch 15.48
for {set row 0} {$row < 12} {incr row} {
    set y [expr {$md_y + $row * $md_pitch}]
    place lna_core_md $md_x $y

    # sources and drains
    for {set strip 0} {$strip <= 40} {incr strip} {
        set x [expr {$md_x - 85.8 + $strip * 4.29}]
        foreach centre {-2.5 2.5} {
            rect metal1 [expr {$x - 0.13}] [expr {$y + $centre - 0.4}] [expr {$x + 0.13}] [expr {$y + $centre + 0.4}]
            rect via1 [expr {$x - 0.13}] [expr {$y + $centre - 0.4}] [expr {$x + 0.13}] [expr {$y + $centre + 0.4}]
        }
    }
    rect metal2 [expr {$md_x - 86.0}] [expr {$y - 4.8}] [expr {$md_x + 86.0}] [expr {$y + 4.8}]
    rect metal3 $left [expr {$y - 4.75}] [expr {$md_x + 86.1}] [expr {$y + 4.75}]
    foreach band {-2.5 2.5} {
        rect via2 [expr {$md_x - 85.5}] [expr {$y + $band - 0.5}] [expr {$md_x + 85.5}] [expr {$y + $band + 0.5}]
    }

    # gate bars
    foreach side {1 -1} {
        set y1 [expr {$y + 5.16 * $side}]
        set y2 [expr {$y + 6.16 * $side}]
        rect metal1 [expr {$md_x - 85.655}] [expr {min($y1, $y2)}] [expr {$md_x + 85.655}] [expr {max($y1, $y2)}]
        rect via1 [expr {$md_x - 85.555}] [expr {min($y1, $y2) + 0.1}] [expr {$md_x + 85.555}] [expr {max($y1, $y2) - 0.1}]
        rect via2 [expr {$md_x - 85.555}] [expr {min($y1, $y2) + 0.1}] [expr {$md_x + 85.555}] [expr {max($y1, $y2) - 0.1}]
    }
}

# vdd straps between the rows and outside the first and last, and the
# rings tied to the vss edge
for {set row 0} {$row <= 12} {incr row} {
    set ring [expr {$md_y + ($row - 0.5) * $md_pitch}]
    set below [expr {$row == 0 ? $ring - 0.76 : $ring - 2.58}]
    set above [expr {$row == 12 ? $ring + 0.76 : $ring + 2.58}]
    rect metal2 [expr {$md_x - 86.0}] $below [expr {$md_x + 86.0}] $above
    rect metal3 [expr {$left + 7.45}] $below $right $above
    rect metal1 [expr {$left + 0.5}] [expr {$ring - 0.25}] [expr {$md_x - 86.0}] [expr {$ring + 0.25}]
    for {set x [expr {$md_x - 84.0}]} {$x < $md_x + 85.0} {set x [expr {$x + 12.0}]} {
        box values [expr {$x - 0.3}]um [expr {$ring - 0.085}]um [expr {$x + 0.3}]um [expr {$ring + 0.085}]um
        paint psc
    }
    stack [expr {$left + 0.5}] [expr {$ring - 0.25}] [expr {$left + 6.5}] [expr {$ring + 0.25}] 1 3
}

# ports
pin rf_in metal3 $left -3.0 [expr {$left + 1.0}] 3.0
pin src metal3 -1.0 $bottom 1.0 [expr {$bottom + 0.5}]
pin rf_out metal3 [expr {$riso_x - 1.0}] $bottom [expr {$riso_x + 1.0}] [expr {$bottom + 0.5}]
pin vgate metal2 42.2 $bottom 43.2 [expr {$bottom + 0.5}]
pin tank metal4 62.0 20.0 64.0 22.0
pin vcas metal4 -1.0 12.0 1.0 14.0

# Magic's resistive extraction ties a port to the last label of its name, so
# the pins beside CC and CT come last
foreach y [list 235.0 170.0 100.0 $cc_y] {
    pin vss metal3 $left [expr {$y - 2.0}] [expr {$left + 1.0}] [expr {$y + 2.0}]
}
foreach y [list 235.0 170.0 100.0 $rl_y $ct_y] {
    pin vdd metal3 [expr {$right - 1.0}] [expr {$y - 2.0}] $right [expr {$y + 2.0}]
}

# gate is named for the benches' probes
box values -0.5um -0.5um 0.5um 0.5um
label gate c metal4

select top cell
units microns
puts "lna_core: [box width] x [box height] um"
gds write lna_core
quit -noprompt
