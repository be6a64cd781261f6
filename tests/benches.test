# Bench tests

package require tcltest 2.5
namespace import ::tcltest::*

# Keep scratch folders out of the checkout when run on its own
if {$::tcltest::testSingleFile} {
    configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] benches-[pid]]
    file mkdir [configure -tmpdir]
}

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases]
set netlist [file join $root build netlist fdota.spice]
set benches [file join $root build benches]

proc progress {text} {
    puts "benches: $text"
    flush stdout
}

source [file join $tests benchlib.tcl]

# Replace a deck's own copy of fdota with an include of fdota.spice beside it
proc include_block {deck} {
    set text [read_text $deck]
    if {![regexp -indices -lineanchor {^\.subckt fdota .*?^\.ends$} $text span]} {
        error "[file tail $deck]: no .subckt fdota to replace"
    }
    write_text $deck [string replace $text {*}$span ".include fdota.spice"]
}

# Write the bench's model and parameter lines for a deck of the project's own
proc write_corner {folder bench} {
    set lines {}
    foreach line [split [read_text [built $bench]] \n] {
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

# Run a bench patched by a case whose one parameter the test sets: the case's
# line ".param NAME=0" or "set NAME = 0" gets the value
proc set_case_run {folder bench case name value} {
    set deck [copy_into $folder $bench $case]
    set text [read_text $deck]
    set lines [split $text \n]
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
proc failing_case {folder bench case name value} {
    progress "[file tail $bench] with $name = $value"
    list $value {*}[failing_run [set_case_run $folder $bench $case $name $value]]
}

# Run a passing case: its value and its printed figures
proc passing_case {folder bench case name value figures} {
    progress "[file tail $bench] with $name = $value"
    set result [passing_figures [set_case_run $folder $bench $case $name $value] $figures]
    progress "figures: $result"
    return $result
}

test benches-1.1 {a missing built file fails and names the step that makes it} -setup {
    set folder [makeDirectory missing]
} -body {
    catch {built [file join $folder fdota.spice]} message
    set message
} -cleanup {
    removeDirectory missing
} -match glob -result "*/fdota.spice is missing: run make netlist first"

test benches-1.2 {each bench carries the block netlist's devices unchanged} -body {
    set block [block_cards [built $netlist]]
    progress "block netlist holds [llength $block] devices"
    set differ {}
    foreach name {tb_dc tb_diffloop} {
        if {[block_cards [built [file join $benches $name.spice]]] ne $block} {
            lappend differ $name
        }
    }
    set differ
} -result {}

test benches-2.1 {tb_dc passes and prints sane figures} -setup {
    set folder [run_folder dc_pass]
} -body {
    progress "running tb_dc"
    set deck [copy_into $folder [file join $benches tb_dc.spice]]
    set figures [passing_figures [ngspice_run $deck] {idd_ua cm_error_mv}]
    progress "tb_dc: [dict get $figures idd_ua] uA, [dict get $figures cm_error_mv] mV"
    out_of_bounds $figures {idd_ua 200 400 cm_error_mv -50 50}
} -cleanup {
    removeDirectory dc_pass
} -result {}

test benches-2.2 {tb_diffloop passes and prints sane figures} -setup {
    set folder [run_folder diffloop_pass]
} -body {
    progress "running tb_diffloop"
    set deck [copy_into $folder [file join $benches tb_diffloop.spice]]
    set figures [passing_figures [ngspice_run $deck] {gain_db gbw_mhz pm_deg}]
    progress "tb_diffloop: [dict get $figures gain_db] dB, [dict get $figures gbw_mhz] MHz,\
        [dict get $figures pm_deg] deg"
    out_of_bounds $figures {gain_db 60 200 gbw_mhz 5 500 pm_deg 30 120}
} -cleanup {
    removeDirectory diffloop_pass
} -result {}

test benches-2.3 {tb_dc on the block netlist, included in place of its own copy, gives the same figures} -setup {
    set folder [run_folder dc_block]
} -body {
    progress "running tb_dc on its own copy of fdota"
    set deck [copy_into $folder [file join $benches tb_dc.spice]]
    set own [passing_figures [ngspice_run $deck] {idd_ua cm_error_mv}]
    progress "running tb_dc on build/netlist/fdota.spice"
    copy_into $folder $netlist
    include_block $deck
    set block [passing_figures [ngspice_run $deck] {idd_ua cm_error_mv}]
    progress "tb_dc: [dict get $own idd_ua] uA on its own copy, [dict get $block idd_ua] uA on the netlist"
    expr {abs([dict get $own idd_ua] - [dict get $block idd_ua]) < 0.01
        && abs([dict get $own cm_error_mv] - [dict get $block cm_error_mv]) < 0.01}
} -cleanup {
    removeDirectory dc_block
} -result 1

test benches-3.1 {Tian's probe agrees with the loop broken by inductors at the typical corner} -setup {
    set folder [run_folder lc]
} -body {
    set names {gain_db gbw_mhz pm_deg}
    progress "running tb_diffloop (Tian's probe)"
    set bench [copy_into $folder [file join $benches tb_diffloop.spice]]
    set tian [passing_figures [ngspice_run $bench] $names]

    progress "running diffloop_lc.spice (inductor breaks) on build/netlist/fdota.spice"
    copy_into $folder $netlist
    write_corner $folder $bench
    set deck [file join $folder diffloop_lc.spice]
    file copy -force [file join $cases diffloop_lc.spice] $deck
    set lc [passing_figures [ngspice_run $deck] $names]

    foreach name $names {
        progress [format "%-8s Tian %10.4f   inductor breaks %10.4f" $name \
            [dict get $tian $name] [dict get $lc $name]]
    }
    set gain [expr {abs([dict get $tian gain_db] - [dict get $lc gain_db])}]
    set gbw [expr {abs([dict get $tian gbw_mhz] / [dict get $lc gbw_mhz] - 1) * 100}]
    set pm [expr {abs([dict get $tian pm_deg] - [dict get $lc pm_deg])}]
    progress [format "apart by %.3f dB, %.2f %%, %.2f deg" $gain $gbw $pm]
    set misses {}
    if {$gain > 0.5} {
        lappend misses "gain apart by [format %.3f $gain] dB, more than 0.5"
    }
    if {$gbw > 3} {
        lappend misses "GBW apart by [format %.2f $gbw] %, more than 3"
    }
    if {$pm > 1.5} {
        lappend misses "PM apart by [format %.2f $pm] deg, more than 1.5"
    }
    set misses
} -cleanup {
    removeDirectory lc
} -result {}

test benches-4.2 {tb_dc reports an output forced above the rail as out of bounds} -setup {
    set folder [run_folder dc_outp_forced]
} -body {
    progress "running tb_dc with 5 mA forced into outp"
    set deck [copy_into $folder [file join $benches tb_dc.spice] dc_outp_forced.patch]
    set result [failing_run [ngspice_run $deck]]

    set outp 0
    set rail 0
    regexp {outp (\S+) V .* vdd (\S+) V} [lindex $result 1] -> outp rail
    list {*}$result [expr {$outp > $rail ? "outp above vdd" : "outp $outp V, vdd $rail V"}]
} -cleanup {
    removeDirectory dc_outp_forced
} -match glob -result {{exit non-zero} {Error: operating point out of bounds: *} {outp above vdd}}

test benches-4.3 {tb_diffloop reports a sweep that stops before the 0 dB crossing} -setup {
    set folder [run_folder diffloop_sweep_1meg]
} -body {
    progress "running tb_diffloop with its sweeps stopped at 1 MHz"
    set deck [copy_into $folder [file join $benches tb_diffloop.spice] diffloop_sweep_1meg.patch]
    failing_run [ngspice_run $deck]
} -cleanup {
    removeDirectory diffloop_sweep_1meg
} -match glob -result {{exit non-zero} {Error: the loop gain does not cross 0 dB *}}

test benches-4.4 {tb_diffloop reports a loop that is positive feedback at 1 Hz} -setup {
    set folder [run_folder diffloop_ac_crossed]
} -body {
    progress "running tb_diffloop with the feedback crossed for AC"
    set deck [copy_into $folder [file join $benches tb_diffloop.spice] diffloop_ac_crossed.patch]
    failing_run [ngspice_run $deck]
} -cleanup {
    removeDirectory diffloop_ac_crossed
} -match glob -result {{exit non-zero} {Error: the loop is not negative feedback at 1 Hz*}}

test benches-4.5 {tb_diffloop fails on fdota with its inputs swapped} -setup {
    set folder [run_folder diffloop_inputs_swapped]
} -body {
    progress "running tb_diffloop with the fdota inputs swapped"
    set deck [copy_into $folder [file join $benches tb_diffloop.spice] diffloop_inputs_swapped.patch]
    failing_run [ngspice_run $deck]
} -cleanup {
    removeDirectory diffloop_inputs_swapped
} -match glob -result {{exit non-zero} {Error: not the working state: *}}

test benches-4.6 {tb_dc fails on fdota with its inputs swapped} -setup {
    set folder [run_folder dc_inputs_swapped]
} -body {
    progress "running tb_dc with the fdota inputs swapped"
    set deck [copy_into $folder [file join $benches tb_dc.spice] dc_inputs_swapped.patch]
    failing_run [ngspice_run $deck]
} -cleanup {
    removeDirectory dc_inputs_swapped
} -match glob -result {{exit non-zero} {Error: not the working state: *}}

# Cases just past each limit of the benches' own checks, on both sides where
# the check is on a magnitude, and just inside it

test benches-5.1 {tb_dc refuses an output common mode just over 300 mV from vcm on either side} -setup {
    set folder [run_folder dc_cm_shift]
} -body {
    set bench [file join $benches tb_dc.spice]
    set results {}
    foreach value {0.31 -0.31} {
        lappend results [failing_case $folder $bench dc_cm_shift.patch cm_shift $value]
    }
    foreach value {0.29 -0.29} {
        set figures [passing_case $folder $bench dc_cm_shift.patch cm_shift $value {idd_ua cm_error_mv}]
        # the error is the shift with its sign turned, within the block's own error
        set off [expr {[dict get $figures cm_error_mv] + 1000 * $value}]
        lappend results [list $value [expr {abs($off) < 15 ? "error follows the shift" : "error off by $off mV"}]]
    }
    set results
} -cleanup {
    removeDirectory dc_cm_shift
} -match glob -result {{0.31 {exit non-zero} {Error: not the working state: output common mode -3* mV from vcm*}}\
    {-0.31 {exit non-zero} {Error: not the working state: output common mode 3* mV from vcm*}}\
    {0.29 {error follows the shift}} {-0.29 {error follows the shift}}}

test benches-5.2 {tb_dc refuses outputs just over 300 mV apart in either order} -setup {
    set folder [run_folder dc_dm_shift]
} -body {
    set bench [file join $benches tb_dc.spice]
    set results {}
    foreach value {0.31 -0.31} {
        lappend results [failing_case $folder $bench dc_dm_shift.patch dm_shift $value]
    }
    foreach value {0.29 -0.29} {
        passing_case $folder $bench dc_dm_shift.patch dm_shift $value {idd_ua cm_error_mv}
        lappend results [list $value passed]
    }
    set results
} -cleanup {
    removeDirectory dc_dm_shift
} -match glob -result {{0.31 {exit non-zero} {Error: not the working state: * and outputs 3* mV apart}}\
    {-0.31 {exit non-zero} {Error: not the working state: * and outputs -3* mV apart}}\
    {0.29 passed} {-0.29 passed}}

test benches-5.3 {tb_dc refuses a supply current that moves just over 0.1 uA in its last 2 us, up or down} -setup {
    set folder [run_folder dc_idd_ramp]
} -body {
    set bench [file join $benches tb_dc.spice]
    set results {}
    foreach value {0.11 -0.11} {
        lappend results [failing_case $folder $bench dc_idd_ramp.patch ramp_ua $value]
    }
    foreach value {0.09 -0.09} {
        passing_case $folder $bench dc_idd_ramp.patch ramp_ua $value {idd_ua cm_error_mv}
        lappend results [list $value passed]
    }
    set results
} -cleanup {
    removeDirectory dc_idd_ramp
} -match glob -result {{0.11 {exit non-zero} {Error: not settled: the supply current moved 0.1* uA *}}\
    {-0.11 {exit non-zero} {Error: not settled: the supply current moved 0.1* uA *}}\
    {0.09 passed} {-0.09 passed}}

test benches-5.4 {tb_dc refuses a supply current just below zero and passes one just above} -setup {
    set folder [run_folder dc_idd_inject]
} -body {
    set bench [file join $benches tb_dc.spice]
    progress "running tb_dc"
    set idd [dict get [passing_figures [ngspice_run [copy_into $folder $bench]] {idd_ua}] idd_ua]
    set results [list [failing_case $folder $bench dc_idd_inject.patch inject_ua [expr {$idd + 1}]]]
    set figures [passing_case $folder $bench dc_idd_inject.patch inject_ua [expr {$idd - 1}] {idd_ua}]
    set left [dict get $figures idd_ua]
    lappend results [expr {abs($left - 1) < 0.01 ? "1 uA left" : "$left uA left"}]
    lreplace $results 0 0 [lrange [lindex $results 0] 1 end]
} -cleanup {
    removeDirectory dc_idd_inject
} -match glob -result {{{exit non-zero} {Error: operating point out of bounds: * idd -* uA}} {1 uA left}}

test benches-5.5 {tb_dc reports outp 10 mV above vdd as out of bounds, and outp 10 mV below vdd as not out of bounds} -setup {
    set folder [run_folder dc_outp_pinned]
} -body {
    set bench [file join $benches tb_dc.spice]
    list [failing_case $folder $bench dc_outp_pinned.patch pin_offset 0.01] \
        [failing_case $folder $bench dc_outp_pinned.patch pin_offset -0.01]
} -cleanup {
    removeDirectory dc_outp_pinned
} -match glob -result {{0.01 {exit non-zero} {Error: operating point out of bounds: outp 3.31 V *}}\
    {-0.01 {exit non-zero} {Error: not the working state: *}}}

test benches-5.6 {tb_dc reports outn 10 mV below ground as out of bounds, and outn 10 mV above ground as not out of bounds} -setup {
    set folder [run_folder dc_outn_pinned]
} -body {
    set bench [file join $benches tb_dc.spice]
    list [failing_case $folder $bench dc_outn_pinned.patch pin_offset -0.01] \
        [failing_case $folder $bench dc_outn_pinned.patch pin_offset 0.01]
} -cleanup {
    removeDirectory dc_outn_pinned
} -match glob -result {{-0.01 {exit non-zero} {Error: operating point out of bounds: * outn -0.01 V *}}\
    {0.01 {exit non-zero} {Error: not the working state: *}}}

test benches-5.7 {tb_diffloop refuses an output common mode just over 300 mV from vcm on either side} -setup {
    set folder [run_folder diffloop_cm_shift]
} -body {
    set bench [file join $benches tb_diffloop.spice]
    set results {}
    foreach value {0.31 -0.31} {
        lappend results [failing_case $folder $bench diffloop_cm_shift.patch cm_shift $value]
    }
    foreach value {0.29 -0.29} {
        passing_case $folder $bench diffloop_cm_shift.patch cm_shift $value {gain_db gbw_mhz pm_deg}
        lappend results [list $value passed]
    }
    set results
} -cleanup {
    removeDirectory diffloop_cm_shift
} -match glob -result {{0.31 {exit non-zero} {Error: not the working state: output common mode -3* mV from vcm*}}\
    {-0.31 {exit non-zero} {Error: not the working state: output common mode 3* mV from vcm*}}\
    {0.29 passed} {-0.29 passed}}

test benches-5.8 {tb_diffloop refuses outputs just over 300 mV apart in either order} -setup {
    set folder [run_folder diffloop_dm_shift]
} -body {
    set bench [file join $benches tb_diffloop.spice]
    set results {}
    foreach value {0.31 -0.31} {
        lappend results [failing_case $folder $bench diffloop_dm_shift.patch dm_shift $value]
    }
    foreach value {0.29 -0.29} {
        passing_case $folder $bench diffloop_dm_shift.patch dm_shift $value {gain_db gbw_mhz pm_deg}
        lappend results [list $value passed]
    }
    set results
} -cleanup {
    removeDirectory diffloop_dm_shift
} -match glob -result {{0.31 {exit non-zero} {Error: not the working state: * and outputs 3* mV apart}}\
    {-0.31 {exit non-zero} {Error: not the working state: * and outputs -3* mV apart}}\
    {0.29 passed} {-0.29 passed}}

test benches-5.9 {tb_diffloop fails a sweep that stops 3 % below the 0 dB crossing and measures one that stops 3 % above it} -setup {
    set folder [run_folder diffloop_stop]
} -body {
    set bench [file join $benches tb_diffloop.spice]
    progress "running tb_diffloop"
    set gbw [dict get [passing_figures [ngspice_run [copy_into $folder $bench]] {gbw_mhz}] gbw_mhz]
    set below [failing_case $folder $bench diffloop_stop.patch stop_hz [expr {0.97e6 * $gbw}]]
    set figures [passing_case $folder $bench diffloop_stop.patch stop_hz [expr {1.03e6 * $gbw}] {gbw_mhz}]
    set apart [expr {abs([dict get $figures gbw_mhz] / $gbw - 1) * 100}]
    list [lrange $below 1 end] [expr {$apart < 0.1 ? "same crossing" : "crossing apart by $apart %"}]
} -cleanup {
    removeDirectory diffloop_stop
} -match glob -result {{{exit non-zero} {Error: the loop gain does not cross 0 dB *}} {same crossing}}

test benches-5.10 {tb_diffloop reports outp 10 mV above vdd as out of bounds, and outp 10 mV below vdd as not out of bounds} -setup {
    set folder [run_folder diffloop_outp_pinned]
} -body {
    set bench [file join $benches tb_diffloop.spice]
    list [failing_case $folder $bench diffloop_outp_pinned.patch pin_offset 0.01] \
        [failing_case $folder $bench diffloop_outp_pinned.patch pin_offset -0.01]
} -cleanup {
    removeDirectory diffloop_outp_pinned
} -match glob -result {{0.01 {exit non-zero} {Error: operating point out of bounds: outp 3.31 V *}}\
    {-0.01 {exit non-zero} {Error: not the working state: *}}}

test benches-5.11 {tb_diffloop reports outn 10 mV below ground as out of bounds, and outn 10 mV above ground as not out of bounds} -setup {
    set folder [run_folder diffloop_outn_pinned]
} -body {
    set bench [file join $benches tb_diffloop.spice]
    list [failing_case $folder $bench diffloop_outn_pinned.patch pin_offset -0.01] \
        [failing_case $folder $bench diffloop_outn_pinned.patch pin_offset 0.01]
} -cleanup {
    removeDirectory diffloop_outn_pinned
} -match glob -result {{-0.01 {exit non-zero} {Error: operating point out of bounds: * outn -0.01 V *}}\
    {0.01 {exit non-zero} {Error: not the working state: *}}}

test benches-5.12 {tb_diffloop refuses a supply current just below zero and passes one just above} -setup {
    set folder [run_folder diffloop_idd_inject]
} -body {
    set bench [file join $benches tb_diffloop.spice]
    # tb_diffloop prints no supply current: read it from the refusal of a large injection
    set first [failing_case $folder $bench diffloop_idd_inject.patch inject_ua 1000]
    if {![regexp {idd (\S+) uA} [lindex $first 2] -> left] || ![string is double -strict $left]} {
        error "no supply current in: $first"
    }
    set idd [expr {$left + 1000}]
    progress "supply current of tb_diffloop: $idd uA"
    set below [failing_case $folder $bench diffloop_idd_inject.patch inject_ua [expr {$idd + 1}]]
    passing_case $folder $bench diffloop_idd_inject.patch inject_ua [expr {$idd - 1}] {gain_db}
    list [lrange $below 1 end] passed
} -cleanup {
    removeDirectory diffloop_idd_inject
} -match glob -result {{{exit non-zero} {Error: operating point out of bounds: * idd -* uA}} passed}

# Near 1 MHz the loop's phase at typical lies just past -90 deg, and near 100 kHz just short of it
test benches-5.13 {tb_diffloop refuses a loop phase just past -90 deg at its first point and passes one just short of it} -setup {
    set folder [run_folder diffloop_start]
} -body {
    set bench [file join $benches tb_diffloop.spice]
    set past [failing_case $folder $bench diffloop_start.patch start_hz 1e6]
    set phase ""
    regexp {phase (\S+) deg} [lindex $past 2] -> phase
    passing_case $folder $bench diffloop_start.patch start_hz 1e5 {gain_db gbw_mhz}
    list [lrange $past 1 end] [expr {[string is double -strict $phase] && $phase > -91 ? "just past" : "phase $phase"}] passed
} -cleanup {
    removeDirectory diffloop_start
} -match glob -result {{{exit non-zero} {Error: the loop is not negative feedback at 1 Hz phase -90.* deg}} {just past} passed}

# The block's own output common-mode error moves with the input common mode,
# so these cases take it from a run at a 300 mV shift and plant shifts that
# put the error 10 mV past and 10 mV inside the bench's 300 mV bound

# Return the output common-mode error in mV that a run prints, passing or refused
proc cm_error_of {run} {
    lassign $run status output
    if {[regexp {output common mode (\S+) mV from vcm} $output -> value] && [string is double -strict $value]} {
        return $value
    }
    if {[regexp -line {^cm_error_mv\s+=\s+(\S+)\s*$} $output -> value] && [string is double -strict $value]} {
        return $value
    }
    error "no output common-mode error in the run"
}

proc cm_bound_cases {folder bench case figures} {
    set results {}
    foreach sign {1 -1} {
        set shift [expr {0.3 * $sign}]
        progress "[file tail $bench] with cm_shift = $shift to read the block's own error there"
        set own [expr {[cm_error_of [set_case_run $folder $bench $case cm_shift $shift]] + 1000 * $shift}]
        set past [format %.4f [expr {($sign * 310 + $own) / 1000.0}]]
        set inside [format %.4f [expr {($sign * 290 + $own) / 1000.0}]]
        progress "own error [format %.2f $own] mV: shifts $past V past and $inside V inside"
        set refused [failing_case $folder $bench $case cm_shift $past]
        set beyond ""
        regexp {output common mode (\S+) mV} [lindex $refused 2] -> beyond
        passing_case $folder $bench $case cm_shift $inside $figures
        lappend results [list $sign [lindex $refused 1] \
            [expr {[string is double -strict $beyond] && abs($beyond) > 300 ? "past 300 mV" : "not past: $beyond"}] passed]
    }
    return $results
}

test benches-5.14 {tb_dc refuses an output common mode 10 mV past 300 mV from vcm and passes one 10 mV inside, on either side, past the block's own error} -setup {
    set folder [run_folder dc_cm_bound]
} -body {
    cm_bound_cases $folder [file join $benches tb_dc.spice] dc_cm_shift.patch {idd_ua cm_error_mv}
} -cleanup {
    removeDirectory dc_cm_bound
} -result {{1 {exit non-zero} {past 300 mV} passed} {-1 {exit non-zero} {past 300 mV} passed}}

test benches-5.15 {tb_diffloop refuses an output common mode 10 mV past 300 mV from vcm and passes one 10 mV inside, on either side, past the block's own error} -setup {
    set folder [run_folder diffloop_cm_bound]
} -body {
    cm_bound_cases $folder [file join $benches tb_diffloop.spice] diffloop_cm_shift.patch {gain_db gbw_mhz pm_deg}
} -cleanup {
    removeDirectory diffloop_cm_bound
} -result {{1 {exit non-zero} {past 300 mV} passed} {-1 {exit non-zero} {past 300 mV} passed}}

cleanupTests
if {$::tcltest::testSingleFile} {
    file delete -force [configure -tmpdir]
}
