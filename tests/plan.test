# Sizing plan tests

package require tcltest 2.5
namespace import ::tcltest::*

# Keep scratch folders out of the checkout when run on its own
if {$::tcltest::testSingleFile} {
    configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] plan-[pid]]
    file mkdir [configure -tmpdir]
}

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases]
set command [file join $root bin nunsize]
set netlist [file join $cases plan_hand.spice]
set smallLimits [file join $cases plan_small.limits.toml]
lappend auto_path [file join $root lib]
package require nunsize

# Make the scratch folders
set specFolder [makeDirectory specs]
set limitsFolder [makeDirectory limits]
set sizesFolder [makeDirectory sizes]
set deckFolder [makeDirectory decks]


# Run from the root, because a spec names its limits file relative to the
# folder the plan runs in, and the harness does not change folder
set startFolder [pwd]
cd $root

proc progress {text} {
    puts "plan: $text"
    flush stdout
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

# Return the name and bytes of every file in a folder
proc snapshot {folder} {
    set result {}
    foreach path [lsort [glob -nocomplain -types f -directory $folder * .*]] {
        lappend result [file tail $path] [read_text $path]
    }
    return $result
}

# Hold what a channel writes, for the plan runs made in this process
namespace eval capture {
    variable text
    array set text {out "" err ""}
}

proc capture::transform {name command handle args} {
    variable text
    switch -- $command {
        initialize {
            return {initialize finalize write flush}
        }
        write {
            append text($name) [lindex $args 0]
            return ""
        }
        flush {
            return ""
        }
        finalize {
            return
        }
    }
}

# Run nunsize plan in this process, so that the tables and look-ups stay
# cached between runs; return exit status, output and error lines
proc plan {args} {
    set capture::text(out) ""
    set capture::text(err) ""
    flush stdout
    chan push stdout [list capture::transform out]
    chan push stderr [list capture::transform err]
    set start [clock milliseconds]
    try {
        set status [nunsize::main [list plan {*}$args]]
    } finally {
        flush stdout
        flush stderr
        chan pop stderr
        chan pop stdout
    }
    set milliseconds [expr {[clock milliseconds] - $start}]
    set output [encoding convertfrom utf-8 $capture::text(out)]
    set errors [string trim [encoding convertfrom utf-8 $capture::text(err)]]
    set seconds [format %.1f [expr {$milliseconds / 1000.0}]]
    progress "nunsize plan [join $args { }]: exit $status, $seconds s[expr {$errors eq "" ? "" : ", $errors"}]"
    return [list $status $output $errors]
}

# Run a program in a fresh process; return exit status, output and error lines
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
    return [list $status $output $errors]
}

# Return the predicted rows of a plan's output: row to unit, typical, worst, corner, aim, limit, margin
proc rows {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([a-z_]+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(-?[0-9.]+)%$} $line -> row \
                unit typical worst corner aim limit margin]} {
            dict set result $row [dict create unit $unit typical $typical worst $worst corner $corner aim $aim \
                limit $limit margin $margin]
        }
    }
    return $result
}

# Return the typical current in uA of every device in a plan's output
proc currents {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(M\w+)\s+\S+\s+\S+\s+\d+\s+(\S+)$} $line -> name current]} {
            dict set result $name $current
        }
    }
    return $result
}

# Return the typical and least or most value of one labelled figure
proc figure {output label} {
    if {![regexp -line "^[string map {/ \\/} $label]\\s+typical (\\S+)\\s+(?:least|most) +(\\S+)" $output -> typical worst]} {
        error "no $label line in the plan's output"
    }
    return [list $typical $worst]
}

# Write the small spec: the committed spec against the small limits
set text [read_text [file join $root spec fdota.tcl]]
if {![regsub -line {^limits \S+ \{.*\}$} $text \
        "limits $smallLimits {The typical corner and six worst corners of the sign-off limits keep each plan run short.}" text]} {
    error "spec/fdota.tcl has no limits line"
}
set small [write_text [file join $specFolder small.tcl] $text]

# Write a spec: the small spec with statements replaced, removed or appended.
# Each edit names the statement by its first words, or appends with "end".
# Return the path and the line number of the last edit.
proc spec_with {file edits} {
    global small
    set lines [split [string trimright [read_text $small] \n] \n]
    set number 0
    foreach {key line} $edits {
        if {$key eq "end"} {
            lappend lines $line
            set number [llength $lines]
            continue
        }
        set leads [lmap candidate $lines {lrange [regexp -all -inline {\S+} $candidate] 0 [llength $key]-1}]
        set index [lsearch -exact $leads $key]
        if {$index < 0} {
            error "$key is not in $small"
        }
        if {$line eq ""} {
            set lines [lreplace $lines $index $index]
        } else {
            set lines [lreplace $lines $index $index $line]
        }
        set number [expr {$index + 1}]
    }
    return [list [write_text [file join $::specFolder $file] [join $lines \n]\n] $number]
}

# Write the small limits with one row's min or max changed, and a spec that
# reads them; return the spec's path
proc limits_with {name row value} {
    global smallLimits
    set text [read_text $smallLimits]
    if {![regsub "(\nname = \"$row\"\nfigure = \"\[^\"\]*\"\n(?:min|max)) = \[-+0-9.eE\]+\n" $text \
            "\\1 = $value\n" text]} {
        error "row $row has no min or max in $smallLimits"
    }
    set limits [write_text [file join $::limitsFolder $name.toml] $text]
    lassign [spec_with $name.tcl [list limits "limits $limits {The small limits with $row at $value.}"]] path
    return $path
}

# Run a plan whose spec must fail to read; return status, line count and message
proc refused {spec args} {
    lassign [plan $spec -out [file join [configure -tmpdir] refused] {*}$args] status output errors
    list $status [llength [split $errors \n]] $errors
}

# Spec reading

test plan-1.1 {the committed spec reads} -body {
    set spec [nunsize::plan::read_spec spec/fdota.tcl]
    progress "spec/fdota.tcl: load [dict get $spec load], margin [dict get $spec margin],\
        sizes of [join [dict keys [dict get $spec size]] { }]"
    list [dict get $spec limits] [expr {[dict get $spec load] == 2e-12}] [expr {[dict get $spec ibias] == 10e-6}] \
        [expr {[dict get $spec margin] == 0.15}] [expr {[dict get $spec wiring output] == 158e-15}] \
        [dict get $spec pair gmid] [dict get $spec mirror nfet device] [dict keys [dict get $spec size]] \
        [expr {[dict size [dict get $spec reasons]] >= 14}]
} -result {signoff/fdota.limits.toml 1 1 1 1 {10 22} MB1 {ME1A ME1B MCN MCP MSA MSB} 1}

test plan-1.2 {an unknown key is named with its file and line} -body {
    lassign [spec_with unknown.tcl {end {lode 2e-12 {A key that does not exist.}}}] path number
    lassign [refused $path] status lines errors
    list $status $lines [string match "*$path:$number: unknown key 'lode' (keys: limits, load,*" $errors]
} -result {1 1 1}

test plan-1.3 {a spec without load is refused, naming the file} -body {
    lassign [spec_with no_load.tcl {load {}}] path
    lassign [refused $path] status lines errors
    list $status $lines [string match "*$path: no load given" $errors]
} -result {1 1 1}

test plan-1.4 {a garbled number is named with its file and line} -body {
    lassign [spec_with garbled.tcl {load {load 2e-1x2 {The statement of work loads each output with 2 pF.}}}] \
        path number
    lassign [refused $path] status lines errors
    list $status $lines [string match "*$path:$number: load '2e-1x2' is not a positive number" $errors]
} -result {1 1 1}

test plan-1.5 {a statement without its reason is refused, with or without the word} -body {
    lassign [spec_with no_reason.tcl {ibias {ibias 10e-6}}] path number
    lassign [refused $path] status lines errors
    lassign [spec_with empty_reason.tcl {ibias {ibias 10e-6 {}}}] emptyPath emptyNumber
    lassign [refused $emptyPath] emptyStatus emptyLines emptyErrors
    list $status $lines [string match "*$path:$number: ibias takes 1 value and a reason, not 1 word" $errors] \
        $emptyStatus $emptyLines [string match "*$emptyPath:$emptyNumber: ibias has no reason as its last word" \
        $emptyErrors]
} -result {1 1 1 1 1 1}

test plan-1.6 {a statement with a word too many is named with its file and line} -body {
    lassign [spec_with extra_word.tcl {{wiring output} {wiring output 158e-15 0 {Wiring on each output.}}}] \
        path number
    lassign [refused $path] status lines errors
    list $status $lines [string match "*$path:$number: wiring takes 2 values and a reason, not 4 words" $errors]
} -result {1 1 1}

test plan-1.7 {unbalanced braces name the line where the statement starts} -body {
    set line "pair \{L 0.5 nf 8 step 0.5 gmid \{10 22\} \{Short pair for gm.\}"
    lassign [spec_with unbalanced.tcl [list pair $line]] path number
    lassign [refused $path] status lines errors
    list $status $lines \
        [string match "*$path:$number: unbalanced braces or quotes in the statement that starts here" $errors]
} -result {1 1 1}

test plan-1.8 {a missing spec file is named} -body {
    set path [file join [configure -tmpdir] none.tcl]
    lassign [refused $path] status lines errors
    list $status $lines [string match "*no spec file $path" $errors]
} -result {1 1 1}

test plan-1.9 {an unknown field of a dict is named with its file and line} -body {
    lassign [spec_with field.tcl {pair {pair {L 0.5 nf 8 step 0.5 gmid {10 22} wide 3} {Short pair for gm.}}}] \
        path number
    lassign [refused $path] status lines errors
    list $status $lines [string match "*$path:$number: pair has no field 'wide' (fields: L, nf, step, gmid)" $errors]
} -result {1 1 1}

test plan-1.10 {size of a device that the block lacks is named with its file and line} -body {
    lassign [spec_with no_device.tcl {end {size M12A {W 4 L 1 nf 1} {A device that fdota does not have.}}}] \
        path number
    lassign [refused $path] status lines errors
    list $status $lines \
        [string match "*$path:$number: size names 'M12A', which is not a device of the block" $errors]
} -result {1 1 1}

test plan-1.11 {nf 2.5 in a size is named with its file and line} -body {
    lassign [spec_with half_finger.tcl {{size MSA} {size MSA {W 4 L 1 nf 2.5} {Start-up pull-up.}}}] path number
    lassign [refused $path] status lines errors
    list $status $lines [string match "*$path:$number: size nf '2.5' is not a whole number of fingers" $errors]
} -result {1 1 1}

# Return ok or the message of reading a spec
proc read_result {path} {
    if {[catch {nunsize::plan::read_spec $path} message]} {
        return [list error $message]
    }
    return ok
}

test plan-1.12 {each bound of the spec holds just past it: margin, a positive value, fingers and the reason} -body {
    set results {}
    foreach {name key line} {
        margin_1      margin     {margin 1 {Aimed for on every binding row.}}
        margin_0.999  margin     {margin 0.999 {Aimed for on every binding row.}}
        load_0        load       {load 0 {The statement of work loads each output with 2 pF.}}
        load_1e-18    load       {load 1e-18 {The statement of work loads each output with 2 pF.}}
        nf_0          {size MSA} {size MSA {W 4 L 1 nf 0} {Start-up pull-up.}}
        nf_1          {size MSA} {size MSA {W 4 L 1 nf 1} {Start-up pull-up.}}
        reason_ab     ibias      {ibias 10e-6 {ab}}
        reason_abc    ibias      {ibias 10e-6 {abc}}
    } {
        lassign [spec_with $name.tcl [list $key $line]] path
        lappend results $name [lindex [read_result $path] 0]
    }
    set results
} -result {margin_1 error margin_0.999 ok load_0 error load_1e-18 ok nf_0 error nf_1 ok reason_ab error reason_abc ok}

test plan-1.13 {a key given twice is refused, naming the second line} -body {
    lassign [spec_with twice.tcl {end {load 3e-12 {A second load, after the first.}}}] path number
    lassign [read_result $path] outcome message
    progress "$path: $outcome[expr {$message eq "" ? "" : ": $message"}]"
    list $outcome [string match "*$path:$number:*load*twice*" $message]
} -result {error 1}

test plan-1.14 {a limits file that does not exist is named} -body {
    set missing [file join [configure -tmpdir] none.toml]
    lassign [spec_with no_limits.tcl [list limits "limits $missing {A limits file that is not there.}"]] path
    lassign [refused $path] status lines errors
    list $status $lines [string match "*no limits file $missing" $errors]
} -result {1 1 1}

test plan-1.15 {a limits file that is not TOML, one without the slew row and one without the typical corner each fail} -body {
    set folder [makeDirectory bad-limits]
    set text [read_text $smallLimits]
    set results {}
    foreach {name edited pattern} [list \
        garbled [string map {{min = 20} {min = 2O}} $text] "*garbled.toml: not a TOML file: *" \
        no_slew [regsub {\[\[spec\]\]\nname = "slew"[^\[]*} $text ""] "*no_slew.toml has no row slew" \
        no_typical [regsub {\[\[corner\]\]\nname = "tt_3v30_27"[^\[]*} $text ""] \
            "*no_typical.toml has no typical corner (tt, 3.3 V, 27 C, typical passives)"] {
        set limits [write_text [file join $folder $name.toml] $edited]
        lassign [spec_with limits_$name.tcl [list limits "limits $limits {Broken limits.}"]] path
        lassign [refused $path] status lines errors
        lappend results $name $status $lines [string match $pattern $errors]
    }
    set results
} -result {garbled 1 1 1 no_slew 1 1 1 no_typical 1 1 1}

test plan-1.16 {a limits file that is not TOML is named with the line of its fault} -body {
    set folder [makeDirectory toml-line]
    set text [read_text $smallLimits]
    set path [write_text [file join $folder garbled.toml] [string map {{min = 20} {min = 2O}} $text]]
    set line [expr {[llength [split [string range $text 0 [string first {min = 20} $text]] \n]]}]
    lassign [spec_with limits_toml_line.tcl [list limits "limits $path {Broken limits.}"]] spec
    lassign [refused $spec] status lines errors
    list $status $lines [string match "*$path: not a TOML file*line $line*" $errors]
} -result {1 1 1}

test plan-1.17 {a limits row given twice is refused, as a corner given twice is} -body {
    set folder [makeDirectory twice-limits]
    set text [read_text $smallLimits]
    append text "\n\[\[spec\]\]\nname = \"gbw\"\nfigure = \"diffloop.gbw_mhz\"\nmin = 30\nunit = \"MHz\"\n"
    set path [write_text [file join $folder row_twice.toml] $text]
    set outcome ok
    set message ""
    if {[catch {nunsize::limits::read $path} message]} {
        set outcome error
    } else {
        set message "gbw min [dict get $message rows gbw min]"
    }
    progress "$path: $outcome, $message"
    list $outcome [string match "*gbw*twice*" $message]
} -result {error 1}

# Worst corner and margin

test plan-2.1 {worst takes the least value for sense 1, in either order} -body {
    list [nunsize::plan::worst {a {gbw_mhz 30.5} b {gbw_mhz 27.8}} gbw_mhz 1] \
        [nunsize::plan::worst {b {gbw_mhz 27.8} a {gbw_mhz 30.5}} gbw_mhz 1]
} -result {{b 27.8} {b 27.8}}

test plan-2.2 {worst takes the greatest value for sense -1, in either order} -body {
    list [nunsize::plan::worst {a {idd_ua 321.2} b {idd_ua 315.4}} idd_ua -1] \
        [nunsize::plan::worst {b {idd_ua 315.4} a {idd_ua 321.2}} idd_ua -1]
} -result {{a 321.2} {a 321.2}}

test plan-2.3 {worst reads negative values the same way} -body {
    list [nunsize::plan::worst {a {cm_error_mv -5.2} b {cm_error_mv 10.1}} cm_error_mv 1] \
        [nunsize::plan::worst {b {cm_error_mv 10.1} a {cm_error_mv -5.2}} cm_error_mv 1] \
        [nunsize::plan::worst {a {cm_error_mv -5.2} b {cm_error_mv 10.1}} cm_error_mv -1] \
        [nunsize::plan::worst {b {cm_error_mv 10.1} a {cm_error_mv -5.2}} cm_error_mv -1]
} -result {{a -5.2} {a -5.2} {b 10.1} {b 10.1}}

test plan-2.4 {margin_of changes sign just past the limit, for a min row and a max row} -body {
    lmap {value limit sense} {55.001 55 1 54.999 55 1 399.99 400 -1 400.01 400 -1} {
        expr {[nunsize::plan::margin_of $value $limit $sense] > 0 ? "+" : "-"}
    }
} -result {+ - + -}

test plan-2.5 {margin_of is relative to the size of the limit} -body {
    list [format %.4f [nunsize::plan::margin_of 23.0 20.0 1]] [format %.4f [nunsize::plan::margin_of 340.0 400.0 -1]] \
        [format %.4f [nunsize::plan::margin_of -4.0 -5.0 1]]
} -result {0.1500 0.1500 0.2000}

test plan-2.6 {least_margin takes the row with the least margin, in either order, past a stretch row} -body {
    set figures {x {f 11.0 g 95.0 h 0.0} y {f 12.0 g 90.0 h 0.0}}
    set a {figure f sense 1 aim 10.0 limit 8.0 stretch 0}
    set b {figure g sense -1 aim 100.0 limit 120.0 stretch 0}
    set c {figure h sense 1 aim 50.0 limit 40.0 stretch 1}
    set results {}
    foreach aims [list [dict create a $a b $b c $c] [dict create c $c b $b a $a] \
            [dict create a $a b [dict replace $b aim 110.0]] [dict create b [dict replace $b aim 110.0] a $a]] {
        lassign [nunsize::plan::least_margin $aims $figures] least row
        lappend results [format "%.4f %s" $least $row]
    }
    lassign [nunsize::plan::least_margin [dict create a $a b $b] $figures limit] least row
    lappend results [format "%.4f %s" $least $row]
} -result {{0.0500 b} {0.0500 b} {0.1000 a} {0.1000 a} {0.2083 b}}

test plan-2.7 {worst_corners keeps the three worst of each row in either order, and the typical corner} -body {
    set aims {low {figure f sense 1} high {figure g sense -1}}
    set figures {c1 {f 5 g 1} c2 {f 1 g 2} c3 {f 4 g 9} c4 {f 2 g 3} c5 {f 3 g 8} c6 {f 6 g 7}}
    set reversed [dict create]
    foreach name [lreverse [dict keys $figures]] {
        dict set reversed $name [dict get $figures $name]
    }
    list [nunsize::plan::worst_corners [dict create low [dict get $aims low]] $figures typ] \
        [nunsize::plan::worst_corners [dict create low [dict get $aims low]] $reversed typ] \
        [nunsize::plan::worst_corners [dict create high [dict get $aims high]] $figures typ] \
        [nunsize::plan::worst_corners [dict create high [dict get $aims high]] $reversed typ]
} -result {{c2 c4 c5 typ} {c2 c4 c5 typ} {c3 c5 c6 typ} {c3 c5 c6 typ}}

test plan-2.8 {resistor_length takes the longest need over the corners, in either order} -body {
    set passives [nunsize::passive::measure {nom high} {27.0}]
    set state [dict create passives $passives \
        limits {corners {a {res nom temp 27.0} b {res high temp 27.0}}}]
    set longA [nunsize::plan::half_step [nunsize::passive::length $passives rhi nom 27.0 10e3] 1]
    set longB [nunsize::plan::half_step [nunsize::passive::length $passives rhi high 27.0 10e3] 1]
    progress "rhi of 10 kohm: $longA um at nom, $longB um at high"
    list [expr {[nunsize::plan::resistor_length $state rhi {a 10e3 b 5e3}] == $longA}] \
        [expr {[nunsize::plan::resistor_length $state rhi {b 5e3 a 10e3}] == $longA}] \
        [expr {[nunsize::plan::resistor_length $state rhi {a 5e3 b 10e3}] == $longB}] \
        [expr {[nunsize::plan::resistor_length $state rhi {b 10e3 a 5e3}] == $longB}]
} -result {1 1 1 1}

# Tables and kit

# Link every table of build/char into a folder, leaving out the ones named
proc linked_tables {name args} {
    global root
    set folder [makeDirectory $name]
    foreach device {nfet_g5v0d10v5 pfet_g5v0d10v5} {
        file mkdir [file join $folder $device]
        foreach corner {tt ss ff sf fs} {
            if {"$device/$corner" ni $args} {
                file link -symbolic [file join $folder $device $corner.tsv] \
                    [file join $root build char $device $corner.tsv]
            }
        }
    }
    return $folder
}

set noPfetSs [linked_tables tables-no-pfet-ss pfet_g5v0d10v5/ss]

test plan-3.1 {a missing table is named with the char command that makes it} -body {
    lassign [refused $small -tables $noPfetSs] status lines errors
    list $status $lines [string match "*missing table: $noPfetSs/pfet_g5v0d10v5/ss.tsv (make it with:\
        nunsize char -device pfet_g5v0d10v5 -L {0.5 1 2} -corners {ss} -temp {*}*)" $errors]
} -result {1 1 1}

test plan-3.2 {the char command named writes into the -tables folder of the plan} -body {
    lassign [refused $small -tables $noPfetSs] status lines errors
    list $status [string match "*nunsize char -device pfet_g5v0d10v5 * -tables $noPfetSs*" $errors]
} -result {1 1}

test plan-3.3 {a plan with other tables in the same process reads them, not the look-ups of the first} -body {
    set folder [linked_tables tables-swapped nfet_g5v0d10v5/tt]

    # Write the nfet ss table as tt, so that only its header differs
    set text [read_text [file join $root build char nfet_g5v0d10v5 ss.tsv]]
    set at [string first "\n# corner ss\n" $text]
    write_text [file join $folder nfet_g5v0d10v5 tt.tsv] [string replace $text $at [expr {$at + 11}] "\n# corner tt"]
    unset text

    lassign [plan $small -sizes $netlist] status output
    set first [rows $output]
    lassign [plan $small -sizes $netlist -tables $folder] swappedStatus swappedOutput
    set swapped [rows $swappedOutput]
    foreach row {supply_current dc_gain} {
        progress "$row typical: [dict get $first $row typical] with build/char,\
            [dict get $swapped $row typical] with the nfet ss table as tt"
    }
    list $status $swappedStatus [expr {[dict get $first dc_gain typical] != [dict get $swapped dc_gain typical]}]
} -result {0 0 1}

test plan-4.1 {the kit name nokit is refused, naming it} -body {
    set saved [expr {[info exists ::env(PDK)] ? [list $::env(PDK)] : {}}]
    set ::env(PDK) nokit
    try {
        lassign [refused $small] status lines errors
    } finally {
        # Restore the one name, because unsetting the whole env array cuts its link
        # to the environment of the processes that exec starts
        if {$saved eq ""} {
            unset -nocomplain ::env(PDK)
        } else {
            set ::env(PDK) [lindex $saved 0]
        }
    }
    list $status $lines [string match "*PDK nokit not found at */nokit (set PDK_ROOT and PDK)" $errors]
} -result {1 1 1}

# Feasibility of the GBW row

set plans [makeDirectory plans]

test plan-5.1 {a GBW no design reaches is infeasible, naming the row and the best figure} -body {
    set before [snapshot $plans]
    lassign [plan [limits_with gbw_500 gbw 500] -out $plans] status output errors
    set best ""
    set corner ""
    regexp {infeasible: gbw reaches (\S+) at (\S+) against the limit 500; no sizes written} $errors -> best corner
    set ::gbwBest $best
    progress "best GBW $best MHz at $corner"
    list $status [string is double -strict $best] [expr {[snapshot $plans] eq $before}]
} -result {1 1 1}

test plan-5.2 {a GBW limit just inside the best figure plans and writes sizes that read back} -body {
    set limit [format %.4g [expr {0.98 * $::gbwBest}]]
    lassign [plan [limits_with gbw_inside gbw $limit] -out $plans] status output errors
    set gbw [dict get [rows $output] gbw]
    progress "limit $limit MHz: GBW [dict get $gbw worst] MHz at [dict get $gbw corner]"
    set sizes [file join $plans gbw_inside.sizes]
    set written [list [file isfile $sizes] [file isfile [file join $plans gbw_inside.expect]]]

    # Read the sizes back and predict them again
    lassign [plan [limits_with gbw_inside gbw $limit] -sizes $sizes] againStatus againOutput
    set again [dict get [rows $againOutput] gbw]
    list $status $written [expr {[dict get $gbw worst] >= $limit}] $againStatus \
        [expr {[dict get $again worst] == [dict get $gbw worst]}]
} -result {0 {1 1} 1 0 1}

test plan-5.3 {a GBW limit just outside the best figure fails and writes nothing} -body {
    set limit [format %.4g [expr {1.02 * $::gbwBest}]]
    set before [snapshot $plans]
    lassign [plan [limits_with gbw_outside gbw $limit] -out $plans] status output errors
    list $status [string match "*infeasible: gbw reaches * against the limit $limit; no sizes written" $errors] \
        [expr {[snapshot $plans] eq $before}]
} -result {1 1 1}

# Feasibility of the supply current row

test plan-6.1 {a supply current no design stays within is infeasible, naming the least reached} -body {
    set before [snapshot $plans]
    lassign [plan [limits_with supply_100 supply_current 100] -out $plans] status output errors
    set least ""
    set corner ""
    regexp {infeasible: supply_current: .* is (\S+) uA at (\S+) against the limit 100 uA; no sizes written} \
        $errors -> least corner
    set ::supplyLeast $least
    progress "least supply current $least uA at $corner"
    list $status [string is double -strict $least] [expr {[snapshot $plans] eq $before}]
} -result {1 1 1}

test plan-6.2 {a supply current limit just above the least reached plans and writes sizes} -body {
    set limit [format %.5g [expr {1.02 * $::supplyLeast}]]
    lassign [plan [limits_with supply_inside supply_current $limit] -out $plans] status output errors
    list $status [file isfile [file join $plans supply_inside.sizes]]
} -result {0 1}

test plan-6.3 {a supply current limit just below the least reached fails and writes nothing} -body {
    set limit [format %.5g [expr {0.98 * $::supplyLeast}]]
    set before [snapshot $plans]
    lassign [plan [limits_with supply_outside supply_current $limit] -out $plans] status output errors
    list $status [string match "*infeasible: supply_current: *against the limit $limit uA*" $errors] \
        [expr {[snapshot $plans] eq $before}]
} -result {1 1 1}

test plan-6.4 {a plan finds sizes that meet every limit when another plan has shown such sizes} -body {
    set wide [format %.0f [expr {ceil(1.10 * $::supplyLeast)}]]
    set narrow [format %.0f [expr {ceil(1.05 * $::supplyLeast)}]]
    lassign [plan [limits_with supply_wide supply_current $wide] -out $plans] wideStatus wideOutput
    set sizes [file join $plans supply_wide.sizes]

    # Hold those sizes against the tighter limit
    set tight [limits_with supply_narrow supply_current $narrow]
    lassign [plan $tight -sizes $sizes] predictStatus predictOutput
    set margins {}
    dict for {row values} [rows $predictOutput] {
        if {$row ni {dc_gain_stretch offset_sigma}} {
            lappend margins [dict get $values margin]
        }
    }
    set within [expr {[llength $margins] == 5 && [::tcl::mathfunc::min {*}$margins] >= 0
        && [lindex [figure $predictOutput "CMFB range margin"] 1] >= 0
        && [lindex [figure $predictOutput "VDS-VDSAT/mV"] 1] >= 0}]
    progress "sizes planned for $wide uA reach [dict get [rows $predictOutput] supply_current worst] uA,\
        margins [join $margins {, }] % against the $narrow uA limits"

    lassign [plan $tight -out $plans] status output errors
    list $wideStatus $predictStatus $within $status
} -result {0 0 1 0}

# Predictions of given sizes

test plan-7.1 {the hand design of the netlist is predicted within its bands, and nothing is written} -body {
    set out [file join [configure -tmpdir] sizes-out]
    lassign [plan $small -sizes $netlist -out $out] status output
    set predicted [rows $output]
    set pm [dict get $predicted pm]
    set supply [dict get $predicted supply_current typical]
    progress "pm [dict get $pm worst] deg at [dict get $pm corner], supply $supply uA at typical"
    list $status [dict get $pm corner] [expr {[dict get $pm worst] > 50 && [dict get $pm worst] < 80}] \
        [expr {$supply > 220 && $supply < 450}] [file exists $out]
} -result {0 ss_2v97_125_rclow 1 1 0}

# Write a sizes file: the plan's hand sizes with device lines replaced or removed
proc sizes_with {file edits} {
    set lines [split [string trimright [read_text [file join $::cases emit_hand.sizes]] \n] \n]
    set number 0
    foreach {name line} $edits {
        if {$name eq "end"} {
            lappend lines $line
            set number [llength $lines]
            continue
        }
        set index [lsearch -regexp $lines "^device $name\\s"]
        if {$index < 0} {
            error "$name is not in emit_hand.sizes"
        }
        if {$line eq ""} {
            set lines [lreplace $lines $index $index]
        } else {
            set lines [lreplace $lines $index $index $line]
        }
        set number [expr {$index + 1}]
    }
    return [list [write_text [file join $::sizesFolder $file] [join $lines \n]\n] $number]
}

test plan-7.2 {the hand sizes file predicts the same figures as the netlist} -body {
    lassign [plan $small -sizes [file join $cases emit_hand.sizes]] status output
    lassign [plan $small -sizes $netlist] netlistStatus netlistOutput
    list $status $netlistStatus [expr {[rows $output] eq [rows $netlistOutput]}]
} -result {0 0 1}

test plan-7.3 {a sizes file that lacks a device is refused, naming it} -body {
    lassign [sizes_with no_m9b.sizes {M9B {}}] path
    lassign [refused $small -sizes $path] status lines errors
    list $status $lines [string match "*$path sizes no M9B" $errors]
} -result {1 1 1}

test plan-7.4 {each garbled sizes line is refused with its file and line} -body {
    set results {}
    foreach {name edit pattern} {
        kind      {M1A {devise M1A {W 40 L 0.5 nf 4}}}  "garbled line*devise*"
        words     {M1A {device M1A W 40 L 0.5 nf 4}}    "garbled line*"
        braces    {M1A {device M1A {W 40 L 0.5 nf 4}}}  "garbled line*"
        record    {M1A {device M1A {W 40 L 0.5 nf}}}    "*M1A*"
    } {
        if {$name eq "braces"} {
            set edit [list M1A "device M1A \{W 40 L 0.5 nf 4"]
        }
        lassign [sizes_with $name.sizes $edit] path number
        lassign [refused $small -sizes $path] status lines errors
        lappend results $name $status $lines [string match "*$path:$number: $pattern" $errors]
    }
    set results
} -result {kind 1 1 1 words 1 1 1 braces 1 1 1 record 1 1 1}

test plan-7.5 {a size that is not a positive number is refused, naming the device, and a missing sizes file is named} -body {
    set results {}
    foreach {name edit pattern} {
        letter   {M1A {device M1A {W 4o L 0.5 nf 4}}}   "*M1A*W '4o'*"
        zero     {M1A {device M1A {W 0 L 0.5 nf 4}}}    "*M1A*W '0'*"
        infinite {M1A {device M1A {W 40 L Inf nf 4}}}   "*M1A*L 'Inf'*"
    } {
        lassign [sizes_with $name.sizes $edit] path
        lassign [refused $small -sizes $path] status lines errors
        lappend results $name $status $lines [string match "*$path$pattern" $errors]
    }
    set missing [file join [configure -tmpdir] none.sizes]
    lassign [refused $small -sizes $missing] status lines errors
    lappend results missing $status $lines [string match "*no sizes file $missing" $errors]
} -result {letter 1 1 1 zero 1 1 1 infinite 1 1 1 missing 1 1 1}

test plan-7.6 {a size just above zero reads} -body {
    lassign [sizes_with small_w.sizes {MSA {device MSA {W 0.01 L 1 nf 1}}}] path
    dict get [nunsize::plan::read_sizes $path] MSA
} -result {W 0.01 L 1 nf 1}

test plan-7.7 {a sizes file that emit refuses is refused: nf 2.5, a device given twice, an unknown key} -body {
    set results {}
    foreach {name edit} {
        nf      {M1A {device M1A {W 40 L 0.5 nf 2.5}}}
        twice   {end {device M1A {W 80 L 0.5 nf 8}}}
        key     {M1A {device M1A {W 40 L 0.5 nf 4 M 2}}}
    } {
        lassign [sizes_with $name.sizes $edit] path
        lassign [refused $small -sizes $path] status
        lappend results $name $status
    }
    set results
} -result {nf 1 twice 1 key 1}

# The loop model against ngspice

# Return a deck of the half circuit of the loop model: the cascode pole as a
# unit VCCS into 1 ohm and 1/pn1 F, gm1 and gm2 as VCCS, Rz and Cc in series
# across the second stage with Cgd beside them. A sign of -1 turns gm2 round.
proc loop_deck {model {sign 1}} {
    dict with model {}
    set lines [list "fdota half circuit of the plan's loop model" \
        "vin in 0 dc 0 ac 1" \
        "gcas 0 x in 0 1" "rcas x 0 1" "ccas x 0 [expr {1.0 / $pn1}]" \
        "g1 n1 0 x 0 $gm1" "r1 n1 0 $r1" "c1 n1 0 $c1" \
        "g2 n2 0 n1 0 [expr {$sign * $gm2}]" "r2 n2 0 $r2" "c2 n2 0 $c2" \
        "rz n1 z $rz" "cc z n2 $cc" "cgd n1 n2 $cgd" \
        .control "ac dec 200 1 10g" "let phase = cph(v(n2))" \
        "meas ac crossing when vdb(n2)=0" "meas ac phase_at find phase at=crossing" \
        "print crossing phase_at" quit .endc .end]
    return [join $lines \n]\n
}

# Run a loop deck; return the 0 dB crossing in Hz and the phase margin in degrees
proc ngspice_loop {name deck} {
    set path [write_text [file join $::deckFolder $name.spice] $deck]
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "ngspice failed on $path: [lindex [split [string trim $output] \n] end]"
    }
    if {![regexp -line {^crossing = (\S+)$} $output -> crossing]
            || ![regexp -line {^phase_at = (\S+)$} $output -> phase]} {
        error "$path: ngspice printed no crossing or phase"
    }
    return [list $crossing [expr {180.0 + $phase * 180 / acos(-1)}]]
}

# Return whether two crossings and phase margins agree within 1 % and 0.5 deg
proc loop_agrees {plan deck} {
    lassign $plan planCrossing planMargin
    lassign $deck deckCrossing deckMargin
    expr {abs($deckCrossing / $planCrossing - 1) <= 0.01 && abs($deckMargin - $planMargin) <= 0.5}
}

# Take the model of the hand design at typical from the plan's own evaluation
set loopState [nunsize::plan::setup $small build/char]
proc take_model {call operation} {
    set ::loopModel [lindex $call 1]
}
trace add execution nunsize::plan::loop enter take_model
nunsize::plan::corner_figures $loopState [nunsize::plan::read_sizes $netlist] \
    [dict get $loopState limits corners [dict get $loopState typical]]
trace remove execution nunsize::plan::loop enter take_model
progress "loop model at typical: [join [lmap {name value} $loopModel {format "%s %.4g" $name $value}] {, }]"

test plan-8.1 {the loop model's crossing and phase margin agree with the ngspice half circuit} -body {
    lassign [nunsize::plan::loop $loopModel] gain crossing margin
    set deck [ngspice_loop loop [loop_deck $loopModel]]
    progress "crossing [format %.5g $crossing] Hz, pm [format %.3f $margin] deg by the model;\
        [format %.5g [lindex $deck 0]] Hz, [format %.3f [lindex $deck 1]] deg by ngspice"
    loop_agrees [list $crossing $margin] $deck
} -result 1

test plan-8.2 {the comparison fails with gm2 turned round in a copy of the deck} -body {
    lassign [nunsize::plan::loop $loopModel] gain crossing margin
    set deck [ngspice_loop loop_flipped [loop_deck $loopModel -1]]
    progress "with gm2 turned round ngspice gives [format %.5g [lindex $deck 0]] Hz, [format %.3f [lindex $deck 1]] deg"
    loop_agrees [list $crossing $margin] $deck
} -result 0

test plan-8.3 {the comparison fails on a copy of the plan with the deliberate bug of gm2 turned round} -body {
    set folder [makeDirectory copy-gm2-sign]
    file copy -force [file join $root lib] $folder
    set patchFile [file join $cases plan_loop_gm2_sign.patch]
    if {[catch {exec patch -d $folder -p0 --batch --forward --fuzz=0 --no-backup-if-mismatch \
            --silent -i $patchFile 2>@1} message]} {
        error "plan_loop_gm2_sign.patch does not apply: $message"
    }
    set child [interp create]
    try {
        $child eval [list lappend auto_path [file join $folder lib]]
        $child eval {package require nunsize}
        lassign [$child eval [list nunsize::plan::loop $loopModel]] gain crossing margin
    } finally {
        interp delete $child
    }
    set deck [ngspice_loop loop_copy [loop_deck $loopModel]]
    progress "the copy gives [format %.5g $crossing] Hz, [format %.3f $margin] deg"
    loop_agrees [list $crossing $margin] $deck
} -result 0

# Passives against the kit's model text

set nominal [nunsize::passive::measure {nom} {27.0}]

test plan-9.1 {a 27 um square MIM is 2 fF/um2 on the side plus 0.15 um, within 0.5 %} -body {
    # sw_cap_mim_ca and sw_cap_mim_dw of parameters_cap_nom.spice
    set hand [expr {2e-15 * (27 + 0.15) ** 2}]
    set measured [nunsize::passive::capacitance $nominal nom 27 27]
    progress "cap_mim_m3_1 27 x 27: [format %.5g $measured] F by the plan, [format %.5g $hand] F by hand"
    expr {abs($measured / $hand - 1) <= 0.005}
} -result 1

# Return res_high_po in ohm at nom and a temperature, from the subcircuit of
# models_resistors.spice: one head of 345.8312 ohm/sq over weff + 0.1558 at
# r0, and the body of 325 ohm/sq over L + 0.247 long and weff wide with its
# temperature terms about 30 C. weff narrows below 0.69 um.
proc high_po {width length temp} {
    set weff [expr {$width - 0.001 - 0.0672 * max(0.69 - $width, 0)}]
    set head [expr {345.8312 / ($weff + 0.1558)}]
    set body [expr {325.0 * ($length + 0.247) / $weff * (1 + 0.514e-3 * ($temp - 30) + 0.122e-5 * ($temp - 30) ** 2)}]
    return [expr {$head + $body}]
}

test plan-9.2 {res_high_po 1.41 x 9 um and 0.35 x 39 um at 27 C agree with the model text within 5 %} -body {
    set results {}
    foreach {kind width length} {rhi 1.41 9 rhi035 0.35 39} {
        set hand [high_po $width $length 27.0]
        set measured [nunsize::passive::resistance $nominal $kind nom 27.0 $length]
        progress "$kind L $length: [format %.1f $measured] ohm by the plan, [format %.1f $hand] ohm by hand"
        lappend results $kind [expr {abs($measured / $hand - 1) <= 0.05}]
    }
    set results
} -result {rhi 1 rhi035 1}

# Offset against a hand calculation

test plan-10.1 {the offset of the hand design is the pair and the loads by hand, within 10 %, and a factor of 2 is caught} -body {
    lassign [plan $small -sizes $netlist] status output
    set offset [dict get [rows $output] offset_sigma typical]
    set gm1 [expr {[lindex [figure $output gm1/uS] 0] * 1e-6}]
    set current [currents $output]

    # Take each load's gm from its typical current at VSD = the spec's vsd_load
    set vsd [dict get [nunsize::plan::read_spec $small] bias vsd_load]
    set sizes [nunsize::plan::read_sizes $netlist]
    set sum [expr {(8.2 / sqrt([dict get $sizes M1A W] * [dict get $sizes M1A L])) ** 2}]
    foreach name {M7A M8A} {
        set width [dict get $sizes $name W]
        set length [dict get $sizes $name L]
        set id [expr {[dict get $current $name] * 1e-6}]
        set point [nunsize::table::at_current build/char pfet_g5v0d10v5 tt $length 27 $vsd 0 [expr {$id / ($width * 1e-6)}]]
        set gm [expr {[dict get $point gm_id] * $id}]
        set sum [expr {$sum + (12.0 * $gm / $gm1 / sqrt($width * $length)) ** 2}]
    }
    set hand [expr {sqrt(2 * $sum)}]
    set pair [expr {sqrt(2) * 8.2 / sqrt(40 * 0.5)}]
    progress "offset sigma [format %.4g $offset] mV by the plan, [format %.4g $hand] mV by hand\
        ([format %.4g $pair] mV of it the pair)"
    lmap scale {1 2 0.5} {expr {abs($scale * $offset / $hand - 1) <= 0.1}}
} -result {1 0 0}

# Wall time

test plan-11.1 {a full plan of spec/fdota.tcl in a fresh process takes under 5 s} -body {
    set out [makeDirectory full-plan]
    set start [clock milliseconds]
    lassign [run [list $command plan spec/fdota.tcl -out $out]] status output errors
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    progress "nunsize plan spec/fdota.tcl: exit $status, $seconds s wall in a fresh process"
    list $status [expr {$seconds < 5}]
} -result {0 1}

# Spec rules that the plan must keep

test plan-12.1 {no Rz gm2 of the plan falls below the spec's rz least at its worst corner} -body {
    lassign [spec_with rz_least.tcl {rz {rz {ratio 1.2 least 1.3} {Rz at 1.2/gm2, never below 1.3/gm2.}}}] path
    lassign [plan $path -out $plans] status output errors
    set least ""
    if {$status == 0} {
        set least [lindex [figure $output "Rz gm2"] 1]
        progress "Rz gm2 least $least, against rz least 1.3"
    }
    expr {$status != 0 || $least >= 1.3}
} -result 1

# Common-mode split of the CMFB (DR17)

test plan-13.1 {a CMFB share that leaves ME1A below the start-up threshold is infeasible} -body {
    lassign [spec_with cmfb_low.tcl {cmfb {cmfb {gain 2 share 0.25 margin 0.3} {ME1A at a quarter of ME0.}}}] path
    set before [snapshot $plans]
    lassign [plan $path -out $plans] status output errors
    list $status [string match "*infeasible: *cm split leaves the CMFB out of its range*" $errors] \
        [expr {[snapshot $plans] eq $before}]
} -result {1 1 1}

test plan-13.2 {a CMFB margin above what the split keeps gives way and is named, the plan still writes} -body {
    lassign [spec_with cmfb_margin.tcl {cmfb {cmfb {gain 2 share 0.5 margin 0.6} {Keep 60 % of the range.}}}] path
    lassign [plan $path -out $plans] status output errors
    set line [lsearch -inline -glob [split $output \n] "plan: gives way: cm split keeps *"]
    progress $line
    list $status [string match "*not 60 %*" $line]
} -result {0 1}

test plan-13.3 {the split of the committed spec keeps its margin at every corner of the small limits} -body {
    lassign [plan $small -out $plans] status output errors
    set least [lindex [figure $output "CMFB range margin"] 1]
    progress "CMFB range margin least $least"
    list $status [expr {$least >= 0.3}]
} -result {0 1}

# The printed report

test plan-14.1 {the report gives each resistor's model, width and length, each capacitor's plates, and a unit on every row} -body {
    lassign [plan $small -sizes [file join $cases emit_hand.sizes]] status output
    set resistors {}
    set capacitors {}
    foreach line [split $output \n] {
        if {[regexp {^(R\w+)\s+(res_\w+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> name type width length kohm]} {
            lappend resistors "$name $type $width $length"
        } elseif {[regexp {^(C\w+)\s+(cap_mim_m3_1)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> name type \
                width length plates plate total]} {
            lappend capacitors "$name $width $length $plates [expr {abs($total - $plates * $plate) <= 1e-3 * $total}]"
        }
    }
    progress "resistors: [join $resistors {, }]"
    list $status $resistors $capacitors [dict map {row values} [rows $output] {dict get $values unit}] \
        [regexp -line {^device +W/um +L/um +nf +I/uA$} $output] [string match "*W is the total width of the nf fingers*" $output]
} -result {0 {{RB1 res_high_po_0p35 0.35 39} {RB2 res_high_po_0p35 0.35 59} {RZA res_high_po_1p41 1.41 9}\
    {RZB res_high_po_1p41 1.41 9} {RSA res_xhigh_po_0p35 0.35 144} {RSB res_xhigh_po_0p35 0.35 144}}\
    {{CCA 27 27 1 1} {CCB 27 27 1 1} {CSA 7 7 1 1} {CSB 7 7 1 1}}\
    {supply_current uA dc_gain dB gbw MHz pm deg slew V/us dc_gain_stretch dB offset_sigma mV} 1 1}

cd $startFolder
cleanupTests
