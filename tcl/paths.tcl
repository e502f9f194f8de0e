# OpenSTA on one mapped design, run by the path check in two steps: `paths` reports the longest
# and shortest register-to-register paths and writes SDF; `sdf` reads that SDF back and reports
# one path again. Figures are in the library's units, worked out by the caller.

proc setting {name} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
    return $::env($name)
}

proc needed {path} {
    if {![file isfile $path]} {
        error "$path not found"
    }
    return $path
}

set step [setting FOGLINE_STEP]
set liberty [needed [setting FOGLINE_LIBERTY]]
set netlist [needed [setting FOGLINE_MAPPED]]
set top [setting FOGLINE_TOP]
set clock [setting FOGLINE_CLOCK]
set spef [needed [setting FOGLINE_SPEF]]
set sdf [setting FOGLINE_SDF]

# design and parasitics
read_liberty $liberty
read_verilog $netlist
link_design $top
read_spef $spef
# the caller finds every driver annotated in these lines
report_parasitic_annotation

# constraints
set clock_port [get_ports $clock]
if {[llength $clock_port] != 1} {
    error "no port $clock in $top"
}
create_clock -name $clock -period [setting FOGLINE_PERIOD] $clock_port
set_clock_transition [setting FOGLINE_TRANSITION] [get_clocks $clock]
set inputs [delete_from_list [all_inputs] $clock_port]
if {[llength $inputs] > 0} {
    set_input_transition [setting FOGLINE_TRANSITION] $inputs
}
if {[llength [all_outputs]] > 0} {
    set_load [setting FOGLINE_LOAD] [all_outputs]
}

set fields {slew cap input_pins}

if {$step eq "paths"} {
    # register data pins, by their library names
    set names [setting FOGLINE_DATA_PINS]
    set data_pins {}
    foreach pin [all_registers -data_pins] {
        if {[lsearch -exact $names [get_property $pin lib_pin_name]] >= 0} {
            lappend data_pins $pin
        }
    }
    if {[llength $data_pins] == 0} {
        error "no register data pin named $names in $top"
    }
    set clock_pins [all_registers -clock_pins]

    # OpenSTA orders by slack, so every endpoint's paths are reported and the caller orders
    # them by arrival
    foreach {kind count report} [list max [setting FOGLINE_LONGEST] [setting FOGLINE_LONGEST_REPORT] \
                                      min [setting FOGLINE_SHORTEST] [setting FOGLINE_SHORTEST_REPORT]] {
        if {$count == 0} {
            set file [open $report w]
            close $file
            continue
        }
        sta::redirect_file_begin $report
        report_checks -path_delay $kind -from $clock_pins -to $data_pins \
            -endpoint_path_count $count -group_path_count [expr {$count * [llength $data_pins]}] \
            -fields $fields -digits 6
        sta::redirect_file_end
    }
    write_sdf -digits 6 $sdf
} elseif {$step eq "sdf"} {
    read_sdf [needed $sdf]

    # one path, pin by pin: FROM EDGE, then THROUGH EDGE pairs, then TO EDGE
    set pins [setting FOGLINE_THROUGH]
    if {[llength $pins] < 4 || [llength $pins] % 2 != 0} {
        error "FOGLINE_THROUGH holds no path: $pins"
    }
    set edges {^ rise v fall}
    set options {}
    set last [expr {[llength $pins] - 2}]
    for {set index 0} {$index < [llength $pins]} {incr index 2} {
        set pin [get_pins [lindex $pins $index]]
        if {[llength $pin] != 1} {
            error "no pin [lindex $pins $index] in $top"
        }
        set edge [dict get $edges [lindex $pins [expr {$index + 1}]]]
        if {$index == 0} {
            lappend options -${edge}_from $pin
        } elseif {$index == $last} {
            lappend options -${edge}_to $pin
        } else {
            lappend options -${edge}_through $pin
        }
    }
    sta::redirect_file_begin [setting FOGLINE_SDF_REPORT]
    report_checks -path_delay max {*}$options -fields $fields -digits 6
    sta::redirect_file_end
} else {
    error "unknown step $step"
}
