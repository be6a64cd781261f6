# Schematic size writer tests

package require tcltest 2.5
namespace import ::tcltest::*

# Keep scratch folders out of the checkout when run on its own
if {$::tcltest::testSingleFile} {
    configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] emit-[pid]]
    file mkdir [configure -tmpdir]
}

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases]
set command [file join $root bin nunsize]
set hand [file join $cases emit_hand.sizes]
set schematics {fdota.sch tb_dc.sch tb_diffloop.sch}

proc progress {text} {
    puts "emit: $text"
    flush stdout
}

proc read_text {path} {
    set channel [open $path rb]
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

# Run a program; return exit status, output and error lines
proc run {arguments} {
    set errorFile [file join [configure -tmpdir] stderr-[clock microseconds]]
    set status 0
    if {[catch {exec [info nameofexecutable] {*}$arguments 2> $errorFile} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "[lindex $arguments 0] did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set errors [string trim [read_text $errorFile]]
    file delete $errorFile
    progress "[file tail [lindex $arguments 0]] [join [lrange $arguments 1 end] { }]: exit $status[expr {
        $errors eq "" ? "" : ", $errors"}]"
    return [list $status $output $errors]
}

# Run nunsize emit on the copies in a folder
proc emit {folder plan args} {
    global command
    run [list $command emit -xschem fdota -plan $plan -folder $folder {*}$args]
}

# Copy the committed schematics into a folder of their own, with the hand
# sizes written into the copy of fdota, so that the cases do not follow the plan
proc copies {name} {
    global root schematics hand
    set folder [makeDirectory emit-$name]
    foreach file $schematics {
        file copy -force [file join $root xschem $file] $folder
    }
    lassign [emit $folder $hand] status output errors
    if {$status != 0} {
        error "the hand sizes could not be written into the copy in $folder: $errors"
    }
    return $folder
}

# Return the name and bytes of every file in a folder, hidden ones included
proc snapshot {folder} {
    set result {}
    foreach path [lsort [glob -nocomplain -types f -directory $folder * .*]] {
        lappend result [file tail $path] [read_text $path]
    }
    return $result
}

# Return the words that differ between two texts, line by line, for each file
proc changed_words {before after} {
    set result {}
    dict for {file text} $after {
        set old [split [dict get $before $file] \n]
        set new [split $text \n]
        if {[llength $old] != [llength $new]} {
            lappend result "$file: [llength $old] lines before, [llength $new] after"
            continue
        }
        foreach oldLine $old newLine $new {
            if {$oldLine eq $newLine} {
                continue
            }
            set oldWords [split $oldLine " \{\}"]
            set newWords [split $newLine " \{\}"]
            if {[llength $oldWords] != [llength $newWords]} {
                lappend result [list $file $oldLine $newLine]
                continue
            }
            foreach oldWord $oldWords newWord $newWords {
                if {$oldWord ne $newWord} {
                    lappend result [list $file $oldWord $newWord]
                }
            }
        }
    }
    return $result
}

# Write a plan: the hand sizes with lines replaced or removed. Each edit names
# the line by its first words (a device name alone for a device line), or
# appends with "end". Return the path and the line number of the last edit.
set plans [makeDirectory plans]
proc plan_with {file edits} {
    global hand plans
    set lines [split [string trimright [read_text $hand] \n] \n]
    set number 0
    foreach {key line} $edits {
        if {$key eq "end"} {
            lappend lines $line
            set number [llength $lines]
            continue
        }
        if {[llength $key] == 1} {
            set key [list device $key]
        }
        set leads [lmap candidate $lines {lrange [regexp -all -inline {\S+} $candidate] 0 [llength $key]-1}]
        set index [lsearch -exact $leads $key]
        if {$index < 0} {
            error "$key is not in $hand"
        }
        if {$line eq ""} {
            set lines [lreplace $lines $index $index]
        } else {
            set lines [lreplace $lines $index $index $line]
        }
        set number [expr {$index + 1}]
    }
    return [list [write_text [file join $plans $file] [join $lines \n]\n] $number]
}

# Writing the committed sizes

test emit-1.1 {emit of the hand sizes leaves every schematic as it was, and -check passes} -body {
    set folder [copies hand]
    set before [snapshot $folder]
    lassign [emit $folder $hand] status output
    puts $output
    set after [snapshot $folder]
    lassign [emit $folder $hand -check] checkStatus checkOutput
    puts $checkOutput
    list $status [expr {$before eq $after}] $checkStatus \
        [regexp -line {^emit: \S+/fdota.sch holds the planned sizes$} $checkOutput]
} -result {0 1 0 1}

test emit-1.2 {emit rewrites exactly the changed sizes and bench value; -check fails before and passes after} -body {
    set folder [copies changed]
    lassign [plan_with changed.sizes {
        M1A {device M1A   {W 96 L 0.5 nf 4}}
        CCA {device CCA   {W 27 L 30.5}}
        {bench tb_diffloop C1} {bench tb_diffloop C1 {value 2.5p}}
    }] plan
    set before [snapshot $folder]
    lassign [emit $folder $plan -check] firstStatus firstOutput
    puts $firstOutput
    set named [list \
        [regexp -line {^emit: M1A W is 40 in \S+/fdota.sch, the plan has 96$} $firstOutput] \
        [regexp -line {^emit: CCA L is 27 in \S+/fdota.sch, the plan has 30.5$} $firstOutput] \
        [regexp -line {^emit: C1 value is 2p in \S+/tb_diffloop.sch, the plan has 2.5p$} $firstOutput]]
    set unchanged [expr {[snapshot $folder] eq $before}]
    lassign [emit $folder $plan] status output
    puts $output
    set words [changed_words $before [snapshot $folder]]
    lassign [emit $folder $plan -check] lastStatus
    list $firstStatus $named $unchanged $status \
        [regexp -line {^emit: wrote \S+/fdota.sch \(42 devices, 2 sizes changed\)$} $output] $words $lastStatus
} -result {1 {1 1 1} 1 0 1 {{fdota.sch W=40 W=96} {fdota.sch L=27 L=30.5} {tb_diffloop.sch value=2p value=2.5p}} 0}

test emit-1.3 {a size of 10.0 agrees with W=10 in the schematic} -body {
    set folder [copies numeric]
    lassign [plan_with numeric.sizes {MB1 {device MB1 {W 10.0 L 1.00 nf 2}}}] plan
    set before [snapshot $folder]
    lassign [emit $folder $plan -check] checkStatus
    lassign [emit $folder $plan] status output
    list $checkStatus $status [expr {[snapshot $folder] eq $before}]
} -result {0 0 1}

# Plans that do not fit the schematic

test emit-2.1 {a planned device that the schematic lacks is named, and no file changes} -body {
    set folder [copies lacking]
    lassign [plan_with lacking.sizes {end {device M12A {W 10 L 1 nf 2}}}] plan number
    set before [snapshot $folder]
    lassign [emit $folder $plan] status output errors
    list $status [string match "*lacking.sizes:$number: M12A is not in */fdota.sch" $errors] \
        [expr {[snapshot $folder] eq $before}]
} -result {1 1 1}

test emit-2.2 {a sized device of the schematic that the plan lacks is named, and no file changes} -body {
    set folder [copies unplanned]
    lassign [plan_with unplanned.sizes {M9B {} M1A {device M1A {W 96 L 0.5 nf 4}}}] plan
    set before [snapshot $folder]
    lassign [emit $folder $plan] status output errors
    list $status [string match "*/fdota.sch:*: M9B is sized in the schematic but not in *unplanned.sizes" $errors] \
        [expr {[snapshot $folder] eq $before}]
} -result {1 1 1}

test emit-2.3 {a missing plan names the plan command that makes it} -body {
    set folder [copies missing]
    lassign [emit $folder [file join $folder none.sizes]] status output errors
    list $status [string match "*none.sizes: run nunsize plan spec/fdota.tcl first" $errors]
} -result {1 1}

test emit-2.4 {each garbled line fails with the file and line, and no file changes} -body {
    set folder [copies garbled]
    set before [snapshot $folder]
    set results {}
    foreach {name edit pattern} {
        words    {M1A {device M1A W 40 L 0.5 nf 4}}        "garbled line, a device line has 3 words*"
        kind     {M1A {devise M1A {W 40 L 0.5 nf 4}}}      "garbled line, 'devise' is neither device nor bench"
        number   {M1A {device M1A {W 4o L 0.5 nf 4}}}      "M1A: W '4o' is not a positive finite number"
        negative {M1A {device M1A {W 40 L -0.5 nf 4}}}     "M1A: L '-0.5' is not a positive finite number"
        infinite {M1A {device M1A {W Inf L 0.5 nf 4}}}     "M1A: W 'Inf' is not a positive finite number"
        nf       {M1A {device M1A {W 40 L 0.5 nf 2.5}}}    "M1A: nf '2.5' is not a positive integer"
        twice    {end {device M1A {W 40 L 0.5 nf 4}}}      "M1A is sized twice (first on line *)"
        key      {M1A {device M1A {W 40 L 0.5 nf 4 M 2}}}  "M1A: unknown key 'M' (keys: W, L, nf)"
    } {
        lassign [plan_with $name.sizes $edit] plan number
        lassign [emit $folder $plan] status output errors
        lappend results $name $status [string match "*/$name.sizes:$number: $pattern" $errors]
    }
    lappend results [expr {[snapshot $folder] eq $before}]
} -result {words 1 1 kind 1 1 number 1 1 negative 1 1 infinite 1 1 nf 1 1 twice 1 1 key 1 1 1}

test emit-2.5 {a bench instance that does not exist fails, and the device schematic is not written either} -body {
    set folder [copies bench]
    lassign [plan_with bench.sizes {
        M1A {device M1A {W 96 L 0.5 nf 4}}
        end {bench tb_dc C9 {value 3p}}
    }] plan number
    set before [snapshot $folder]
    lassign [emit $folder $plan] status output errors
    list $status [string match "*bench.sizes:$number: C9 is not in */tb_dc.sch" $errors] \
        [expr {[snapshot $folder] eq $before}]
} -result {1 1 1}

test emit-2.6 {an instance name given twice and a size the instance cannot take each fail} -body {
    set folder [copies structure]
    set text [read_text [file join $folder fdota.sch]]
    write_text [file join $folder fdota.sch] [string map {{name=MB2} {name=MB1}} $text]
    lassign [emit $folder $hand] twiceStatus output twiceErrors
    write_text [file join $folder fdota.sch] $text
    lassign [plan_with width.sizes {RZA {device RZA {W 1.41 L 9}}}] plan
    lassign [emit $folder $plan] keyStatus output keyErrors
    list $twiceStatus [string match "*fdota.sch: instance name MB1 occurs twice (lines * and *)" $twiceErrors] \
        $keyStatus [string match "*fdota.sch:*: RZA has no W for the plan's W 1.41" $keyErrors]
} -result {1 1 1 1}

# The schematic writer

# Copy the writer and the library it reads sizes with into a folder of their own
proc writer_copy {name} {
    global root
    set folder [makeDirectory draw-$name]
    file mkdir [file join $folder xschem]
    file copy -force [file join $root xschem draw_fdota.tcl] [file join $folder xschem]
    file copy -force [file join $root lib] $folder
    return $folder
}

test emit-3.1 {the writer draws from the hand sizes what emit writes into the committed schematic, apart from its first line} -body {
    set folder [writer_copy hand]
    lassign [run [list [file join $folder xschem draw_fdota.tcl] $hand]] status output
    set drawn [split [read_text [file join $folder xschem fdota.sch]] \n]
    set committed [split [read_text [file join [copies writer] fdota.sch]] \n]
    list $status [llength $drawn] [expr {[lrange $drawn 1 end] eq [lrange $committed 1 end]}] \
        [string match "v {xschem version=3.4.7 file_version=1.2 *}" [lindex $drawn 0]]
} -result {0 752 1 1}

test emit-3.2 {the writer fails without sizes, on a device without a size and on a size without a device} -body {
    set folder [writer_copy refused]
    set script [file join $folder xschem draw_fdota.tcl]
    lassign [run [list $script]] bareStatus output bareErrors
    lassign [plan_with no_m0.sizes {M0 {}}] lacking
    lassign [run [list $script $lacking]] lackingStatus output lackingErrors
    lassign [plan_with extra.sizes {end {device MZ {W 1 L 1 nf 1}}}] extra
    lassign [run [list $script $extra]] extraStatus output extraErrors
    list [expr {$bareStatus != 0}] [string match "usage: *draw_fdota.tcl SIZES*" $bareErrors] \
        $lackingStatus [string match "draw_fdota: M0 has no size in *no_m0.sizes" $lackingErrors] \
        $extraStatus [string match "draw_fdota: *extra.sizes sizes MZ, which fdota does not have" $extraErrors] \
        [file exists [file join $folder xschem fdota.sch]]
} -result {1 1 1 1 1 1 0}

cleanupTests
