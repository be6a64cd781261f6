# Spot check of the tables

namespace eval nunsize::spot {
    # Largest deviation of a table figure from the separate simulation
    variable tolerance 0.02

    # Figures held, each from the operating point or the AC run
    variable figures {id_w gm_id gm_gds cgg_w}

    # Frequency of the AC run that measures the gate capacitance, in Hz
    variable frequency 1e6
}

# Return label, worst deviation and the labels over the tolerance, for pairs of
# label, table value and simulated value
proc nunsize::spot::compare {pairs tolerance} {
    if {![string is double -strict $tolerance] || $tolerance <= 0} {
        nunsize::fail "spot: tolerance '$tolerance' is not a positive number"
    }
    if {[llength $pairs] == 0} {
        nunsize::fail "spot: nothing to compare"
    }
    set worstLabel ""
    set worst -1.0
    set over {}
    foreach pair $pairs {
        if {[llength $pair] != 3} {
            nunsize::fail "spot: garbled comparison '$pair'"
        }
        lassign $pair label table simulated
        foreach value [list $table $simulated] {
            if {![nunsize::finite $value]} {
                nunsize::fail "spot: $label has no number to compare ('$value')"
            }
        }
        if {$simulated == 0} {
            nunsize::fail "spot: $label is 0 in the simulation, so no deviation can be formed"
        }
        set deviation [expr {abs($table - $simulated) / abs($simulated)}]
        if {$deviation > $worst} {
            set worst $deviation
            set worstLabel $label
        }
        if {$deviation > $tolerance} {
            lappend over $label
        }
    }
    return [list $worstLabel $worst $over]
}

# Return the deck of the separate simulation, one device for each point
proc nunsize::spot::deck {device corner temp points} {
    variable frequency
    set record [nunsize::kit::device $device]
    set model [dict get $record model]
    set sign [dict get $record polarity]

    set lines [list "nunsize spot $device $corner $temp C" ".include models.spice" ".temp $temp"]
    set index 0
    foreach point $points {
        incr index
        dict with point {}
        lappend lines \
            "vg$index g$index 0 dc [expr {$sign * $vgs}] ac 1" \
            "vd$index d$index 0 dc [expr {$sign * $vds}]" \
            "vb$index b$index 0 dc [expr {-$sign * $vsb}]" \
            "xspot$index d$index g$index 0 b$index $model L=$L W=10 nf=2\
                ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'\
                pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'\
                nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1"
    }

    # Print the operating point, then the gate current of a small AC drive
    lappend lines .control op
    for {set index 1} {$index <= [llength $points]} {incr index} {
        foreach parameter {id gm gds} {
            lappend lines "let spot${index}_$parameter = abs(@m.xspot$index.m$model\[$parameter\])" \
                "print spot${index}_$parameter"
        }
    }
    lappend lines "ac lin 1 $frequency $frequency"
    for {set index 1} {$index <= [llength $points]} {incr index} {
        lappend lines "let spot${index}_cgg = imag(-i(vg$index)) / (2 * pi * $frequency)" \
            "print spot${index}_cgg"
    }
    lappend lines quit .endc .end
    return [join $lines \n]\n
}

# Run the deck in a folder and return its printed values by name
proc nunsize::spot::simulate {folder deck models} {
    nunsize::char::write_file [file join $folder .spiceinit] \
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    nunsize::char::write_file [file join $folder models.spice] $models
    nunsize::char::write_file [file join $folder deck.spice] $deck
    nunsize::kit::ngspice_version

    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b deck.spice 2>@1} log options]
    } finally {
        cd $here
    }
    nunsize::char::write_file [file join $folder ngspice.log] $log
    set line [nunsize::char::error_line $log]
    if {$status} {
        set code [dict get $options -errorcode]
        set exit [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "abnormally"}]
        nunsize::fail "spot: ngspice exited $exit ([expr {$line eq "" ? "see $folder/ngspice.log" : $line}])"
    }
    if {$line ne ""} {
        nunsize::fail "spot: ngspice reported: $line"
    }
    set values [dict create]
    foreach row [split $log \n] {
        if {[regexp {^\s*(spot\d+_[a-z]+)\s+=\s+(\S+)\s*$} $row -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Hold the table against a separate simulation at every L; return 1 when all pass
proc nunsize::spot::command {options} {
    variable tolerance
    variable figures
    set tables build/char
    if {[dict exists $options -tables]} {
        set tables [dict get $options -tables]
    }
    set device [dict get $options -device]
    set corner [dict get $options -corner]
    foreach name {-temp -vds -vsb -gmid} {
        set value [dict get $options $name]
        if {![nunsize::finite $value]} {
            nunsize::usage "spot: $name '$value' is not a finite number"
        }
    }
    set temp [dict get $options -temp]
    set vds [dict get $options -vds]
    set vsb [dict get $options -vsb]
    set gmid [dict get $options -gmid]
    nunsize::kit::device $device
    set table [nunsize::table::load $tables $device $corner]
    set lengths [dict get $table grid L]
    if {[dict exists $options -L]} {
        set lengths [dict get $options -L]
    }

    # Look up each L's point in the table
    set points {}
    set looked {}
    foreach length $lengths {
        set figuresHere [nunsize::table::point $tables $device $corner $length $temp $vds $vsb $gmid]
        lappend looked $figuresHere
        lappend points [dict create L $length vgs [dict get $figuresHere vgs] vds $vds vsb $vsb]
    }

    # Simulate the same points in a deck of their own
    set folder [file join [nunsize::scratch_root] nunsize-spot-[pid]]
    file delete -force $folder
    file mkdir $folder
    set values [simulate $folder [deck $device $corner $temp $points] \
        [nunsize::kit::corner_models $corner]]
    set width 1e-5

    puts "spot: $device, corner $corner, $temp C, vds $vds V, vsb $vsb V, gm/ID $gmid /V"
    puts [format "%-6s %-9s %-8s %-13s %-13s %s" L vgs figure table ngspice deviation]
    set pairs {}
    set index 0
    foreach point $points tableFigures $looked {
        incr index
        set simulated [dict create]
        foreach name {id gm gds cgg} {
            set key spot${index}_$name
            if {![dict exists $values $key]} {
                nunsize::fail "spot: ngspice printed no $key (see $folder/ngspice.log)"
            }
            set $name [dict get $values $key]
        }
        foreach name {id gm gds cgg} {
            if {![string is double -strict [set $name]]} {
                nunsize::fail "spot: ngspice printed '[set $name]' for spot${index}_$name"
            }
        }
        dict set simulated id_w [expr {$id / $width}]
        dict set simulated gm_id [expr {$id == 0 ? "none" : $gm / $id}]
        dict set simulated gm_gds [expr {$gds == 0 ? "none" : $gm / $gds}]
        dict set simulated cgg_w [expr {$cgg / $width}]
        foreach name $figures {
            set label "$name at L [dict get $point L]"
            set tableValue [dict get $tableFigures $name]
            set simulatedValue [dict get $simulated $name]
            lappend pairs [list $label $tableValue $simulatedValue]
            set deviation [expr {[string is double -strict $simulatedValue] && $simulatedValue != 0
                ? [format "%+.2f %%" [expr {100.0 * ($tableValue - $simulatedValue) / abs($simulatedValue)}]]
                : "none"}]
            if {[string is double -strict $simulatedValue]} {
                set simulatedValue [format %.5g $simulatedValue]
            }
            puts [format "%-6s %-9.5f %-8s %-13.5g %-13s %s" [dict get $point L] [dict get $point vgs] \
                $name $tableValue $simulatedValue $deviation]
        }
    }

    lassign [compare $pairs $tolerance] worstLabel worst over
    set verdict [expr {[llength $over] == 0 ? "PASS" : "FAIL"}]
    puts [format "spot: worst %.2f %% (%s), limit %.0f %%: %s" [expr {100 * $worst}] $worstLabel \
        [expr {100 * $tolerance}] $verdict]
    if {[llength $over] > 0} {
        puts "spot: over the limit: [join $over {, }]"
        puts "spot: run folder kept in $folder"
        return 0
    }
    file delete -force $folder
    return 1
}
