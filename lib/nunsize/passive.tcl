# Passive devices of the kit

namespace eval nunsize::passive {
    # Kinds: subcircuit and its width in um
    variable resistors {
        rhi    {model sky130_fd_pr__res_high_po_1p41 width 1.41}
        rhi035 {model sky130_fd_pr__res_high_po_0p35 width 0.35}
        rxhi   {model sky130_fd_pr__res_xhigh_po_0p35 width 0.35}
    }
    variable capacitor sky130_fd_pr__cap_mim_m3_1

    # Largest side of one MIM plate that Magic's device generator draws, um
    variable largestSide 30

    # Lengths and square sides measured, um
    variable lengths {10 100}
    variable sides {10 30}
}

# Return the deck that measures every kind at one passive extreme and the temperatures
proc nunsize::passive::deck {extreme temps} {
    variable resistors
    variable capacitor
    variable lengths
    variable sides
    set folder [file join [nunsize::kit::root] libs.tech combined]
    set rescap [dict get {nom res_typical__cap_typical low res_low__cap_low high res_high__cap_high} $extreme]
    set lines [list "passives at res $extreme and cap $extreme" \
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach file [list continuous/parameters_fet_tt.spice continuous/parameters_res_$extreme.spice \
            continuous/parameters_cap_$extreme.spice continuous/models_global.spice \
            continuous/models_resistors.spice continuous/models_capacitors.spice rescap/$rescap.spice] {
        set path [file join $folder $file]
        if {![file isfile $path]} {
            nunsize::fail "the PDK has no $path, which the passive models need"
        }
        lappend lines ".include \"$path\""
    }

    # Drive each resistor with 0.1 V, each capacitor with 1 V AC at 1 MHz
    set prints {}
    dict for {kind record} $resistors {
        foreach length $lengths {
            lappend lines "v${kind}_$length n${kind}_$length 0 dc 0.1" \
                "x${kind}_$length n${kind}_$length 0 0 [dict get $record model] l=$length mult=1"
            lappend prints "let r_${kind}_$length = 0.1/(-i(v${kind}_$length))" "print r_${kind}_$length"
        }
    }
    set acPrints {}
    foreach side $sides {
        lappend lines "vc_$side c_$side 0 dc 0 ac 1" "xc_$side c_$side 0 $capacitor w=$side l=$side mult=1"
        lappend acPrints "let c_$side = imag(-i(vc_$side))/(2*3.141592653589793*1e6)" "print c_$side"
    }
    lappend lines .control "foreach celsius $temps" "set temp=\$celsius" "echo temp \$celsius" op {*}$prints \
        "ac lin 1 1meg 1meg" {*}$acPrints end quit .endc .end
    return [join $lines \n]\n
}

# Run the decks of the extremes named and return the measured passives:
# res EXTREME TEMP KIND {ohm at L=0 and ohm per um}, cap EXTREME {sqrt(F/um2) dw}
proc nunsize::passive::measure {extremes temps} {
    variable resistors
    variable lengths
    variable sides
    if {[auto_execok ngspice] eq ""} {
        nunsize::fail "ngspice not found on PATH; the passive values are measured with it"
    }
    set folder [file join [nunsize::scratch_root] nunsize-passive-[pid]]
    file mkdir $folder
    set result [dict create]
    try {
        foreach extreme $extremes {
            set deckPath [file join $folder $extreme.spice]
            set channel [open $deckPath w]
            puts -nonewline $channel [deck $extreme $temps]
            close $channel
            if {[catch {exec ngspice -b $deckPath 2>@1} output]} {
                nunsize::fail "ngspice failed on the passive deck at $extreme:\
                    [lindex [split [string trim $output] \n] end]"
            }
            foreach line [split $output \n] {
                if {[regexp -nocase {^\s*error\M} $line]} {
                    nunsize::fail "ngspice: $line (passive deck at $extreme)"
                }
            }
            set values [parse $output $temps $extreme]
            foreach temp $temps {
                dict for {kind record} $resistors {
                    lassign $lengths short long
                    set rShort [dict get $values $temp r_${kind}_$short]
                    set rLong [dict get $values $temp r_${kind}_$long]
                    set slope [expr {($rLong - $rShort) / ($long - $short)}]
                    dict set result res $extreme $temp $kind [list [expr {$rShort - $slope * $short}] $slope]
                }
            }

            # Capacitance is ca (side + dw)^2, so its root is linear in the side
            lassign $sides small large
            set temp [lindex $temps 0]
            set rootSmall [expr {sqrt([dict get $values $temp c_$small] * 1e15)}]
            set rootLarge [expr {sqrt([dict get $values $temp c_$large] * 1e15)}]
            set root [expr {($rootLarge - $rootSmall) / ($large - $small)}]
            dict set result cap $extreme [list $root [expr {$rootSmall / $root - $small}]]
        }
    } finally {
        file delete -force $folder
    }
    return $result
}

# Read the printed values of every temperature; fail on a missing or garbled one
proc nunsize::passive::parse {output temps extreme} {
    variable resistors
    variable lengths
    variable sides
    set values [dict create]
    set temp ""
    foreach line [split $output \n] {
        if {[regexp {^temp (\S+)$} [string trim $line] -> temp]} {
            continue
        }
        if {$temp ne "" && [regexp {^\s*([rc]_\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![nunsize::finite $value] || $value <= 0} {
                nunsize::fail "passive deck at $extreme, $temp C: $name = $value"
            }
            dict set values $temp $name $value
        }
    }
    set names {}
    dict for {kind record} $resistors {
        foreach length $lengths {
            lappend names r_${kind}_$length
        }
    }
    foreach side $sides {
        lappend names c_$side
    }
    foreach temp $temps {
        foreach name $names {
            if {![dict exists $values $temp $name]} {
                nunsize::fail "passive deck at $extreme printed no $name at $temp C"
            }
        }
    }
    return $values
}

# Return a resistor's value in ohm
proc nunsize::passive::resistance {passives kind extreme temp length} {
    lassign [dict get $passives res $extreme $temp $kind] offset slope
    return [expr {$offset + $slope * $length}]
}

# Return the length in um that gives a resistance
proc nunsize::passive::length {passives kind extreme temp ohm} {
    lassign [dict get $passives res $extreme $temp $kind] offset slope
    return [expr {($ohm - $offset) / $slope}]
}

# Return a MIM capacitor's value in F
proc nunsize::passive::capacitance {passives extreme width length} {
    lassign [dict get $passives cap $extreme] root dw
    return [expr {$root * $root * ($width + $dw) * ($length + $dw) * 1e-15}]
}
