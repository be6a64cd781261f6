# Specification limits

package require json

namespace eval nunsize::limits {}

# Read a limits file through Python's tomllib into a dict of corners and rows.
# Each corner holds process, vdd, temp, res and cap (typical passives read as
# nom); each row holds figure, unit, stretch and min or max.
proc nunsize::limits::read {path} {
    if {![file isfile $path]} {
        nunsize::fail "no limits file $path"
    }
    if {[auto_execok python3] eq ""} {
        nunsize::fail "python3 not found on PATH; it reads the limits file"
    }
    set script {import json, sys, tomllib
with open(sys.argv[1], "rb") as handle:
    json.dump(tomllib.load(handle), sys.stdout)}
    if {[catch {exec python3 -c $script $path 2>@1} text]} {
        set lines [lsearch -all -inline -not -exact [split [string trim $text] \n] "child process exited abnormally"]
        nunsize::fail "$path: not a TOML file: [lindex $lines end]"
    }
    if {[catch {json::json2dict $text} data]} {
        nunsize::fail "$path: could not read the JSON of its TOML: $data"
    }
    return [check $path $data]
}

# Check the corners and rows of a read limits file and return them
proc nunsize::limits::check {path data} {
    foreach key {corner spec} {
        if {![dict exists $data $key] || [llength [dict get $data $key]] == 0} {
            nunsize::fail "$path: no \[\[$key\]\] entries"
        }
    }

    set corners [dict create]
    foreach corner [dict get $data corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                nunsize::fail "$path: a corner has no $key"
            }
        }
        set name [dict get $corner name]
        if {[dict exists $corners $name]} {
            nunsize::fail "$path: corner $name is given twice"
        }
        foreach key {vdd temp} {
            if {![nunsize::finite [dict get $corner $key]]} {
                nunsize::fail "$path: corner $name has $key '[dict get $corner $key]'"
            }
        }
        set record [dict create process [dict get $corner process] \
            vdd [expr {double([dict get $corner vdd])}] temp [expr {double([dict get $corner temp])}]]
        foreach key {res cap} {
            set value nom
            if {[dict exists $corner $key]} {
                set value [dict get $corner $key]
            }
            if {$value ni {nom low high}} {
                nunsize::fail "$path: corner $name has $key '$value' (low or high, or none for typical)"
            }
            dict set record $key $value
        }
        dict set corners $name $record
    }

    set rows [dict create]
    foreach row [dict get $data spec] {
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                nunsize::fail "$path: a row has no $key"
            }
        }
        set name [dict get $row name]
        if {[dict exists $rows $name]} {
            nunsize::fail "$path: row $name is given twice"
        }
        set record [dict create figure [dict get $row figure] stretch 0 unit ""]
        if {[dict exists $row unit]} {
            dict set record unit [dict get $row unit]
        }
        if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
            dict set record stretch 1
        }
        set bounds 0
        foreach key {min max} {
            if {[dict exists $row $key]} {
                if {![nunsize::finite [dict get $row $key]]} {
                    nunsize::fail "$path: row $name has $key '[dict get $row $key]'"
                }
                dict set record $key [expr {double([dict get $row $key])}]
                incr bounds
            }
        }
        if {$bounds != 1} {
            nunsize::fail "$path: row $name needs exactly one of min and max"
        }
        dict set rows $name $record
    }
    return [dict create path $path corners $corners rows $rows]
}
