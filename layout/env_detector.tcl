# env_detector layout, run by make from build/layout (coordinates in um)

source [file join [file dirname [file normalize [info script]]] common.tcl]

# devices
device env_detector_bias res_high_po_0p35 {w 0.35 l 20 nx 4 guard 1 viagb 100}
device env_detector_follower nfet_01v8 {w 2 l 0.15 nf 1 guard 1 viagr 100}
device env_detector_sink nfet_01v8 {w 1 l 2 nf 1 guard 1 viagb 100}
device env_detector_coupling cap_mim_m3_1 {w 6 l 6}
device env_detector_hold cap_mim_m3_1 {w 20 l 20}

load env_detector -force
box values 0 0 0 0

# bias string R1 to R4 on the left, gate end at the top
place env_detector_bias 2.57 12.73
lassign {1.325 2.155 2.985 3.815} r1 r2 r3 r4
rect metal1 [expr {$r1 - 0.125}] 0.68 [expr {$r2 + 0.125}] 0.98
rect metal1 [expr {$r2 - 0.125}] 24.48 [expr {$r3 + 0.125}] 24.78
rect metal1 [expr {$r3 - 0.125}] 0.68 [expr {$r4 + 0.125}] 0.98

# sinks M2 to M5 in one row, same orientation, a dummy at each end
set sink_y 1.37
for {set i 0} {$i < 6} {incr i} {
    set x [expr {7.8 + 4.0 * $i}]
    place env_detector_sink $x $sink_y
    set source [expr {$x - 1.145}]
    set drain [expr {$x + 1.145}]
    via1 $source $sink_y
    via1 $source 0.085
    rect metal2 [expr {$source - 0.13}] 0.085 [expr {$source + 0.13}] $sink_y
    via1 $drain $sink_y
    if {$i == 0 || $i == 5} {
        via1 $drain 0.085
        rect metal2 [expr {$drain - 0.13}] 0.085 [expr {$drain + 0.13}] $sink_y
        rect metal1 [expr {$x - 0.3}] 0.2 [expr {$x + 0.3}] 0.48
    } else {
        rect metal2 [expr {$drain - 0.13}] $sink_y [expr {$drain + 0.13}] 3.8
    }
}

# sink gates to nsink, tapped between M3 and M4
rect metal1 10.82 2.03 24.78 2.26
via1 17.8 2.145
rect metal2 17.67 -0.8 17.93 2.145

# substrate ties of the string and the sink row
rect metal1 0.61 -0.03 29.49 0.2

# hold capacitor C2, top plate to out at its lower edge. The metal3 under a plate
# via keeps 1.34 um from the MIM (capm.11), as at the gate below.
place env_detector_hold 17.8 15.5
rect metal4 17.5 3.3 18.1 5.8
via3 17.8 3.55
via2 17.8 3.55
rect metal2 11.59 3.3 30.6 3.8

# C2 bottom plate down to the dummy's tie
rect metal3 28.2 -0.2 29.2 5.4
via2 28.945 0.1

# coupling capacitor C1, mirrored so that its bottom plate strip faces the edge
place env_detector_coupling 4.0 30.2 h

# follower M1 with its guard ring
place env_detector_follower 11.5 30.2

# The unused top gate contact is below the metal1 area rule (met1.6) on its own.
rect metal1 11.355 31.36 11.645 31.7

# gate node: R4, C1 top plate and the follower gate
rect metal1 [expr {$r4 - 0.125}] 24.78 [expr {$r4 + 0.125}] 26.3
rect metal1 [expr {$r4 - 0.125}] 26.0 9.63 26.3
rect metal1 9.37 26.0 9.63 30.36
rect metal1 9.37 28.81 11.645 29.04
via1 9.5 30.2
via2 9.5 30.2
via3 9.5 30.2
rect metal4 7.4 29.95 9.75 30.45

# follower drain up to vdd, source down to out
via1 11.28 30.8
rect metal2 11.15 30.8 11.41 33.9
via1 11.72 29.6
rect metal2 11.59 3.3 11.85 29.6

# follower ring to the C2 bottom plate
rect metal1 12.175 28.5 13.3 28.8
via1 13.05 28.65
via2 13.05 28.65
rect metal3 12.75 25.6 13.35 28.9

# vgb from R1
rect metal1 -0.5 24.2 [expr {$r1 + 0.125}] 24.5

# ports
pin vdd metal2 11.15 33.5 11.41 33.9
pin vss metal1 0.61 -0.03 1.2 0.2
pin in metal4 0.09 32.9 0.57 33.3
pin out metal2 30.2 3.3 30.6 3.8
pin vgb metal1 -0.5 24.2 -0.1 24.5
pin nsink metal2 17.67 -0.8 17.93 -0.4

select top cell
units microns
puts "env_detector: [box width] x [box height] um"
gds write env_detector
quit -noprompt
