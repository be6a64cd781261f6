# Table look-up

namespace eval nunsize::table {
    variable keys {temp L vsb vds}

    # Largest change of the current, in %, for a 1 % change of gm/ID at a look-up
    variable sensitivity 20
    variable cache [dict create]

    # Sweeps parsed from each table, by path
    variable curves [dict create]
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

# Return the char command that makes a missing table, or fail naming the kit's
# corners when char cannot make a table of the corner
proc nunsize::table::maker {device corner lengths temps {tables build/char}} {
    set corners [nunsize::kit::table_corners]
    if {![dict exists $corners $corner]} {
        set library [file tail [nunsize::kit::library_path]]
        set sections [nunsize::kit::sections [nunsize::kit::library_path]]
        set reason "is not in the kit"
        if {[dict exists $sections $corner]} {
            set reason "sets [nunsize::kit::random_switch [dict get $sections $corner]], so its models draw random numbers"
        }
        nunsize::usage "corner '$corner' $reason, and nunsize char makes no table of it\
            ($library has [nunsize::kit::describe_corners $corners])"
    }
    set command "nunsize char -device $device -L {$lengths} -corners {$corner} -temp {$temps}"
    if {[file normalize $tables] ne [file normalize build/char]} {
        append command " -tables $tables"
    }
    return $command
}

# Read a table once and keep it; fail on a missing or garbled file
proc nunsize::table::load {tables device corner {lengths {0.5 1 2}} {temps {-40 27 125}}} {
    variable cache
    variable curves
    set path [file join $tables $device $corner.tsv]
    if {![file isfile $path]} {
        try {
            set command [maker $device $corner $lengths $temps $tables]
        } trap {NUNSIZE 2} {message} {
            nunsize::usage "no table $path: $message"
        } trap {NUNSIZE} {message} {
            nunsize::fail "no table $path, and no char command can be named for it: $message"
        }
        nunsize::fail "no table $path; make it with: $command"
    }
    set stamp [list [file mtime $path] [file size $path]]
    if {[dict exists $cache $path] && [dict get $cache $path stamp] eq $stamp} {
        return [dict get $cache $path]
    }
    dict unset curves $path

    # Split off the header lines only; the rows stay one string until checked
    set channel [open $path r]
    fconfigure $channel -translation binary
    set text [string trimright [read $channel] \n]
    close $channel
    set lines {}
    set offset 0
    while {$offset < [string length $text]} {
        set end [string first \n $text $offset]
        if {$end < 0} {
            set end [string length $text]
        }
        set line [string range $text $offset [expr {$end - 1}]]
        lappend lines $line
        set offset [expr {$end + 1}]
        if {[string index $line 0] ne "#"} {
            break
        }
    }
    set data [string range $text $offset end]
    unset text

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
    set rows [expr {$data eq "" ? {} : [split $data \n]}]
    set expected [dict get $table vgsCount]
    foreach name {temp L vsb vds} {
        set expected [expr {$expected * [llength [dict get $table grid $name]]}]
    }
    if {[llength $rows] != $expected} {
        nunsize::fail "$path: garbled table, [llength $rows] rows where its grid needs $expected"
    }

    # Check every row's characters and field count; the rows that a look-up reads
    # are parsed number by number later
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
    return [lindex [curve_entry $table $tempIndex $lengthIndex $vsbIndex $vdsIndex] 0]
}

# Return one sweep's rows, its gm/ID column and the log of its id_w column. Each
# sweep is parsed and checked once and kept until its table is read again.
proc nunsize::table::curve_entry {table tempIndex lengthIndex vsbIndex vdsIndex} {
    variable curves
    set path [dict get $table path]
    set stamp [dict get $table stamp]
    if {![dict exists $curves $path] || [dict get $curves $path stamp] ne $stamp} {
        dict set curves $path [dict create stamp $stamp sweeps [dict create]]
    }
    set key [list $tempIndex $lengthIndex $vsbIndex $vdsIndex]
    if {[dict exists $curves $path sweeps $key]} {
        return [dict get $curves $path sweeps $key]
    }

    set rows [read_curve $table {*}$key]
    set gmids [lmap row $rows {lindex $row 2}]
    set logCurrents [lmap row $rows {expr {log(max([lindex $row 1], 1e-300))}}]
    set entry [list $rows $gmids $logCurrents]
    dict set curves $path sweeps $key $entry
    return $entry
}

# Read the rows of one VGS sweep from a table
proc nunsize::table::read_curve {table tempIndex lengthIndex vsbIndex vdsIndex} {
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
    return [peak [lmap row $rows {lindex $row $gmidColumn}]]
}

# Return the row of the first peak of a gm/ID column, from its top down
proc nunsize::table::peak {gmids} {
    set index [expr {[llength $gmids] - 1}]
    while {$index > 0 && [lindex $gmids $index-1] >= [lindex $gmids $index]} {
        incr index -1
    }
    return $index
}

# Return the row where the usable part of a sweep's design branch begins: from
# the peak of gm/ID up, the first row after which a 1 % change of gm/ID moves the
# current by no more than the sensitivity limit. Nearer the peak gm/ID no longer
# sets the current (on the weak-inversion plateau it barely moves over decades).
proc nunsize::table::usable_start {rows} {
    return [first_usable [plain_sweep $rows]]
}

# Return the usable start of a sweep made by plain_sweep or aligned_sweep
proc nunsize::table::first_usable {sweep} {
    variable sensitivity
    set gmids [dict get $sweep gm_id]
    set index [peak $gmids]
    set last [expr {[llength $gmids] - 1}]
    if {$index < $last} {
        set current [row_current $sweep $index]
    }
    while {$index < $last} {
        set gmid [lindex $gmids $index]
        set nextGmid [lindex $gmids $index+1]
        set nextCurrent [row_current $sweep [expr {$index + 1}]]
        if {$gmid > $nextGmid && $current > 0 && $nextCurrent > 0
                && log($nextCurrent / $current) <= $sensitivity * log($gmid / $nextGmid)} {
            break
        }
        set current $nextCurrent
        incr index
    }
    return $index
}

# Return the figures of one sweep at a gm/ID, on the usable part of its branch
proc nunsize::table::solve {sweep gmid device} {
    variable sensitivity
    set gmids [dict get $sweep gm_id]
    set vgs [dict get $sweep vgs]
    set count [llength $gmids]
    set start [first_usable $sweep]
    set top [lindex $gmids $start]
    if {$gmid > $top} {
        nunsize::usage [format "gm/ID %s /V is above %.5g /V, the largest at which gm/ID still sets\
            the current of %s here (vgs %.3g V); above it a 1 %% change of gm/ID moves the current\
            by more than %g %%" $gmid $top $device [lindex $vgs $start] $sensitivity]
    }
    for {set index $start} {$index < $count - 1} {incr index} {
        set high [lindex $gmids $index]
        set low [lindex $gmids $index+1]
        if {$high >= $gmid && $low <= $gmid} {
            break
        }
    }
    if {$index >= $count - 1} {
        nunsize::usage [format "gm/ID %s /V is below the least in the table (%.5g /V at vgs %.3g V)" \
            $gmid [lindex $gmids end] [lindex $vgs end]]
    }

    # Interpolate between the two rows
    set fraction [expr {$high == $low ? 0.0 : ($high - $gmid) / ($high - $low)}]
    set figures [between $sweep $index $fraction]
    dict set figures gm_id [expr {double($gmid)}]
    return $figures
}

# Return the figures of one sweep at a current per width, on its design branch.
# No sensitivity limit applies, because a set current is a legal operating point
# on the weak-inversion plateau too. The current rises along the branch, so the
# two rows around it are found by bisection.
proc nunsize::table::solve_current {sweep current device} {
    set gmids [dict get $sweep gm_id]
    set vgs [dict get $sweep vgs]
    set low [peak $gmids]
    set high [expr {[llength $gmids] - 1}]
    set lowCurrent [row_current $sweep $low]
    set highCurrent [row_current $sweep $high]
    set range [format "the design branch of %s here, which spans %.5g to %.5g A/m (vgs %.3g to %.3g V)" \
        $device $lowCurrent $highCurrent [lindex $vgs $low] [lindex $vgs $high]]
    if {$current < $lowCurrent} {
        nunsize::usage "id_w $current A/m is below $range"
    }
    if {$current > $highCurrent} {
        nunsize::usage "id_w $current A/m is above $range"
    }
    if {$low == $high} {
        nunsize::usage "id_w $current A/m cannot be placed on $range"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        set middleCurrent [row_current $sweep $middle]
        if {$middleCurrent <= $current} {
            set low $middle
            set lowCurrent $middleCurrent
        } else {
            set high $middle
            set highCurrent $middleCurrent
        }
    }

    # Interpolate in log of the current, as blend does
    set fraction [expr {$highCurrent == $lowCurrent ? 0.0 : (log($current) - log(max($lowCurrent, 1e-300)))
        / (log(max($highCurrent, 1e-300)) - log(max($lowCurrent, 1e-300)))}]
    set figures [between $sweep $low $fraction]
    dict set figures id_w [expr {double($current)}]
    return $figures
}

# Return the figures a fraction of the way from one row of a sweep to the next,
# positive ratios in log
proc nunsize::table::between {sweep index fraction} {
    set figures [dict create]
    foreach name [lrange [columns] 4 end] lower [full_row $sweep $index] \
            upper [full_row $sweep [expr {$index + 1}]] {
        dict set figures $name [blend $name [list [list [expr {1.0 - $fraction}] $lower] \
            [list $fraction $upper]]]
    }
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

# Return a sweep to solve from the rows of one grid sweep
proc nunsize::table::plain_sweep {rows} {
    return [dict create rows $rows vgs [lmap row $rows {lindex $row 0}] \
        id_w [lmap row $rows {lindex $row 1}] gm_id [lmap row $rows {lindex $row 2}]]
}

# Return one sweep blended from weighted grid sweeps, each shifted in VGS by its
# threshold first so that the sweeps are blended at equal overdrive. Rows that a
# shifted sweep does not cover are left out at both ends. Only vgs and gm/ID are
# blended for every row here; row_current and full_row blend the other figures
# of a row when a search asks for them.
proc nunsize::table::aligned_sweep {parts step} {
    if {[llength $parts] == 1} {
        return [plain_sweep [lindex $parts 0 1 0]]
    }
    set names [lrange [columns] 4 end]
    set vthColumn [lsearch -exact $names vth]

    # Take each sweep's threshold near its own threshold voltage
    set thresholds {}
    set blended 0.0
    foreach part $parts {
        lassign $part weight entry
        set rows [lindex $entry 0]
        set row [expr {min([llength $rows] - 1, max(0, round([lindex $rows 0 $vthColumn] / $step)))}]
        set threshold [lindex $rows $row $vthColumn]
        lappend thresholds $threshold
        set blended [expr {$blended + $weight * $threshold}]
    }
    set shifts [lmap threshold $thresholds {expr {($threshold - $blended) / $step}}]

    # Find the rows that every shifted sweep covers
    set last [expr {[llength [lindex $parts 0 1 0]] - 1}]
    set first 0
    set final $last
    foreach shift $shifts {
        set offset [expr {int(floor($shift))}]
        set start [expr {max(0, -$offset - 2)}]
        while {$start <= $last && ![covers $start $shift $last]} {
            incr start
        }
        set stop [expr {min($last, $last - $offset + 2)}]
        while {$stop >= 0 && ![covers $stop $shift $last]} {
            incr stop -1
        }
        set first [expr {max($first, $start)}]
        set final [expr {min($final, $stop)}]
    }
    if {$final - $first < 1} {
        nunsize::fail "the grid sweeps around this bias share no range of overdrive"
    }

    # Blend gm/ID one grid sweep at a time, in the steps of blend. A grid row
    # below a position is taken as the row plus the floor of the shift: where
    # rounding puts the position on the next whole row instead, the fraction
    # comes out 1 and the sum is the same to the last bit.
    set indices {}
    for {set index $first} {$index <= $final} {incr index} {
        lappend indices $index
    }
    set gmids [lrepeat [llength $indices] 0.0]
    foreach part $parts shift $shifts {
        lassign $part weight entry
        set column [lindex $entry 1]
        set offset [expr {int(floor($shift))}]
        set from [expr {$first + $offset}]
        set to [expr {$final + $offset}]
        set fractions [lmap index $indices {expr {($index + $shift) - ($index + $offset)}}]

        # Pair the top row with itself
        lappend column [lindex $column end]
        set gmids [lmap sum $gmids fraction $fractions lower [lrange $column $from $to] \
                upper [lrange $column $from+1 $to+1] {
            expr {$sum + $weight * (0.0 + (1.0 - $fraction) * $lower + $fraction * $upper)}
        }]
    }

    set vgs [lmap row [lrange [lindex $parts 0 1 0] $first $final] {lindex $row 0}]
    return [dict create parts $parts shifts $shifts first $first last $last vgs $vgs gm_id $gmids]
}

# Return 1 where a grid sweep shifted by a number of rows covers a row of the blend
proc nunsize::table::covers {index shift last} {
    set position [expr {$index + $shift}]
    set lower [expr {int(floor($position))}]
    return [expr {!($lower < 0 || $lower > $last || ($lower == $last && $position > $lower + 1e-9))}]
}

# Return each grid sweep's weight, its two rows around one row of a blended
# sweep, and the fraction of the way from the lower to the upper
proc nunsize::table::samples {sweep position} {
    set index [expr {[dict get $sweep first] + $position}]
    set last [dict get $sweep last]
    set result {}
    foreach part [dict get $sweep parts] shift [dict get $sweep shifts] {
        set place [expr {$index + $shift}]
        set lower [expr {int(floor($place))}]
        set upper [expr {$lower < $last ? $lower + 1 : $last}]
        lappend result [list [lindex $part 0] [lindex $part 1] $lower $upper [expr {$place - $lower}]]
    }
    return $result
}

# Return id_w of one row of a sweep. The sums of a blended sweep repeat the steps
# of blend exactly, so that they give the same number as full_row.
proc nunsize::table::row_current {sweep position} {
    if {[dict exists $sweep id_w]} {
        return [lindex [dict get $sweep id_w] $position]
    }
    set sum 0.0
    foreach sample [samples $sweep $position] {
        lassign $sample weight entry lower upper fraction
        set logs [lindex $entry 2]
        set value [expr {exp(0.0 + (1.0 - $fraction) * [lindex $logs $lower]
            + $fraction * [lindex $logs $upper])}]
        set sum [expr {$sum + $weight * log($value > 1e-300 ? $value : 1e-300)}]
    }
    return [expr {exp($sum)}]
}

# Return every figure of one row of a sweep, blended as blend does
proc nunsize::table::full_row {sweep position} {
    if {[dict exists $sweep rows]} {
        return [lindex [dict get $sweep rows] $position]
    }
    set logarithmic [lmap name [lrange [columns] 5 end] {expr {$name in {id_w gm_gds ft}}}]
    set sums [lrepeat [llength $logarithmic] 0.0]
    foreach sample [samples $sweep $position] {
        lassign $sample weight entry lower upper fraction
        set rows [lindex $entry 0]
        set sums [lmap sum $sums inLog $logarithmic low [lrange [lindex $rows $lower] 1 end] \
                high [lrange [lindex $rows $upper] 1 end] {
            if {$inLog} {
                set low [expr {log($low > 1e-300 ? $low : 1e-300)}]
                set high [expr {log($high > 1e-300 ? $high : 1e-300)}]
                set value [expr {exp(0.0 + (1.0 - $fraction) * $low + $fraction * $high)}]
                expr {$sum + $weight * log($value > 1e-300 ? $value : 1e-300)}
            } else {
                expr {$sum + $weight * (0.0 + (1.0 - $fraction) * $low + $fraction * $high)}
            }
        }]
    }
    set vgs [lindex [dict get $sweep vgs] $position]
    return [list $vgs {*}[lmap sum $sums inLog $logarithmic {expr {$inLog ? exp($sum) : $sum}}]]
}

# Return the blended sweep of one device at one bias: the grid sweeps around the
# bias, cubic over up to four grid points in each of VDS and VSB, at equal overdrive
proc nunsize::table::sweep_at {tables device corner length temp vds vsb} {
    set table [load $tables $device $corner $length $temp]
    set tempIndex [exact $table temp $temp C]
    set lengthIndex [exact $table L $length um]
    set vsbPairs [stencil $table vsb $vsb V]
    set vdsPairs [stencil $table vds $vds V]
    set parts {}
    foreach vsbPair $vsbPairs {
        foreach vdsPair $vdsPairs {
            lassign $vsbPair vsbIndex vsbWeight
            lassign $vdsPair vdsIndex vdsWeight
            lappend parts [list [expr {$vsbWeight * $vdsWeight}] \
                [curve_entry $table $tempIndex $lengthIndex $vsbIndex $vdsIndex]]
        }
    }
    set step [lindex [dict get $table grid vgs] 2]
    return [aligned_sweep $parts $step]
}

# Return the figures of one device at one bias and gm/ID
proc nunsize::table::point {tables device corner length temp vds vsb gmid} {
    nunsize::kit::device $device
    foreach name {length temp vds vsb gmid} {
        if {![nunsize::finite [set $name]]} {
            nunsize::usage "look-up: $name '[set $name]' is not a finite number"
        }
    }
    return [solve [sweep_at $tables $device $corner $length $temp $vds $vsb] $gmid $device]
}

# Return the figures of one device at one bias and drain current per width (A/m)
proc nunsize::table::at_current {tables device corner length temp vds vsb current} {
    nunsize::kit::device $device
    foreach name {length temp vds vsb} {
        if {![nunsize::finite [set $name]]} {
            nunsize::usage "look-up: $name '[set $name]' is not a finite number"
        }
    }
    if {![nunsize::finite $current]} {
        nunsize::usage "look-up: id_w '$current' is not a finite number"
    }
    if {$current <= 0} {
        nunsize::usage "look-up: id_w must be above 0 A/m, not $current"
    }
    return [solve_current [sweep_at $tables $device $corner $length $temp $vds $vsb] $current $device]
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
