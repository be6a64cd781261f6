# Schematic and testbench writer tests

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
set schematics [concat fdota.sch fdota.sym xschemrc \
    [lmap path [lsort [glob -directory [file join $root xschem] tb_*.sch]] {file tail $path}]]
set benchNames [lmap file $schematics {
    if {![string match tb_*.sch $file]} continue
    file rootname $file
}]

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
    set held [lmap bench $benchNames {
        regexp -line "^emit: \\S+/$bench.sch holds the planned testbench values\$" $checkOutput
    }]
    list $status [expr {$before eq $after}] $checkStatus \
        [regexp -line {^emit: \S+/fdota.sch holds the planned sizes$} $checkOutput] \
        [llength $benchNames] [lsort -unique $held]
} -result {0 1 0 1 7 1}

test emit-1.2 {emit rewrites exactly the changed sizes and testbench value; -check fails before and passes after} -body {
    set folder [copies changed]
    lassign [plan_with changed.sizes {
        M1A {device M1A   {W 96 L 0.5 nf 4}}
        CCA {device CCA   {W 27 L 30.5 MF 1}}
        {testbench cload} {testbench cload 2.5p}
    }] plan
    set before [snapshot $folder]
    lassign [emit $folder $plan -check] firstStatus firstOutput
    puts $firstOutput
    set named [list \
        [regexp -line {^emit: M1A W 40 -> 96 \(\S+/fdota.sch\)$} $firstOutput] \
        [regexp -line {^emit: CCA L 27 -> 30.5 \(\S+/fdota.sch\)$} $firstOutput] \
        [regexp -all -line {^emit: PLAN cload 2p -> 2.5p \(\S+/tb_\w+.sch\)$} $firstOutput]]
    set unchanged [expr {[snapshot $folder] eq $before}]
    lassign [emit $folder $plan] status output
    puts $output
    set words [changed_words $before [snapshot $folder]]
    lassign [emit $folder $plan -check] lastStatus
    list $firstStatus $named $unchanged $status \
        [regexp -line {^emit: wrote \S+/fdota.sch \(42 devices, 2 sizes changed\)$} $output] \
        [regexp -all -line {^emit: wrote \S+/tb_\w+.sch \(2 testbench values, 1 changed\)$} $output] \
        $words $lastStatus
} -result {1 {1 1 7} 1 0 1 7 {{fdota.sch W=40 W=96} {fdota.sch L=27 L=30.5} {tb_cmloop.sch cload=2p cload=2.5p} {tb_cmstep.sch cload=2p cload=2.5p} {tb_dc.sch cload=2p cload=2.5p} {tb_diffloop.sch cload=2p cload=2.5p} {tb_rzsweep.sch cload=2p cload=2.5p} {tb_startup.sch cload=2p cload=2.5p} {tb_step.sch cload=2p cload=2.5p}} 0}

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
        kind     {M1A {devise M1A {W 40 L 0.5 nf 4}}}      "garbled line, 'devise' is neither device nor testbench"
        number   {M1A {device M1A {W 4o L 0.5 nf 4}}}      "M1A: W '4o' is not a positive finite number"
        negative {M1A {device M1A {W 40 L -0.5 nf 4}}}     "M1A: L '-0.5' is not a positive finite number"
        infinite {M1A {device M1A {W Inf L 0.5 nf 4}}}     "M1A: W 'Inf' is not a positive finite number"
        nf       {M1A {device M1A {W 40 L 0.5 nf 2.5}}}    "M1A: nf '2.5' is not a positive integer"
        twice    {end {device M1A {W 40 L 0.5 nf 4}}}      "M1A is sized twice (first on line *)"
        key      {M1A {device M1A {W 40 L 0.5 nf 4 M 2}}}  "M1A: unknown key 'M' (keys: W, L, nf, MF)"
        mf_zero  {CCA {device CCA {W 27 L 27 MF 0}}}       "CCA: MF '0' is not a positive integer"
        mf_half  {CCA {device CCA {W 27 L 27 MF 1.5}}}     "CCA: MF '1.5' is not a positive integer"
        tb_words {{testbench cload} {testbench cload 2p 3p}} "garbled line, a testbench line has 3 words*"
        tb_name  {{testbench cload} {testbench 2load 2p}}  "garbled line, '2load' is not a parameter name"
        tb_value {{testbench cload} {testbench cload 2q}}  "testbench cload: '2q' is not a SPICE number such as 2p or 10u"
        tb_twice {end {testbench cload 3p}}                "testbench value cload is given twice (first on line *)"
        tb_case  {end {testbench CLOAD 3p}}                "testbench value CLOAD is given twice (first on line *)"
        bench    {{testbench cload} {bench tb_dc C1 {value 2p}}} "bench lines are no longer read*run nunsize plan again"
    } {
        lassign [plan_with $name.sizes $edit] plan number
        lassign [emit $folder $plan] status output errors
        lappend results $name $status [string match "*/$name.sizes:$number: $pattern" $errors]
    }
    lappend results [expr {[snapshot $folder] eq $before}]
} -result {words 1 1 kind 1 1 number 1 1 negative 1 1 infinite 1 1 nf 1 1 twice 1 1 key 1 1 mf_zero 1 1 mf_half 1 1 tb_words 1 1 tb_name 1 1 tb_value 1 1 tb_twice 1 1 tb_case 1 1 bench 1 1 1}

test emit-2.5 {a testbench value that the testbenches lack fails, and the device schematic is not written either} -body {
    set folder [copies values]
    lassign [plan_with values.sizes {
        M1A {device M1A {W 96 L 0.5 nf 4}}
        end {testbench vload 1}
    }] plan number
    set before [snapshot $folder]
    lassign [emit $folder $plan] status output errors
    list $status [string match "*/tb_*.sch:*: PLAN lacks vload, which *values.sizes:$number gives (testbench vload 1)" $errors] \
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

test emit-2.7 {MF must match the schematic: a capacitor without it and a transistor with it each fail} -body {
    set folder [copies plates]
    set before [snapshot $folder]
    lassign [plan_with no_mf.sizes {CCB {device CCB {W 27 L 27}}}] plan number
    lassign [emit $folder $plan] lackingStatus output lackingErrors
    lassign [plan_with extra_mf.sizes {M1A {device M1A {W 40 L 0.5 nf 4 MF 2}}}] plan
    lassign [emit $folder $plan] extraStatus output extraErrors
    list $lackingStatus [string match "*no_mf.sizes:$number: CCB has no MF, which it has in */fdota.sch" $lackingErrors] \
        $extraStatus [string match "*/fdota.sch:*: M1A has no MF for the plan's MF 2" $extraErrors] \
        [expr {[snapshot $folder] eq $before}]
} -result {1 1 1 1 1}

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

# The testbenches

# Replace text in a file of a folder, failing when it is not there exactly once
proc edit_file {folder file old new} {
    set path [file join $folder $file]
    set text [read_text $path]
    set first [string first $old $text]
    if {$first < 0 || [string first $old $text [expr {$first + 1}]] >= 0} {
        error "'$old' is not in $path exactly once"
    }
    write_text $path [string map [list $old $new] $text]
}

# Netlist one testbench of a folder with xschem, as make netlist does
proc netlist {folder bench out} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    file mkdir [file join $env(HOME) .xschem] $out
    set deck [file join $out $bench.spice]
    if {[catch {exec xschem -n -s -q -x --rcfile [file join $folder xschemrc] --tcl {set undo_type memory} \
            -o $out -N $bench.spice [file join $folder $bench.sch] 2>@1} message]} {
        error "xschem failed on $bench: $message"
    }
    if {![file isfile $deck] || [file size $deck] == 0} {
        error "xschem wrote no deck for $bench"
    }
    if {[string match "*IS MISSING*" [read_text $deck]]} {
        error "$deck names a missing symbol"
    }
    progress "xschem netlisted $bench"
    return $deck
}

# Return the values that a deck's load capacitors (on outp or outn) and
# reference source (into ibias, its dc value or the last value of its ramp)
# take, each parameter looked up in the deck's .param lines at the top level
proc deck_values {deck} {
    set parameters [dict create]
    set elements {}
    set skip 0
    foreach line [split [read_text $deck] \n] {
        # Skip subcircuits and control blocks
        if {[regexp -nocase {^\.(subckt|control)\M} $line]} {
            set skip 1
            continue
        }
        if {[regexp -nocase {^\.(ends|endc)\M} $line]} {
            set skip 0
            continue
        }
        if {$skip} {
            continue
        }

        # Collect parameters and the elements held
        if {[regexp -nocase {^\.param\s+(.*)$} $line -> rest]} {
            foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $rest] {
                dict lappend parameters [string tolower $name] $value
            }
        } elseif {[regexp -nocase {^(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> name first second value]
                && ($first in {outp outn} || $second in {outp outn})} {
            lappend elements $name $value
        } elseif {[regexp -nocase {^(i\S*)\s+\S+\s+ibias\s+dc\s+(\S+)} $line -> name value]
                || [regexp -nocase {^(i\S*)\s+\S+\s+ibias\s+pwl\(.*\s(\S+)\)} $line -> name value]} {
            lappend elements $name $value
        }
    }

    # Look up each parameter, which must be set once
    set result {}
    foreach {name value} $elements {
        if {[regexp {^\{(\w+)\}$} $value -> parameter]} {
            set given {}
            if {[dict exists $parameters [string tolower $parameter]]} {
                set given [dict get $parameters [string tolower $parameter]]
            }
            if {[llength $given] != 1} {
                set value "$parameter set [llength $given] times"
            } else {
                set value [lindex $given 0]
            }
        }
        lappend result $name $value
    }
    return $result
}

test emit-4.1 {a plan for another load reaches every testbench, one added later too, and every deck takes its values} -body {
    set folder [copies load]
    file copy [file join $folder tb_dc.sch] [file join $folder tb_added.sch]
    lassign [plan_with load.sizes {
        {testbench cload} {testbench cload 5p}
        {testbench iref} {testbench iref 12u}
    }] plan
    lassign [emit $folder $plan] status output
    puts $output
    set out [makeDirectory emit-load-decks]
    set results {}
    foreach bench [lsort [concat $benchNames tb_added]] {
        set named [expr {[regexp -line "^emit: PLAN cload 2p -> 5p \\(\\S+/$bench.sch\\)\$" $output]
            && [regexp -line "^emit: PLAN iref 10u -> 12u \\(\\S+/$bench.sch\\)\$" $output]}]
        lappend results $bench $named [deck_values [netlist $folder $bench $out]]
    }
    lassign [emit $folder $plan -check] checkStatus
    list $status $checkStatus $results
} -result {0 0 {tb_added 1 {C1 5p C2 5p iref 12u} tb_cmloop 1 {C1 5p C2 5p iref 12u} tb_cmstep 1 {C1 5p C2 5p iref 12u} tb_dc 1 {C1 5p C2 5p iref 12u} tb_diffloop 1 {C1 5p C2 5p iref 12u} tb_rzsweep 1 {C1 5p C2 5p iref 12u} tb_startup 1 {C1 5p C2 5p iref 12u} tb_step 1 {C1 5p C2 5p iref 12u}}}

test emit-4.2 {a size and a testbench value changed by hand are named with -check and when emit sets them back} -body {
    set folder [copies hand_changed]
    set committed [snapshot $folder]
    edit_file $folder fdota.sch "name=M11A\nL=1\nW=110\n" "name=M11A\nL=1\nW=85\n"
    edit_file $folder tb_step.sch {.param cload=2p iref=10u} {.param cload=2p iref=11u}
    lassign [emit $folder $hand -check] checkStatus checkOutput
    puts $checkOutput
    lassign [emit $folder $hand] status output
    puts $output
    set lines {}
    foreach text [list $checkOutput $output] {
        lappend lines [regexp -line {^emit: M11A W 85 -> 110 \(\S+/fdota.sch\)$} $text] \
            [regexp -line {^emit: PLAN iref 11u -> 10u \(\S+/tb_step.sch\)$} $text] \
            [llength [regexp -all -line -inline {^emit: \S+ \S+ \S+ -> } $text]]
    }
    list $checkStatus $status $lines [expr {[snapshot $folder] eq $committed}]
} -result {1 0 {1 1 2 1 1 2} 1}

test emit-4.3 {a testbench of the cell without the PLAN block fails and is named; a tb file of another cell is left alone} -body {
    set folder [copies no_block]
    set text [read_text [file join $folder tb_dc.sch]]
    set start [string first "C \{devices/code_shown.sym\} 240 200 0 0 \{name=PLAN" $text]
    if {$start < 0} {
        error "tb_dc.sch has no PLAN block to remove"
    }
    write_text [file join $folder tb_other.sch] [string map {fdota.sym other.sym} [string range $text 0 $start-1]]
    lassign [emit $folder $hand] otherStatus
    write_text [file join $folder tb_added.sch] [string range $text 0 $start-1]
    lassign [plan_with no_block.sizes {M1A {device M1A {W 96 L 0.5 nf 4}}}] plan
    set before [snapshot $folder]
    lassign [emit $folder $plan] status output errors
    list $otherStatus $status [string match "*/tb_added.sch: no PLAN block, which every testbench of fdota needs: *\".param cload=2p iref=10u\"" $errors] \
        [expr {[snapshot $folder] eq $before}]
} -result {0 1 1 1}

test emit-4.4 {a PLAN block that sets a value the plan does not give, lacks one, or shares one fails, and no file changes} -body {
    set folder [copies block]
    set before [snapshot $folder]
    set plain {.param cload=2p iref=10u}
    set results {}
    foreach {name file old new pattern} {
        extra   tb_cmloop.sch {.param cload=2p iref=10u} {.param cload=2p iref=10u vload=1}
            "*/tb_cmloop.sch:*: PLAN sets vload, which *emit_hand.sizes does not give"
        lacking tb_diffloop.sch {.param cload=2p iref=10u} {.param cload=2p}
            "*/tb_diffloop.sch:*: PLAN lacks iref, which *emit_hand.sizes:* gives (testbench iref 10u)"
        twice   tb_dc.sch {.param cload=2p iref=10u} {.param cload=2p iref=10u cload=3p}
            "*/tb_dc.sch:*: PLAN sets cload twice"
        other   tb_dc.sch {value=".param vdd=3.3} {value=".param vdd=3.3 cload=3p}
            "*/tb_dc.sch:*: CONTROL sets cload too, which only PLAN may set"
        line    tb_step.sch {.param cload=2p iref=10u} {.param cload=2p iref=10u
.include extra.spice}
            "*/tb_step.sch:*: PLAN: '.include extra.spice' is not a .param line"
    } {
        set saved [read_text [file join $folder $file]]
        edit_file $folder $file $old $new
        set edited [snapshot $folder]
        lassign [emit $folder $hand] status output errors
        lappend results $name $status [string match $pattern $errors] [expr {[snapshot $folder] eq $edited}]
        write_text [file join $folder $file] $saved
    }
    lappend results [expr {[snapshot $folder] eq $before}]
} -result {extra 1 1 1 lacking 1 1 1 twice 1 1 1 other 1 1 1 line 1 1 1 1}

test emit-4.5 {testbench values with no testbench of the cell in the folder fail} -body {
    set folder [makeDirectory emit-alone]
    file copy -force [file join $root xschem fdota.sch] $folder
    lassign [emit $folder $hand] status output errors
    list $status [string match "*emit_hand.sizes gives testbench values, but no */tb_*.sch places fdota.sym" $errors]
} -result {1 1}

cleanupTests
