# Proof tests

package require tcltest 2.5
namespace import ::tcltest::*

# Keep scratch folders out of the checkout when run on its own
if {$::tcltest::testSingleFile} {
    configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] proof-[pid]]
    file mkdir [configure -tmpdir]
}

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases]
set command [file join $root bin nunsize]
lappend auto_path [file join $root lib]
package require nunsize

set startFolder [pwd]
cd $root
set rows [dict get [nunsize::limits::read signoff/fdota.limits.toml] rows]
set expect [nunsize::proof::read_expect [file join $cases proof.expect]]
set values [nunsize::proof::read_values [file join $cases proof_values.csv]]
set scratch [makeDirectory proof]

proc progress {text} {
    puts "proof: $text"
    flush stdout
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Hold one row with one simulated value changed
proc held {row corner value tolerance} {
    global expect values rows
    set changed $values
    dict set changed $row figures $corner $value
    set result [nunsize::proof::hold $expect $changed $rows $row $tolerance]
    progress "$row with $value at $corner: [dict get $result corner], [format %+.3f [dict get $result error]] %,\
        holds [dict get $result holds]"
    return $result
}

# Run the command, return its exit status and its last line
proc run {args} {
    global command
    set status 0
    if {[catch {exec tclsh $command proof {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [lindex [split [string trim $output] \n] end]]
}

test proof-1.1 {a prediction 4.9 % above the worst simulated figure holds, 5.1 % does not} -body {
    list [dict get [held slew fs_2v97_m40_rchigh [expr {10.49 / 1.049}] 5] holds] \
        [dict get [held slew fs_2v97_m40_rchigh [expr {10.49 / 1.051}] 5] holds]
} -result {1 0}

test proof-1.2 {a prediction 4.9 % below the worst simulated figure holds, 5.1 % does not} -body {
    list [dict get [held slew fs_2v97_m40_rchigh [expr {10.49 / 0.951}] 5] holds] \
        [dict get [held slew fs_2v97_m40_rchigh [expr {10.49 / 0.949}] 5] holds]
} -result {1 0}

test proof-1.3 {the least simulated figure of a min row sets the corner, in either order} -body {
    list [dict get [held slew tt_3v30_27 12.1 5] corner] [dict get [held slew tt_3v30_27 9.9 5] corner]
} -result {fs_2v97_m40_rchigh tt_3v30_27}

test proof-1.4 {the greatest simulated figure of a max row sets the corner, in either order} -body {
    list [dict get [held supply_current tt_3v30_27 299.0 5] corner] \
        [dict get [held supply_current tt_3v30_27 306.0 5] corner]
} -result {fs_2v97_m40_rchigh tt_3v30_27}

test proof-1.5 {a factor of 2 at a corner that is not the worst fails, at either side} -body {
    list [dict get [held slew tt_3v30_27 24.0 5] holds] [dict get [held slew tt_3v30_27 24.0 5] apart] \
        [dict get [held slew tt_3v30_27 [expr {12.0 / 2.01}] 5] holds]
} -result {0 tt_3v30_27 0}

test proof-1.6 {a corner outside the tolerance that is not the worst is listed and does not fail} -body {
    set result [held slew tt_3v30_27 13.0 5]
    list [dict get $result holds] [dict get $result misses]
} -result {1 tt_3v30_27}

test proof-2.1 {the command holds the committed case and fails one just past the tolerance} -body {
    progress "running nunsize proof on the test files"
    list [run -expect [file join $cases proof.expect] -values [file join $cases proof_values.csv] \
        -rows {slew supply_current} -tolerance 5] \
        [run -expect [file join $cases proof.expect] -values [file join $cases proof_values.csv] \
        -rows slew -tolerance 4.8]
} -result {{0 {proof: holds}} {1 {proof: does not hold}}}

test proof-2.2 {a missing expect or values file fails and names it} -body {
    list [run -expect [file join $scratch none.expect] -values [file join $cases proof_values.csv] -rows slew -tolerance 5] \
        [run -expect [file join $cases proof.expect] -values [file join $scratch none.csv] -rows slew -tolerance 5]
} -match regexp -result {^\{1 \{nunsize: proof: no expect file .*none.expect.*\}\} \{1 \{nunsize: proof: no values file .*none.csv.*\}\}$}

test proof-2.3 {garbled values fail with their line} -body {
    set results {}
    foreach {name text} {
        header "row,corner,value\nslew,tt_3v30_27,12.1\n"
        fields "row,where,value,unit,netlist\nslew,tt_3v30_27,12.1,V/us\n"
        number "row,where,value,unit,netlist\nslew,tt_3v30_27,12.1x,V/us,schematic\n"
        twice "row,where,value,unit,netlist\nslew,tt_3v30_27,12.1,V/us,schematic\nslew,tt_3v30_27,12.2,V/us,schematic\n"
    } {
        set path [write_text [file join $scratch $name.csv] $text]
        lappend results [catch {nunsize::proof::read_values $path} message]
        progress "$name: $message"
    }
    set results
} -result {1 1 1 1}

test proof-2.4 {an expect file without the corner, without the figure or garbled fails} -body {
    set results {}
    foreach {name text} {
        corner "corner tt_3v30_27 {slew_vus 12.0 idd_ua 300.0}\n"
        figure "corner tt_3v30_27 {idd_ua 300.0}\ncorner fs_2v97_m40_rchigh {idd_ua 310.0}\n"
        garbled "corner tt_3v30_27 slew_vus 12.0\n"
        number "corner tt_3v30_27 {slew_vus nan}\ncorner fs_2v97_m40_rchigh {slew_vus 10.5}\n"
    } {
        set path [write_text [file join $scratch $name.expect] $text]
        lappend results [catch {
            nunsize::proof::hold [nunsize::proof::read_expect $path] $values $rows slew 5
        } message]
        progress "$name: $message"
    }
    set results
} -result {1 1 1 1}

test proof-2.5 {a row that the limits or the values lack fails} -body {
    list [catch {nunsize::proof::hold $expect $values $rows nonesuch 5} first] \
        [catch {nunsize::proof::hold $expect $values $rows gbw 5} second] $first $second
} -result {1 1 {proof: the limits have no row nonesuch} {proof: the values hold no figure of row gbw}}

cd $startFolder
cleanupTests
if {$::tcltest::testSingleFile} {
    file delete -force [configure -tmpdir]
}
