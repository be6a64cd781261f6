# Makefile verdict tests

package require tcltest 2.5
namespace import ::tcltest::*

# Keep scratch folders out of the checkout when run on its own
if {$::tcltest::testSingleFile} {
    configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] makefile-[pid]]
    file mkdir [configure -tmpdir]
}

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]

proc progress {text} {
    puts "makefile: $text"
    flush stdout
}

proc write_text {path text {mode ""}} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    if {$mode ne ""} {
        file attributes $path -permissions $mode
    }
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Stand-ins for every tool the flow calls. Each prints one line; STAND_IN_FAIL
# names the step that fails. The signoff stand-in stands in only for the last
# line of signoff run, chosen by STAND_IN_VERDICT.
set nunsizeStandIn {#!/bin/sh
echo "stand-in nunsize $1"
[ "$1" != "$STAND_IN_FAIL" ]
}
set extractionStandIn {puts "stand-in layout-check [lindex $argv 0]"
if {[info exists env(STAND_IN_FAIL)] && $env(STAND_IN_FAIL) eq "layout-check"} {
    exit 1
}
}
set unitStandIn {puts "stand-in unit tests"
}
set signoffStandIn {#!/bin/sh
echo "stand-in signoff $*"
case "$STAND_IN_VERDICT" in
    open) echo "SIGNOFF OPEN fdota (not signed off): stand-in"; exit 0 ;;
    fail) echo "SIGNOFF FAIL fdota: stand-in"; exit 1 ;;
    crash) echo "Traceback (most recent call last):" >&2; exit 1 ;;
    silent) exit 0 ;;
esac
exit 3
}

# Copy the Makefile into a scratch folder with stand-ins, and date the
# netlists and the layout after their sources, so that make leaves them be
proc flow_folder {name} {
    global root nunsizeStandIn extractionStandIn unitStandIn signoffStandIn
    set folder [makeDirectory flow-$name]
    file copy -force [file join $root Makefile] [file join $folder Makefile]
    write_text [file join $folder bin nunsize] $nunsizeStandIn 0755
    write_text [file join $folder tools signoff] $signoffStandIn 0755
    write_text [file join $folder tests all.tcl] $unitStandIn
    write_text [file join $folder signoff fdota.limits.toml] "name = \"tt_3v30_27\"\nname = \"ss_2v97_125\"\n"
    set old [expr {[clock seconds] - 100}]
    set new [expr {[clock seconds] - 50}]
    foreach source {xschem/fdota.sch xschem/fdota.sym xschem/xschemrc xschem/tb_dc.sch xschem/tb_diffloop.sch
            xschem/tb_cmloop.sch xschem/tb_step.sch xschem/tb_cmstep.sch xschem/tb_startup.sch xschem/tb_rzsweep.sch layout/fdota.tcl
            layout/extraction.tcl} {
        set path [file join $folder $source]
        write_text $path [expr {$source eq "layout/extraction.tcl" ? $extractionStandIn : ""}]
        file mtime $path $old
    }
    foreach built {build/netlist/fdota.spice build/benches/tb_dc.spice build/benches/tb_diffloop.spice
            build/benches/tb_cmloop.spice build/benches/tb_step.spice build/benches/tb_cmstep.spice build/benches/tb_startup.spice
            build/benches/tb_rzsweep.spice build/layout/fdota.gds} {
        set path [write_text [file join $folder $built] "stand-in\n"]
        file mtime $path $new
    }
    return $folder
}

# Run make in a flow folder with the stand-ins first on PATH; return the exit
# status, the last line of the output and the error lines
proc flow_make {folder target verdict {failing ""}} {
    set errorFile [file join [configure -tmpdir] make-stderr-[clock microseconds]]
    set command [list env HOME=$folder PATH=[file join $folder tools]:$::env(PATH) STAND_IN_VERDICT=$verdict \
        STAND_IN_FAIL=$failing MAKEFLAGS= MAKELEVEL= make --no-print-directory -C $folder]
    if {$target ne ""} {
        lappend command $target
    }
    set status 0
    if {[catch {exec {*}$command 2> $errorFile} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "make did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set errors [string trim [read_text $errorFile]]
    file delete $errorFile
    set last [lindex [split [string trimright $output \n] \n] end]
    progress "make [expr {$target eq "" ? "(all)" : $target}] with verdict $verdict[expr {$failing eq "" ? "" : ", $failing failing"}]: exit $status, last line: $last"
    return [list $status $last $errors $output]
}

set noVerdict "make: no sign-off verdict (signoff run did not run, or stopped before its verdict line)"

test makefile-1.1 {make prints the verdict last and keeps the sign-off's exit status of 0} -body {
    set folder [flow_folder open]
    lassign [flow_make $folder "" open] status last errors output
    list $status $last [string match "*stand-in layout-check cm*" $output] \
        [read_text [file join $folder build signoff-run verdict]]
} -result [list 0 "SIGNOFF OPEN fdota (not signed off): stand-in" 1 "SIGNOFF OPEN fdota (not signed off): stand-in\n"]

test makefile-1.2 {a failing sign-off fails make, with its verdict last} -body {
    lassign [flow_make [flow_folder fail] "" fail] status last
    list [expr {$status != 0}] $last
} -result {1 {SIGNOFF FAIL fdota: stand-in}}

test makefile-1.3 {a sign-off that stops before its verdict fails make and says so} -body {
    set results {}
    foreach verdict {crash silent} {
        lassign [flow_make [flow_folder $verdict] "" $verdict] status last
        lappend results $verdict [expr {$status != 0}] [expr {$last eq $::noVerdict}]
    }
    set results
} -result {crash 1 1 silent 1 1}

test makefile-1.4 {a step that fails before the sign-off prints no old verdict and fails make} -body {
    set folder [flow_folder early]
    lassign [flow_make $folder "" open] firstStatus
    lassign [flow_make $folder "" open plan] status last
    list $firstStatus [expr {$status != 0}] [expr {$last eq $::noVerdict}] \
        [file exists [file join $folder build signoff-run verdict]]
} -result {0 1 1 0}

test makefile-1.5 {a failing layout check after the sign-off fails make, with the verdict last} -body {
    lassign [flow_make [flow_folder late] "" open layout-check] status last
    list [expr {$status != 0}] $last
} -result {1 {SIGNOFF OPEN fdota (not signed off): stand-in}}

test makefile-1.6 {make test runs the unit tests and prints the verdict after the layout and relation checks and the Rz sweep} -body {
    lassign [flow_make [flow_folder test] test open] status last errors output
    set lines [split [string trimright $output \n] \n]
    set check [lsearch -exact $lines "stand-in layout-check cm"]
    set relation [lsearch -glob $lines "make relation-check: *"]
    set sweep [lsearch -glob $lines "make rzsweep: *"]
    list $status $last [expr {[lsearch -exact $lines "stand-in unit tests"] >= 0}] \
        [expr {$check >= 0 && $check < $relation && $relation < $sweep && $sweep == [llength $lines] - 2}]
} -result {0 {SIGNOFF OPEN fdota (not signed off): stand-in} 1 1}

test makefile-1.7 {a dry run lists the steps, runs no sign-off and removes no verdict} -body {
    set folder [flow_folder dry]
    lassign [flow_make $folder "" open] firstStatus
    set kept [read_text [file join $folder build signoff-run verdict]]
    set errorFile [file join [configure -tmpdir] make-dry-stderr]
    set status [catch {exec env HOME=$folder PATH=[file join $folder tools]:$::env(PATH) STAND_IN_VERDICT=fail \
        MAKEFLAGS= MAKELEVEL= make --no-print-directory -n -C $folder 2> $errorFile} output]
    file delete $errorFile
    progress "make -n: exit $status, [llength [split $output \n]] lines"
    list $firstStatus $status [string match "*signoff run signoff/fdota.toml*" $output] \
        [string match "*stand-in signoff*" $output] [expr {[read_text [file join $folder build signoff-run verdict]] eq $kept}]
} -result {0 0 1 0 1}

cleanupTests
