# bias_mirror layout, run by make from build/layout (coordinates in um)

source [file join [file dirname [file normalize [info script]]] common.tcl]

# via1 on a horizontal strip or gate contact
proc via1_across {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

# devices
device bias_mirror_unit pfet_01v8 {w 4 l 1 nf 2 guard 1}
device bias_mirror_double pfet_01v8 {w 4 l 1 nf 4 guard 1}
device bias_mirror_replica nfet_01v8 {w 2 l 0.15 nf 42 guard 1}
device bias_mirror_drop nfet_01v8 {w 2 l 0.15 nf 1 guard 1}
device bias_mirror_gate_source pfet_01v8 {w 5.74 l 1 nf 1 guard 1 botc 0}
device bias_mirror_sink_source pfet_01v8 {w 3.1 l 1 nf 1 guard 1 botc 0}
device bias_mirror_gate_diode nfet_01v8 {w 0.42 l 4 nf 1 guard 1 viagb 100}
device bias_mirror_sink_diode nfet_01v8 {w 1 l 2 nf 1 guard 1 viagb 100}
device bias_mirror_filter res_high_po_0p35 {w 0.35 l 20 guard 1 viagb 100}
device bias_mirror_drop_resistor res_high_po_0p35 {w 0.35 l 16 guard 1 viagt 100}
device bias_mirror_filter_cap cap_mim_m3_1 {w 20 l 20}
device bias_mirror_clamp nfet_01v8 {w 3 l 0.3 nf 2 guard 1}

load bias_mirror -force
box values 0 0 0 0

# PMOS array: 6 rows, each of 6 MR double units around one single unit, with
# a single dummy at each end. The middle column holds MV in rows 0, 2, 3 and 5
# and MC in rows 1 and 4, so MR, MV and MC share the array's centre. Each unit
# has its own n-well ring, and neighbouring rings are drawn on top of each
# other. Every column keeps one width from row to row, because the contacts of
# two overlapping ring edges of different lengths do not line up (licon.2).
set pitch_y 5.66
set finger_pitch 1.29
set array_x 8.0
set array_y 30.0
set rows {drrrvrrrd drrrcrrrd drrrvrrrd drrrvrrrd drrrcrrrd drrrvrrrd}
set top_row [expr {[llength $rows] - 1}]
set right_vdd 62.7
set track {pbias 2.32 vdd 1.5 vrep 0.5 vcas -0.5 icopy -1.5}
set unit_net {d vdd r vrep v vcas c icopy}
set unit_fingers {d 2 r 4 v 2 c 2}
set unit_cell {2 bias_mirror_unit 4 bias_mirror_double}
set left {vdd 5.35 pbias 4.75 vrep 4.15 vcas 3.55 icopy 2.95}
set top_edge [expr {$array_y + $top_row * $pitch_y + 3.1}]

for {set row 0} {$row <= $top_row} {incr row} {
    set pattern [lindex $rows $row]
    set y [expr {$array_y + $row * $pitch_y}]
    set x $array_x
    set previous 0
    foreach unit [split $pattern ""] {
        set fingers [dict get $unit_fingers $unit]
        set span [expr {$fingers * $finger_pitch / 2.0}]
        set reach [expr {$span + 0.57}]
        if {$previous > 0} {
            set x [expr {$x + $previous + $reach}]
        }
        set previous $reach
        place [dict get $unit_cell $fingers] $x $y
        set net [dict get $unit_net $unit]

        # sources on the even strips, the outer two tied to the ring
        for {set strip 0} {$strip <= $fingers} {incr strip 2} {
            via1 [expr {$x - $span + $strip * $finger_pitch}] [expr {$y + 1.5}]
        }
        rect li [expr {$x - $span - 0.485}] [expr {$y - 0.3}] [expr {$x - $span - 0.085}] [expr {$y + 0.3}]
        rect li [expr {$x + $span + 0.085}] [expr {$y - 0.3}] [expr {$x + $span + 0.485}] [expr {$y + 0.3}]

        # drains on the odd strips
        for {set strip 1} {$strip < $fingers} {incr strip 2} {
            via1 [expr {$x - $span + $strip * $finger_pitch}] [expr {$y + [dict get $track $net]}]
        }

        # gates from the top contacts, a dummy's onto its own strips
        if {$net eq "vdd"} {
            rect metal1 [expr {$x - $span - 0.115}] [expr {$y + 1.9}] [expr {$x + $span + 0.115}] [expr {$y + 2.435}]
        } else {
            rect metal1 [expr {$x - $span + 0.165}] [expr {$y + 2.205}] [expr {$x + $span - 0.165}] [expr {$y + 2.435}]
            via1 $x [expr {$y + 2.32}]
        }
    }
    set array_end [expr {$x + 1.45}]

    # row tracks out to the left risers
    dict for {net offset} $track {
        set half [expr {$net eq "vdd" ? 0.3 : 0.16}]
        set x1 [expr {[dict get $left $net] - 0.15}]
        set x2 [expr {$net eq "vdd" ? $right_vdd + 0.15 : $array_end}]
        rect metal2 $x1 [expr {$y + $offset - $half}] $x2 [expr {$y + $offset + $half}]
        via1 [dict get $left $net] [expr {$y + $offset}]
    }
    via1 $right_vdd [expr {$y + 1.5}]
}

# Replica MREP (r) and its cascode MRC (c) in one row of 42 fingers, dummies
# (d) at both ends. The finger order reads the same from either end. Gate
# contacts alternate between the top (odd fingers) and the bottom (even fingers).
set rx 35.6
set ry 21.0
place bias_mirror_replica $rx $ry
set finger_net [split drccrrrrccrrccrrrrccrrccrrrrccrrccrrrrccrd ""]
set fingers [llength $finger_net]
set first_strip [expr {$rx - $fingers * 0.24}]

# strip nets, walked from the left end
set other {d {vss vss} r {vss xrep xrep vss} c {xrep vrep vrep xrep}}
set strip_net vss
foreach finger $finger_net {
    lappend strip_net [dict get [dict get $other $finger] [lindex $strip_net end]]
}
set strip_track {vss -0.6 xrep 0 vrep 0.6}
for {set k 0} {$k <= $fingers} {incr k} {
    set x [expr {$first_strip + 0.48 * $k}]
    set net [lindex $strip_net $k]
    via1 $x [expr {$ry + [dict get $strip_track $net]}]
    if {$net eq "vss"} {
        via2 $x [expr {$ry - 0.6}]
    }
}
for {set f 1} {$f < $fingers - 1} {incr f} {
    set x [expr {$first_strip + 0.24 + 0.48 * $f}]
    set side [expr {$f % 2 ? 1 : -1}]
    if {[lindex $finger_net $f] eq "r"} {
        via1_across $x [expr {$ry + $side * 1.29}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$ry + $side * 1.16}] [expr {$x + 0.16}] [expr {$ry + $side * 2.15}]
        via1_across $x [expr {$ry + $side * 1.99}]
    }
}
set last_cascode [expr {$first_strip + 0.24 + 0.48 * [string last c [join $finger_net ""]]}]

# dummy gates onto the end strips, end strips onto the ring
set end [expr {$fingers * 0.24}]
rect metal1 [expr {$rx - $end - 0.115}] [expr {$ry - 1.39}] [expr {$rx - $end + 0.595}] [expr {$ry - 0.44}]
rect metal1 [expr {$rx + $end - 0.595}] [expr {$ry + 0.44}] [expr {$rx + $end + 0.115}] [expr {$ry + 1.39}]
rect li [expr {$rx - $end - 0.485}] [expr {$ry - 0.3}] [expr {$rx - $end - 0.085}] [expr {$ry + 0.3}]
rect li [expr {$rx + $end + 0.085}] [expr {$ry - 0.3}] [expr {$rx + $end + 0.485}] [expr {$ry + 0.3}]

# replica tracks
set drop_x [expr {$rx - $end - 1.36}]
set vcas_x [expr {$drop_x - 1.5}]
set vrep_x [expr {$rx + $end + 1.32}]
set vss_x 52.2
rect metal2 [expr {$rx - $end - 0.16}] [expr {$ry - 0.76}] [expr {$vss_x + 0.13}] [expr {$ry - 0.44}]
rect metal2 [expr {$rx - $end + 0.8}] [expr {$ry - 0.16}] [expr {$rx + $end - 0.8}] [expr {$ry + 0.16}]
rect metal2 [expr {$rx - $end + 1.28}] [expr {$ry + 0.44}] [expr {$vrep_x + 0.15}] [expr {$ry + 0.76}]
foreach side {-1 1} {
    rect metal2 [expr {$rx - $end + 0.08}] [expr {$ry + $side * 1.29 - 0.16}] [expr {$vrep_x + 0.15}] [expr {$ry + $side * 1.29 + 0.16}]
    rect metal2 [expr {$vcas_x - 0.15}] [expr {$ry + $side * 1.99 - 0.16}] [expr {$last_cascode + 0.16}] [expr {$ry + $side * 1.99 + 0.16}]
    via1 $vcas_x [expr {$ry + $side * 1.99}]
    via1 $vrep_x [expr {$ry + $side * 1.29}]
}
via1 $vrep_x [expr {$ry + 0.6}]
rect metal1 [expr {$vcas_x - 0.15}] [expr {$ry - 2.15}] [expr {$vcas_x + 0.15}] 24.46
rect metal1 [expr {$vrep_x - 0.15}] 13.375 [expr {$vrep_x + 0.15}] 25.16
via1 $vcas_x 24.3
via1 $vrep_x 25.0

# channel under the array, from the left risers to the devices below
set channel {vdd 26.4 pbias 25.7 vrep 25.0 vcas 24.3}
set channel_end [list vdd [expr {$right_vdd + 0.15}] pbias 60.96 vrep [expr {$vrep_x + 0.15}] vcas [expr {$vcas_x + 0.15}]]
dict for {net y} $channel {
    set half [expr {$net eq "vdd" ? 0.25 : 0.16}]
    rect metal2 [expr {[dict get $left $net] - 0.15}] [expr {$y - $half}] [dict get $channel_end $net] [expr {$y + $half}]
    via1 [dict get $left $net] $y
}
rect metal1 [expr {$right_vdd - 0.15}] 26.25 [expr {$right_vdd + 0.15}] [expr {$array_y + $top_row * $pitch_y + 1.8}]
via1 $right_vdd 26.4

# left risers, each from its lowest track up to the top edge (vrep to its top track)
dict for {net x} $left {
    set bottom [expr {$net eq "icopy" ? $array_y - 1.5 : [dict get $channel $net]}]
    set top [expr {$net eq "vrep" ? $array_y + $top_row * $pitch_y + 0.66 : $top_edge}]
    rect metal1 [expr {$x - 0.15}] [expr {$bottom - 0.16}] [expr {$x + 0.15}] $top
}

# MCD shares the replica's ring on its left: drain to gate, gate up to vcas,
# source down to RD clear of the bottom gate contact
place bias_mirror_drop $drop_x $ry
rect metal1 [expr {$drop_x - 0.335}] [expr {$ry + 0.9}] [expr {$drop_x - 0.105}] [expr {$ry + 1.39}]
rect metal1 [expr {$drop_x - 0.335}] [expr {$ry - 1.39}] [expr {$drop_x - 0.105}] [expr {$ry - 0.9}]
rect metal1 [expr {$drop_x - 0.16}] [expr {$ry + 1.16}] [expr {$drop_x + 0.16}] [expr {$ry + 2.15}]
via1_across $drop_x [expr {$ry + 1.99}]
rect metal1 [expr {$drop_x + 0.105}] [expr {$ry - 0.6}] [expr {$drop_x + 0.545}] [expr {$ry - 0.3}]
rect metal1 [expr {$drop_x + 0.295}] 16.375 [expr {$drop_x + 0.545}] [expr {$ry - 0.3}]

# RD below the replica, ndrop on its left end under MCD, its right end and
# ring over to the vss riser
set rd_x [expr {$drop_x + 9.42}]
place bias_mirror_drop_resistor $rd_x 16.5 90
rect metal1 [expr {$vss_x - 0.13}] -0.8 [expr {$vss_x + 0.13}] [expr {$ry - 0.44}]
via1 $vss_x [expr {$ry - 0.6}]
rect metal1 [expr {$rd_x + 10.05}] 16.375 [expr {$rd_x + 10.53}] 16.625
via1_across [expr {$rd_x + 9.0}] 16.5
rect metal2 [expr {$rd_x + 8.84}] 16.34 [expr {$vss_x + 0.13}] 16.66
via1 $vss_x 16.5

# RF below RD, vrep on its right end, vgate on its left end, ring to vss
place bias_mirror_filter 36.0 13.5 90
rect metal1 23.24 -0.8 23.47 14.215

# CF, mirrored so that its bottom plate strip faces the left edge. The plate
# via on the right keeps 3 um from the MIM, over the 1.34 um of capm.11.
place bias_mirror_filter_cap 11.43 10.7 h
rect metal4 21.5 13.25 25.75 13.75
via3 25.5 13.5
via2 25.5 13.5
via1_across 25.5 13.5
rect metal3 0.5 -0.8 1.5 1.0
via2 1.0 -0.55

# vss along the bottom. The replica's sources reach it and the port through
# a wide metal3 strap, so the offset that their 420 uA add to vgate stays
# near 0.4 mV (estimated from the sheet resistance).
rect metal2 0.75 -1.3 63.0 -0.3
rect metal3 [expr {$rx - $end - 0.32}] [expr {$ry - 1.9}] 53.5 [expr {$ry - 0.1}]
rect metal3 51.5 -1.3 53.5 [expr {$ry - 0.1}]
via2 52.0 -0.8
via2 53.0 -0.8
foreach x {23.355 52.2} {
    via1 $x -0.55
}

# detector bias: MPG and MPS under the channel's right end, their diodes below
set gate_x 56.5
set sink_x 60.8
place bias_mirror_gate_source $gate_x 18.5
place bias_mirror_sink_source $sink_x 19.8
foreach {x y pad} [list $gate_x 18.5 3.01 $sink_x 19.8 1.69] {
    rect metal1 [expr {$x - 0.9}] $y [expr {$x - 0.64}] 26.56
    via1 [expr {$x - 0.77}] 26.4
    rect metal1 [expr {$x - 0.13}] [expr {$y + $pad - 0.115}] [expr {$x + 0.13}] 25.86
    via1 $x 25.7
    rect li [expr {$x - 1.13}] [expr {$y - 0.3}] [expr {$x - 0.73}] [expr {$y + 0.3}]
}

place bias_mirror_gate_diode 57.0 11.0
place bias_mirror_sink_diode 60.3 6.5

# vgb: MPG drain down onto MNG's gate, MNG drain onto its gate
rect metal1 [expr {$gate_x + 0.53}] 11.37 [expr {$gate_x + 0.79}] 16.0
rect metal1 59.03 10.79 59.26 11.6
rect metal1 58.9 11.37 59.26 11.6

# nsink: MPS drain down onto MNS's drain, MNS drain onto its gate
rect metal1 [expr {$sink_x + 0.53}] 6.0 [expr {$sink_x + 0.76}] 19.0
rect metal1 61.2 7.16 61.56 7.39

# diode sources to their rings, rings to vss
rect li 54.37 10.9 54.77 11.1
rect li 58.67 6.4 59.07 6.6
foreach {x y} {55.0 10.005 59.0 5.215} {
    rect metal1 [expr {$x - 0.13}] -0.8 [expr {$x + 0.13}] $y
    via1 $x -0.55
}

# Start-up clamp MCL right of RF: outer strips xrep, middle strip and gates vrep.
# xrep reaches it from the replica row on metal2 and a metal1 riser clear of the
# metal3 vss strap.
set clamp_x 49.6
set clamp_y 7.0
place bias_mirror_clamp $clamp_x $clamp_y
rect metal1 [expr {$vrep_x - 0.15}] [expr {$clamp_y + 1.66}] [expr {$clamp_x + 0.44}] [expr {$clamp_y + 1.89}]
rect metal1 [expr {$clamp_x - 0.115}] [expr {$clamp_y + 1.5}] [expr {$clamp_x + 0.115}] [expr {$clamp_y + 1.66}]
rect metal1 [expr {$vrep_x - 0.15}] [expr {$clamp_y + 1.66}] [expr {$vrep_x + 0.15}] 13.375
set xrep_x 51.33
foreach dx {-0.59 0.59} {
    via1 [expr {$clamp_x + $dx}] $clamp_y
}
rect metal2 [expr {$clamp_x - 0.75}] [expr {$clamp_y - 0.16}] [expr {$xrep_x + 0.16}] [expr {$clamp_y + 0.16}]
via1 $xrep_x $clamp_y
rect metal1 [expr {$xrep_x - 0.13}] $clamp_y [expr {$xrep_x + 0.13}] $ry
via1 $xrep_x $ry
rect metal2 [expr {$rx + $end - 0.8}] [expr {$ry - 0.16}] [expr {$xrep_x + 0.16}] [expr {$ry + 0.16}]
rect metal1 [expr {$clamp_x - 0.44}] [expr {$clamp_y - 1.89}] [expr {$clamp_x + 0.44}] [expr {$clamp_y - 1.66}]

# ring to the vss rail through one contact on its lower side
rect viali [expr {$clamp_x - 0.085}] [expr {$clamp_y - 2.37}] [expr {$clamp_x + 0.085}] [expr {$clamp_y - 2.2}]
rect metal1 [expr {$clamp_x - 0.13}] -0.8 [expr {$clamp_x + 0.13}] [expr {$clamp_y - 2.14}]
via1 $clamp_x -0.55

# ports
foreach net {vdd pbias vcas icopy} {
    set x [dict get $left $net]
    pin $net metal1 [expr {$x - 0.15}] [expr {$top_edge - 0.5}] [expr {$x + 0.15}] $top_edge
}
pin vss metal3 51.5 -1.3 53.5 -0.8
pin vgate metal4 22.5 13.25 24.5 13.75
via1 [expr {$gate_x + 0.66}] 13.0
pin vgb metal2 [expr {$gate_x + 0.5}] 12.84 63.0 13.16
via1 [expr {$sink_x + 0.645}] 9.0
pin nsink metal2 [expr {$sink_x + 0.485}] 8.84 63.0 9.16

select top cell
units microns
puts "bias_mirror: [box width] x [box height] um"
gds write bias_mirror
quit -noprompt
