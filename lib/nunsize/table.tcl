# Table look-up

namespace eval nunsize::table {
    variable keys {temp L vsb vds}
    variable cache [dict create]
}

proc nunsize::table::columns {} {
    return [list {*}$nunsize::table::keys vgs {*}[dict keys $nunsize::char::figures]]
}

# Return a number option, or fail naming it
proc nunsize::table::number {options name} {
    set value [dict get $options $name]
    if {![string is double -strict $value]} {
        nunsize::usage "lookup: $name '$value' is not a number"
    }
    return $value
}

# Return the command that makes a missing table
proc nunsize::table::maker {device corner lengths temps} {
    return "nunsize char -device $device -L {$lengths} -corners {$corner} -temp {$temps}"
}

# Read a table once and keep it; fail on a missing or garbled file
proc nunsize::table::load {tables device corner {lengths {0.5 1 2}} {temps {-40 27 125}}} {
    variable cache
    set path [file join $tables $device $corner.tsv]
    if {![file isfile $path]} {
        nunsize::fail "no table $path; make it with: [maker $device $corner $lengths $temps]"
    }
    set stamp [list [file mtime $path] [file size $path]]
    if {[dict exists $cache $path] && [dict get $cache $path stamp] eq $stamp} {
        return [dict get $cache $path]
    }

    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    # Read the header
    set table [dict create path $path stamp $stamp]
    set index 0
    foreach line $lines {
        if {[string index $line 0] ne "#"} {
            break
        }
        if {[regexp {^# grid (\S+) (.+)$} $line -> name values]} {
            dict set table grid $name $values
        } elseif {[regexp {^# (device|corner) (\S+)} $line -> name value]} {
            dict set table $name $value
        }
        incr index
    }
    if {[lindex $lines $index] ne [join [columns] \t]} {
        nunsize::fail "$path: garbled table, the column line is not [join [columns] { }]"
    }
    foreach name {device corner} expected [list $device $corner] {
        if {![dict exists $table $name] || [dict get $table $name] ne $expected} {
            nunsize::fail "$path: garbled table, its header does not name $name $expected"
        }
    }
    foreach name {temp L vsb vds vgs} {
        if {![dict exists $table grid $name]} {
            nunsize::fail "$path: garbled table, no grid line for $name"
        }
        foreach value [dict get $table grid $name] {
            if {![string is double -strict $value]} {
                nunsize::fail "$path: garbled table, grid $name holds '$value'"
            }
        }
    }
    lassign [dict get $table grid vgs] start stop step
    if {[llength [dict get $table grid vgs]] != 3 || $step <= 0} {
        nunsize::fail "$path: garbled table, grid vgs is not start, stop and step"
    }
    dict set table vgsCount [expr {round(($stop - $start) / $step) + 1}]

    # Check the row count against the grid
    set rows [lrange $lines [expr {$index + 1}] end]
    set expected [dict get $table vgsCount]
    foreach name {temp L vsb vds} {
        set expected [expr {$expected * [llength [dict get $table grid $name]]}]
    }
    if {[llength $rows] != $expected} {
        nunsize::fail "$path: garbled table, [llength $rows] rows where its grid needs $expected"
    }

    # Check every row's characters and field count; the rows that a look-up reads
    # are parsed number by number later
    set data [join $rows \n]
    set tabs [expr {[llength [columns]] - 1}]
    set tabCount [expr {[string length $data] - [string length [string map {\t ""} $data]]}]
    if {![regexp {^[-+0-9.eE\t\n]*$} $data] || $tabCount != $tabs * [llength $rows]} {
        set lineNumber [expr {$index + 2}]
        foreach row $rows {
            if {![regexp {^[-+0-9.eE\t]*$} $row] || [regexp -all \t $row] != $tabs} {
                nunsize::fail "$path:$lineNumber: garbled row: [string range $row 0 79]"
            }
            incr lineNumber
        }
    }
    dict set table rows $rows
    dict set table firstRow [expr {$index + 2}]
    dict set cache $path $table
    return $table
}

# Return the index of a value that must be on the grid
proc nunsize::table::exact {table name value unit} {
    set grid [dict get $table grid $name]
    set index 0
    foreach point $grid {
        if {abs($point - $value) <= 1e-9 * max(1.0, abs($value))} {
            return $index
        }
        incr index
    }
    nunsize::usage "$name $value $unit was not characterised in [dict get $table path]\
        (it has [join $grid {, }] $unit)"
}

# Return index and weight pairs of the grid points around a value: the one point
# that it sits on, or the two around it
proc nunsize::table::bracket {table name value unit} {
    set grid [dict get $table grid $name]
    set last [expr {[llength $grid] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        set point [lindex $grid $index]
        if {abs($point - $value) <= 1e-9} {
            return [list [list $index 1.0]]
        }
        if {$index < $last && $value > $point && $value < [lindex $grid $index+1]} {
            set fraction [expr {($value - $point) / ([lindex $grid $index+1] - $point)}]
            return [list [list $index [expr {1.0 - $fraction}]] [list [expr {$index + 1}] $fraction]]
        }
    }
    nunsize::usage "$name $value $unit is outside the grid of [dict get $table path]\
        ([lindex $grid 0] to [lindex $grid end] $unit)"
}

# Return Lagrange index and weight pairs over up to four grid points around a
# value, two on each side where the grid has them
proc nunsize::table::stencil {table name value unit} {
    set pairs [bracket $table $name $value $unit]
    if {[llength $pairs] == 1} {
        return $pairs
    }
    set grid [dict get $table grid $name]
    set lower [lindex $pairs 0 0]
    set indices {}
    foreach index [list [expr {$lower - 1}] $lower [expr {$lower + 1}] [expr {$lower + 2}]] {
        if {$index >= 0 && $index < [llength $grid]} {
            lappend indices $index
        }
    }
    set result {}
    foreach index $indices {
        set weight 1.0
        foreach other $indices {
            if {$other != $index} {
                set weight [expr {$weight * ($value - [lindex $grid $other]) \
                    / ([lindex $grid $index] - [lindex $grid $other])}]
            }
        }
        lappend result [list $index $weight]
    }
    return $result
}

# Return the rows of one VGS sweep as lists of numbers from vgs on
proc nunsize::table::curve {table tempIndex lengthIndex vsbIndex vdsIndex} {
    set grid [dict get $table grid]
    set count [dict get $table vgsCount]
    set block [expr {(($tempIndex * [llength [dict get $grid L]] + $lengthIndex) \
        * [llength [dict get $grid vsb]] + $vsbIndex) * [llength [dict get $grid vds]] + $vdsIndex}]
    set first [expr {$block * $count}]
    set prefix [list [lindex [dict get $grid temp] $tempIndex] [lindex [dict get $grid L] $lengthIndex] \
        [lindex [dict get $grid vsb] $vsbIndex] [lindex [dict get $grid vds] $vdsIndex]]
    set width [llength [columns]]

    set rows {}
    set lineNumber [expr {[dict get $table firstRow] + $first}]
    foreach row [lrange [dict get $table rows] $first [expr {$first + $count - 1}]] {
        set fields [split $row \t]
        if {[llength $fields] != $width || [lrange $fields 0 3] ne $prefix
                || [catch {::tcl::mathop::+ {*}$fields}]} {
            nunsize::fail "[dict get $table path]:$lineNumber: garbled row: [string range $row 0 79]"
        }
        lappend rows [lrange $fields 4 end]
        incr lineNumber
    }
    return $rows
}

# Return the first row of the design branch of a sweep: from the highest VGS down
# to the first peak of gm/ID. Far below threshold the models give gm/ID above that
# peak again, at currents of no use, so that region is left out.
proc nunsize::table::branch_start {rows} {
    set gmidColumn [lsearch -exact [lrange [columns] 4 end] gm_id]
    set index [expr {[llength $rows] - 1}]
    while {$index > 0 && [lindex $rows $index-1 $gmidColumn] >= [lindex $rows $index $gmidColumn]} {
        incr index -1
    }
    return $index
}

# Return the figures of one sweep at a gm/ID, on its design branch
proc nunsize::table::solve {rows gmid device} {
    set names [lrange [columns] 4 end]
    set gmidColumn [lsearch -exact $names gm_id]
    set count [llength $rows]
    set peak [branch_start $rows]
    set top [lindex $rows $peak $gmidColumn]
    if {$gmid > $top} {
        nunsize::usage [format "gm/ID %s /V is above the largest that %s reaches here\
            (%.4g /V at vgs %.3g V, the top of its branch above threshold)" \
            $gmid $device $top [lindex $rows $peak 0]]
    }
    for {set index $peak} {$index < $count - 1} {incr index} {
        set high [lindex $rows $index $gmidColumn]
        set low [lindex $rows $index+1 $gmidColumn]
        if {$high >= $gmid && $low <= $gmid} {
            break
        }
    }
    if {$index >= $count - 1} {
        nunsize::usage [format "gm/ID %s /V is below the least in the table (%.4g /V at vgs %.3g V)" \
            $gmid [lindex $rows end $gmidColumn] [lindex $rows end 0]]
    }

    # Interpolate between the two sweep points, positive ratios in log
    set fraction [expr {$high == $low ? 0.0 : ($high - $gmid) / ($high - $low)}]
    set figures [dict create]
    foreach name $names lower [lindex $rows $index] upper [lindex $rows $index+1] {
        dict set figures $name [blend $name [list [list [expr {1.0 - $fraction}] $lower] \
            [list $fraction $upper]]]
    }
    dict set figures gm_id [expr {double($gmid)}]
    return $figures
}

# Return a weighted mean of one figure, in log for the figures that span decades
proc nunsize::table::blend {name parts} {
    set logarithmic [expr {$name in {id_w gm_gds ft}}]
    set sum 0.0
    foreach part $parts {
        lassign $part weight value
        if {$logarithmic} {
            set value [expr {log(max($value, 1e-300))}]
        }
        set sum [expr {$sum + $weight * $value}]
    }
    return [expr {$logarithmic ? exp($sum) : $sum}]
}

# Return the figures of one device at one bias and gm/ID. Each grid sweep around
# the bias is solved at the gm/ID first, then the results are blended, because
# at a fixed gm/ID the figures move far less with VDS and VSB than at a fixed VGS.
# The blend is cubic over four grid points in each of VDS and VSB; where an outer
# point does not reach the gm/ID it falls back to the two points around the bias.
proc nunsize::table::point {tables device corner length temp vds vsb gmid} {
    nunsize::kit::device $device
    set table [load $tables $device $corner $length $temp]
    set tempIndex [exact $table temp $temp C]
    set lengthIndex [exact $table L $length um]
    set names [lrange [columns] 4 end]

    set linear [list [bracket $table vsb $vsb V] [bracket $table vds $vds V]]
    set cubic [list [stencil $table vsb $vsb V] [stencil $table vds $vds V]]
    set solved [dict create]
    foreach weights [list $linear $cubic] {
        lassign $weights vsbPairs vdsPairs
        set parts {}
        try {
            foreach vsbPair $vsbPairs {
                foreach vdsPair $vdsPairs {
                    lassign $vsbPair vsbIndex vsbWeight
                    lassign $vdsPair vdsIndex vdsWeight
                    set key $vsbIndex,$vdsIndex
                    if {![dict exists $solved $key]} {
                        set rows [curve $table $tempIndex $lengthIndex $vsbIndex $vdsIndex]
                        dict set solved $key [solve $rows $gmid $device]
                    }
                    lappend parts [list [expr {$vsbWeight * $vdsWeight}] [dict get $solved $key]]
                }
            }
        } trap {NUNSIZE 2} {message options} {
            if {$weights eq $linear} {
                return -options $options $message
            }
            break
        }
        set figures [dict create]
        foreach name $names {
            dict set figures $name [blend $name [lmap part $parts {
                list [lindex $part 0] [dict get [lindex $part 1] $name]
            }]]
        }
    }
    return $figures
}

# The lookup subcommand
proc nunsize::table::lookup {options} {
    set tables build/char
    if {[dict exists $options -tables]} {
        set tables [dict get $options -tables]
    }
    set numbers {}
    foreach name {-L -temp -vds -vsb -gmid} {
        lappend numbers [number $options $name]
    }
    lassign $numbers length temp vds vsb gmid
    if {$gmid <= 0} {
        nunsize::usage "lookup: -gmid must be above 0, not $gmid"
    }
    return [point $tables [dict get $options -device] [dict get $options -corner] \
        $length $temp $vds $vsb $gmid]
}
