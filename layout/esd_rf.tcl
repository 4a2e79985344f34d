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

# devices
# Four stripes of 12.5 um each. DN's are 0.45 um wide, each in a ring of its own, so that
# its p+ taps get twice the contacts. DP's are 0.63 um wide for two rows of p+ contacts
# and share their n+ ring bars. Narrow stripes give the most junction edge for the
# capacitance, and the p+ contacts (600 ohm a cut) set most of the series resistance.
# The rings' top and bottom bars stay on li, because their vias collide with the side
# bars' at the corners of abutting rings (mcon.2).
set rings {l 12.5 nx 4 viagl 100 viagr 100 viagt 0 viagb 0}
device esd_rf_dn diode_pw2nd_05v5 [dict merge $rings {w 0.45 doverlap 0}]
device esd_rf_dp diode_pd2nw_05v5 [dict merge $rings {w 0.63 doverlap 1}]

# The diode generator sets a fixed bounding box far off its arrays, which the GDS
# would carry as a cell boundary, so it is removed.
foreach cell {esd_rf_dn esd_rf_dp} {
    load $cell
    property FIXED_BBOX {}
}

load esd_rf -force
box values 0 0 0 0

# DN on the left, DP on the right, rf_in between them
set dn_x -6.2
set dp_x 6.05
place esd_rf_dn $dn_x 0
place esd_rf_dp $dp_x 0
set dn_stripes {-3.165 -1.055 1.055 3.165}
set dn_rings {-3.815 -2.515 -1.705 -0.405 0.405 1.705 2.515 3.815}
set dp_stripes {-2.22 -0.74 0.74 2.22}
set dp_rings {-2.96 -1.48 0 1.48 2.96}

# spines: vss at the left edge, rf_in in the middle, vdd at the right edge
set top 7.95
rect metal4 -12.8 -$top -10.8 $top
rect metal3 -1.5 -$top 1.5 $top
rect metal4 10.5 -$top 12.5 $top

# Fingers in thick metal, rf_in on metal3 and the rails on metal4, take turns
# across the stripes. Each is 1.4 um wide for its share of the 1.33 A HBM peak.
foreach y {-4.0 0 4.0} {
    rect metal3 [expr {$dn_x - 3.5}] [expr {$y - 0.7}] -1.5 [expr {$y + 0.7}]
    rect metal3 1.5 [expr {$y - 0.7}] [expr {$dp_x + 2.55}] [expr {$y + 0.7}]
    foreach offset $dn_stripes {
        drop_rf [expr {$dn_x + $offset}] $y
    }
    foreach offset $dp_stripes {
        drop_rf [expr {$dp_x + $offset}] $y
    }
}
foreach y {-5.9 -2.0 2.0 5.9} {
    rect metal4 -10.8 [expr {$y - 0.7}] [expr {$dn_x + 4.1}] [expr {$y + 0.7}]
    rect metal4 [expr {$dp_x - 3.25}] [expr {$y - 0.7}] 10.5 [expr {$y + 0.7}]
    foreach offset $dn_rings {
        drop_rail [expr {$dn_x + $offset}] $y
    }
    foreach offset $dp_rings {
        drop_rail [expr {$dp_x + $offset}] $y
    }
}

# ports
pin rf_in metal3 -1.5 [expr {$top - 0.5}] 1.5 $top
pin rf_in metal3 -1.5 -$top 1.5 [expr {0.5 - $top}]
foreach y {-5.9 0 5.9} {
    pin vss metal4 -12.8 [expr {$y - 0.5}] -12.3 [expr {$y + 0.5}]
    pin vdd metal4 12.0 [expr {$y - 0.5}] 12.5 [expr {$y + 0.5}]
}

select top cell
units microns
puts "esd_rf: [box width] x [box height] um"
gds write esd_rf
quit -noprompt
