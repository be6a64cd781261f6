# Device table tests

package require tcltest 2.5
namespace import ::tcltest::*

# Keep scratch folders out of the checkout when run on its own
if {$::tcltest::testSingleFile} {
    configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] char-[pid]]
    file mkdir [configure -tmpdir]
}

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases]
set command [file join $root bin nunsize]
set tables [file join $root build char]
lappend auto_path [file join $root lib]
package require nunsize

proc progress {text} {
    puts "char: $text"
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

# Return a table built by make char, or fail with the step that makes it
proc built {device corner} {
    global tables
    set path [file join $tables $device $corner.tsv]
    if {![file isfile $path]} {
        error "$path is missing: run make char first"
    }
    return $path
}

# Run nunsize with an environment of its own; return exit status, output and error lines
proc run {arguments {environment {}} {program ""}} {
    global command
    if {$program eq ""} {
        set program $command
    }
    set saved [dict create]
    dict for {name value} $environment {
        dict set saved $name [expr {[info exists ::env($name)] ? [list $::env($name)] : {}}]
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set errorFile [file join [configure -tmpdir] stderr-[clock microseconds]]
    try {
        set status 0
        if {[catch {exec [info nameofexecutable] $program {*}$arguments 2> $errorFile} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "nunsize did not run: $output"
            }
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $output {} output
        }
    } finally {
        # Restore each name alone, because unsetting the whole env array cuts
        # its link to the environment of the processes that exec starts
        dict for {name value} $saved {
            if {$value eq ""} {
                unset -nocomplain ::env($name)
            } else {
                set ::env($name) [lindex $value 0]
            }
        }
    }
    set errors [string trim [read_text $errorFile]]
    file delete $errorFile
    progress "nunsize [join $arguments { }]: exit $status[expr {$errors eq "" ? "" : ", $errors"}]"
    return [list $status $output $errors]
}

# Return the PATH without every folder that holds ngspice, with a folder put first
proc path_without_ngspice {{first ""}} {
    set kept {}
    foreach folder [split $::env(PATH) :] {
        if {![file executable [file join $folder ngspice]]} {
            lappend kept $folder
        }
    }
    if {$first ne ""} {
        set kept [linsert $kept 0 $first]
    }
    return [join $kept :]
}

# Put a stand-in ngspice from the cases into a folder of its own
proc stand_in {name} {
    global cases
    set folder [makeDirectory stand-in-$name]
    file copy -force [file join $cases $name] [file join $folder ngspice]
    file attributes [file join $folder ngspice] -permissions 0755
    return $folder
}

# Return the names and contents of every file under a folder
proc snapshot {folder} {
    set result {}
    foreach path [lsort [glob -nocomplain -type f -directory $folder */*.tsv]] {
        lappend result [file tail [file dirname $path]]/[file tail $path] [read_text $path]
    }
    return $result
}

# Copy the command into a folder, patched by each case named, in order
proc patched_copy {name args} {
    global root cases
    set folder [makeDirectory copy-$name]
    file copy -force [file join $root bin] [file join $root lib] $folder
    foreach case $args {
        set patchFile [file join $cases $case]
        if {[catch {exec patch -d $folder -p0 --batch --forward --fuzz=0 --no-backup-if-mismatch \
                --silent -i $patchFile 2>@1} message]} {
            error "$case does not apply: $message"
        }
    }
    return [file join $folder bin nunsize]
}

# Return the values that lookup printed, by name
proc printed {output} {
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Return the worst line and verdict of a spot run
proc spot_verdict {output} {
    if {[regexp -line {^spot: worst ([0-9.]+) % \(([^)]*)\), limit 2 %: (PASS|FAIL)$} $output -> worst where verdict]} {
        return [list $verdict $worst $where]
    }
    return [list none]
}

# A small table of one device, L, corner and temperature to break things against
set small [makeDirectory small-tables]
set smallArguments [list char -device nfet_g5v0d10v5 -L {1} -corners {tt} -temp {27} -j 1 -tables $small]
lassign [run $smallArguments] smallStatus
if {$smallStatus != 0} {
    error "the small table could not be built"
}
set smallSnapshot [snapshot $small]

# Run a command line that must fail on the small tables; return status, line count and whether the tables held
proc must_fail {arguments {environment {}}} {
    global small smallSnapshot
    lassign [run $arguments $environment] status output errors
    set lines [llength [split $errors \n]]
    set held [expr {[snapshot $small] eq $smallSnapshot
        && [glob -nocomplain -directory [file join $small nfet_g5v0d10v5] *.tsv] eq [list [file join $small nfet_g5v0d10v5 tt.tsv]]}]
    return [list [expr {$status != 0}] $lines $held $errors]
}

# Command line

test char-1.1 {help lists every subcommand} -body {
    lassign [run {help}] status output
    list $status [regexp -all -line {^  (help|char|lookup|spot) } $output]
} -result {0 4}

test char-1.2 {no arguments prints the help} -body {
    lassign [run {}] status output
    list $status [string match "usage: nunsize*" $output]
} -result {0 1}

test char-1.3 {an unknown subcommand exits 2 with one line} -body {
    lassign [run {draw}] status output errors
    list $status [llength [split $errors \n]] [string match "*unknown subcommand 'draw'*" $errors]
} -result {2 1 1}

test char-1.4 {an unknown option exits 2 with one line} -body {
    lassign [must_fail [list char -device nfet_g5v0d10v5 -L 1 -corners tt -temp 27 -tables $small -width 5]] \
        failed lines held errors
    list $failed $lines $held [string match "*unknown option '-width'*" $errors]
} -result {1 1 1 1}

test char-1.5 {a missing option value exits 2} -body {
    lassign [run [list char -device nfet_g5v0d10v5 -L 1 -corners tt -temp]] status output errors
    list $status [string match "*-temp needs a value*" $errors]
} -result {2 1}

test char-1.6 {a brace group split by the shell reads as one list} -body {
    nunsize::regroup {char -L {0.5 1 2} -corners {tt ss ff sf fs} -temp {-40 27 125} -device pfet_g5v0d10v5}
} -result {char -L {0.5 1 2} -corners {tt ss ff sf fs} -temp {-40 27 125} -device pfet_g5v0d10v5}

test char-1.7 {a list quoted by the shell stays one list, and a one-item group is read} -body {
    nunsize::regroup [list char -L "0.5 1 2" -corners "{tt}" -temp "{-40} 27 {125}"]
} -result {char -L {0.5 1 2} -corners tt -temp {{-40} 27 {125}}}

test char-1.8 {an unbalanced brace group exits 2} -body {
    lassign [run [list char -device nfet_g5v0d10v5 -L "\{0.5" 1 -corners tt -temp 27]] status output errors
    list $status [string match "*unbalanced braces*" $errors]
} -result {2 1}

# Bad input to char: each fails with one line and leaves the earlier tables as they were

test char-2.1 {an unknown device is refused, naming the two served} -body {
    lassign [must_fail [list char -device nfet_01v8 -L 1 -corners tt -temp 27 -tables $small]] \
        failed lines held errors
    list $failed $lines $held [string match "*unknown device 'nfet_01v8' (served: nfet_g5v0d10v5, pfet_g5v0d10v5)*" $errors]
} -result {1 1 1 1}

test char-2.2 {the kit name nokit is refused} -body {
    lassign [must_fail [list char -device nfet_g5v0d10v5 -L 1 -corners tt -temp 27 -j 1 -tables $small] \
        {PDK nokit}] failed lines held errors
    list $failed $lines $held [string match "*PDK nokit not found at*" $errors]
} -result {1 1 1 1}

test char-2.3 {a missing PDK root is refused} -body {
    set missing [file join [configure -tmpdir] no-such-pdk-root]
    lassign [must_fail [list char -device nfet_g5v0d10v5 -L 1 -corners tt -temp 27 -j 1 -tables $small] \
        [list PDK_ROOT $missing]] failed lines held errors
    list $failed $lines $held [string match "*not found at $missing/*" $errors]
} -result {1 1 1 1}

test char-2.4 {a corner the library lacks is refused, listing the sections it has} -body {
    lassign [must_fail [list char -device nfet_g5v0d10v5 -L 1 -corners {tt zz} -temp 27 -j 1 -tables $small]] \
        failed lines held errors
    list $failed $lines $held [string match "*corner 'zz'*it has tt, sf, ff, ss, fs, ll*" $errors]
} -result {1 1 1 1}

test char-2.5 {a mismatch section is refused, because its models draw random numbers} -body {
    lassign [must_fail [list char -device nfet_g5v0d10v5 -L 1 -corners {tt_mm} -temp 27 -j 1 -tables $small]] \
        failed lines held errors
    list $failed $lines $held [string match "*tt_mm*MC_MM_SWITCH*" $errors]
} -result {1 1 1 1}

test char-2.6 {L just below the least L of the device is refused} -body {
    lassign [must_fail [list char -device pfet_g5v0d10v5 -L {0.499 1} -corners tt -temp 27 -j 1 -tables $small]] \
        failed lines held errors
    list $failed $lines $held [string match "*L value 0.499 um is outside 0.5 to 20 um*" $errors]
} -result {1 1 1 1}

test char-2.7 {L just above the greatest L of the device is refused} -body {
    lassign [must_fail [list char -device nfet_g5v0d10v5 -L {20.01} -corners tt -temp 27 -j 1 -tables $small]] \
        failed lines held errors
    list $failed $lines $held
} -result {1 1 1}

test char-2.8 {an empty list is refused, for each list option} -body {
    set results {}
    foreach {name value} {-L {} -corners {} -temp {} -device {}} {
        set arguments [dict create -device nfet_g5v0d10v5 -L 1 -corners tt -temp 27]
        dict set arguments $name $value
        lassign [must_fail [list char {*}$arguments -j 1 -tables $small]] failed lines held errors
        lappend results [list $failed $lines $held [string match "*$name is empty*" $errors]]
    }
    set results
} -result {{1 1 1 1} {1 1 1 1} {1 1 1 1} {1 1 1 1}}

test char-2.9 {a temperature that is not a number is refused} -body {
    lassign [must_fail [list char -device nfet_g5v0d10v5 -L 1 -corners tt -temp {27 hot} -j 1 -tables $small]] \
        failed lines held errors
    list $failed $lines $held [string match "*temperature value 'hot' is not a finite number*" $errors]
} -result {1 1 1 1}

test char-2.10 {an L listed twice is refused} -body {
    lassign [must_fail [list char -device nfet_g5v0d10v5 -L {1 1.0} -corners tt -temp 27 -j 1 -tables $small]] \
        failed lines held errors
    list $failed $lines $held [string match "*-L lists 1 twice*" $errors]
} -result {1 1 1 1}

test char-2.11 {a worker count of 0 is refused} -body {
    lassign [must_fail [list char -device nfet_g5v0d10v5 -L 1 -corners tt -temp 27 -j 0 -tables $small]] \
        failed lines held errors
    list $failed $lines $held
} -result {1 1 1}

test char-2.12 {ngspice missing from PATH fails} -body {
    lassign [must_fail [list char -device nfet_g5v0d10v5 -L 1 -corners tt -temp 27 -j 1 -tables $small] \
        [list PATH [path_without_ngspice]]] failed lines held errors
    list $failed $lines $held [string match "*ngspice not found on PATH*" $errors]
} -result {1 1 1 1}

test char-2.13 {ngspice exiting non-zero fails, naming the status} -body {
    lassign [must_fail [list char -device nfet_g5v0d10v5 -L 1 -corners tt -temp 27 -j 1 -tables $small] \
        [list PATH [path_without_ngspice [stand_in ngspice_exit3.sh]]]] failed lines held errors
    list $failed $lines $held [string match "*ngspice exited 3*no table was written*" $errors]
} -result {1 1 1 1}

test char-2.14 {a line of ngspice output that is not a number fails} -body {
    lassign [must_fail [list char -device nfet_g5v0d10v5 -L 1 -corners tt -temp 27 -j 1 -tables $small] \
        [list PATH [path_without_ngspice [stand_in ngspice_garbled.sh]] REAL_NGSPICE [auto_execok ngspice]]] \
        failed lines held errors
    list $failed $lines $held [string match "*l1.txt:100: cannot read this line*" $errors]
} -result {1 1 1 1}

test char-2.15 {ngspice output one line short fails} -body {
    lassign [must_fail [list char -device nfet_g5v0d10v5 -L 1 -corners tt -temp 27 -j 1 -tables $small] \
        [list PATH [path_without_ngspice [stand_in ngspice_short.sh]] REAL_NGSPICE [auto_execok ngspice]]] \
        failed lines held errors
    list $failed $lines $held [string match "*rows, expected*" $errors]
} -result {1 1 1 1}

test char-2.16 {one corner failing writes no table of the other corners} -body {
    set folder [makeDirectory two-corners]
    lassign [run [list char -device nfet_g5v0d10v5 -L 1 -corners {tt ss} -temp 27 -j 2 -tables $folder] \
        [list PATH [path_without_ngspice [stand_in ngspice_short.sh]] REAL_NGSPICE [auto_execok ngspice]]] \
        status output errors
    list [expr {$status != 0}] [glob -nocomplain -directory $folder */*.tsv]
} -result {1 {}}

test char-2.17 {an error line in capitals, indented, fails the run} -body {
    lassign [must_fail [list char -device nfet_g5v0d10v5 -L 1 -corners tt -temp 27 -j 1 -tables $small] \
        [list PATH [path_without_ngspice [stand_in ngspice_error_upper.sh]] REAL_NGSPICE [auto_execok ngspice]]] \
        failed lines held errors
    list $failed $lines $held [string match "*ngspice reported: ERROR: stand-in failure*" $errors]
} -result {1 1 1 1}

test char-2.18 {a move that fails puts every earlier table back} -body {
    global small
    set folder [makeDirectory move-fails]
    file copy [file join $small nfet_g5v0d10v5] $folder
    set before [snapshot $folder]
    write_text [file join $folder pfet_g5v0d10v5] "a file where the folder of the pfet tables must go\n"
    lassign [run [list char -device {nfet_g5v0d10v5 pfet_g5v0d10v5} -L 1 -corners tt -temp 27 -j 2 \
        -tables $folder]] status output errors
    list $status [llength [split $errors \n]] [string match "*every earlier table was put back*" $errors] \
        [expr {[snapshot $folder] eq $before}]
} -result {1 1 1 1}

test char-2.19 {a table replaced by one with fewer L or temperatures is named} -body {
    global small
    set folder [makeDirectory replaced]
    file copy [file join $small nfet_g5v0d10v5] $folder
    lassign [run [list char -device nfet_g5v0d10v5 -L 2 -corners tt -temp 27 -j 1 -tables $folder]] status output
    list $status [string match "*wrote */tt.tsv (the table it replaced also held L 1)*" $output]
} -result {0 1}

test char-2.20 {-plot without the tables it draws is refused before any run} -body {
    lassign [must_fail [list char -device nfet_g5v0d10v5 -L 1 -corners tt -temp 27 -j 1 -plot -tables $small]] \
        failed lines held errors
    list $failed $lines $held [string match "*-plot needs the ss table of nfet_g5v0d10v5*" $errors]
} -result {1 1 1 1}

test char-2.21 {a tables path that is a file is refused in one line} -body {
    set path [makeFile "not a folder" tables-file]
    lassign [run [list char -device nfet_g5v0d10v5 -L 1 -corners tt -temp 27 -j 1 -tables $path]] \
        status output errors
    list $status [llength [split $errors \n]] [string match "*cannot write run folders under*" $errors]
} -result {1 1 1}

test char-2.22 {a PDK path with a space in it works} -body {
    set pdkRoot [makeDirectory "pdk root"]
    file link -symbolic [file join $pdkRoot sky130A] [file join \
        [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] sky130A]
    set folder [makeDirectory space-tables]
    lassign [run [list char -device nfet_g5v0d10v5 -L 1 -corners tt -temp 27 -j 1 -tables $folder] \
        [list PDK_ROOT $pdkRoot PDK sky130A]] status
    list $status [file isfile [file join $folder nfet_g5v0d10v5 tt.tsv]]
} -result {0 1}

# Tables of make char

test char-3.1 {every table of make char is there, with its header} -body {
    set missing {}
    foreach device {nfet_g5v0d10v5 pfet_g5v0d10v5} {
        foreach corner {tt ss ff sf fs} {
            set text [read_text [built $device $corner]]
            foreach pattern [list "# device $device sky130_fd_pr__$device" "# corner $corner" \
                    "# pdk */sky130A, section $corner of */libs.tech/combined/sky130.lib.spice" \
                    "# ngspice ngspice-45" "# unit W = 10 um in 2 fingers*" \
                    "# grid temp -40 27 125" "# grid L 0.5 1 2" "# grid vgs 0 3.3 0.02" \
                    "# units temp:C L:um vsb:V vds:V vgs:V id_w:A/m gm_id:1/V*ft:Hz cgg_w:F/m*"] {
                if {![string match "*\n$pattern\n*" "\n$text"]} {
                    lappend missing "$device $corner: $pattern"
                }
            }
        }
    }
    set missing
} -result {}

test char-3.2 {every table reads whole} -body {
    set sizes {}
    foreach device {nfet_g5v0d10v5 pfet_g5v0d10v5} {
        foreach corner {tt ss ff sf fs} {
            built $device $corner
            set table [nunsize::table::load $tables $device $corner]
            lappend sizes [llength [dict get $table rows]]
        }
    }
    lsort -unique $sizes
} -result 188244

# Look-up

test char-4.1 {lookup prints every figure in SI units} -body {
    built nfet_g5v0d10v5 tt
    lassign [run [list lookup -device nfet_g5v0d10v5 -L 1 -corner tt -temp 27 -vds 1.65 -vsb 0 -gmid 12]] \
        status output
    set values [printed $output]
    list $status [dict keys $values] [expr {[dict get $values vgs] > 0.6 && [dict get $values vgs] < 1.2}] \
        [expr {[dict get $values id_w] > 0.1 && [dict get $values id_w] < 10}] \
        [expr {[dict get $values cgg_w] > 1e-9 && [dict get $values cgg_w] < 1e-8}]
} -result {0 {vgs id_w gm_id gm_gds gmb_gm vth vdsat ft cgg_w cgs_w cgd_w cdd_w} 1 1 1}

test char-4.2 {lookup of the pfet takes magnitudes} -body {
    built pfet_g5v0d10v5 tt
    lassign [run [list lookup -device pfet_g5v0d10v5 -L 0.5 -corner tt -temp 27 -vds 1.65 -vsb 0.4 -gmid 12]] \
        status output
    set values [printed $output]
    list $status [expr {[dict get $values vgs] > 0.6}] [expr {[dict get $values vth] > 0.6}] \
        [expr {[dict get $values id_w] > 0}]
} -result {0 1 1 1}

# Return the gm/ID at the usable top and at the bottom of a grid sweep's branch
proc branch_ends {device corner temp length vds vsb} {
    global tables
    set table [nunsize::table::load $tables $device $corner]
    set rows [nunsize::table::curve $table [nunsize::table::exact $table temp $temp C] \
        [nunsize::table::exact $table L $length um] [nunsize::table::exact $table vsb $vsb V] \
        [nunsize::table::exact $table vds $vds V]]
    return [list [lindex $rows [nunsize::table::usable_start $rows] 2] [lindex $rows end 2]]
}

test char-4.3 {gm/ID just inside and just outside the usable top of the branch} -body {
    built nfet_g5v0d10v5 ss
    lassign [branch_ends nfet_g5v0d10v5 ss 125 2 1.65 0] top bottom
    set results {}
    foreach factor {0.999 1.001} {
        lassign [run [list lookup -device nfet_g5v0d10v5 -L 2 -corner ss -temp 125 -vds 1.65 -vsb 0 \
            -gmid [expr {$top * $factor}]]] status output errors
        lappend results $status [string match "*the largest at which gm/ID still sets the current*" $errors]
    }
    set results
} -result {0 0 2 1}

test char-4.4 {gm/ID just inside and just outside the bottom of the table} -body {
    built pfet_g5v0d10v5 ff
    lassign [branch_ends pfet_g5v0d10v5 ff -40 0.5 0.8 0.25] top bottom
    set results {}
    foreach factor {1.001 0.999} {
        lassign [run [list lookup -device pfet_g5v0d10v5 -L 0.5 -corner ff -temp -40 -vds 0.8 -vsb 0.25 \
            -gmid [expr {$bottom * $factor}]]] status output errors
        lappend results $status [string match "*is below the least*" $errors]
    }
    set results
} -result {0 0 2 1}

test char-4.5 {VDS just inside and just outside the grid, at both ends} -body {
    built nfet_g5v0d10v5 tt
    set results {}
    foreach vds {0.0501 0.0499 3.299 3.301} {
        lassign [run [list lookup -device nfet_g5v0d10v5 -L 1 -corner tt -temp 27 -vds $vds -vsb 0 -gmid 8]] \
            status output errors
        lappend results $status [string match "*vds $vds V is outside the grid*" $errors]
    }
    set results
} -result {0 0 2 1 0 0 2 1}

test char-4.6 {VSB just outside the grid is refused} -body {
    built nfet_g5v0d10v5 tt
    set results {}
    foreach vsb {-0.001 2.001} {
        lassign [run [list lookup -device nfet_g5v0d10v5 -L 1 -corner tt -temp 27 -vds 1 -vsb $vsb -gmid 8]] \
            status output errors
        lappend results $status [string match "*vsb $vsb V is outside the grid*" $errors]
    }
    set results
} -result {2 1 2 1}

test char-4.7 {an L or a temperature that was not characterised is refused} -body {
    built nfet_g5v0d10v5 tt
    lassign [run [list lookup -device nfet_g5v0d10v5 -L 1.5 -corner tt -temp 27 -vds 1 -vsb 0 -gmid 8]] \
        lengthStatus output lengthErrors
    lassign [run [list lookup -device nfet_g5v0d10v5 -L 1 -corner tt -temp 50 -vds 1 -vsb 0 -gmid 8]] \
        tempStatus output tempErrors
    list $lengthStatus [string match "*L 1.5 um was not characterised*(it has 0.5, 1, 2 um)*" $lengthErrors] \
        $tempStatus [string match "*temp 50 C was not characterised*" $tempErrors]
} -result {2 1 2 1}

test char-4.8 {a missing table names the char command that makes it} -body {
    lassign [run [list lookup -device pfet_g5v0d10v5 -L 1 -corner ss -temp 27 -vds 1 -vsb 0 -gmid 8 \
        -tables $small]] status output errors
    list $status [string match \
        "*make it with: nunsize char -device pfet_g5v0d10v5 -L {1} -corners {ss} -temp {27} -tables $small" $errors]
} -result {1 1}

test char-4.9 {a number option that is not a number is refused} -body {
    lassign [run [list lookup -device nfet_g5v0d10v5 -L 1 -corner tt -temp 27 -vds high -vsb 0 -gmid 8]] \
        status output errors
    list $status [string match "*-vds 'high' is not a finite number*" $errors]
} -result {2 1}

# Write a damaged copy of the small table into a folder of its own
proc damaged {name edit} {
    global small
    set folder [makeDirectory damaged-$name]
    file mkdir [file join $folder nfet_g5v0d10v5]
    set lines [split [read_text [file join $small nfet_g5v0d10v5 tt.tsv]] \n]
    set lines [apply [list lines $edit] $lines]
    write_text [file join $folder nfet_g5v0d10v5 tt.tsv] [join $lines \n]
    return $folder
}

test char-4.10 {a garbled row, a cut table, a lost grid line and a wrong column line each fail} -body {
    set results {}
    foreach {name edit pattern} {
        row    {lreplace $lines 5000 5000 "27\t1\t0.5\t1\t0.2\tabc"} "*garbled row*"
        cut    {lrange $lines 0 end-200} "*rows where its grid needs*"
        grid   {lsearch -all -inline -not -glob $lines "# grid vds *"} "*no grid line for vds*"
        column {lmap line $lines {string map {gm_gds gm_go} $line}} "*column line*"
    } {
        set folder [damaged $name $edit]
        lassign [run [list lookup -device nfet_g5v0d10v5 -L 1 -corner tt -temp 27 -vds 1 -vsb 0.5 -gmid 10 \
            -tables $folder]] status output errors
        lappend results $name $status [string match $pattern $errors]
    }
    set results
} -result {row 1 1 cut 1 1 grid 1 1 column 1 1}

test char-4.11 {an infinite or undefined number is refused} -body {
    set results {}
    foreach {name value} {-L Inf -L -Inf -temp Inf -vds NaN -gmid NaN} {
        set arguments [dict create -device nfet_g5v0d10v5 -L 1 -corner tt -temp 27 -vds 1 -vsb 0 -gmid 8]
        dict set arguments $name $value
        lassign [run [list lookup {*}$arguments]] status output errors
        lappend results $status [string match "*$name '$value' is not a finite number*" $errors]
    }
    set results
} -result {2 1 2 1 2 1 2 1 2 1}

test char-4.12 {a gm/ID on the weak-inversion plateau is refused} -body {
    built nfet_g5v0d10v5 tt
    lassign [run [list lookup -device nfet_g5v0d10v5 -L 0.5 -corner tt -temp -40 -vds 0.6 -vsb 0 -gmid 22.9]] \
        status output errors
    list $status [string match "*the largest at which gm/ID still sets the current*" $errors]
} -result {2 1}

test char-4.13 {a shifted VGS, two rows swapped, a negative current and an overflow each fail} -body {
    set results {}
    foreach {name edit} {
        vgs      {lreplace $lines 5000 5000 [join [lreplace [split [lindex $lines 5000] \t] 4 4 0.5] \t]}
        swapped  {lreplace $lines 5000 5001 [lindex $lines 5001] [lindex $lines 5000]}
        negative {lreplace $lines 5000 5000 [join [lreplace [split [lindex $lines 5000] \t] 5 5 -1e-3] \t]}
        overflow {lreplace $lines 5000 5000 [join [lreplace [split [lindex $lines 5000] \t] 7 7 1e400] \t]}
    } {
        set folder [damaged $name $edit]
        set keys [lrange [split [lindex [split [read_text [file join $folder nfet_g5v0d10v5 tt.tsv]] \n] 5000] \t] 2 3]
        lassign $keys vsb vds
        lassign [run [list lookup -device nfet_g5v0d10v5 -L 1 -corner tt -temp 27 -vds $vds -vsb $vsb -gmid 10 \
            -tables $folder]] status output errors
        lappend results $name $status [string match "*garbled row*" $errors]
    }
    set results
} -result {vgs 1 1 swapped 1 1 negative 1 1 overflow 1 1}

test char-4.14 {the library call refuses an infinite L as the command does} -body {
    list [catch {nunsize::table::point $tables nfet_g5v0d10v5 tt Inf 27 1 0 8} message] \
        [string match "*length 'Inf' is not a finite number*" $message]
} -result {1 1}

# Return the process corners of the kit's combined library, read apart from the look-up
proc kit_corners {} {
    set corners {}
    dict for {name lines} [nunsize::kit::sections [nunsize::kit::library_path]] {
        if {[lsearch -regexp $lines {(?i)^\.include\s.*parameters_fet_(tt|ss|ff|sf|fs)\.spice}] >= 0
                && ![regexp {_mm$|^mc$} $name]} {
            lappend corners $name
        }
    }
    return $corners
}

test char-4.15 {a corner the kit lacks fails naming the kit's corners, with no char command} -body {
    set corners [kit_corners]
    set results {}
    foreach folder [list $tables $small] {
        lassign [run [list lookup -device nfet_g5v0d10v5 -L 1 -corner xx -temp 27 -vds 1.65 -vsb 0 -gmid 12 \
            -tables $folder]] status output errors
        set unnamed {}
        foreach corner $corners {
            if {![regexp "\\m$corner\\M" $errors]} {
                lappend unnamed $corner
            }
        }
        lappend results $status [llength [split $errors \n]] [string match "*corner 'xx' is not in the kit*" $errors] \
            [expr {$unnamed eq ""}] [string match "*nunsize char -*" $errors]
    }
    progress "kit corners: [join $corners {, }]"
    list [lsort $corners] $results
} -result {{ff fs hh hl lh ll sf ss tt} {2 1 1 1 0 2 1 1 1 0}}

test char-4.16 {a corner whose models draw random numbers fails, with no char command} -body {
    lassign [run [list lookup -device nfet_g5v0d10v5 -L 1 -corner tt_mm -temp 27 -vds 1.65 -vsb 0 -gmid 12 \
        -tables $small]] status output errors
    list $status [string match "*corner 'tt_mm' sets MC_MM_SWITCH=1, so its models draw random numbers*" $errors] \
        [string match "*process corners tt, *" $errors] [string match "*nunsize char -*" $errors]
} -result {2 1 1 0}

test char-4.17 {the char command named for a missing table of a kit corner makes the table the look-up reads} -body {
    set folder [makeDirectory named-tables]
    set arguments [list lookup -device nfet_g5v0d10v5 -L 1 -corner ss -temp 27 -vds 1.65 -vsb 0 -gmid 12 -tables $folder]
    lassign [run $arguments] before output errors
    set named ""
    regexp {make it with: nunsize (char .*)$} $errors -> named
    set expected "char -device nfet_g5v0d10v5 -L {1} -corners {ss} -temp {27} -tables $folder"
    lassign [run $named] charStatus
    lassign [run $arguments] after output
    list $before [expr {$named eq $expected}] $charStatus $after [dict exists [printed $output] vgs]
} -result {1 1 0 0 1}

test char-4.18 {with the kit name nokit a missing table fails naming the kit, and a table present still reads} -body {
    lassign [run [list lookup -device nfet_g5v0d10v5 -L 1 -corner ss -temp 27 -vds 1.65 -vsb 0 -gmid 12 \
        -tables $small] {PDK nokit}] missingStatus output missingErrors
    lassign [run [list lookup -device nfet_g5v0d10v5 -L 1 -corner tt -temp 27 -vds 1.65 -vsb 0 -gmid 12 \
        -tables $small] {PDK nokit}] presentStatus output
    list $missingStatus [string match "*no table *ss.tsv, and no char command can be named for it:\
        PDK nokit not found at */nokit (set PDK_ROOT and PDK)" $missingErrors] \
        [string match "*nunsize char -*" $missingErrors] $presentStatus [dict exists [printed $output] vgs]
} -result {1 1 0 0 1}

# Comparison of the spot check

test char-5.1 {a deviation just inside the limit passes and just past it fails, on both sides} -body {
    set results {}
    foreach table {1.0199 0.9801 1.0201 0.9799} {
        lassign [nunsize::spot::compare [list [list id_w $table 1.0]] 0.02] label worst over
        lappend results [llength $over]
    }
    set results
} -result {0 0 1 1}

test char-5.2 {the worst deviation is found in either order} -body {
    set forward [nunsize::spot::compare {{a 1.01 1.0} {b 1.03 1.0}} 0.02]
    set backward [nunsize::spot::compare {{b 1.03 1.0} {a 1.01 1.0}} 0.02]
    list [lindex $forward 0] [format %.3f [lindex $forward 1]] [lindex $forward 2] \
        [lindex $backward 0] [format %.3f [lindex $backward 1]] [lindex $backward 2]
} -result {b 0.030 b b 0.030 b}

test char-5.3 {a missing, garbled, zero or empty input fails} -body {
    set results {}
    foreach pairs {{{a 1.0 {}}} {{a abc 1.0}} {{a 1.0 0}} {} {{a 1.0}} {{a 1.0 Inf}}} {
        lappend results [catch {nunsize::spot::compare $pairs 0.02}]
    }
    lappend results [catch {nunsize::spot::compare {{a 1.0 1.0}} none}]
} -result {1 1 1 1 1 1 1}

# Spot check against a separate simulation at every L, both devices

foreach {number device corner temp vds vsb gmid} {
    1 nfet_g5v0d10v5 tt 27 1.65 0 12
    2 nfet_g5v0d10v5 ss 125 0.35 1.2 10
    3 pfet_g5v0d10v5 tt 27 1.65 0 12
    4 pfet_g5v0d10v5 sf -40 0.45 0.3 14
} {
    test char-6.$number "spot check of $device at $corner, $temp C, vds $vds, vsb $vsb, gm/ID $gmid" -body {
        built $device $corner
        lassign [run [list spot -device $device -corner $corner -temp $temp -vds $vds -vsb $vsb -gmid $gmid]] \
            status output
        puts $output
        list $status [lindex [spot_verdict $output] 0] [regexp -all -line {^(0\.5|1|2) } $output]
    } -result {0 PASS 12}
}

test char-6.5 {the gm/ID column agrees with the slope of ln(id_w) in weak inversion} -body {
    built nfet_g5v0d10v5 tt
    set table [nunsize::table::load $tables nfet_g5v0d10v5 tt]
    set rows [nunsize::table::curve $table [nunsize::table::exact $table temp 27 C] \
        [nunsize::table::exact $table L 1 um] [nunsize::table::exact $table vsb 0 V] \
        [nunsize::table::exact $table vds 1.65 V]]
    set results {}
    foreach index {10 15 20} {
        lassign [lindex $rows $index] vgs idw gmid
        lassign [lindex $rows $index+1] vgsNext idwNext gmidNext
        set slope [expr {log($idwNext / $idw) / ($vgsNext - $vgs)}]
        set mean [expr {($gmid + $gmidNext) / 2}]
        progress [format "vgs %.2f to %.2f V: slope of ln(id_w) %.3f /V, gm_id %.3f /V" $vgs $vgsNext $slope $mean]
        lappend results [expr {abs($slope - $mean) / $mean < 0.02}]
    }
    set results
} -result {1 1 1}

# Points between grid lines found by a probe: near the usable top, in deep triode,
# and at high VSB. The cases that miss the limit are listed in tests/misses.

foreach {number device corner temp vds vsb gmid} {
    1 nfet_g5v0d10v5 sf -40 1.4   1.7   25.4
    2 nfet_g5v0d10v5 tt 27  0.075 0.625 8
    3 pfet_g5v0d10v5 tt 27  0.07  0     18
    4 pfet_g5v0d10v5 ss 125 0.45  1.9   5
    5 pfet_g5v0d10v5 tt 27  0.175 1.75  14
} {
    test char-8.$number "spot check between grid lines: $device at $corner, $temp C, vds $vds, vsb $vsb, gm/ID $gmid" -body {
        built $device $corner
        lassign [run [list spot -device $device -corner $corner -temp $temp -vds $vds -vsb $vsb -gmid $gmid]] \
            status output
        puts $output
        list $status [lindex [spot_verdict $output] 0]
    } -result {0 PASS}
}

# Planted bugs: each is a patch of the command's copy; char writes the tables and
# the spot check must fail on them

foreach {number patches device lengths corner temp vds vsb gmid} {
    1 char_width_half.patch      nfet_g5v0d10v5 {1}     tt 27  1.65 0   12
    2 char_vds_vsb_swapped.patch nfet_g5v0d10v5 {1}     tt 27  1    0.5 12
    3 char_wrong_corner.patch    pfet_g5v0d10v5 {1}     ss 125 1.65 0   12
    4 {char_alter_length.patch char_ignore_errors.patch} pfet_g5v0d10v5 {0.5 2} tt 27 1.65 0 12
} {
    test char-7.$number "the spot check catches $patches" -body {
        set name [file rootname [lindex $patches 0]]
        set program [patched_copy $name {*}$patches]
        set folder [makeDirectory tables-$name]
        lassign [run [list char -device $device -L $lengths -corners $corner -temp $temp -j 1 -tables $folder] \
            {} $program] charStatus
        lassign [run [list spot -device $device -corner $corner -temp $temp -vds $vds -vsb $vsb -gmid $gmid \
            -tables $folder] {} $program] status output
        puts $output
        list $charStatus $status [lindex [spot_verdict $output] 0]
    } -result {0 1 FAIL}
}

test char-7.5 {a deck that alters L is refused on ngspice's own Error line} -body {
    set program [patched_copy alter-only char_alter_length.patch]
    set folder [makeDirectory tables-alter-only]
    lassign [run [list char -device pfet_g5v0d10v5 -L {0.5 2} -corners tt -temp 27 -j 1 -tables $folder] \
        {} $program] status output errors
    list $status [string match "*ngspice reported: Error: no model available*" $errors] \
        [glob -nocomplain -directory $folder */*.tsv]
} -result {1 1 {}}

test char-7.6 {the unpatched copy passes the same spot checks, so each planted bug is what fails} -body {
    set program [patched_copy unpatched]
    set folder [makeDirectory tables-unpatched]
    set statuses {}
    foreach {device lengths corners temps} {
        nfet_g5v0d10v5 {1}       {tt}    {27}
        pfet_g5v0d10v5 {0.5 1 2} {tt ss} {27 125}
    } {
        lassign [run [list char -device $device -L $lengths -corners $corners -temp $temps -j 2 \
            -tables $folder] {} $program] status
        lappend statuses $status
    }
    set verdicts {}
    foreach {device lengths corner temp vds vsb} {
        nfet_g5v0d10v5 {1}     tt 27  1.65 0
        nfet_g5v0d10v5 {1}     tt 27  1    0.5
        pfet_g5v0d10v5 {1}     ss 125 1.65 0
        pfet_g5v0d10v5 {0.5 2} tt 27  1.65 0
    } {
        lassign [run [list spot -device $device -corner $corner -temp $temp -vds $vds -vsb $vsb -gmid 12 \
            -L $lengths -tables $folder] {} $program] status output
        lappend verdicts [lindex [spot_verdict $output] 0]
    }
    list $statuses $verdicts
} -result {{0 0} {PASS PASS PASS PASS}}

# Look-up by current density, and the speed of the look-up

# Return the currents at the two ends of the design branch of a blended sweep
proc branch_currents {device corner length temp vds vsb} {
    global tables
    set sweep [nunsize::table::sweep_at $tables $device $corner $length $temp $vds $vsb]
    set start [nunsize::table::peak [dict get $sweep gm_id]]
    set last [expr {[llength [dict get $sweep gm_id]] - 1}]
    return [list [nunsize::table::row_current $sweep $start] [nunsize::table::row_current $sweep $last]]
}

# Look up a gm/ID, then its current; return whether gm/ID and vgs came back
proc round_trip {device corner length temp vds vsb gmid} {
    global tables
    set forward [nunsize::table::point $tables $device $corner $length $temp $vds $vsb $gmid]
    set back [nunsize::table::at_current $tables $device $corner $length $temp $vds $vsb \
        [dict get $forward id_w]]
    set gmidError [expr {abs([dict get $back gm_id] - $gmid) / $gmid}]
    set vgsError [expr {abs([dict get $back vgs] - [dict get $forward vgs])}]
    progress [format "%s at vds %s, vsb %s, gm/ID %s: id_w %.6g A/m gives gm/ID %.9g, vgs off by %.2g V" \
        $device $vds $vsb $gmid [dict get $forward id_w] [dict get $back gm_id] $vgsError]
    return [expr {$gmidError < 1e-6 && $vgsError < 1e-9}]
}

test char-9.1 {at_current on grid gives back the gm/ID and vgs of point, both devices} -body {
    set results {}
    foreach {device corner length temp vds vsb gmid} {
        nfet_g5v0d10v5 tt 1   27  1.65 0   12
        nfet_g5v0d10v5 ss 2   125 0.35 1   6
        pfet_g5v0d10v5 tt 0.5 27  1.65 0.5 12
        pfet_g5v0d10v5 ff 1   -40 0.8  0   16
    } {
        built $device $corner
        lappend results [round_trip $device $corner $length $temp $vds $vsb $gmid]
    }
    set results
} -result {1 1 1 1}

test char-9.2 {at_current off grid gives back the gm/ID and vgs of point, both devices} -body {
    set results {}
    foreach {device corner length temp vds vsb gmid} {
        nfet_g5v0d10v5 tt 1   27  1.6   0.3  12
        nfet_g5v0d10v5 sf 0.5 -40 0.075 1.7  8
        pfet_g5v0d10v5 tt 2   27  2.2   0.6  14
        pfet_g5v0d10v5 ss 1   125 0.45  1.9  5
    } {
        built $device $corner
        lappend results [round_trip $device $corner $length $temp $vds $vsb $gmid]
    }
    set results
} -result {1 1 1 1}

test char-9.3 {id_w just inside and just outside each end of the design branch} -body {
    built nfet_g5v0d10v5 tt
    lassign [branch_currents nfet_g5v0d10v5 tt 1 27 1.6 0.3] bottom top
    progress [format "design branch from %.6g to %.6g A/m" $bottom $top]
    set results {}
    foreach {current pattern} [list \
        [expr {$bottom * 1.001}] {} \
        [expr {$bottom * 0.999}] "*is below the design branch of nfet_g5v0d10v5 here, which spans*A/m*" \
        [expr {$top * 0.999}] {} \
        [expr {$top * 1.001}] "*is above the design branch of nfet_g5v0d10v5 here, which spans*A/m*"] {
        set failed [catch {nunsize::table::at_current $tables nfet_g5v0d10v5 tt 1 27 1.6 0.3 $current} \
            message options]
        progress "id_w $current: [expr {$failed ? $message : "found"}]"
        if {$failed} {
            lappend results [dict get $options -errorcode] \
                [string match "*id_w $current A/m $pattern" $message]
        } else {
            lappend results ok
        }
    }
    set results
} -result {ok {NUNSIZE 2} 1 ok {NUNSIZE 2} 1}

test char-9.4 {an id_w of zero, below zero, infinite, undefined or not a number is refused} -body {
    built nfet_g5v0d10v5 tt
    set results {}
    foreach {current pattern} {
        0    "*id_w must be above 0 A/m, not 0"
        -2.5 "*id_w must be above 0 A/m, not -2.5"
        NaN  "*id_w 'NaN' is not a finite number"
        Inf  "*id_w 'Inf' is not a finite number"
        -Inf "*id_w '-Inf' is not a finite number"
        high "*id_w 'high' is not a finite number"
    } {
        set failed [catch {nunsize::table::at_current $tables nfet_g5v0d10v5 tt 1 27 1.6 0.3 $current} \
            message options]
        progress "id_w $current: $message"
        lappend results $failed [dict get $options -errorcode] [string match $pattern $message]
    }
    set results
} -result {1 {NUNSIZE 2} 1 1 {NUNSIZE 2} 1 1 {NUNSIZE 2} 1 1 {NUNSIZE 2} 1 1 {NUNSIZE 2} 1 1 {NUNSIZE 2} 1}

test char-9.5 {at_current stays on the design branch, with vgs rising with the current in either order} -body {
    set results {}
    foreach {device corner length temp vds vsb} {
        nfet_g5v0d10v5 tt 2 27 0.9 0.1
        pfet_g5v0d10v5 tt 1 27 1.3 0.4
    } {
        built $device $corner
        lassign [branch_currents $device $corner $length $temp $vds $vsb] bottom top
        set sweep [nunsize::table::sweep_at $tables $device $corner $length $temp $vds $vsb]
        set branchVgs [lindex [dict get $sweep vgs] [nunsize::table::peak [dict get $sweep gm_id]]]

        # Near the peak of gm/ID first, then from high to low
        foreach pair [list [list [expr {$bottom * 1.5}] [expr {$bottom * 3}]] \
                [list [expr {$top / 3}] [expr {$bottom * 1.2}]]] {
            lassign $pair first second
            set firstFigures [nunsize::table::at_current $tables $device $corner $length $temp \
                $vds $vsb $first]
            set firstVgs [dict get $firstFigures vgs]
            set secondVgs [dict get [nunsize::table::at_current $tables $device $corner $length $temp \
                $vds $vsb $second] vgs]
            progress [format "%s: id_w %.4g then %.4g A/m give vgs %.4f then %.4f V (branch from %.4f V)" \
                $device $first $second $firstVgs $secondVgs $branchVgs]
            lappend results [expr {($second > $first) == ($secondVgs > $firstVgs)
                && min($firstVgs, $secondVgs) >= $branchVgs}]
        }

        # Check that point refuses the gm/ID found near the peak
        set gmid [dict get [nunsize::table::at_current $tables $device $corner $length $temp $vds $vsb \
            [expr {$bottom * 1.5}]] gm_id]
        catch {nunsize::table::point $tables $device $corner $length $temp $vds $vsb $gmid} message
        progress "point at gm/ID $gmid: $message"
        lappend results [string match "*the largest at which gm/ID still sets the current*" $message]
    }
    set results
} -result {1 1 1 1 1 1}

test char-9.6 {20 look-ups off grid at different biases take under 0.2 s in all} -body {
    built nfet_g5v0d10v5 tt
    set biases {}
    for {set index 0} {$index < 20} {incr index} {
        lappend biases [expr {0.12 + 0.155 * $index}] [expr {0.07 + 0.09 * $index}]
    }

    # Read the sweeps around every bias once, as the first look-ups of a run do
    set start [clock microseconds]
    foreach {vds vsb} $biases {
        nunsize::table::point $tables nfet_g5v0d10v5 tt 1 27 $vds $vsb 10
    }
    set firstPass [expr {([clock microseconds] - $start) / 1e6}]

    set start [clock microseconds]
    foreach {vds vsb} $biases {
        nunsize::table::point $tables nfet_g5v0d10v5 tt 1 27 $vds $vsb 10
    }
    set elapsed [expr {([clock microseconds] - $start) / 1e6}]
    progress [format "20 look-ups: %.3f s with the sweeps read, %.3f s once read" $firstPass $elapsed]
    expr {$elapsed < 0.2}
} -result 1

test char-9.7 {a table rewritten after a look-up is read again, not served from the sweeps kept} -body {
    set folder [makeDirectory reread-tables]
    file mkdir [file join $folder nfet_g5v0d10v5]
    set path [file join $folder nfet_g5v0d10v5 tt.tsv]
    set lines [split [read_text [file join $small nfet_g5v0d10v5 tt.tsv]] \n]
    write_text $path [join $lines \n]
    lassign [lrange [split [lindex $lines 5000] \t] 2 3] vsb vds
    set before [catch {nunsize::table::point $folder nfet_g5v0d10v5 tt 1 27 $vds $vsb 10}]

    # Shift one VGS in the sweep just read, and date the file later
    set fields [lreplace [split [lindex $lines 5000] \t] 4 4 0.5]
    write_text $path [join [lreplace $lines 5000 5000 [join $fields \t]] \n]
    file mtime $path [expr {[file mtime $path] + 10}]
    set after [catch {nunsize::table::point $folder nfet_g5v0d10v5 tt 1 27 $vds $vsb 10} message]
    progress "after the rewrite: $message"
    list $before $after [string match "*garbled row*" $message]
} -result {0 1 1}

cleanupTests
