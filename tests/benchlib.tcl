# Helpers of the testbench tests

# Every file that sources this sets root, tests, cases and benches, and its own
# progress procedure, first.

# Return a built file, or fail with the step that makes it
proc built {path} {
    if {![file isfile $path]} {
        error "$path is missing: run make netlist first"
    }
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Make a run folder with the kit's .spiceinit and one thread
proc run_folder {name} {
    global benches
    set init [read_text [built [file join $benches .spiceinit]]]
    set lines [split [string trimright $init \n] \n]
    if {"set num_threads=1" ni $lines} {
        lappend lines "set num_threads=1"
    }
    set folder [makeDirectory $name]
    write_text [file join $folder .spiceinit] [join $lines \n]\n
    return $folder
}

# Copy a built file into a run folder, patched by a case when one is named
proc copy_into {folder path {case ""}} {
    global cases
    set copy [file join $folder [file tail $path]]
    file copy -force [built $path] $copy
    if {$case ne ""} {
        set patchFile [file join $cases $case]
        if {![file isfile $patchFile]} {
            error "$patchFile is missing"
        }
        if {[catch {exec patch --batch --forward --fuzz=0 --no-backup-if-mismatch --silent \
                $copy $patchFile 2>@1} message]} {
            error "$case does not apply to [file tail $path]: $message"
        }
    }
    return $copy
}

# Set the case's lines ".param NAME=0" to the given values
proc set_params {deck values} {
    set lines [split [read_text $deck] \n]
    dict for {name value} $values {
        set hits [lsearch -all -exact $lines ".param $name=0"]
        if {[llength $hits] != 1} {
            error "[file tail $deck]: [llength $hits] lines set $name, not one"
        }
        lset lines [lindex $hits 0] ".param $name=$value"
    }
    write_text $deck [join $lines \n]
}

# Return a number of the bench's .param lines, in seconds or volts
proc deck_time {deck name} {
    if {![regexp -line "^\\.param .*\\m$name=(\[0-9.\]+)(n|u)?\\M" [read_text $deck] -> number unit]} {
        error "[file tail $deck]: no .param $name"
    }
    return [expr {$number * [dict get {n 1e-9 u 1e-6 "" 1} $unit]}]
}

# Interpolate a wave at a time, allowing for the rounding of sums of times
proc value_at {times values time} {
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $time - 1e-15} {
            set t0 [lindex $times $i-1]
            set v0 [lindex $values $i-1]
            set v1 [lindex $values $i]
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    error "time $time is past the end of the run"
}

# Return the sorted device cards of fdota, continuation lines joined
proc block_cards {path} {
    set text [string map [list "\n+" " "] [read_text $path]]
    set cards {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq "fdota"} {
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            return [lsort $cards]
        } elseif {$inside && [string match {[a-z]*} $first]} {
            lappend cards [join $words " "]
        }
    }
    error "$path: no complete .subckt fdota"
}

# Run one deck in its own folder, return its exit status and output
proc ngspice_run {deck} {
    set here [pwd]
    cd [file dirname $deck]
    try {
        set status 0
        if {[catch {exec timeout 600 ngspice -b [file tail $deck] 2>@1} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "ngspice did not run on [file tail $deck]: $output"
            }
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $output {} output
        }
    } finally {
        cd $here
    }
    return [list $status $output]
}

# Return the bench's first Error line, or "". ngspice's own failed
# measures also print Error lines, and their order against the bench's
# echo is not fixed.
proc error_line {output} {
    foreach line [split $output \n] {
        if {[string match Error:* $line] && ![string match "Error: measure *" $line]} {
            return $line
        }
    }
    return ""
}

proc finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

# Return the named figures of a run that must pass, or fail with the end of its log
proc passing_figures {run names} {
    lassign $run status output
    set tail [join [lrange [split [string trimright $output \n] \n] end-5 end] \n]
    if {$status != 0 || [error_line $output] ne ""} {
        error "ngspice exited $status:\n$tail"
    }
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([a-z0-9_]+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    set figures [dict create]
    foreach name $names {
        if {![dict exists $values $name] || ![finite [dict get $values $name]]} {
            error "no number printed for $name:\n$tail"
        }
        dict set figures $name [dict get $values $name]
    }
    return $figures
}

# Describe a run that must fail: its exit and its first Error line
proc failing_run {run} {
    lassign $run status output
    set line [error_line $output]
    progress "exit $status, [expr {$line eq "" ? "no Error line" : $line}]"
    return [list [expr {$status == 0 ? "exit 0" : "exit non-zero"}] $line]
}

# Return the figures out of their bounds, as text
proc out_of_bounds {figures bounds} {
    set misses {}
    foreach {name low high} $bounds {
        set value [dict get $figures $name]
        if {$value < $low || $value > $high} {
            lappend misses "$name = $value, outside $low to $high"
        }
    }
    return $misses
}
