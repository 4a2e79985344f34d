# esd_rf layout, run by make from build/layout (coordinates in um)

source [file join [file dirname [file normalize [info script]]] common.tcl]

# via stack from a strip of metal1 up to the rf_in fingers (metal3)
proc drop_rf {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.65}] [expr {$x + 0.2}] [expr {$y + 0.65}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.6}] [expr {$x + 0.13}] [expr {$y + 0.6}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.6}] [expr {$x + 0.14}] [expr {$y + 0.6}]
}

# via stack from a ring bar up to the rail fingers (metal4)
proc drop_rail {x y} {
    drop_rf $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.65}] [expr {$x + 0.25}] [expr {$y + 0.65}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.6}] [expr {$x + 0.16}] [expr {$y + 0.6}]
}

# One DN unit of two fingers (width w, length l) centred on (x, y), drain in the middle.
# Above and below the fingers the gate heads and both sources are joined to the ring on li
# and metal1, which the drain strip stops short of. The drain gets via1 over its whole
# length and a metal2 strip, which the rf_in finger across the unit's middle takes up
# through via2. The ring's side bars drop to the vss fingers above and below it. The
# metal1 ties reach the ring's outer edge to fill the notch beside the shortened top and
# bottom bars (met1.2).
proc dn_unit {x y w l} {
    set half [expr {$w / 2.0}]
    set source [expr {$l + 0.29}]
    set inner_li [expr {$source + 0.485}]
    set inner_metal [expr {$source + 0.455}]
    place esd_rf_dn $x $y
    foreach side {1 -1} {
        set strip [expr {$y + $half * $side}]
        set head [expr {$y + ($half + 0.19) * $side}]
        set ring [expr {$y + ($half + 0.7) * $side}]
        rect li [expr {$x - $inner_li}] [expr {min($head, $ring)}] [expr {$x + $inner_li}] [expr {max($head, $ring)}]
        foreach offset [list -$source $source] {
            rect li [expr {$x + $offset - 0.085}] [expr {min($strip, $head)}] \
                [expr {$x + $offset + 0.085}] [expr {max($strip, $head)}]
        }
        set head [expr {$y + ($half + 0.16) * $side}]
        set ring [expr {$y + ($half + 0.9) * $side}]
        rect metal1 [expr {$x - $inner_metal}] [expr {min($head, $ring)}] \
            [expr {$x + $inner_metal}] [expr {max($head, $ring)}]
        foreach offset [list -$source $source] {
            rect metal1 [expr {$x + $offset - 0.115}] [expr {min($strip, $head)}] \
                [expr {$x + $offset + 0.115}] [expr {max($strip, $head)}]
        }
    }
    rect metal2 [expr {$x - 0.2}] [expr {$y - $half}] [expr {$x + 0.2}] [expr {$y + $half}]
    rect via1 [expr {$x - 0.13}] [expr {$y - $half + 0.1}] [expr {$x + 0.13}] [expr {$y + $half - 0.1}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.9}] [expr {$x + 0.14}] [expr {$y + 0.9}]
    set bar [expr {$source + 0.57}]
    foreach offset [list -$bar $bar] {
        drop_rail [expr {$x + $offset}] [expr {$y - 2.0}]
        drop_rail [expr {$x + $offset}] [expr {$y + 2.0}]
    }
}

# devices
# DN, the grounded-gate NMOS, is drawn as six units of two fingers, each unit in a ring of
# its own for the most p+ tap contacts. L is 0.25, because the model's drain charge steps
# at VDS = 0 by an amount that grows with L (19 fF over all of DN at ff_hot with L 0.5), and
# AC benches with rf_in at 0 V read one side of the step. The channel's leakage stays under
# the junction's own at this length. Below L 0.33 the generator contacts each gate at one
# end only, which the ties pick up. The rings' top and bottom vias cover 80% of their bars,
# since full rows collide with the side bars' at the corners (mcon.2).
set dn_width 4.4
set dn_length 0.25
device esd_rf_dn nfet_01v8 [list w $dn_width l $dn_length nf 2 guard 1 viagl 100 viagr 100 viagt 80 viagb 80]

# DP in four stripes of 0.63 x 12.5 um on shared n+ ring bars, wide enough for two rows of
# p+ contacts, since those contacts (600 ohm a cut) set most of its series resistance.
# The rings' top and bottom bars stay on li, because their vias collide with the side
# bars' at the corners of abutting rings (mcon.2).
device esd_rf_dp diode_pd2nw_05v5 {w 0.63 l 12.5 nx 4 doverlap 1 viagl 100 viagr 100 viagt 0 viagb 0}

# The diode generator sets a fixed bounding box far off its array, which the GDS would
# carry as a cell boundary, so it is removed.
load esd_rf_dp
property FIXED_BBOX {}

load esd_rf -force
box values 0 0 0 0

# DN's units in two rows of three on the left, DP on the right, rf_in between them.
# Neighbouring rings are 0.81 um apart at their bars, which spaces the drops' metal3.
set dn_x -6.5
set dn_bar [expr {$dn_length + 0.86}]
set dn_pitch [expr {2 * $dn_bar + 0.81}]
set dn_columns [list -$dn_pitch 0 $dn_pitch]
set dn_rows {-4.0 4.0}
set dn_right [expr {$dn_x + $dn_pitch + $dn_bar}]
set dp_x 6.05
place esd_rf_dp $dp_x 0
set dp_stripes {-2.22 -0.74 0.74 2.22}
set dp_rings {-2.96 -1.48 0 1.48 2.96}

# spines: vss at the left edge, rf_in in the middle, vdd at the right edge
set top 7.95
set left -13.0
rect metal4 $left -$top [expr {$left + 2.0}] $top
rect metal3 -1.5 -$top 1.5 $top
rect metal4 10.5 -$top 12.5 $top

# DN: an rf_in finger of metal3 along each row's drains, and vss fingers of metal4
# above and below it on the ring drops. The fingers are 2 um wide, since each row
# carries half of the 1.33 A HBM peak.
foreach y $dn_rows {
    foreach column $dn_columns {
        dn_unit [expr {$dn_x + $column}] $y $dn_width $dn_length
    }
    rect metal3 [expr {$dn_x - $dn_pitch - 0.3}] [expr {$y - 1.0}] -1.5 [expr {$y + 1.0}]
    foreach offset {-2.0 2.0} {
        rect metal4 [expr {$left + 2.0}] [expr {$y + $offset - 0.7}] [expr {$dn_right + 0.25}] [expr {$y + $offset + 0.7}]
    }
}

# DP: fingers in thick metal, rf_in on metal3 and vdd on metal4, take turns across
# the stripes. Each is 1.4 um wide for its share of the HBM peak.
foreach y {-4.0 0 4.0} {
    rect metal3 1.5 [expr {$y - 0.7}] [expr {$dp_x + 2.55}] [expr {$y + 0.7}]
    foreach offset $dp_stripes {
        drop_rf [expr {$dp_x + $offset}] $y
    }
}
foreach y {-5.9 -2.0 2.0 5.9} {
    rect metal4 [expr {$dp_x - 3.25}] [expr {$y - 0.7}] 10.5 [expr {$y + 0.7}]
    foreach offset $dp_rings {
        drop_rail [expr {$dp_x + $offset}] $y
    }
}

# ports
pin rf_in metal3 -1.5 [expr {$top - 0.5}] 1.5 $top
pin rf_in metal3 -1.5 -$top 1.5 [expr {0.5 - $top}]
foreach y {-6.0 0 6.0} {
    pin vss metal4 $left [expr {$y - 0.5}] [expr {$left + 0.5}] [expr {$y + 0.5}]
}
foreach y {-5.9 0 5.9} {
    pin vdd metal4 12.0 [expr {$y - 0.5}] 12.5 [expr {$y + 0.5}]
}

select top cell
units microns
puts "esd_rf: [box width] x [box height] um"
gds write esd_rf
quit -noprompt
