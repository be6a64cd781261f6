# Predictions against simulation

namespace eval nunsize::proof {}

# Read a plan's expect file into a dict of corner to figures
proc nunsize::proof::read_expect {path} {
    if {![file isfile $path]} {
        nunsize::fail "proof: no expect file $path (nunsize plan writes it)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set corners [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set row [string trim $line]
        if {$row eq "" || [string index $row 0] eq "#"} {
            continue
        }
        if {[catch {llength $row} count] || $count != 3 || [lindex $row 0] ne "corner"
                || [catch {dict size [lindex $row 2]}]} {
            nunsize::fail "proof: $path:$number: garbled line, expected corner NAME {FIGURE VALUE ...}"
        }
        dict set corners [lindex $row 1] [lindex $row 2]
    }
    if {[dict size $corners] == 0} {
        nunsize::fail "proof: $path holds no corner"
    }
    return $corners
}

# Read the values that signoff wrote (row,where,value,unit,netlist) into a
# dict of row to corner to value, with the netlist that each row was run on
proc nunsize::proof::read_values {path} {
    if {![file isfile $path]} {
        nunsize::fail "proof: no values file $path (signoff run or signoff sim writes it)"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        nunsize::fail "proof: $path: first line is not row,where,value,unit,netlist"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            nunsize::fail "proof: $path:$number: garbled line, expected five fields: $line"
        }
        lassign $fields row where value unit netlist
        if {![nunsize::finite $value]} {
            nunsize::fail "proof: $path:$number: $row at $where is '$value', not a number"
        }
        if {[dict exists $values $row figures $where]} {
            nunsize::fail "proof: $path:$number: $row at $where is given twice"
        }
        dict set values $row figures $where [expr {double($value)}]
        dict set values $row netlist $netlist
    }
    return $values
}

# Return the corner of the worst value, the least for sense 1 and the
# greatest for sense -1, and the value
proc nunsize::proof::worst {figures sense} {
    set corner ""
    set worst ""
    dict for {name value} $figures {
        if {$corner eq "" || $sense * $value < $sense * $worst} {
            set corner $name
            set worst $value
        }
    }
    return [list $corner $worst]
}

# Hold the predicted figure of a row against the simulated one at the
# corner where the simulation is worst. Return a dict with the corner, both
# figures, the error in percent of the simulated figure, the corners outside
# the tolerance and those a factor of 2 or more apart, and whether it holds.
proc nunsize::proof::hold {expect values rows row tolerance} {
    if {![dict exists $rows $row]} {
        nunsize::fail "proof: the limits have no row $row"
    }
    set record [dict get $rows $row]
    set sense [expr {[dict exists $record min] ? 1 : -1}]
    set figure [lindex [split [dict get $record figure] .] end]
    if {![dict exists $values $row]} {
        nunsize::fail "proof: the values hold no figure of row $row"
    }
    set simulated [dict get $values $row figures]
    set misses {}
    set apart {}
    set errors [dict create]
    dict for {corner value} $simulated {
        if {![dict exists $expect $corner]} {
            nunsize::fail "proof: the expect file has no corner $corner, which the values hold"
        }
        if {![dict exists $expect $corner $figure] || ![nunsize::finite [dict get $expect $corner $figure]]} {
            nunsize::fail "proof: the expect file has no number for $figure at $corner"
        }
        set predicted [dict get $expect $corner $figure]
        if {$value == 0} {
            nunsize::fail "proof: $row is 0 at $corner, so no error can be taken against it"
        }
        set error [expr {100.0 * ($predicted - $value) / abs($value)}]
        dict set errors $corner $error
        if {abs($error) > $tolerance} {
            lappend misses $corner
        }
        if {$predicted <= 0 || $predicted / $value >= 2 || $value / $predicted >= 2} {
            lappend apart $corner
        }
    }
    lassign [worst $simulated $sense] corner value
    set error [dict get $errors $corner]
    return [dict create row $row figure $figure corner $corner simulated $value \
        predicted [dict get $expect $corner $figure] error $error errors $errors misses $misses apart $apart \
        holds [expr {abs($error) <= $tolerance && [llength $apart] == 0}] \
        netlist [dict get $values $row netlist]]
}

# The proof subcommand: hold each row of the plan's prediction against the
# simulated values and print every corner
proc nunsize::proof::command {options} {
    set expect [read_expect [dict get $options -expect]]
    set values [read_values [dict get $options -values]]
    set limits [expr {[dict exists $options -limits] ? [dict get $options -limits] : "signoff/fdota.limits.toml"}]
    set rows [dict get [nunsize::limits::read $limits] rows]
    set tolerance [dict get $options -tolerance]
    if {![nunsize::finite $tolerance] || $tolerance <= 0} {
        nunsize::usage "proof: -tolerance '$tolerance' is not a positive number of percent"
    }
    set holds 1
    foreach row [dict get $options -rows] {
        set result [hold $expect $values $rows $row $tolerance]
        dict with result {}
        puts [format "%-22s %12s %12s %8s" corner predicted simulated error/%]
        dict for {name value} [dict get $values $row figures] {
            puts [format "%-22s %12.4g %12.4g %+8.2f" $name [dict get $expect $name $figure] $value \
                [dict get $errors $name]]
        }
        puts [format "proof: %s (%s, %s netlist): predicted %.4g at %s, the worst simulated corner, against %.4g:\
            %+.2f %%, limit %g %%" $row $figure $netlist $predicted $corner $simulated $error $tolerance]
        if {[llength $misses]} {
            puts "proof: $row: [llength $misses] of [dict size $errors] corners outside $tolerance %: [join $misses {, }]"
        }
        if {[llength $apart]} {
            puts "proof: $row: a factor of 2 or more apart at [join $apart {, }]"
        }
        if {![dict get $result holds]} {
            set holds 0
        }
    }
    puts "proof: [expr {$holds ? "holds" : "does not hold"}]"
    return $holds
}
