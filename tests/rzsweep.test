# Rz sweep tests

package require tcltest 2.5
namespace import ::tcltest::*

# Keep scratch folders out of the checkout when run on its own
if {$::tcltest::testSingleFile} {
    configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rzsweep-[pid]]
    file mkdir [configure -tmpdir]
}

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases]
set benches [file join $root build benches]
lappend auto_path [file join $root lib]
package require nunsize

proc progress {text} {
    puts "rzsweep: $text"
    flush stdout
}

source [file join $tests benchlib.tcl]

set startFolder [pwd]
cd $root
set corners [dict get [nunsize::limits::read signoff/fdota.limits.toml] corners]

# Return the message of a call that must fail, or "passed"
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        progress "fails: $message"
        return $message
    }
    return passed
}

# Return the Rz lines of a netlist text
proc rz_lines {text} {
    lsearch -all -inline [split $text \n] *res_high_po_1p41*
}

test rzsweep-1.1 {the sweep takes 9 points by default, log-spaced from 0.5 to 2 times 1/gm2} -body {
    set ratios [nunsize::rzsweep::ratios 9]
    progress "Rz gm2: [lmap ratio $ratios {format %.4f $ratio}]"
    set steps [lmap low [lrange $ratios 0 end-1] high [lrange $ratios 1 end] {format %.6f [expr {$high / $low}]}]
    list [llength $ratios] [format %.6f [lindex $ratios 0]] [format %.6f [lindex $ratios end]] \
        [llength [lsort -unique $steps]]
} -result {9 0.500000 2.000000 1}

test rzsweep-1.2 {fewer than 7 points are refused, 7 are taken} -body {
    list [failure {nunsize::rzsweep::ratios 6}] [llength [nunsize::rzsweep::ratios 7]]
} -result {{rzsweep: -points '6' is not a whole number of 7 or more} 7}

test rzsweep-1.3 {the lengths chosen at typical give the kit's Rz at 0.5 and 2 times 1/gm2} -setup {
    set folder [makeDirectory lengths]
} -body {
    set record [dict get $corners tt_3v30_27]
    set gm2 866.822e-6
    set fit [concat 5 20 [nunsize::rzsweep::resistances $folder fit tt_3v30_27 $record {5 20}]]
    set lengths [nunsize::rzsweep::lengths $fit $gm2 {0.5 2}]
    set ohms [nunsize::rzsweep::resistances $folder points tt_3v30_27 $record $lengths]
    progress "l = [join $lengths { and }] um give [join [lmap ohm $ohms {format %.1f $ohm}] { and }] ohm"
    lmap ohm $ohms {format %.3f [expr {$ohm * $gm2}]}
} -cleanup {
    removeDirectory lengths
} -result {0.500 2.000}

test rzsweep-1.4 {the kit's Rz at l = 10.5 um at typical is the plan's passive value} -setup {
    set folder [makeDirectory typical]
} -body {
    set passives [nunsize::passive::measure nom 27.0]
    set plan [nunsize::passive::resistance $passives rhi nom 27.0 10.5]
    set kit [nunsize::rzsweep::resistances $folder planned tt_3v30_27 [dict get $corners tt_3v30_27] 10.5]
    progress [format "plan %.2f ohm, Rz deck %.2f ohm" $plan $kit]
    expr {abs($kit / $plan - 1) < 1e-4}
} -cleanup {
    removeDirectory typical
} -result 1

test rzsweep-2.1 {both Rz lines of an extracted block take the parameter, and nothing else changes} -body {
    set text [read_text [file join $cases rzsweep_block.spice]]
    lassign [nunsize::rzsweep::set_length $text "{rz_length}" block] changed length
    set others [lsearch -all -inline -not [split $changed \n] *res_high_po_1p41*]
    list $length [lmap line [rz_lines $changed] {lindex $line end}] \
        [expr {$others eq [lsearch -all -inline -not [split $text \n] *res_high_po_1p41*]}]
} -result {10.5 {l={rz_length} l={rz_length}} 1}

test rzsweep-2.2 {the L replacement fails unless there are exactly two Rz lines of one length} -body {
    lmap case {rzsweep_one_rz rzsweep_three_rz rzsweep_unequal_rz} {
        failure {nunsize::rzsweep::set_length [read_text [file join $cases $case.spice]] 2 $case}
    }
} -result {{rzsweep: rzsweep_one_rz has 1 lines of sky130_fd_pr__res_high_po_1p41, not the two of Rz}\
    {rzsweep: rzsweep_three_rz has 3 lines of sky130_fd_pr__res_high_po_1p41, not the two of Rz}\
    {rzsweep: rzsweep_unequal_rz: the two Rz lines have l = 10.5 and 11 um}}

test rzsweep-2.3 {the block netlist's XRZA and XRZB take another L} -body {
    set text [read_text [built [file join $root build netlist fdota.spice]]]
    lassign [nunsize::rzsweep::set_length $text 2.5 fdota.spice] changed length
    progress "planned L $length um"
    lmap line [rz_lines $changed] {list [lindex $line 0] [lsearch -inline [split $line] L=*]}
} -result {{XRZA L=2.5} {XRZB L=2.5}}

test rzsweep-3.1 {the figure reader fails a garbled, missing, repeated or refused figure} -body {
    set good "gain_db = 1.13e+02\ngbw_mhz = 4.20e+01\npm_deg = 7.58e+01\nrz_length = 1.05e+01\n"
    set results {}
    foreach {name status output} [list \
            garbled 0 [string map {"pm_deg = 7.58e+01" "pm_deg = 7.58e+01x"} $good] \
            nan 0 [string map {"pm_deg = 7.58e+01" "pm_deg = nan"} $good] \
            plot 0 [string map {"pm_deg =" "ac2.pm_deg ="} $good] \
            missing 0 [string map {"gbw_mhz = 4.20e+01\n" ""} $good] \
            twice 0 "$good$good" \
            exit 1 $good \
            refused 1 "${good}Error: not the working state: outputs 412 mV apart\n" \
            error 0 "${good}Error: the loop gain does not cross 0 dB between 1 Hz and 1 GHz\n" \
            good 0 $good] {
        lappend results $name [failure {nunsize::rzsweep::figures $output $status {gbw_mhz pm_deg rz_length} case}]
    }
    set results
} -result {garbled {rzsweep: case: garbled figure: pm_deg = 7.58e+01x}\
    nan {rzsweep: case: garbled figure: pm_deg = nan}\
    plot {rzsweep: case: no pm_deg printed}\
    missing {rzsweep: case: no gbw_mhz printed}\
    twice {rzsweep: case: gbw_mhz printed twice}\
    exit {rzsweep: case: ngspice exited 1: rz_length = 1.05e+01}\
    refused {rzsweep: case: ngspice exited 1: Error: not the working state: outputs 412 mV apart}\
    error {rzsweep: case: Error: the loop gain does not cross 0 dB between 1 Hz and 1 GHz}\
    good passed}

test rzsweep-4.1 {the plot fails on a missing, blank or empty table} -body {
    set png [file join [configure -tmpdir] rzsweep.png]
    lmap case {rzsweep_table_missing rzsweep_table_blank rzsweep_table_empty} {
        set message [failure {nunsize::rzsweep::plot [list tt [file join $cases $case.tsv]] $png case}]
        string map [list $cases cases] $message
    }
} -result {{rzsweep: no table cases/rzsweep_table_missing.tsv}\
    {rzsweep: cases/rzsweep_table_blank.tsv does not start with the header rz_length_um rz_kohm rz_gm2 gbw_mhz pm_deg planned}\
    {rzsweep: cases/rzsweep_table_empty.tsv holds no row}}

test rzsweep-4.2 {the plot draws a table with its planned point} -setup {
    set folder [makeDirectory plot]
} -body {
    set png [file join $folder rzsweep.png]
    nunsize::rzsweep::plot [list tt_3v30_27 [file join $cases rzsweep_table.tsv]] $png "plot test"
    list [expr {[file size $png] > 0}] [regexp {\$6 == 1} [read_text [file join $folder rzsweep.gp]]]
} -cleanup {
    removeDirectory plot
} -result {1 1}

test rzsweep-5.1 {the worst pm corner is the least, with the two values in both orders} -body {
    lmap case {rzsweep_values_low_first rzsweep_values_low_last} {
        nunsize::rzsweep::worst_corner [file join $cases $case.csv] pm
    }
} -result {corner_a corner_b}

test rzsweep-5.2 {a missing or garbled values file, or one without the row, fails} -body {
    lmap {case row} {rzsweep_values_missing pm rzsweep_values_garbled pm rzsweep_values_low_first cmfb_pm} {
        set message [failure {nunsize::rzsweep::worst_corner [file join $cases $case.csv] $row}]
        string map [list $cases cases] $message
    }
} -result {{rzsweep: cases/rzsweep_values_missing.csv is missing (make signoff writes it)}\
    {proof: cases/rzsweep_values_garbled.csv: first line is not row,where,value,unit,netlist}\
    {rzsweep: cases/rzsweep_values_low_first.csv holds no row cmfb_pm}}

test rzsweep-5.3 {a sign-off run of another block netlist fails} -body {
    set report [file join $cases rzsweep_report.json]
    list [failure {nunsize::rzsweep::same_netlist $report [file join $cases rzsweep_block.spice] build/netlist/fdota.spice}] \
        [failure {nunsize::rzsweep::same_netlist $report [file join $cases rzsweep_one_rz.spice] build/netlist/fdota.spice}]
} -result {passed {rzsweep: the last sign-off run was made on another build/netlist/fdota.spice; run make signoff}}

test rzsweep-6.1 {a point's deck takes the corner's models, temperature and supply, and drops the bench's own} -body {
    set bench [read_text [built [file join $benches tb_rzsweep.spice]]]
    set deck [nunsize::rzsweep::point_deck $bench ss_2v97_125_rclow [dict get $corners ss_2v97_125_rclow] \
        /scratch/fdota.spice 2.5]
    set lines [split $deck \n]
    list [llength [lsearch -all $lines {.include "*/parameters_fet_ss.spice"}]] \
        [llength [lsearch -all $lines {.include "*/parameters_res_low.spice"}]] \
        [llength [lsearch -all $lines {.include "*/parameters_cap_low.spice"}]] \
        [llength [lsearch -all $lines {.include "*/res_low__cap_low*.spice"}]] \
        [llength [lsearch -all $lines {*_nom.spice*}]] [llength [lsearch -all $lines .include*]] \
        [lsearch -all -inline $lines .temp*] [lsearch -all -inline $lines {.param vdd=*}] \
        [lsearch -all -inline $lines {.param rz_length=*}] [llength [lsearch -all -nocase $lines .subckt*]]
} -result {1 1 1 2 0 14 {{.temp 125}} {{.param vdd=2.97}} {{.param rz_length=2.5}} 0}

test rzsweep-6.2 {a bench without the rz_length parameter fails} -body {
    set bench [read_text [built [file join $benches tb_diffloop.spice]]]
    failure {nunsize::rzsweep::point_deck $bench tt_3v30_27 [dict get $corners tt_3v30_27] /scratch/fdota.spice 2.5}
} -result {rzsweep: the bench has 0 lines .param rz_length=, not one}

test rzsweep-6.3 {tb_rzsweep runs the circuit and control script of tb_diffloop} -body {
    set lines {}
    foreach name {tb_diffloop tb_rzsweep} {
        set text [read_text [built [file join $benches $name.spice]]]
        lappend lines [lsearch -all -inline -regexp -not [split $text \n] {^\*|rz_length|^$}]
    }
    lassign $lines diffloop rzsweep
    progress "[llength $diffloop] lines of tb_diffloop, [llength $rzsweep] of tb_rzsweep"
    expr {$diffloop eq $rzsweep}
} -result 1

cd $startFolder
cleanupTests
