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

# devices
# L 0.15 is below the generator's min_allc, where it alternates the gate contacts.
# min_allc 0 keeps both on every finger, and fingers draws the bars that join the heads.
# Metal1 covers each strip only on the half towards its bar. Full-length strips side
# by side gave about half of the drain to source coupling (30 fF in M1).
set mos {w 2 l 0.15 guard 1 min_allc 0 set_x_to_guard 1.6 set_y_to_guard 1.2 viagt 100 viagb 100
    viadrn -45 viasrc +45}
device lna_core_m1 nfet_01v8 [dict merge $mos {nf 151}]
device lna_core_m2 nfet_01v8 [dict merge $mos {nf 86}]
device lna_core_rb res_high_po_0p35 {w 0.35 l 20 nx 2 guard 1 viagb 100}
device lna_core_rl res_high_po_1p41 {w 1.41 l 4 nx 4 guard 1 viagb 100}
device lna_core_rgs res_generic_po {w 20 l 3.3 guard 0}
device lna_core_riso res_generic_po {w 10 l 2.1 guard 0}
device lna_core_cb cap_mim_m3_1 {w 38 l 38}
device lna_core_cc cap_mim_m3_1 {w 30 l 30 nx 4}
device lna_core_ct cap_mim_m3_1 {w 17.7 l 17.7}

load lna_core -force
box values 0 0 0 0

# M1 at the origin, M2 above it
place lna_core_m1 0 0
fingers 151 0 -1
place lna_core_m2 0 6.4
fingers 86 6.4 1

# src under M1's lower half, tank over M2's drains
rect metal3 -36.45 -4.2 36.45 -0.335
rect metal3 -20.8 6.65 20.8 7.35

# mid stays on metal2, away from the src strap: M1's drain bar rises to M2's
# source bar through short straps
for {set x -20} {$x <= 20} {incr x 4} {
    rect metal2 [expr {$x - 0.25}] 0.5 [expr {$x + 0.25}] 5.9
}

# ring ties: M1 to M2 at both ends
rect metal1 -22.0 2.6 -21.0 3.8
rect metal1 21.0 2.6 22.0 3.8

# input capacitor CB, mirrored so that its top plate faces M1
place lna_core_cb -60.6 16 h

# RGS upright above M1's left end: gin on the left head, gate on the right
place lna_core_rgs -35.5 14.5 90

# gin from CB's top plate. The via stack keeps its metal3 1.6 um from the plate
# (capm.11).
rect metal4 -41.6 12.0 -37.25 17.0
stack -39.25 12.0 -37.25 17.0 1 4

# gate from the right head down to M1's upper gate bar, over the ring on metal2
rect metal2 -33.75 1.2 -31.75 5.6
rect via1 -33.65 4.7 -31.85 5.5
rect via1 -33.65 1.3 -31.85 2.0

# gate feed RB2 then RB1, to the right of M1
set rb 40.06
place lna_core_rb $rb 11
rect metal1 37.4 -0.9 [expr {$rb - 0.29}] 0.9
rect metal1 [expr {$rb - 0.54}] 22.75 [expr {$rb + 0.54}] 23.05
rect metal1 [expr {$rb + 0.29}] -0.9 42.46 0.9
rect metal1 37.86 -2.755 39.26 -1.53

# load RL above M2: tank at the bottom heads, vdd at the top
place lna_core_rl 0 14.6
rect metal3 -3.6 6.65 3.6 12.655
foreach x {-2.835 -0.945 0.945 2.835} {
    set left [expr {$x - 0.655}]
    set right [expr {$x + 0.655}]
    stack $left 10.55 $right 12.655 1 3
    stack $left 16.545 $right 18.65 1 2
}
rect metal2 -3.49 16.545 3.49 18.65
rect metal1 -4.0 9.0 -3.0 9.95

# RISO beside RL: tank at its lower head, rf_out at its upper head
place lna_core_riso -11 13.4
rect metal3 -12.5 6.65 -9.5 12.2
stack -12.5 10.35 -9.5 12.2 1 3
stack -12.5 14.6 -9.5 16.45 1 3

# tuning capacitor CT, top plate down to tank, bottom plate to the M2 ring
place lna_core_ct 16 21.5
rect metal4 8.5 9.55 13.5 13.2
rect metal3 8.5 6.65 13.5 10.55
rect via3 8.6 9.65 13.4 10.45
rect metal3 23.0 7.6 25.0 12.6
stack 23.0 7.6 25.0 9.155 1 3
rect metal1 22.2 8.2 23.0 9.155

# cascode gate capacitors CC above, top plates to a vcas bar below them
set cc -19.5
place lna_core_cc $cc 52.8
for {set i 0} {$i < 4} {incr i} {
    set x [expr {$cc + ($i - 1.5) * 33.06}]
    rect metal4 [expr {$x - 5}] 36.5 [expr {$x + 5}] 38.2

    # bottom plates joined across the gaps
    if {$i < 3} {
        rect metal3 [expr {$x + 15.93}] 37.6 [expr {$x + 17.13}] 68.0
    }
}
rect metal4 -85.0 35.6 46.0 37.0

# CC's bottom plates to CT's
rect metal3 20.0 30.0 25.0 38.0

# vcas from M2's gate up to the bar
rect metal1 -24.0 5.5 -21.4 7.3
stack -25.0 5.5 -23.5 7.3 1 4
rect metal4 -25.0 5.5 -23.5 37.0

# vdd from RL over to the right edge, above RB
rect metal2 3.49 17.0 30.0 18.2
rect metal2 28.8 17.0 30.0 26.2
rect metal2 28.8 25.0 42.46 26.2

# ports
pin vdd metal2 41.96 25.0 42.46 26.2
pin vss metal1 -37.0 -2.755 -36.0 -2.525
pin rf_in metal3 -81.5 15.0 -80.5 17.0
pin rf_out metal3 -12.5 14.6 -9.5 16.45
pin tank metal3 19.8 6.65 20.8 7.35
pin src metal3 -1.0 -4.2 1.0 -3.7
pin vgate metal1 41.96 -0.9 42.46 0.9
pin vcas metal4 -85.0 35.6 -84.0 37.0

select top cell
units microns
puts "lna_core: [box width] x [box height] um"
gds write lna_core
quit -noprompt
