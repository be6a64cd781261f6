# Table look-up

namespace eval nunsize::table {
    variable keys {temp L vsb vds}

    # Largest change of the current, in %, for a 1 % change of gm/ID at a look-up
    variable sensitivity 20
    variable cache [dict create]
}

proc nunsize::table::columns {} {
    return [list {*}$nunsize::table::keys vgs {*}[dict keys $nunsize::char::figures]]
}

# Return a number option, or fail naming it
proc nunsize::table::number {options name} {
    set value [dict get $options $name]
    if {![nunsize::finite $value]} {
        nunsize::usage "lookup: $name '$value' is not a finite number"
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
    dict set table vgsStart $start
    dict set table vgsStep $step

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

    # Check each row's keys, its VGS against the grid, and its numbers
    set rows {}
    set lineNumber [expr {[dict get $table firstRow] + $first}]
    set vgs [dict get $table vgsStart]
    set step [dict get $table vgsStep]
    foreach row [lrange [dict get $table rows] $first [expr {$first + $count - 1}]] {
        set fields [split $row \t]
        if {[llength $fields] != $width || [lrange $fields 0 3] ne $prefix
                || [catch {::tcl::mathop::+ {*}$fields} sum] || !($sum > -1e300 && $sum < 1e300)
                || abs([lindex $fields 4] - $vgs) > 1e-6 || [lindex $fields 5] < 0} {
            nunsize::fail "[dict get $table path]:$lineNumber: garbled row: [string range $row 0 79]"
        }
        lappend rows [lrange $fields 4 end]
        incr lineNumber
        set vgs [expr {$vgs + $step}]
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

# Return the row where the usable part of a sweep's design branch begins: from
# the peak of gm/ID up, the first row after which a 1 % change of gm/ID moves the
# current by no more than the sensitivity limit. Nearer the peak gm/ID no longer
# sets the current (on the weak-inversion plateau it barely moves over decades).
proc nunsize::table::usable_start {rows} {
    variable sensitivity
    set index [branch_start $rows]
    set last [expr {[llength $rows] - 1}]
    while {$index < $last} {
        lassign [lrange [lindex $rows $index] 1 2] current gmid
        lassign [lrange [lindex $rows $index+1] 1 2] nextCurrent nextGmid
        if {$gmid > $nextGmid && $current > 0 && $nextCurrent > 0
                && log($nextCurrent / $current) <= $sensitivity * log($gmid / $nextGmid)} {
            break
        }
        incr index
    }
    return $index
}

# Return the figures of one sweep at a gm/ID, on the usable part of its branch
proc nunsize::table::solve {rows gmid device} {
    variable sensitivity
    set names [lrange [columns] 4 end]
    set gmidColumn [lsearch -exact $names gm_id]
    set count [llength $rows]
    set start [usable_start $rows]
    set top [lindex $rows $start $gmidColumn]
    if {$gmid > $top} {
        nunsize::usage [format "gm/ID %s /V is above %.5g /V, the largest at which gm/ID still sets\
            the current of %s here (vgs %.3g V); above it a 1 %% change of gm/ID moves the current\
            by more than %g %%" $gmid $top $device [lindex $rows $start 0] $sensitivity]
    }
    for {set index $start} {$index < $count - 1} {incr index} {
        set high [lindex $rows $index $gmidColumn]
        set low [lindex $rows $index+1 $gmidColumn]
        if {$high >= $gmid && $low <= $gmid} {
            break
        }
    }
    if {$index >= $count - 1} {
        nunsize::usage [format "gm/ID %s /V is below the least in the table (%.5g /V at vgs %.3g V)" \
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

# Return one sweep blended from weighted grid sweeps, each shifted in VGS by its
# threshold first so that the sweeps are blended at equal overdrive. Rows that a
# shifted sweep does not cover are left out at both ends.
proc nunsize::table::aligned_sweep {parts step} {
    if {[llength $parts] == 1} {
        return [lindex $parts 0 1]
    }
    set names [lrange [columns] 4 end]
    set vthColumn [lsearch -exact $names vth]

    # Take each sweep's threshold near its own threshold voltage
    set thresholds {}
    set blended 0.0
    foreach part $parts {
        lassign $part weight rows
        set row [expr {min([llength $rows] - 1, max(0, round([lindex $rows 0 $vthColumn] / $step)))}]
        set threshold [lindex $rows $row $vthColumn]
        lappend thresholds $threshold
        set blended [expr {$blended + $weight * $threshold}]
    }

    set result {}
    set count [llength [lindex $parts 0 1]]
    for {set index 0} {$index < $count} {incr index} {
        set samples {}
        foreach part $parts threshold $thresholds {
            lassign $part weight rows
            set position [expr {$index + ($threshold - $blended) / $step}]
            set lower [expr {int(floor($position))}]
            if {$lower < 0 || $lower > $count - 1 || ($lower == $count - 1 && $position > $lower + 1e-9)} {
                set samples {}
                break
            }
            set upper [expr {min($lower + 1, $count - 1)}]
            set fraction [expr {$position - $lower}]
            lappend samples [list $weight [lindex $rows $lower] [lindex $rows $upper] $fraction]
        }
        if {[llength $samples] == 0} {
            continue
        }
        set values [list [lindex $parts 0 1 $index 0]]
        for {set column 1} {$column < [llength $names]} {incr column} {
            set name [lindex $names $column]
            set blendParts {}
            foreach sample $samples {
                lassign $sample weight lowerRow upperRow fraction
                lappend blendParts [list $weight [blend $name [list \
                    [list [expr {1.0 - $fraction}] [lindex $lowerRow $column]] \
                    [list $fraction [lindex $upperRow $column]]]]]
            }
            lappend values [blend $name $blendParts]
        }
        lappend result $values
    }
    if {[llength $result] < 2} {
        nunsize::fail "the grid sweeps around this bias share no range of overdrive"
    }
    return $result
}

# Return the figures of one device at one bias and gm/ID. The grid sweeps around
# the bias are blended at equal overdrive, cubic over up to four grid points in
# each of VDS and VSB, and the blended sweep is solved at the gm/ID.
proc nunsize::table::point {tables device corner length temp vds vsb gmid} {
    nunsize::kit::device $device
    foreach name {length temp vds vsb gmid} {
        if {![nunsize::finite [set $name]]} {
            nunsize::usage "look-up: $name '[set $name]' is not a finite number"
        }
    }
    set table [load $tables $device $corner $length $temp]
    set tempIndex [exact $table temp $temp C]
    set lengthIndex [exact $table L $length um]
    set parts {}
    foreach vsbPair [stencil $table vsb $vsb V] {
        foreach vdsPair [stencil $table vds $vds V] {
            lassign $vsbPair vsbIndex vsbWeight
            lassign $vdsPair vdsIndex vdsWeight
            lappend parts [list [expr {$vsbWeight * $vdsWeight}] \
                [curve $table $tempIndex $lengthIndex $vsbIndex $vdsIndex]]
        }
    }
    set step [lindex [dict get $table grid vgs] 2]
    return [solve [aligned_sweep $parts $step] $gmid $device]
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
