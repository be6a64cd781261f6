# CMFB loop bench tests

package require tcltest 2.5
namespace import ::tcltest::*

# Keep scratch folders out of the checkout when run on its own
if {$::tcltest::testSingleFile} {
    configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cmloop-[pid]]
    file mkdir [configure -tmpdir]
}

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases]
set netlist [file join $root build netlist fdota.spice]
set benches [file join $root build benches]
set bench [file join $benches tb_cmloop.spice]
set names {gain_db ugf_mhz pm_deg}

proc progress {text} {
    puts "cmloop: $text"
    flush stdout
}

source [file join $tests benchlib.tcl]

# Write the bench's copy of fdota as fdota.spice, and its model and parameter
# lines as corner.spice, for a deck of the project's own
proc write_block_and_corner {folder bench} {
    set text [read_text [built $bench]]
    if {![regexp -lineanchor {^\.subckt fdota .*?^\.ends$} $text block]} {
        error "[file tail $bench]: no .subckt fdota"
    }
    write_text [file join $folder fdota.spice] $block\n

    set lines {}
    foreach line [split $text \n] {
        if {[string match .control* $line]} {
            break
        }
        if {[regexp {^\.(param|include) } $line]} {
            lappend lines $line
        }
    }
    if {![string match "*.include *" $lines]} {
        error "[file tail $bench]: no model includes before .control"
    }
    write_text [file join $folder corner.spice] [join $lines \n]\n
}

# Run the bench patched by a case whose one parameter the test sets: the case's
# line ".param NAME=0" or "set NAME = 0" gets the value
proc set_case_run {folder case name value} {
    global bench
    set deck [copy_into $folder $bench $case]
    set lines [split [read_text $deck] \n]
    set hits [lsearch -all -exact $lines ".param $name=0"]
    lappend hits {*}[lsearch -all -exact $lines "set $name = 0"]
    if {[llength $hits] != 1} {
        error "$case: [llength $hits] lines set $name, not one"
    }
    set index [lindex $hits 0]
    lset lines $index [string map [list =0 =$value "= 0" "= $value"] [lindex $lines $index]]
    write_text $deck [join $lines \n]
    return [ngspice_run $deck]
}

# Run a failing case: its value, exit and first Error line
proc failing_case {folder case name value} {
    progress "tb_cmloop with $name = $value"
    list $value {*}[failing_run [set_case_run $folder $case $name $value]]
}

# Run a passing case: its value and its printed figures
proc passing_case {folder case name value} {
    global names
    progress "tb_cmloop with $name = $value"
    set result [passing_figures [set_case_run $folder $case $name $value] $names]
    progress "figures: $result"
    return $result
}

# Run the bench as built, and return its figures
proc bench_figures {folder} {
    global bench names
    progress "running tb_cmloop"
    set figures [passing_figures [ngspice_run [copy_into $folder $bench]] $names]
    progress "figures: $figures"
    return $figures
}

test cmloop-1.1 {a missing bench deck fails and names the step that builds it} -body {
    catch {built [file join $benches tb_none.spice]} message
    set message
} -match glob -result "*/tb_none.spice is missing: run make netlist first"

test cmloop-1.2 {the bench carries the block netlist's devices unchanged} -body {
    set block [block_cards [built $netlist]]
    progress "block netlist holds [llength $block] devices"
    expr {[block_cards [built $bench]] eq $block}
} -result 1

test cmloop-2.1 {tb_cmloop passes and prints sane figures} -setup {
    set folder [run_folder pass]
} -body {
    out_of_bounds [bench_figures $folder] {gain_db 60 200 ugf_mhz 0.5 100 pm_deg 30 120}
} -cleanup {
    removeDirectory pass
} -result {}

test cmloop-3.1 {Tian's probe agrees with the loop broken by an inductor at the typical corner} -setup {
    set folder [run_folder lc]
} -body {
    set tian [bench_figures $folder]

    progress "running cmloop_lc.spice (inductor break) on the bench's copy of fdota"
    write_block_and_corner $folder $bench
    set deck [file join $folder cmloop_lc.spice]
    file copy -force [file join $cases cmloop_lc.spice] $deck
    set lc [passing_figures [ngspice_run $deck] $names]

    foreach name $names {
        progress [format "%-8s Tian %10.4f   inductor break %10.4f" $name \
            [dict get $tian $name] [dict get $lc $name]]
    }
    set gain [expr {abs([dict get $tian gain_db] - [dict get $lc gain_db])}]
    set ugf [expr {abs([dict get $tian ugf_mhz] / [dict get $lc ugf_mhz] - 1) * 100}]
    set pm [expr {abs([dict get $tian pm_deg] - [dict get $lc pm_deg])}]
    progress [format "apart by %.3f dB, %.2f %%, %.2f deg" $gain $ugf $pm]
    set misses {}
    if {$gain > 0.5} {
        lappend misses "gain apart by [format %.3f $gain] dB, more than 0.5"
    }
    if {$ugf > 2} {
        lappend misses "UGF apart by [format %.2f $ugf] %, more than 2"
    }
    if {$pm > 1} {
        lappend misses "PM apart by [format %.2f $pm] deg, more than 1"
    }
    set misses
} -cleanup {
    removeDirectory lc
} -result {}

# Planted faults that the bench must refuse with its own Error line

test cmloop-4.1 {tb_cmloop refuses outputs fed straight back to the inputs, a loop of positive feedback at 1 Hz} -setup {
    set folder [run_folder straight]
} -body {
    progress "running tb_cmloop with the outputs fed straight back to the inputs"
    set deck [copy_into $folder $bench cmloop_straight.patch]
    set result [failing_run [ngspice_run $deck]]
    set phase ""
    regexp {phase (\S+) deg} [lindex $result 1] -> phase
    list {*}$result [expr {[string is double -strict $phase] && abs(abs($phase) - 180) < 10
        ? "phase near 180 deg" : "phase $phase"}]
} -cleanup {
    removeDirectory straight
} -match glob -result {{exit non-zero} {Error: the loop is not negative feedback at 1 Hz*} {phase near 180 deg}}

test cmloop-4.2 {tb_cmloop refuses the latched state of a differential loop of positive feedback} -setup {
    set folder [run_folder inputs_swapped]
} -body {
    progress "running tb_cmloop with the feedback sources swapped"
    set deck [copy_into $folder $bench cmloop_inputs_swapped.patch]
    failing_run [ngspice_run $deck]
} -cleanup {
    removeDirectory inputs_swapped
} -match glob -result {{exit non-zero} {Error: not the working state: *}}

test cmloop-4.3 {a run that does not print pm_deg fails the harness} -setup {
    set folder [run_folder no_pm]
} -body {
    progress "running tb_cmloop without pm_deg in its print"
    set deck [copy_into $folder $bench cmloop_no_pm.patch]
    catch {passing_figures [ngspice_run $deck] $names} message
    set message
} -cleanup {
    removeDirectory no_pm
} -match glob -result "no number printed for pm_deg:*"

test cmloop-4.4 {a deck that ngspice cannot read fails the harness} -setup {
    set folder [run_folder garbled]
} -body {
    progress "running tb_cmloop with a garbled fdota instance"
    set deck [copy_into $folder $bench cmloop_garbled.patch]
    catch {passing_figures [ngspice_run $deck] $names} message
    set message
} -cleanup {
    removeDirectory garbled
} -match glob -result "ngspice exited *"

test cmloop-4.5 {a figure printed as nan or inf fails the harness} -body {
    progress "reading canned outputs with nan and inf figures"
    set results {}
    foreach value {nan inf -inf} {
        set output "gain_db = 1.0e+02\nugf_mhz = 6.0e+00\npm_deg = $value\n"
        catch {passing_figures [list 0 $output] $names} message
        lappend results [lindex [split $message \n] 0]
    }
    set results
} -result {{no number printed for pm_deg:} {no number printed for pm_deg:} {no number printed for pm_deg:}}

test cmloop-4.6 {a case file that does not exist fails} -setup {
    set folder [run_folder missing_case]
} -body {
    catch {copy_into $folder $bench cmloop_none.patch} message
    set message
} -cleanup {
    removeDirectory missing_case
} -match glob -result "*/cmloop_none.patch is missing"

# Cases just past each limit of the bench's own checks, on both sides where
# the check is on a magnitude, and just inside it

test cmloop-5.1 {tb_cmloop refuses an output common mode just over 300 mV from vcm on either side} -setup {
    set folder [run_folder cm_shift]
} -body {
    set results {}
    foreach value {0.31 -0.31} {
        set result [failing_case $folder cmloop_cm_shift.patch cm_shift $value]
        # the error is the shift with its sign turned, within the block's own error
        set error ""
        regexp {common mode (\S+) mV} [lindex $result 2] -> error
        set off [expr {[string is double -strict $error] ? $error + 1000 * $value : "none"}]
        lappend results [list {*}$result [expr {$off ne "none" && abs($off) < 15
            ? "error follows the shift" : "error off by $off mV"}]]
    }
    foreach value {0.29 -0.29} {
        passing_case $folder cmloop_cm_shift.patch cm_shift $value
        lappend results [list $value passed]
    }
    set results
} -cleanup {
    removeDirectory cm_shift
} -match glob -result {{0.31 {exit non-zero} {Error: not the working state: output common mode -3* mV from vcm*} {error follows the shift}}\
    {-0.31 {exit non-zero} {Error: not the working state: output common mode 3* mV from vcm*} {error follows the shift}}\
    {0.29 passed} {-0.29 passed}}

test cmloop-5.2 {tb_cmloop refuses outputs just over 300 mV apart in either order} -setup {
    set folder [run_folder dm_shift]
} -body {
    set results {}
    foreach value {0.31 -0.31} {
        lappend results [failing_case $folder cmloop_dm_shift.patch dm_shift $value]
    }
    foreach value {0.29 -0.29} {
        passing_case $folder cmloop_dm_shift.patch dm_shift $value
        lappend results [list $value passed]
    }
    set results
} -cleanup {
    removeDirectory dm_shift
} -match glob -result {{0.31 {exit non-zero} {Error: not the working state: * and outputs 3* mV apart}}\
    {-0.31 {exit non-zero} {Error: not the working state: * and outputs -3* mV apart}}\
    {0.29 passed} {-0.29 passed}}

test cmloop-5.3 {tb_cmloop reports outp 10 mV above vdd as out of bounds, and outp 10 mV below vdd as not out of bounds} -setup {
    set folder [run_folder outp_pinned]
} -body {
    list [failing_case $folder cmloop_outp_pinned.patch pin_offset 0.01] \
        [failing_case $folder cmloop_outp_pinned.patch pin_offset -0.01]
} -cleanup {
    removeDirectory outp_pinned
} -match glob -result {{0.01 {exit non-zero} {Error: operating point out of bounds: outp 3.31 V *}}\
    {-0.01 {exit non-zero} {Error: not the working state: *}}}

test cmloop-5.4 {tb_cmloop reports outn 10 mV below ground as out of bounds, and outn 10 mV above ground as not out of bounds} -setup {
    set folder [run_folder outn_pinned]
} -body {
    list [failing_case $folder cmloop_outn_pinned.patch pin_offset -0.01] \
        [failing_case $folder cmloop_outn_pinned.patch pin_offset 0.01]
} -cleanup {
    removeDirectory outn_pinned
} -match glob -result {{-0.01 {exit non-zero} {Error: operating point out of bounds: * outn -0.01 V *}}\
    {0.01 {exit non-zero} {Error: not the working state: *}}}

test cmloop-5.5 {tb_cmloop refuses a supply current just below zero and passes one just above} -setup {
    set folder [run_folder idd_inject]
} -body {
    # tb_cmloop prints no supply current: read it from the refusal of a large injection
    set first [failing_case $folder cmloop_idd_inject.patch inject_ua 1000]
    if {![regexp {idd (\S+) uA} [lindex $first 2] -> left] || ![string is double -strict $left]} {
        error "no supply current in: $first"
    }
    set idd [expr {$left + 1000}]
    progress "supply current read by tb_cmloop: $idd uA"
    set below [failing_case $folder cmloop_idd_inject.patch inject_ua [expr {$idd + 1}]]
    passing_case $folder cmloop_idd_inject.patch inject_ua [expr {$idd - 1}]
    list [lrange $below 1 end] passed
} -cleanup {
    removeDirectory idd_inject
} -match glob -result {{{exit non-zero} {Error: operating point out of bounds: * idd -* uA}} passed}

# ngspice 45 stretches the step of a decade sweep to end it exactly on the stop frequency.
# A sweep therefore reaches the crossing when it stops above it.
test cmloop-5.6 {tb_cmloop fails a sweep that stops 1 % below the 0 dB crossing and measures one that stops 1 % above it} -setup {
    set folder [run_folder stop]
} -body {
    set ugf [dict get [bench_figures $folder] ugf_mhz]
    set below [failing_case $folder cmloop_stop.patch stop_hz [expr {0.99e6 * $ugf}]]
    set figures [passing_case $folder cmloop_stop.patch stop_hz [expr {1.01e6 * $ugf}]]
    set apart [expr {abs([dict get $figures ugf_mhz] / $ugf - 1) * 100}]
    list [lrange $below 1 end] [expr {$apart < 0.1 ? "same crossing" : "crossing apart by $apart %"}]
} -cleanup {
    removeDirectory stop
} -match glob -result {{{exit non-zero} {Error: the loop gain does not cross 0 dB *}} {same crossing}}

# Near 100 kHz the loop's phase at typical lies just past -90 deg, and near 10 kHz just short of it
test cmloop-5.7 {tb_cmloop refuses a loop phase just past -90 deg at its first point and passes one just short of it} -setup {
    set folder [run_folder start]
} -body {
    set past [failing_case $folder cmloop_start.patch start_hz 1e5]
    set phase ""
    regexp {phase (\S+) deg} [lindex $past 2] -> phase
    passing_case $folder cmloop_start.patch start_hz 1e4
    list [lrange $past 1 end] [expr {[string is double -strict $phase] && $phase > -91 ? "just past" : "phase $phase"}] passed
} -cleanup {
    removeDirectory start
} -match glob -result {{{exit non-zero} {Error: the loop is not negative feedback at 1 Hz phase -90.* deg}} {just past} passed}

# A sweep that starts past the crossing has no gain above 0 dB, and one that starts just
# short of it passes that check and stops on the phase check
test cmloop-5.8 {tb_cmloop fails a sweep that starts 1 % above the 0 dB crossing on the crossing check, and one that starts 1 % below it on the phase check} -setup {
    set folder [run_folder start_ugf]
} -body {
    set ugf [dict get [bench_figures $folder] ugf_mhz]
    list [lrange [failing_case $folder cmloop_start.patch start_hz [expr {1.01e6 * $ugf}]] 1 end] \
        [lrange [failing_case $folder cmloop_start.patch start_hz [expr {0.99e6 * $ugf}]] 1 end]
} -cleanup {
    removeDirectory start_ugf
} -match glob -result {{{exit non-zero} {Error: the loop gain does not cross 0 dB *}}\
    {{exit non-zero} {Error: the loop is not negative feedback at 1 Hz *}}}

cleanupTests
if {$::tcltest::testSingleFile} {
    file delete -force [configure -tmpdir]
}
