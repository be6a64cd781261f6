# SKY130 kit access

namespace eval nunsize::kit {
    # Devices served: model, polarity, least and greatest L in um
    variable devices {
        nfet_g5v0d10v5 {model sky130_fd_pr__nfet_g5v0d10v5 polarity 1  lmin 0.5 lmax 20}
        pfet_g5v0d10v5 {model sky130_fd_pr__pfet_g5v0d10v5 polarity -1 lmin 0.5 lmax 20}
    }

    # Unit device of every table, W in um
    variable unitWidth 10
    variable unitFingers 2

    variable library libs.tech/combined/sky130.lib.spice
}

# Return the kit folder, or fail when it is missing
proc nunsize::kit::root {} {
    set pdkRoot /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        set pdkRoot $::env(PDK_ROOT)
    }
    set pdk sky130A
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} {
        set pdk $::env(PDK)
    }
    set path [file join $pdkRoot $pdk]
    if {![file isdirectory $path]} {
        nunsize::fail "PDK $pdk not found at $path (set PDK_ROOT and PDK)"
    }
    return $path
}

# Return the combined model library of the kit
proc nunsize::kit::library_path {} {
    variable library
    set path [file join [root] $library]
    if {![file isfile $path]} {
        nunsize::fail "the PDK at [root] has no $library"
    }
    return $path
}

# Return a device's record, or fail naming the devices served
proc nunsize::kit::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        nunsize::fail "unknown device '$name' (served: [join [dict keys $devices] {, }])" 2
    }
    return [dict get $devices $name]
}

# Read the sections of the combined library: name to its .param and .include lines
proc nunsize::kit::sections {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set sections [dict create]
    set current ""
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.lib\s+(\S+)$} $line -> name]} {
            set current $name
            dict set sections $name {}
        } elseif {[regexp -nocase {^\.endl\M} $line]} {
            set current ""
        } elseif {$current ne ""} {
            if {![regexp -nocase {^\.(param|include)\s} $line]} {
                nunsize::fail "$path:$lineNumber: unexpected line in section $current: $line"
            }
            dict lappend sections $current $line
        }
    }
    if {[dict size $sections] == 0} {
        nunsize::fail "$path: no .lib section found"
    }
    return $sections
}

# Return the model lines of one section with its includes made absolute
proc nunsize::kit::corner_models {corner} {
    set path [library_path]
    set sections [sections $path]
    if {![dict exists $sections $corner]} {
        nunsize::fail "corner '$corner': [file tail $path] has no such section\
            (it has [join [dict keys $sections] {, }])" 2
    }
    set switch [random_switch [dict get $sections $corner]]
    if {$switch ne ""} {
        nunsize::fail "corner '$corner' sets $switch, so its models draw random numbers;\
            a table takes a process corner such as tt, ss, ff, sf or fs" 2
    }
    set folder [file dirname $path]
    set lines [list "* section $corner of $path"]
    foreach line [dict get $sections $corner] {
        if {[regexp -nocase {^\.include\s+"?([^"]+)"?$} $line -> file]} {
            set file [file join $folder $file]
            if {![file isfile $file]} {
                nunsize::fail "section $corner of [file tail $path] includes $file, which is missing"
            }
            set line ".include \"$file\""
        }
        lappend lines $line
    }
    return [join $lines \n]\n
}

# Return the Monte Carlo switch that the lines of a section turn on, or nothing
proc nunsize::kit::random_switch {lines} {
    foreach line $lines {
        if {[regexp -nocase {^\.param\s+(MC_MM_SWITCH|MC_PR_SWITCH)\s*=\s*(\S+)} $line -> name value]
                && $value != 0} {
            return $name=$value
        }
    }
    return ""
}

# Return the corners that char makes tables of: every section of the combined
# library that draws no random numbers, with the section whose transistor
# parameters it includes (ll takes those of tt)
proc nunsize::kit::table_corners {} {
    set corners [dict create]
    dict for {name lines} [sections [library_path]] {
        if {[random_switch $lines] ne ""} {
            continue
        }
        set process $name
        foreach line $lines {
            regexp -nocase {^\.include\s.*parameters_fet_(\w+)\.spice"?$} $line -> process
        }
        dict set corners $name $process
    }
    return $corners
}

# Return the table corners in words: the process corners, then the corners
# that take the transistors of another
proc nunsize::kit::describe_corners {corners} {
    set own {}
    set borrowed [dict create]
    dict for {name process} $corners {
        if {$name eq $process} {
            lappend own $name
        } else {
            dict lappend borrowed $process $name
        }
    }
    set text "the process corners [join $own {, }]"
    dict for {process names} $borrowed {
        append text ", and [join $names {, }] with the transistors of $process"
    }
    return $text
}

# Return a card of the unit device at one L, for a subcircuit instance
proc nunsize::kit::unit_card {instance drain gate source bulk device length} {
    variable unitWidth
    variable unitFingers
    set model [dict get [device $device] model]
    return "$instance $drain $gate $source $bulk $model L=$length W=$unitWidth nf=$unitFingers\
        ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'\
        pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'\
        nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1"
}

# Return the ngspice version word, or fail when ngspice cannot run
proc nunsize::kit::ngspice_version {} {
    if {[auto_execok ngspice] eq ""} {
        nunsize::fail "ngspice not found on PATH"
    }
    if {[catch {exec ngspice -v 2>@1} output]} {
        nunsize::fail "ngspice -v failed: [lindex [split [string trim $output] \n] 0]"
    }
    if {![regexp {ngspice-(\d+)} $output version]} {
        nunsize::fail "ngspice -v printed no version: [lindex [split [string trim $output] \n] 0]"
    }
    return $version
}

# Return the threshold mismatch constant of a device in V um, from the kit's
# global model parameters
proc nunsize::kit::mismatch {name} {
    set model [dict get [device $name] model]
    set path [file join [root] libs.tech combined continuous models_global.spice]
    if {![file isfile $path]} {
        nunsize::fail "the PDK has no $path, which holds the mismatch constants"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp "\\msw_mm_vth0_${model}\\s*=\\s*(\[-+0-9.eE\]+)" $text -> value] || ![nunsize::finite $value]} {
        nunsize::fail "$path: no threshold mismatch constant sw_mm_vth0_$model"
    }
    return $value
}

# Return the change of |Vth| of a device of a total width against the unit
# device of the tables, at a process corner. The kit's corner models shift
# Vth by a factor that falls with the total width (delvto of the device's
# subcircuit), so a wide copy of a narrow reference carries a few percent
# more or less than its ratio at the corners that shift Vth.
proc nunsize::kit::vth_shift {name corner length width} {
    variable unitWidth
    variable shifts
    set key [list $name $corner $length $width]
    if {[info exists shifts] && [dict exists $shifts $key]} {
        return [dict get $shifts $key]
    }
    set record [device $name]
    set model [dict get $record model]
    set expression [delvto_expression $model]
    set corners [corner_parameters $corner]
    set parameters [dict get $expression parameters]
    set values {}
    foreach size [list $width $unitWidth] {
        lappend values [evaluate_expression [dict get $expression text] \
            [dict merge $corners $parameters [dict create l [expr {double($length)}] w [expr {double($size)}] mult 1.0]] \
            "delvto of $model"]
    }
    lassign $values wide unit
    set shift [expr {[dict get $record polarity] * ($wide - $unit)}]
    dict set shifts $key $shift
    return $shift
}

# Return the delvto expression of a device's subcircuit and the expressions
# of the subcircuit's own parameters
proc nunsize::kit::delvto_expression {model} {
    variable delvto
    if {[info exists delvto] && [dict exists $delvto $model]} {
        return [dict get $delvto $model]
    }
    set path [file join [root] libs.tech combined continuous models_fet.spice]
    if {![file isfile $path]} {
        nunsize::fail "the PDK has no $path, which holds the corner shifts of Vth"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Join continuation lines, then read the subcircuit
    set text [string map [list "\n+" " "] $text]
    set inside 0
    set parameters [dict create]
    set found ""
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$model\\s" $line]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            break
        }
        foreach {- parameter value} [regexp -all -inline {(\w+)\s*=\s*\{([^\}]*)\}} $line] {
            if {[string tolower $parameter] eq "delvto"} {
                set found $value
            } elseif {[string match -nocase swx_* $parameter]} {
                dict set parameters [string tolower $parameter] "($value)"
            }
        }
    }
    if {$found eq ""} {
        nunsize::fail "$path: no delvto in the subcircuit $model"
    }
    set result [dict create text $found parameters $parameters]
    dict set delvto $model $result
    return $result
}

# Return the .param values of a process corner's parameter files that shift
# Vth, with corner_factor at 1
proc nunsize::kit::corner_parameters {corner} {
    set values [dict create]
    foreach line [split [corner_models $corner] \n] {
        if {![regexp -nocase {^\.include\s+"?([^"]+)"?$} $line -> file] || ![string match *parameters_fet* $file]} {
            continue
        }
        set channel [open $file r]
        set text [read $channel]
        close $channel
        foreach {- parameter value} [regexp -all -inline -nocase {\.param\s+(sw_vth0_\w+)\s*=\s*\{?([^\}\n]*)\}?} $text] {
            dict set values [string tolower $parameter] "([string map -nocase {corner_factor 1.0} $value])"
        }
    }
    if {[dict size $values] == 0} {
        nunsize::fail "corner '$corner': no parameter file of the section sets a Vth shift (sw_vth0_*)"
    }
    return $values
}

# Evaluate a SPICE expression with named values. Monte Carlo terms (AGAUSS,
# the mismatch switch and the _mc shifts) are 0; any other unknown name fails.
proc nunsize::kit::evaluate_expression {text values what} {
    set text [string tolower $text]
    regsub -all {agauss\([^()]*\)} $text 0.0 text
    for {set depth 0} {$depth < 10} {incr depth} {
        set names [lsort -unique [regexp -all -inline {\m[a-z_][a-z0-9_]*\M} $text]]
        set changed 0
        foreach name $names {
            if {$name in {sqrt exp log abs min max pow}} {
                continue
            }
            if {[dict exists $values $name]} {
                set value [dict get $values $name]
            } elseif {[string match *_mc $name] || $name in {mismatch_factor mc_mm_switch mc_pr_switch}} {
                set value 0.0
            } elseif {[string match sw_mm_* $name]} {
                set value 0.0
            } else {
                nunsize::fail "$what: unknown name '$name' in $text"
            }
            set text [regsub -all "\\m$name\\M" $text $value]
            set changed 1
        }
        if {!$changed} {
            break
        }
    }
    if {[catch {expr $text} value] || ![nunsize::finite $value]} {
        nunsize::fail "$what: cannot evaluate $text"
    }
    return [expr {double($value)}]
}
