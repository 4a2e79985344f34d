# Worst setup and hold slack of the routed mode_logic at one corner

foreach name {TIMING_LIB TIMING_ODB TIMING_SPEF TIMING_SDC} {
    if {![info exists ::env($name)] || ![file isfile $::env($name)]} {
        puts "timing: $name is not set or not a file"
        exit 1
    }
}

read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)

# every input must start and every output end a constrained path
foreach port [all_inputs] {
    if {[llength [find_timing_paths -from $port -path_delay max]] == 0} {
        puts "timing: no constrained path from [get_full_name $port]"
        exit 1
    }
}

foreach delay {max min} label {setup hold} {
    set worst ""
    foreach port [all_outputs] {
        set paths [find_timing_paths -to $port -path_delay $delay]
        if {[llength $paths] == 0} {
            puts "timing: no constrained $label path to [get_full_name $port]"
            exit 1
        }
        set path [lindex $paths 0]
        set slack [get_property $path slack]
        set start [get_full_name [get_property $path startpoint]]
        set end [get_full_name [get_property $path endpoint]]
        puts "timing: $label path $start to $end slack $slack"
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    puts "timing: worst $label slack $worst"
}

report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -digits 4
