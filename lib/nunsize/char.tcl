# Device tables

namespace eval nunsize::char {
    # Bias grid in V, magnitudes for both polarities
    variable vgsStop 3.3
    variable vgsStep 0.02
    variable vdsGrid {0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.5 0.6 0.7 0.8 1 1.25 1.65 2 2.5 3.3}
    variable vsbGrid {0 0.25 0.5 0.75 1 1.5 2}

    # Columns after the keys temp, L, vsb, vds and vgs, with their units
    variable figures {
        id_w A/m  gm_id 1/V  gm_gds 1  gmb_gm 1  vth V  vdsat V  ft Hz
        cgg_w F/m  cgs_w F/m  cgd_w F/m  cdd_w F/m
    }

    # Temperatures that the models are meant for, in C
    variable tempRange {-55 175}
}

# Return the VGS grid as strings
proc nunsize::char::vgs_grid {} {
    variable vgsStop
    variable vgsStep
    set count [expr {round($vgsStop / $vgsStep) + 1}]
    set grid {}
    for {set index 0} {$index < $count} {incr index} {
        lappend grid [format %g [expr {$index * $vgsStep}]]
    }
    return $grid
}

# Check one list option: not empty, no repeats, each item by a check command
proc nunsize::char::list_option {name value check} {
    if {[catch {llength $value} count]} {
        nunsize::usage "char: $name is not a list: $value"
    }
    if {$count == 0} {
        nunsize::usage "char: $name is empty"
    }
    set items {}
    foreach item $value {
        set item [{*}$check $item]
        if {$item in $items} {
            nunsize::usage "char: $name lists $item twice"
        }
        lappend items $item
    }
    return $items
}

proc nunsize::char::check_number {name low high unit item} {
    if {![nunsize::finite $item]} {
        nunsize::usage "char: $name value '$item' is not a finite number"
    }
    if {$item < $low || $item > $high} {
        nunsize::usage "char: $name value $item $unit is outside $low to $high $unit"
    }
    return [format %g $item]
}

proc nunsize::char::check_corner {item} {
    if {![regexp {^[A-Za-z0-9_]+$} $item]} {
        nunsize::usage "char: corner '$item' is not a section name"
    }
    return $item
}

# Check the whole command line, return a dict of plain lists
proc nunsize::char::arguments {options} {
    variable tempRange
    set devices [list_option -device [dict get $options -device] nunsize::char::check_device]

    # Check L against every device asked for
    set lmin 0
    set lmax Inf
    foreach device $devices {
        set record [nunsize::kit::device $device]
        set lmin [expr {max($lmin, [dict get $record lmin])}]
        set lmax [expr {min($lmax, [dict get $record lmax])}]
    }
    set lengths [list_option -L [dict get $options -L] \
        [list nunsize::char::check_number L $lmin $lmax um]]
    set corners [list_option -corners [dict get $options -corners] nunsize::char::check_corner]
    set temps [list_option -temp [dict get $options -temp] \
        [list nunsize::char::check_number temperature {*}$tempRange C]]

    set workers ""
    if {[dict exists $options -j]} {
        set workers [dict get $options -j]
        if {![string is integer -strict $workers] || $workers < 1} {
            nunsize::usage "char: -j takes a whole number of workers of 1 or more, not '$workers'"
        }
    }
    set tables build/char
    if {[dict exists $options -tables]} {
        set tables [dict get $options -tables]
    }
    return [dict create devices $devices lengths $lengths corners $corners temps $temps \
        workers $workers tables $tables plot [dict exists $options -plot]]
}

proc nunsize::char::check_device {item} {
    nunsize::kit::device $item
    return $item
}

# Return the number of cores this process may use
proc nunsize::char::core_count {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Return the ngspice deck of one device at one corner
proc nunsize::char::deck {device corner lengths temps} {
    variable vgsStop
    variable vgsStep
    variable vdsGrid
    variable vsbGrid
    set record [nunsize::kit::device $device]
    set model [dict get $record model]
    set sign [dict get $record polarity]
    set width [expr {$nunsize::kit::unitWidth * 1e-6}]

    set lines [list "nunsize char $device $corner" ".include models.spice" \
        "vg g 0 0" "vd d 0 0" "vb b 0 0"]

    # Place one instance for each L, because alter of L keeps the parsed model bin
    set index 0
    foreach length $lengths {
        incr index
        lappend lines [nunsize::kit::unit_card x$index d g 0 b $device $length]
    }

    lappend lines .control "set wr_singlescale" "set appendwrite" "set numdgt=6"
    set saved {}
    for {set index 1} {$index <= [llength $lengths]} {incr index} {
        foreach parameter {id gm gds gmbs vth vdsat cgg cgs cgd cdd cgso cgdo cgbo capbd} {
            lappend saved "@m.x$index.m$model\[$parameter\]"
        }
    }
    lappend lines "save [join $saved { }]"

    # Sweep VGS inside loops over temperature, VSB and VDS
    set bulk [lmap value $vsbGrid {expr {-$sign * $value}}]
    set drain [lmap value $vdsGrid {expr {$sign * $value}}]
    lappend lines "foreach celsius $temps" \
        "option temp=\$celsius" \
        "foreach vbulk $bulk" \
        "alter vb dc = \$vbulk" \
        "foreach vdrain $drain" \
        "alter vd dc = \$vdrain" \
        "dc vg 0 [expr {$sign * $vgsStop}] [expr {$sign * $vgsStep}]"

    # Turn the device's figures into the table's columns, one file for each L. The
    # ratios add 1e-30 to their divisor because a device far below threshold at a
    # slow cold corner gives a current and a gm of exactly zero.
    for {set index 1} {$index <= [llength $lengths]} {incr index} {
        set m "@m.x$index.m$model"
        set p "l${index}_"
        lappend lines \
            "let ${p}id = abs($m\[id\])" \
            "let ${p}idw = ${p}id / $width" \
            "let ${p}gmid = $m\[gm\] / (${p}id + 1e-30)" \
            "let ${p}gmgds = $m\[gm\] / ($m\[gds\] + 1e-30)" \
            "let ${p}gmbgm = $m\[gmbs\] / ($m\[gm\] + 1e-30)" \
            "let ${p}vth = abs($m\[vth\])" \
            "let ${p}vdsat = abs($m\[vdsat\])" \
            "let ${p}cgg = $m\[cgg\] + $m\[cgso\] + $m\[cgdo\] + $m\[cgbo\]" \
            "let ${p}ft = $m\[gm\] / (2 * pi * ${p}cgg)" \
            "let ${p}cggw = ${p}cgg / $width" \
            "let ${p}cgsw = ($m\[cgso\] - $m\[cgs\]) / $width" \
            "let ${p}cgdw = ($m\[cgdo\] - $m\[cgd\]) / $width" \
            "let ${p}cddw = ($m\[cdd\] + $m\[cgdo\] + $m\[capbd\]) / $width" \
            "wrdata l$index.txt [join [lmap name {idw gmid gmgds gmbgm vth vdsat ft cggw cgsw cgdw cddw} {
                string cat $p $name}] { }]"
    }
    lappend lines "destroy all" end end end quit .endc .end
    return [join $lines \n]\n
}

proc nunsize::char::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Return the header lines of a table
proc nunsize::char::header {device corner lengths temps version} {
    variable vgsStop
    variable vgsStep
    variable vdsGrid
    variable vsbGrid
    variable figures
    set model [dict get [nunsize::kit::device $device] model]
    set units [list temp C L um vsb V vds V vgs V {*}$figures]
    return [list \
        "# nunsize char table" \
        "# device $device $model" \
        "# corner $corner" \
        "# pdk [nunsize::kit::root], section $corner of [nunsize::kit::library_path]" \
        "# ngspice $version" \
        "# unit W = $nunsize::kit::unitWidth um in $nunsize::kit::unitFingers fingers;\
            per-width columns (id_w, c*_w) are per metre of W" \
        "# bias vgs, vds and vsb are magnitudes, source grounded; vth and vdsat are magnitudes" \
        "# capacitances hold the intrinsic, overlap and drain junction parts" \
        "# ratios divide by the figure plus 1e-30, so they read 0 where ngspice gives exactly 0" \
        "# grid temp $temps" \
        "# grid L $lengths" \
        "# grid vsb $vsbGrid" \
        "# grid vds $vdsGrid" \
        "# grid vgs 0 $vgsStop $vgsStep" \
        "# units [join [lmap {name unit} $units {string cat $name : $unit}] { }]" \
        [join [dict keys $units] \t]]
}

# Read one L's output of ngspice into its blocks of rows, each row a tab-joined string
proc nunsize::char::read_output {path blockCount} {
    variable figures
    set vgs [vgs_grid]
    set rowCount [llength $vgs]
    set fieldCount [expr {[dict size $figures] + 1}]
    if {![file isfile $path]} {
        nunsize::fail "ngspice wrote no [file tail $path] in [file dirname $path]"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[llength $lines] != $blockCount * $rowCount} {
        nunsize::fail "$path: [llength $lines] rows, expected $blockCount blocks of $rowCount"
    }

    # Check each row: the sweep value, then exactly the figures, every one a finite number
    set blocks {}
    set rows {}
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        if {[catch {llength $line} count] || $count != $fieldCount
                || [catch {::tcl::mathop::+ {*}$line}] || [string match -nocase *inf* $line]} {
            nunsize::fail "$path:$lineNumber: cannot read this line: [string range $line 0 79]"
        }
        set expected [lindex $vgs [llength $rows]]
        if {abs(abs([lindex $line 0]) - $expected) > 1e-9} {
            nunsize::fail "$path:$lineNumber: sweep value [lindex $line 0] where $expected was expected"
        }
        lappend rows "$expected\t[join [lrange $line 1 end] \t]"
        if {[llength $rows] == $rowCount} {
            lappend blocks $rows
            set rows {}
        }
    }
    return $blocks
}

# Write one table from a finished run folder, return its path
proc nunsize::char::write_table {job version} {
    variable vdsGrid
    variable vsbGrid
    dict with job {}
    set blockCount [expr {[llength $temps] * [llength $vsbGrid] * [llength $vdsGrid]}]
    set blocksByLength {}
    for {set index 1} {$index <= [llength $lengths]} {incr index} {
        lappend blocksByLength [read_output [file join $folder l$index.txt] $blockCount]
    }

    set lines [header $device $corner $lengths $temps $version]
    set tempIndex 0
    foreach temp $temps {
        foreach length $lengths blocks $blocksByLength {
            set sourceIndex 0
            foreach vsb $vsbGrid {
                foreach vds $vdsGrid {
                    set block [expr {($tempIndex * [llength $vsbGrid] + $sourceIndex) \
                        * [llength $vdsGrid] + [lsearch -exact $vdsGrid $vds]}]
                    set prefix "$temp\t$length\t$vsb\t$vds\t"
                    foreach row [lindex $blocks $block] {
                        lappend lines $prefix$row
                    }
                }
                incr sourceIndex
            }
        }
        incr tempIndex
    }
    return [write_file [file join $folder table.tsv] [join $lines \n]\n]
}

# Start one ngspice run in its folder and return its channel
proc nunsize::char::start {job} {
    set here [pwd]
    cd [dict get $job folder]
    try {
        set channel [open |[list ngspice -b deck.spice 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    return $channel
}

# Collect a run's output; at its end record the outcome
proc nunsize::char::collect {key channel} {
    variable state
    append state(log,$key) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    set state(status,$key) $status
    incr state(running) -1
    set state(changed) 1
}

# Return the first error line of a log, or ""
proc nunsize::char::error_line {log} {
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\M|fatal} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# Run every job with at most a given number at once; return the failures
proc nunsize::char::run_jobs {jobs workers version} {
    variable state
    array unset state
    set state(running) 0
    set waiting $jobs
    set channels [dict create]
    set failures {}
    set started [clock milliseconds]

    while {[llength $waiting] > 0 || $state(running) > 0} {
        while {[llength $waiting] > 0 && $state(running) < $workers && [llength $failures] == 0} {
            set job [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            set key [dict get $job key]
            set state(log,$key) ""
            set channel [start $job]
            dict set channels $key [list $channel $job]
            fileevent $channel readable [list nunsize::char::collect $key $channel]
            incr state(running)
            puts "char: started $key"
            flush stdout
        }
        if {[llength $failures] > 0} {
            set waiting {}
        }
        if {$state(running) == 0} {
            break
        }
        vwait nunsize::char::state(changed)

        # Read each finished run into its table
        dict for {key entry} $channels {
            if {![info exists state(status,$key)] || [info exists state(done,$key)]} {
                continue
            }
            set state(done,$key) 1
            lassign $entry channel job
            set log $state(log,$key)
            write_file [file join [dict get $job folder] ngspice.log] $log
            set status $state(status,$key)
            set line [error_line $log]
            if {$status ne "0"} {
                lappend failures "$key: ngspice exited $status\
                    ([expr {$line eq "" ? "see [dict get $job folder]/ngspice.log" : $line}])"
            } elseif {$line ne ""} {
                lappend failures "$key: ngspice reported: $line"
            } elseif {[catch {write_table $job $version} message options]} {
                if {[lindex [dict get $options -errorcode] 0] ne "NUNSIZE"} {
                    return -options $options $message
                }
                lappend failures "$key: $message"
            } else {
                set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
                puts [format "char: finished %s at %.1f s" $key $seconds]
                flush stdout
            }
        }
    }
    return $failures
}

# Move every new table into place, or none: a table that was there is kept aside
# until all have moved, and put back when one move fails
proc nunsize::char::install {jobs tables runRoot} {
    set steps {}
    try {
        foreach job $jobs {
            set target [file join $tables [dict get $job device] [dict get $job corner].tsv]
            set kept [file join $runRoot [dict get $job device]-[dict get $job corner].kept]
            file mkdir [file dirname $target]
            set note ""
            if {[file exists $target]} {
                set note [replaced_grid $target $job]
                file rename -force $target $kept
                lappend steps [list kept $target $kept]
            }
            file rename [file join [dict get $job folder] table.tsv] $target
            lappend steps [list moved $target]
            puts "char: wrote $target$note"
        }
    } trap {POSIX} {message} {
        foreach step [lreverse $steps] {
            lassign $step action target kept
            if {$action eq "moved"} {
                file delete -force $target
            } else {
                file rename -force $kept $target
            }
        }
        nunsize::fail "char: cannot move the tables into $tables ($message); every earlier table\
            was put back and no new one was kept"
    }
}

# Return a note naming the L and temperatures of an old table that a new one drops
proc nunsize::char::replaced_grid {path job} {
    set dropped {}
    if {[catch {open $path r} channel]} {
        return ""
    }
    set header [read $channel 4096]
    close $channel
    foreach {name key} {L lengths temp temps} {
        if {[regexp -line "^# grid $name (.*)\$" $header -> values]} {
            set lost [lmap value $values {
                expr {[lsearch -real [dict get $job $key] $value] < 0 ? $value : [continue]}
            }]
            if {[llength $lost] > 0} {
                lappend dropped "$name [join $lost { }]"
            }
        }
    }
    return [expr {[llength $dropped] > 0 ? " (the table it replaced also held [join $dropped {, }])" : ""}]
}

# Build the tables of a command line; every table lands only when every run worked
proc nunsize::char::command {options} {
    set arguments [arguments $options]
    dict with arguments {}
    if {$workers eq ""} {
        set workers [core_count]
    }

    # Check the kit, the corners, ngspice and the plotter before any run
    set models [dict create]
    foreach corner $corners {
        dict set models $corner [nunsize::kit::corner_models $corner]
    }
    set version [nunsize::kit::ngspice_version]
    if {$plot} {
        nunsize::plot::check $devices $corners $tables
    }

    # Write one run folder for each device and corner
    set runRoot [file join $tables .run-[pid]]
    set jobs {}
    try {
        file mkdir $tables
        file delete -force $runRoot
        foreach device $devices {
            foreach corner $corners {
                set key $device/$corner
                set folder [file join $runRoot $device-$corner]
                file mkdir $folder
                write_file [file join $folder .spiceinit] \
                    "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
                write_file [file join $folder models.spice] [dict get $models $corner]
                write_file [file join $folder deck.spice] [deck $device $corner $lengths $temps]
                lappend jobs [dict create key $key folder $folder device $device corner $corner \
                    lengths $lengths temps $temps]
            }
        }
    } trap {POSIX} {message} {
        nunsize::fail "char: cannot write run folders under $tables: $message"
    }

    puts "char: [llength $jobs] runs on $workers workers, run folders in $runRoot"
    flush stdout
    set failures [run_jobs $jobs $workers $version]
    if {[llength $failures] > 0} {
        set more [expr {[llength $failures] > 1 ? " (and [expr {[llength $failures] - 1}] more)" : ""}]
        nunsize::fail "char: [lindex $failures 0]$more; no table was written"
    }

    install $jobs $tables $runRoot
    file delete -force $runRoot

    if {$plot} {
        nunsize::plot::draw $devices $tables
    }
}
