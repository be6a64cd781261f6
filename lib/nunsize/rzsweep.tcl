# Rz sweep of the extracted block

package require json
package require sha256

namespace eval nunsize::rzsweep {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Inputs, relative to the project's root
    variable paths {
        bench   build/benches/tb_rzsweep.spice
        init    build/benches/.spiceinit
        block   build/signoff/fdota/netlists/fdota.spice
        values  build/signoff/fdota/spec/values.csv
        report  build/signoff/fdota/report.json
        netlist build/netlist/fdota.spice
        expect  build/plan/fdota.expect
        spec    spec/fdota.tcl
        limits  signoff/fdota.limits.toml
    }

    # Rz, and the span of Rz gm2 swept
    variable model sky130_fd_pr__res_high_po_1p41
    variable span {0.5 2.0}

    # Tolerances of the second method: the plan's phase margin in deg, and
    # tb_diffloop's phase margin in deg and GBW in percent
    variable planDegrees 2.0
    variable benchDegrees 0.1
    variable benchPercent 0.5
}

# Return a file's text, or fail naming the step that writes it
proc nunsize::rzsweep::read_text {path step} {
    if {![file isfile $path]} {
        nunsize::fail "rzsweep: $path is missing ($step writes it)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc nunsize::rzsweep::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Return the Rz gm2 of count points spaced evenly on a log scale over the span
proc nunsize::rzsweep::ratios {count} {
    variable span
    lassign $span low high
    if {![string is integer -strict $count] || $count < 7} {
        nunsize::usage "rzsweep: -points '$count' is not a whole number of 7 or more"
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {$low * pow($high / $low, double($index) / ($count - 1))}]
    }
    return $result
}

# Set the L of the two Rz lines of a block netlist to a value, and return the
# new text and the L that both lines had
proc nunsize::rzsweep::set_length {text value what} {
    variable model
    set lines [split $text \n]
    set hits {}
    set index 0
    foreach line $lines {
        if {[lsearch -exact [regexp -all -inline {\S+} $line] $model] >= 0} {
            lappend hits $index
        }
        incr index
    }
    if {[llength $hits] != 2} {
        nunsize::fail "rzsweep: $what has [llength $hits] lines of $model, not the two of Rz"
    }
    set lengths {}
    foreach index $hits {
        set line [lindex $lines $index]
        if {[regsub -nocase {(\sl\s*=\s*)(\S+)} $line "\\1$value" changed] != 1
                || ![regexp -nocase {\sl\s*=\s*(\S+)} $line -> length] || ![nunsize::finite $length]} {
            nunsize::fail "rzsweep: $what: no number for l on the Rz line: $line"
        }
        lappend lengths $length
        lset lines $index $changed
    }
    if {[lindex $lengths 0] != [lindex $lengths 1]} {
        nunsize::fail "rzsweep: $what: the two Rz lines have l = [join $lengths { and }] um"
    }
    return [list [join $lines \n] [lindex $lengths 0]]
}

# Return a corner's model lines: the process section of the kit with the
# parameter and rescap files of its passive extremes
proc nunsize::rzsweep::corner_models {name record} {
    set res [dict get $record res]
    set cap [dict get $record cap]
    set text [nunsize::kit::corner_models [dict get $record process]]
    set rescap [expr {$res eq "nom" && $cap eq "nom" ? "res_typical__cap_typical" : "res_${res}__cap_${cap}"}]
    foreach {old new} [list parameters_res_nom.spice parameters_res_$res.spice \
            parameters_cap_nom.spice parameters_cap_$cap.spice \
            /res_typical__cap_typical. /$rescap. /res_typical__cap_typical__lin. /${rescap}__lin.] {
        if {[string first $old $text] < 0} {
            nunsize::fail "rzsweep: corner $name: the section [dict get $record process] includes no $old"
        }
        set text [string map [list $old $new] $text]
    }
    foreach {- file} [regexp -all -inline -line {^\.include\s+"([^"]+)"} $text] {
        if {![file isfile $file]} {
            nunsize::fail "rzsweep: corner $name needs $file, which the kit lacks"
        }
    }
    return $text
}

# Return the deck that measures Rz alone at each length
proc nunsize::rzsweep::resistor_deck {corner record lengths} {
    variable model
    set lines [list "* Rz at $corner" [corner_models $corner $record] \
        [format ".temp %g" [dict get $record temp]]]
    set prints {}
    set index 0
    foreach length $lengths {
        lappend lines "v$index n$index 0 dc 0.1" "x$index n$index 0 0 $model l=$length mult=1"
        lappend prints "let r$index = 0.1 / (-i(v$index))" "print r$index"
        incr index
    }
    lappend lines .control op {*}$prints .endc .end
    return [join $lines \n]\n
}

# Return the deck of one point: the bench on the corner's models and the
# block copy, with its own models and cells left out, as signoff runs it
proc nunsize::rzsweep::point_deck {bench corner record block length} {
    set lines [list "* tb_rzsweep at $corner, Rz length $length um" [corner_models $corner $record] \
        [format ".temp %g" [dict get $record temp]] ".include \"$block\""]
    set inside 0
    set found [dict create subckt 0 vdd 0 rz_length 0]
    foreach line [lrange [split $bench \n] 1 end] {
        set word [string tolower [lindex [regexp -inline {\S+} $line] 0]]
        if {$inside} {
            set inside [expr {$word ne ".ends"}]
            continue
        }
        if {$word eq ".subckt" && [lindex [regexp -all -inline {\S+} $line] 1] eq "fdota"} {
            set inside 1
            dict incr found subckt
            continue
        }
        if {$word in {.include .lib}} {
            continue
        }
        if {[regexp {^\.param\s+(vdd|rz_length)\s*=\s*\S+\s*$} $line -> name]} {
            dict incr found $name
            set line [format ".param %s=%g" $name [expr {$name eq "vdd" ? [dict get $record vdd] : $length}]]
        }
        lappend lines $line
    }
    dict for {name count} $found {
        if {$count != 1} {
            set what [expr {$name eq "subckt" ? "copies of .subckt fdota" : "lines .param $name="}]
            nunsize::fail "rzsweep: the bench has $count $what, not one"
        }
    }
    return [join $lines \n]
}

# Return the named figures of a run's output. A run that exited non-zero,
# printed an error, or printed a figure garbled, twice or not at all fails.
proc nunsize::rzsweep::figures {output status names what} {
    set lines [split [string trim $output] \n]
    set errors [lsearch -all -inline -regexp -nocase $lines {^\s*error\M}]
    if {$status != 0} {
        nunsize::fail "rzsweep: $what: ngspice exited $status: [lindex [concat $errors [lrange $lines end end]] 0]"
    }
    if {[llength $errors]} {
        nunsize::fail "rzsweep: $what: [lindex $errors 0]"
    }
    set values [dict create]
    foreach line $lines {
        if {![regexp {^\s*(\w+)\s*=} $line -> name] || $name ni $names} {
            continue
        }
        if {![regexp {^\s*\w+\s*=\s*(\S+)\s*$} $line -> value] || ![nunsize::finite $value]} {
            nunsize::fail "rzsweep: $what: garbled figure: $line"
        }
        if {[dict exists $values $name]} {
            nunsize::fail "rzsweep: $what: $name printed twice"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            nunsize::fail "rzsweep: $what: no $name printed"
        }
    }
    return $values
}

# Run ngspice on a deck in its folder and return its output and exit status
proc nunsize::rzsweep::ngspice {deck} {
    set status 0
    if {[catch {exec sh -c {cd "$(dirname "$1")" && exec ngspice -b "$1"} sh $deck 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            nunsize::fail "rzsweep: ngspice did not run on $deck: $output"
        }
        set status [lindex $code 2]
    }
    return [list $output $status]
}

# Return the kit's Rz in ohm at each length, from a deck of the given name
proc nunsize::rzsweep::resistances {folder name corner record lengths} {
    set deck [write_text [file join $folder $name.sp] [resistor_deck $corner $record $lengths]]
    lassign [ngspice $deck] output status
    write_text [file join $folder $name.log] $output
    set names {}
    for {set index 0} {$index < [llength $lengths]} {incr index} {
        lappend names r$index
    }
    set values [figures $output $status $names "Rz deck at $corner"]
    set result {}
    foreach name $names length $lengths {
        set ohm [dict get $values $name]
        if {$ohm <= 0} {
            nunsize::fail "rzsweep: Rz deck at $corner: $ohm ohm at l = $length um"
        }
        lappend result $ohm
    }
    return $result
}

# Return the lengths that give each Rz gm2 on the straight line through two
# measured lengths. Rz is a head and a body, so it is linear in L.
proc nunsize::rzsweep::lengths {fit gm2 ratios} {
    lassign $fit short long shortOhm longOhm
    set slope [expr {($longOhm - $shortOhm) / ($long - $short)}]
    set result {}
    foreach ratio $ratios {
        set length [expr {$short + ($ratio / $gm2 - $shortOhm) / $slope}]
        if {$length <= 0} {
            nunsize::fail [format "rzsweep: Rz gm2 of %.3g needs %.4g ohm, below what Rz has at l = 0" \
                $ratio [expr {$ratio / $gm2}]]
        }
        lappend result [format %.3f $length]
    }
    return $result
}

# Return the least corner of a row in the values of a sign-off run
proc nunsize::rzsweep::worst_corner {path row} {
    read_text $path "make signoff"
    set values [nunsize::proof::read_values $path]
    if {![dict exists $values $row]} {
        nunsize::fail "rzsweep: $path holds no row $row"
    }
    if {[dict get $values $row netlist] ne "layout"} {
        nunsize::fail "rzsweep: $path holds row $row of the [dict get $values $row netlist], not of the layout"
    }
    return [lindex [nunsize::proof::worst [dict get $values $row figures] 1] 0]
}

# Return a corner's figures in a plan's expect file
proc nunsize::rzsweep::expected {path corner} {
    set figures [nunsize::proof::read_expect $path]
    if {![dict exists $figures $corner]} {
        nunsize::fail "rzsweep: $path has no corner $corner"
    }
    set record [dict get $figures $corner]
    foreach name {gm2_us pm_deg gbw_mhz rz_kohm} {
        if {![dict exists $record $name] || ![nunsize::finite [dict get $record $name]]
                || [dict get $record $name] <= 0} {
            nunsize::fail "rzsweep: $path has no positive $name at $corner"
        }
    }
    return $record
}

# Fail unless the sign-off run was made on the block netlist of this build
proc nunsize::rzsweep::same_netlist {report netlist relative} {
    set text [read_text $report "make signoff"]
    if {[catch {json::json2dict $text} data] || ![dict exists $data inputs $relative]} {
        nunsize::fail "rzsweep: $report names no input $relative"
    }
    read_text $netlist "make netlist"
    if {[sha2::sha256 -hex -filename $netlist] ne [dict get $data inputs $relative]} {
        nunsize::fail "rzsweep: the last sign-off run was made on another $relative; run make signoff"
    }
}

# Run shell jobs, width at a time; each writes its exit status to the file status
proc nunsize::rzsweep::run_jobs {folder scripts width} {
    set list [write_text [file join $folder jobs] [join $scripts \n]\n]
    if {[catch {exec xargs -a $list -P $width -n 1 sh 2>@1} message]} {
        nunsize::fail "rzsweep: the jobs did not run: [lindex [split $message \n] 0]"
    }
}

# Write a job script that runs a command, its output to log and its exit
# status to status in a folder
proc nunsize::rzsweep::job {folder command} {
    set script "cd '$folder' || exit 1\n$command > '$folder/log' 2>&1\necho \$? > '$folder/status'\n"
    return [write_text [file join $folder job.sh] $script]
}

# Return a finished job's output and exit status
proc nunsize::rzsweep::job_result {folder} {
    set status [string trim [read_text [file join $folder status] "its job"]]
    if {![string is integer -strict $status]} {
        nunsize::fail "rzsweep: $folder/status holds '$status'"
    }
    return [list [read_text [file join $folder log] "its job"] $status]
}

# Table columns, and the rows of a corner's table
proc nunsize::rzsweep::columns {} {
    return {rz_length_um rz_kohm rz_gm2 gbw_mhz pm_deg planned}
}

proc nunsize::rzsweep::write_table {path rows} {
    set lines [list [join [columns] \t]]
    foreach row [lsort -real -index 0 $rows] {
        lassign $row length ohm ratio gbw pm planned
        lappend lines [format "%s\t%.4f\t%.4f\t%.3f\t%.3f\t%d" $length [expr {$ohm * 1e-3}] $ratio $gbw $pm $planned]
    }
    return [write_text $path [join $lines \n]\n]
}

# Read a table back; a missing, empty or garbled table fails
proc nunsize::rzsweep::read_table {path} {
    if {![file isfile $path]} {
        nunsize::fail "rzsweep: no table $path"
    }
    set lines [split [string trim [read_text $path "rzsweep"]] \n]
    if {[lindex $lines 0] ne [join [columns] \t]} {
        nunsize::fail "rzsweep: $path does not start with the header [join [columns] { }]"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != [llength [columns]] || [lsearch -not [lmap field $fields {nunsize::finite $field}] 1] >= 0} {
            nunsize::fail "rzsweep: $path:$number: garbled row: $line"
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        nunsize::fail "rzsweep: $path holds no row"
    }
    return $rows
}

# Draw phase margin and GBW against Rz gm2 for each corner's table
proc nunsize::rzsweep::plot {tables png title} {
    if {[auto_execok gnuplot] eq ""} {
        nunsize::fail "rzsweep: gnuplot not found on PATH (Debian package gnuplot-nox)"
    }
    if {[dict size $tables] == 0} {
        nunsize::fail "rzsweep: no table to plot"
    }
    dict for {corner path} $tables {
        read_table $path
    }
    set lines [list "set terminal pngcairo size 900,640 font ',9' noenhanced" "set output '$png'" \
        "set datafile separator tab" "set multiplot layout 2,1 title '$title'" "set grid" "set key bottom right" \
        "set logscale x 2" "set xtics (0.5, 0.707, 1, 1.41, 2, 2.83)" "set xlabel 'Rz gm2'"]
    foreach {column label} {5 "phase margin (deg)" 4 "GBW (MHz)"} {
        lappend lines "set ylabel '$label'"
        set plots {}
        set color 1
        dict for {corner path} $tables {
            lappend plots "'$path' skip 1 using 3:$column with linespoints pointtype 7 pointsize 0.6\
                linecolor $color title '$corner'"
            lappend plots "'$path' skip 1 using 3:(\$6 == 1 ? \$$column : 1/0) with points pointtype 6\
                pointsize 2.5 linecolor $color title 'planned Rz at $corner'"
            incr color
        }
        lappend lines "plot [join $plots {, }]"
    }
    lappend lines "unset multiplot"
    set script [write_text [file rootname $png].gp [join $lines \n]\n]
    file delete $png
    if {[catch {exec gnuplot $script 2>@1} message]} {
        nunsize::fail "rzsweep: gnuplot failed on $script: [lindex [split $message \n] 0]"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        nunsize::fail "rzsweep: gnuplot wrote no $png"
    }
    puts "rzsweep: wrote $png"
}

# Return the commit of the checkout, marked when the tree differs from it
proc nunsize::rzsweep::commit {} {
    variable root
    if {[catch {exec git -C $root describe --always --dirty --abbrev=7} commit]} {
        return "an unknown commit"
    }
    return "commit $commit"
}

# Return one comparison as a line and whether it holds
proc nunsize::rzsweep::compare {what ours theirs unit limit} {
    set apart [expr {$unit eq "%" ? 100.0 * ($ours - $theirs) / $theirs : $ours - $theirs}]
    set holds [expr {abs($apart) <= $limit}]
    set line [format "rzsweep: %-58s sweep %8.3f, other %8.3f, %+.3f %s (limit %g %s): %s" $what $ours $theirs \
        $apart $unit $limit $unit [expr {$holds ? "holds" : "MISS"}]]
    return [list $line $holds]
}

# The rzsweep subcommand
proc nunsize::rzsweep::command {options} {
    variable root
    variable paths
    variable planDegrees
    variable benchDegrees
    variable benchPercent
    set path [dict create]
    dict for {key relative} $paths {
        dict set path $key [file join $root $relative]
    }
    set out [file join $root [expr {[dict exists $options -out] ? [dict get $options -out] : "build/rzsweep"}]]
    set ratios [ratios [expr {[dict exists $options -points] ? [dict get $options -points] : 9}]]
    set width [expr {[dict exists $options -j] ? [dict get $options -j] : [exec nproc]}]
    if {![string is integer -strict $width] || $width < 1} {
        nunsize::usage "rzsweep: -j '$width' is not a whole number of 1 or more"
    }
    if {[auto_execok ngspice] eq ""} {
        nunsize::fail "rzsweep: ngspice not found on PATH"
    }

    # Check the sign-off run and the built decks
    foreach key {block values report} {
        read_text [dict get $path $key] "make signoff"
    }
    foreach key {bench init netlist} {
        read_text [dict get $path $key] "make netlist"
    }
    read_text [dict get $path expect] "make plan"
    same_netlist [dict get $path report] [dict get $path netlist] [dict get $paths netlist]
    set bench [read_text [dict get $path bench] "make netlist"]

    # Pick the corners
    set corners [expr {[dict exists $options -corners] ? [dict get $options -corners] : "tt_3v30_27"}]
    if {[dict exists $options -worst]} {
        set worst [worst_corner [dict get $path values] [dict get $options -worst]]
        puts "rzsweep: the least [dict get $options -worst] of the sign-off run is at $worst"
        if {$worst ni $corners} {
            lappend corners $worst
        }
    }
    set limits [dict get [nunsize::limits::read [dict get $path limits]] corners]
    foreach corner $corners {
        if {![dict exists $limits $corner]} {
            nunsize::fail "rzsweep: [dict get $paths limits] has no corner $corner"
        }
    }

    # Copy the block with Rz at the parameter
    file delete -force $out
    file mkdir $out
    lassign [set_length [read_text [dict get $path block] "make signoff"] "{rz_length}" [dict get $paths block]] \
        text planned
    set block [write_text [file join $out fdota.spice] $text]
    set netlist [read_text [dict get $path netlist] "make netlist"]
    if {[lindex [set_length $netlist $planned [dict get $paths netlist]] 1] != $planned} {
        nunsize::fail "rzsweep: Rz is not $planned um long in [dict get $paths netlist] as in the extracted block"
    }

    # Choose the lengths of each corner and take the kit's Rz at each
    set points [dict create]
    set scripts {}
    set init [dict get $path init]
    foreach corner $corners {
        set record [dict get $limits $corner]
        set figures [expected [dict get $path expect] $corner]
        set gm2 [expr {[dict get $figures gm2_us] * 1e-6}]
        set folder [file join $out $corner]
        set fit [concat 5 20 [resistances $folder fit $corner $record {5 20}]]
        set swept [lengths $fit $gm2 $ratios]
        set lengths [lsort -unique -real [concat $swept $planned]]
        set ohms [resistances $folder resistors $corner $record $lengths]
        puts [format "rzsweep: %s: gm2 %.2f uS (1/gm2 %.4f kohm), %d lengths from %s to %s um, planned %s um" \
            $corner [dict get $figures gm2_us] [expr {1e-3 / $gm2}] [llength $lengths] [lindex $lengths 0] \
            [lindex $lengths end] $planned]
        foreach length $lengths ohm $ohms {
            set run [file join $folder l$length]
            file mkdir $run
            file copy -force $init [file join $run .spiceinit]
            write_text [file join $run run.sp] [point_deck $bench $corner $record $block $length]
            lappend scripts [job $run "ngspice -b run.sp"]
            dict set points $corner $length [dict create run $run ohm $ohm ratio [expr {$ohm * $gm2}] \
                planned [expr {$length == $planned}]]
        }

        # Predict both ends with the plan
        foreach length [list [lindex $swept 0] [lindex $swept end]] {
            if {$length == $planned} {
                continue
            }
            set plan [file join $out plan $corner-l$length]
            file mkdir $plan
            write_text [file join $plan fdota.spice] [lindex [set_length $netlist $length [dict get $paths netlist]] 0]
            set command [list [info nameofexecutable] [file join $root bin nunsize] plan [dict get $path spec] \
                -sizes [file join $plan fdota.spice] -expect [file join $plan fdota.expect]]
            set scripts [linsert $scripts 0 [job $plan "cd '$root' && [join $command { }]"]]
            dict set points $corner $length plan $plan
        }
    }

    # Run every deck and plan
    puts "rzsweep: running [llength $scripts] jobs, $width at a time"
    run_jobs $out $scripts $width

    # Read the figures and write a table for each corner
    set tables [dict create]
    set checks {}
    set values [nunsize::proof::read_values [dict get $path values]]
    foreach corner $corners {
        set rows {}
        puts [format "rzsweep: %-20s %9s %9s %8s %9s %8s" $corner "L/um" Rz/kohm "Rz gm2" GBW/MHz PM/deg]
        dict for {length point} [dict get $points $corner] {
            lassign [job_result [dict get $point run]] output status
            set figures [figures $output $status {gbw_mhz pm_deg rz_length} "tb_rzsweep at $corner, l = $length um"]
            if {abs([dict get $figures rz_length] - $length) > 1e-6 * $length} {
                nunsize::fail "rzsweep: tb_rzsweep at $corner printed rz_length [dict get $figures rz_length], not $length"
            }
            set ohm [dict get $point ohm]
            set ratio [dict get $point ratio]
            set mark [dict get $point planned]
            lappend rows [list $length $ohm $ratio [dict get $figures gbw_mhz] [dict get $figures pm_deg] $mark]
            puts [format "rzsweep: %-20s %9s %9.4f %8.4f %9.3f %8.3f%s" "" $length [expr {$ohm * 1e-3}] $ratio \
                [dict get $figures gbw_mhz] [dict get $figures pm_deg] [expr {$mark ? "  planned" : ""}]]

            # Hold the point against the plan and tb_diffloop
            if {$mark} {
                set expect [expected [dict get $path expect] $corner]
                lappend checks [compare "pm at $corner, planned Rz, against the plan" [dict get $figures pm_deg] \
                    [dict get $expect pm_deg] deg $planDegrees]
                foreach {row figure unit limit} [list pm pm_deg deg $benchDegrees gbw gbw_mhz % $benchPercent] {
                    if {![dict exists $values $row figures $corner]} {
                        nunsize::fail "rzsweep: [dict get $paths values] has no $row at $corner"
                    }
                    lappend checks [compare "$row at $corner, planned Rz, against tb_diffloop" \
                        [dict get $figures $figure] [dict get $values $row figures $corner] $unit $limit]
                }
            }
            if {[dict exists $point plan]} {
                set plan [dict get $point plan]
                lassign [job_result $plan] output status
                if {$status != 0} {
                    nunsize::fail "rzsweep: nunsize plan on $plan/fdota.spice exited $status:\
                        [lindex [split [string trim $output] \n] end]"
                }
                set expect [expected [file join $plan fdota.expect] $corner]
                lappend checks [compare [format "pm at %s, Rz gm2 %.3f, against the plan" $corner $ratio] \
                    [dict get $figures pm_deg] [dict get $expect pm_deg] deg $planDegrees]
            }
        }
        dict set tables $corner [write_table [file join $out $corner.tsv] $rows]
        puts "rzsweep: wrote [dict get $tables $corner]"
    }

    # Draw the plot, then report the second method
    plot $tables [file join $out rzsweep.png] "fdota, tb_rzsweep on the extracted netlist of the last sign-off run,\
        make rzsweep on [commit]"
    set holds 1
    foreach check $checks {
        lassign $check line holds_one
        puts $line
        set holds [expr {$holds && $holds_one}]
    }
    if {!$holds} {
        nunsize::fail "rzsweep: a comparison of the second method misses"
    }
    puts "rzsweep: every comparison holds"
}
