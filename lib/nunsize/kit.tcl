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
    set folder [file dirname $path]
    set lines [list "* section $corner of $path"]
    foreach line [dict get $sections $corner] {
        if {[regexp -nocase {^\.param\s+(MC_MM_SWITCH|MC_PR_SWITCH)\s*=\s*(\S+)} $line -> name value]
                && $value != 0} {
            nunsize::fail "corner '$corner' sets $name=$value, so its models draw random numbers;\
                a table takes a process corner such as tt, ss, ff, sf or fs" 2
        }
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
