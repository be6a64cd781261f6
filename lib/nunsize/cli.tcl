# nunsize command line

package require Tcl 8.6

namespace eval nunsize {
    variable subcommands {
        help   {}
        char   {-device -L -corners -temp ?-j? ?-tables? ?-plot?}
        lookup {-device -L -corner -temp -vds -vsb -gmid ?-tables?}
        spot   {-device -corner -temp -vds -vsb -gmid ?-L? ?-tables?}
        plan   {?-sizes? ?-tables? ?-out? ?-schematic? ?-expect?}
        emit   {-xschem ?-check? ?-plan? ?-folder?}
        proof  {-expect -values -rows -tolerance ?-limits?}
        rzsweep {?-corners? ?-worst? ?-points? ?-out? ?-j?}
    }
    variable about {
        help   "print this list"
        char   "sweep a unit device in ngspice and write gm/ID tables under build/char"
        lookup "read one operating point out of a table, by gm/ID"
        spot   "hold table points against a separate ngspice operating point and AC run"
        plan   "size a block from its spec file (plan SPEC ...) and the tables, or predict given sizes"
        emit   "write the planned sizes into the xschem schematic and its testbenches"
        proof  "hold a plan's predicted rows against simulated values at the worst corner"
        rzsweep "sweep Rz of the extracted block from 0.5 to 2/gm2, table and plot of GBW and phase margin"
    }
}

# Raise an error that the command line reports in one line
proc nunsize::fail {message {status 1}} {
    return -code error -errorcode [list NUNSIZE $status] $message
}

# Raise a usage error, which exits 2
proc nunsize::usage {message} {
    fail $message 2
}

# Return 1 for a finite number, 0 for anything else (Inf and NaN included)
proc nunsize::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {![catch {expr {abs($value) < 1e300}} result] && $result}]
}

# Return a folder for scratch runs outside the checkout
proc nunsize::scratch_root {} {
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        return $::env(TMPDIR)
    }
    return /tmp
}

proc nunsize::help_text {} {
    variable subcommands
    variable about
    set lines [list "usage: nunsize SUBCOMMAND ?-option value ...?" "" "subcommands:"]
    dict for {name options} $subcommands {
        lappend lines [format "  %-7s %s" $name [dict get $about $name]]
        if {$options ne ""} {
            lappend lines "          $options"
        }
    }
    lappend lines "" \
        "Lists are Tcl lists, for example -L {0.5 1 2}. Tables are read from and written to" \
        "-tables (default build/char). The kit is \$PDK_ROOT/\$PDK (default /opt/pdk/sky130A)."
    return [join $lines \n]
}

# Parse -name value pairs against a subcommand's option list
proc nunsize::options {subcommand arguments} {
    variable subcommands
    set known {}
    set required {}
    foreach word [dict get $subcommands $subcommand] {
        if {[regexp {^\?(-\S+)\?$} $word -> name]} {
            lappend known $name
        } else {
            lappend known $word
            lappend required $word
        }
    }

    set values [dict create]
    set flags {-plot -check -schematic}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set name [lindex $arguments $index]
        if {$name ni $known} {
            usage "$subcommand: unknown option '$name' (options: [join $known {, }])"
        }
        if {[dict exists $values $name]} {
            usage "$subcommand: option $name given twice"
        }
        if {$name in $flags} {
            dict set values $name 1
            continue
        }
        incr index
        if {$index >= [llength $arguments]} {
            usage "$subcommand: option $name needs a value"
        }
        dict set values $name [lindex $arguments $index]
    }
    foreach name $required {
        if {![dict exists $values $name]} {
            usage "$subcommand: option $name is required"
        }
    }
    return $values
}

# Join the words of a brace group that a shell split, so that -L {0.5 1 2}
# typed at a shell prompt reads as one list. A word that is whole already is
# unwrapped only when it is one brace group.
proc nunsize::regroup {words} {
    set result {}
    set group ""
    foreach word $words {
        if {$group eq ""} {
            if {[string index $word 0] ne "\{"} {
                lappend result $word
            } elseif {[info complete $word]} {
                lappend result [expr {[catch {llength $word} count] || $count != 1 ? $word : [lindex $word 0]}]
            } else {
                set group $word
            }
            continue
        }
        append group " " $word
        if {[info complete $group]} {
            if {[catch {llength $group} count] || $count != 1} {
                usage "cannot read '$group' as one list"
            }
            lappend result [lindex $group 0]
            set group ""
        }
    }
    if {$group ne ""} {
        usage "unbalanced braces in '$group'"
    }
    return $result
}

# Run one command line and return the exit status
proc nunsize::main {arguments} {
    variable subcommands
    if {[catch {regroup $arguments} arguments]} {
        puts stderr "nunsize: $arguments"
        return 2
    }
    set subcommand [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    try {
        switch -- $subcommand {
            "" - help - -h - --help {
                puts [help_text]
            }
            char {
                char::command [options char $rest]
            }
            lookup {
                set figures [table::lookup [options lookup $rest]]
                dict for {name value} $figures {
                    puts [format "%s = %.6g" $name $value]
                }
            }
            spot {
                if {![spot::command [options spot $rest]]} {
                    return 1
                }
            }
            plan {
                if {[llength $rest] == 0 || [string index [lindex $rest 0] 0] eq "-"} {
                    usage "plan: give the spec file first, for example: nunsize plan spec/fdota.tcl"
                }
                plan::command [lindex $rest 0] [options plan [lrange $rest 1 end]]
            }
            emit {
                if {![emit::command [options emit $rest]]} {
                    return 1
                }
            }
            proof {
                if {![proof::command [options proof $rest]]} {
                    return 1
                }
            }
            rzsweep {
                rzsweep::command [options rzsweep $rest]
            }
            default {
                usage "unknown subcommand '$subcommand' (subcommands: [join [dict keys $subcommands] {, }])"
            }
        }
    } trap {NUNSIZE} {message options} {
        puts stderr "nunsize: $message"
        return [lindex [dict get $options -errorcode] 1]
    } on error {message options} {
        puts stderr "nunsize: internal error: $message"
        if {[info exists ::env(NUNSIZE_TRACE)]} {
            puts stderr [dict get $options -errorinfo]
        }
        return 1
    }
    return 0
}
