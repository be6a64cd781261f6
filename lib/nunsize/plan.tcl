# fdota sizing plan

namespace eval nunsize::plan {
    # Keys of a spec file: the words that follow the key, before the reason
    variable keys {
        limits 1 load 1 ibias 1 margin 1 wiring 2 loss 2 mirror 2 copies 1 cmfb 1
        pair 1 cascode 2 stage2 1 bias 1 cc 1 rz 1 sense 1 size 2
    }
    variable required {limits load ibias margin mirror copies cmfb pair cascode stage2 bias cc rz sense}

    # Fields of the dict-valued keys: name and whether it may be a list
    variable fields {
        mirror  {device 0 width 1 L 1 fingers 1}
        cmfb    {gain 1 share 1 margin 1}
        pair    {L 1 nf 1 step 1 gmid 2}
        cascode {L 1 gmid 1 nf 1 bias_nf 1}
        stage2  {L 1 gmid 1 nf 1}
        bias    {vds_pair 1 vsd_load 1}
        cc      {min 1 max 1 step 1}
        rz      {ratio 1 least 1}
        sense   {ratio 1 capacitor 0}
        size    {W 1 L 1 nf 1}
    }

    # Devices of fdota: polarity, and the unit mirror that feeds each copy
    variable devices {
        MB1 n MB2 n MB5 n ME0 n M0 n M11A n M11B n MB7 n M1A n M1B n M3A n M3B n
        ME1A n ME1B n MCN n
        MB3 p MB6 p MX p ME2A p M7A p M7B p M8A p M8B p MB4 p MB3C p M5A p M5B p
        M9A p M9B p MCP p MSA p MSB p
    }
    variable resistors {RB1 rhi035 RB2 rhi035 RZA rhi RZB rhi RSA rxhi RSB rxhi}
    variable capacitors {CCA CCB CSA CSB}

    # Binding rows that the plan predicts, with the figure of each
    variable predicted {
        supply_current idd_ua dc_gain gain_db gbw gbw_mhz pm pm_deg slew slew_vus
    }
    variable stretchPredicted {dc_gain_stretch gain_db offset_sigma offset_mv}

    variable cache [dict create]
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Read a spec file into a dict of key to values, each with its reason and line
proc nunsize::plan::read_spec {path} {
    variable keys
    variable required
    variable fields
    if {![file isfile $path]} {
        nunsize::fail "no spec file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set spec [dict create path $path wiring {} loss {} size {} cascode {} mirror {}]
    set command ""
    set start 0
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {$command eq ""} {
            set trimmed [string trim $line]
            if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
                continue
            }
            set start $lineNumber
        }
        append command $line \n
        if {![info complete $command]} {
            continue
        }
        set where "$path:$start"
        if {[catch {llength $command} count]} {
            nunsize::fail "$where: cannot read the statement as a list of words"
        }
        set words [lrange $command 0 end]
        set command ""
        set key [lindex $words 0]
        if {![dict exists $keys $key]} {
            nunsize::fail "$where: unknown key '$key' (keys: [join [dict keys $keys] {, }])"
        }
        set count [dict get $keys $key]
        if {[llength $words] != $count + 2} {
            set given [expr {[llength $words] - 1}]
            nunsize::fail "$where: $key takes $count value[expr {$count == 1 ? "" : "s"}] and a reason,\
                not $given word[expr {$given == 1 ? "" : "s"}]"
        }
        set name [expr {[dict get $keys $key] == 2 ? "$key [lindex $words 1]" : $key}]
        if {[dict exists $spec given $name]} {
            nunsize::fail "$where: $name is given twice (first at line [dict get $spec given $name])"
        }
        dict set spec given $name $start
        set reason [lindex $words end]
        if {![regexp {[[:alpha:]]{3}} $reason]} {
            nunsize::fail "$where: $key has no reason as its last word"
        }
        set values [lrange $words 1 end-1]
        switch -- $key {
            limits {
                dict set spec limits [lindex $values 0]
            }
            load - ibias - margin {
                dict set spec $key [positive $where $key [lindex $values 0]]
            }
            wiring - loss {
                lassign $values name value
                set names [dict get {wiring {first_stage output} loss {slew cmfb_pm pm gbw dc_gain}} $key]
                if {$name ni $names} {
                    nunsize::fail "$where: $key names [join $names { or }], not '$name'"
                }
                if {![nunsize::finite $value] || $value < 0} {
                    nunsize::fail "$where: $key $name '$value' is not a number of 0 or more"
                }
                dict set spec $key $name [expr {double($value)}]
            }
            copies {
                set copies [lindex $values 0]
                if {[catch {dict size $copies}]} {
                    nunsize::fail "$where: copies is not a list of device and finger count"
                }
                dict for {name fingers} $copies {
                    fingers $where "copies $name" $fingers
                }
                dict set spec copies $copies
            }
            mirror - cascode - size {
                lassign $values which record
                if {$key ne "size" && $which ni {nfet pfet}} {
                    nunsize::fail "$where: $key names nfet or pfet, not '$which'"
                }
                if {$key eq "size" && [kind_of $which] eq ""} {
                    nunsize::fail "$where: size names '$which', which is not a device of the block"
                }
                dict set spec $key $which [record $where $key $record [dict get $fields $key]]
            }
            default {
                dict set spec $key [record $where $key [lindex $values 0] [dict get $fields $key]]
            }
        }
        dict set spec reasons $key $reason
    }
    if {$command ne ""} {
        nunsize::fail "$path:$start: unbalanced braces or quotes in the statement that starts here"
    }
    foreach key $required {
        if {![dict exists $spec $key] || [dict get $spec $key] eq ""} {
            nunsize::fail "$path: no $key given"
        }
    }
    foreach net {first_stage output} {
        if {![dict exists $spec wiring $net]} {
            nunsize::fail "$path: no wiring $net given (0 for none)"
        }
    }
    foreach row {slew cmfb_pm} {
        if {![dict exists $spec loss $row]} {
            nunsize::fail "$path: no loss $row given (0 for none)"
        }
    }
    foreach row {pm gbw dc_gain} {
        if {![dict exists $spec loss $row]} {
            dict set spec loss $row 0.0
        }
    }
    foreach which {nfet pfet} {
        foreach name {mirror cascode} {
            if {![dict exists $spec $name $which]} {
                nunsize::fail "$path: no $name $which given"
            }
        }
    }
    if {[dict get $spec rz ratio] < [dict get $spec rz least]} {
        nunsize::fail "$path: rz ratio [dict get $spec rz ratio] is below its least [dict get $spec rz least]"
    }
    if {[dict get $spec margin] >= 1} {
        nunsize::fail "$path: margin [dict get $spec margin] is a fraction below 1"
    }
    return $spec
}

proc nunsize::plan::positive {where name value} {
    if {![nunsize::finite $value] || $value <= 0} {
        nunsize::fail "$where: $name '$value' is not a positive number"
    }
    return [expr {double($value)}]
}

proc nunsize::plan::fingers {where name value} {
    if {![string is integer -strict $value] || $value < 1} {
        nunsize::fail "$where: $name '$value' is not a whole number of fingers"
    }
    return $value
}

# Check a dict-valued statement against its fields
proc nunsize::plan::record {where key record fields} {
    if {[catch {dict size $record}]} {
        nunsize::fail "$where: $key is not a list of names and values"
    }
    dict for {name value} $record {
        if {![dict exists $fields $name]} {
            nunsize::fail "$where: $key has no field '$name' (fields: [join [dict keys $fields] {, }])"
        }
        switch -- [dict get $fields $name] {
            0 {}
            1 {
                if {$name in {nf fingers bias_nf gain}} {
                    fingers $where "$key $name" $value
                } else {
                    positive $where "$key $name" $value
                }
            }
            2 {
                if {[llength $value] != 2} {
                    nunsize::fail "$where: $key $name takes a least and a greatest value"
                }
                foreach item $value {
                    positive $where "$key $name" $item
                }
            }
        }
    }
    dict for {name kind} $fields {
        if {![dict exists $record $name] && !($key eq "size" && $name eq "nf")} {
            nunsize::fail "$where: $key has no $name"
        }
    }
    return $record
}

# Return n, p, a resistor or capacitor kind, or empty for an unknown name
proc nunsize::plan::kind_of {name} {
    variable devices
    variable resistors
    variable capacitors
    if {[dict exists $devices $name]} {
        return [dict get $devices $name]
    }
    if {[dict exists $resistors $name]} {
        return [dict get $resistors $name]
    }
    if {$name in $capacitors} {
        return mim
    }
    return ""
}

proc nunsize::plan::table_device {polarity} {
    return [expr {$polarity eq "n" ? "nfet_g5v0d10v5" : "pfet_g5v0d10v5"}]
}

# Look up one device at a current density, with the bias rounded so that
# nearby biases share a look-up
proc nunsize::plan::op {state polarity process temp length vds vsb idw} {
    variable cache
    set vds [expr {max(0.05, round($vds * 200) / 200.0)}]
    set vsb [expr {max(0.0, round($vsb * 200) / 200.0)}]
    set idw [expr {exp(round(log($idw) * 400) / 400.0)}]
    set key [list [file normalize [dict get $state tables]] $polarity $process $temp $length $vds $vsb $idw]
    if {![dict exists $cache $key]} {
        dict set cache $key [nunsize::table::at_current [dict get $state tables] [table_device $polarity] \
            $process $length $temp $vds $vsb $idw]
    }
    return [dict get $cache $key]
}

# Return the figures of every corner of the limits file
proc nunsize::plan::evaluate {state sizes} {
    set figures [dict create]
    dict for {name corner} [dict get $state limits corners] {
        dict set figures $name [corner_figures $state $sizes $corner]
    }
    return $figures
}

proc nunsize::plan::size {sizes name key} {
    if {![dict exists $sizes $name $key]} {
        nunsize::fail "the sizes have no $key for $name"
    }
    return [dict get $sizes $name $key]
}

# Return the figures of the block at one corner
proc nunsize::plan::corner_figures {state sizes corner} {
    set spec [dict get $state spec]
    set passives [dict get $state passives]
    dict with corner {}
    set vcm [expr {$vdd / 2.0}]
    set ibias [dict get $spec ibias]
    foreach name {MB1 MB2 MB5 ME0 M0 M11A MB7 M1A M3A ME1A MB3 MB6 MX ME2A M7A M8A MB4 M5A M9A} {
        set W($name) [expr {[size $sizes $name W] * 1e-6}]
        set L($name) [size $sizes $name L]
    }
    foreach name {RB1 RB2 RZA RSA} {
        set R($name) [nunsize::passive::resistance $passives [kind_of $name] $res $temp [size $sizes $name L]]
    }
    foreach name {CCA CSA} {
        set C($name) [nunsize::passive::capacitance $passives $cap [size $sizes $name W] [size $sizes $name L]]
    }

    # Reference diode and the nfet copies, with their early voltages
    set density [expr {$ibias / $W(MB1)}]
    set ref [op $state n $process $temp $L(MB1) 1.0 0 $density]
    set ref [op $state n $process $temp $L(MB1) [dict get $ref vgs] 0 $density]
    set vgsRef [dict get $ref vgs]
    set earlyN [expr {[dict get $ref gm_gds] / [dict get $ref gm_id]}]
    set copyN [list apply {{ibias wRef vgsRef early width vds} {
        expr {$ibias * $width / $wRef * (1 + $vds / $early) / (1 + $vgsRef / $early)}
    }} $ibias $W(MB1) $vgsRef $earlyN]

    # Second stage
    set i2 [{*}$copyN $W(M11A) $vcm]
    set m9 [op $state p $process $temp $L(M9A) [expr {$vdd - $vcm}] 0 [expr {$i2 / $W(M9A)}]]
    set m11 [op $state n $process $temp $L(M11A) $vcm 0 [expr {$i2 / $W(M11A)}]]
    set o1 [expr {$vdd - [dict get $m9 vgs]}]

    # PMOS reference, its copies and the load bias. The drains of MB5, MB2 and ME0
    # are taken at fixed estimates (a VSG and a drop below vdd, a VGS below vcm),
    # because they enter only through the early-voltage correction.
    set iMB5 [{*}$copyN $W(MB5) [expr {$vdd - 1.4}]]
    set vsdLoad [expr {$iMB5 * $R(RB1)}]
    set iMB2 [{*}$copyN $W(MB2) [expr {$vdd - 1.3}]]
    set i7 [expr {$iMB2 * $W(M7A) / $W(MB3)}]
    set m7 [op $state p $process $temp $L(M7A) $vsdLoad 0 [expr {$i7 / $W(M7A)}]]
    set earlyP [expr {[dict get $m7 gm_gds] / [dict get $m7 gm_id]}]
    set iMB6 [expr {$iMB2 * $W(MB6) / $W(MB3)}]
    set iMX [expr {$iMB2 * $W(MX) / $W(MB3)}]

    # Pair and tail, with the tail node found from the pair's VGS
    set vdsPair [expr {$iMB6 * $R(RB2)}]
    set tail [expr {$vcm - 1.0}]
    for {set pass 0} {$pass < 3} {incr pass} {
        set i0 [{*}$copyN $W(M0) [expr {max($tail, 0.05)}]]
        set iPair [expr {$i0 - $iMB6}]
        if {$iPair <= 0} {
            nunsize::fail "at $process, [format %g $vdd] V, [format %g $temp] C the tail carries no more than the cascode bias"
        }
        set m1 [op $state n $process $temp $L(M1A) $vdsPair [expr {max($tail, 0.0)}] [expr {$iPair / 2 / $W(M1A)}]]
        set tail [expr {$vcm - [dict get $m1 vgs]}]
    }
    set n1 [expr {$tail + $vdsPair}]
    set m3 [op $state n $process $temp $L(M3A) [expr {$o1 - $n1}] $n1 [expr {$iPair / 2 / $W(M3A)}]]
    set p1 [expr {$vdd - $vsdLoad}]
    set m5 [op $state p $process $temp $L(M5A) [expr {$p1 - $o1}] $vsdLoad [expr {$iPair / 2 / $W(M5A)}]]

    # Common-mode split: M8 takes what the tail leaves after M7
    set i8 [expr {$iPair / 2 - $i7}]
    set iME0 [{*}$copyN $W(ME0) [expr {$vcm - 1.0}]]
    if {$i8 > 0} {
        set m8 [op $state p $process $temp $L(M8A) $vsdLoad 0 [expr {$i8 / $W(M8A)}]]
        set vsgME2A [dict get $m8 vgs]
        set iME1A [expr {$i8 * $W(ME2A) / $W(M8A) * (1 + $vsgME2A / $earlyP) / (1 + $vsdLoad / $earlyP)}]
        set gm8 [expr {$i8 * [dict get $m8 gm_id]}]
        set gds8 [expr {$gm8 / [dict get $m8 gm_gds]}]
    } else {
        set iME1A 0.0
        set gm8 0.0
        set gds8 0.0
    }
    set iME1B [expr {$iME0 - $iME1A}]
    set me1 [op $state n $process $temp $L(ME1A) [expr {$vdd - $vcm}] [expr {$vcm - 1.0}] \
        [expr {$iME0 / 2 / $W(ME1A)}]]
    set gmME1 [expr {[dict get $me1 gm_id] * $iME0 / 2}]
    set cmError [expr {2 * ($iME1A - $iME0 / 2) / $gmME1}]
    set low [expr {$iME0 - $iMX}]
    set range [expr {$iME0 - $low}]
    set cmMargin [expr {min($iME1A - $low, $iME0 - $iME1A) / $range}]

    # Saturation margin of the signal path and the sources, VDS - VDSAT
    set m0 [op $state n $process $temp $L(M0) [expr {max($tail, 0.05)}] 0 [expr {$i0 / $W(M0)}]]
    set saturation ""
    foreach {name device vds} [list M0 $m0 $tail M1A $m1 $vdsPair M3A $m3 [expr {$o1 - $n1}] \
            M5A $m5 [expr {$p1 - $o1}] M7A $m7 $vsdLoad M9A $m9 [expr {$vdd - $vcm}] M11A $m11 $vcm] {
        set headroom [expr {$vds - [dict get $device vdsat]}]
        if {$saturation eq "" || $headroom < [lindex $saturation 1]} {
            set saturation [list $name $headroom]
        }
    }

    # Small-signal figures of each device
    foreach {name device current} [list 1 $m1 [expr {$iPair / 2}] 3 $m3 [expr {$iPair / 2}] \
            5 $m5 [expr {$iPair / 2}] 7 $m7 $i7 9 $m9 $i2 11 $m11 $i2] {
        set gm($name) [expr {[dict get $device gm_id] * $current}]
        set gds($name) [expr {$gm($name) / [dict get $device gm_gds]}]
        set gmb($name) [expr {$gm($name) * [dict get $device gmb_gm]}]
    }
    set ro1 [expr {1 / $gds(1)}]
    set ro3 [expr {1 / $gds(3)}]
    set ro5 [expr {1 / $gds(5)}]
    set roLoad [expr {1 / ($gds(7) + $gds8)}]
    set down [expr {$ro1 + $ro3 + ($gm(3) + $gmb(3)) * $ro3 * $ro1}]
    set up [expr {$roLoad + $ro5 + ($gm(5) + $gmb(5)) * $ro5 * $roLoad}]
    set r1 [expr {$down * $up / ($down + $up)}]
    set r2 [expr {1 / ($gds(9) + $gds(11) + 1 / $R(RSA))}]
    set rOut [expr {1 / ($gds(9) + $gds(11))}]

    # Node capacitances: the pair's gate loads the output in the feedback-factor-1 loop
    set cgd9 [expr {[dict get $m9 cgd_w] * $W(M9A)}]
    set c1 [expr {([dict get $m9 cgg_w] - [dict get $m9 cgd_w]) * $W(M9A) + [dict get $m3 cdd_w] * $W(M3A) \
        + [dict get $m5 cdd_w] * $W(M5A) + [dict get $spec wiring first_stage]}]
    set c2 [expr {[dict get $spec load] + ([dict get $m9 cdd_w] - [dict get $m9 cgd_w]) * $W(M9A) \
        + [dict get $m11 cdd_w] * $W(M11A) + $C(CSA) + [dict get $spec wiring output] \
        + [dict get $m1 cgg_w] * $W(M1A)}]
    set cn1 [expr {[dict get $m3 cgg_w] * $W(M3A) + [dict get $m1 cdd_w] * $W(M1A)}]
    set pn1 [expr {($gm(3) + $gmb(3)) / $cn1}]

    set model [dict create gm1 $gm(1) gm2 $gm(9) r1 $r1 r2 $r2 c1 $c1 c2 $c2 cgd $cgd9 \
        cc $C(CCA) rz $R(RZA) pn1 $pn1]
    lassign [loop $model] gain gbw pm

    # Take off what extraction costs beyond the wiring capacitance
    set gain [expr {$gain - [dict get $spec loss dc_gain]}]
    set gbw [expr {$gbw - [dict get $spec loss gbw] * 1e6}]
    set pm [expr {$pm - [dict get $spec loss pm]}]

    # Slew of each output, less what extraction takes
    set slew [expr {$iPair / (2 * ($C(CCA) + $cgd9)) * 1e-6 - [dict get $spec loss slew]}]
    set supply [expr {$ibias + $iMB2 + $iMB5 + $i0 + 2 * $i2 + $iME0}]

    return [dict create idd_ua [expr {$supply * 1e6}] gain_db $gain gbw_mhz [expr {$gbw * 1e-6}] \
        pm_deg $pm slew_vus $slew gm1_us [expr {$gm(1) * 1e6}] gm2_us [expr {$gm(9) * 1e6}] \
        rz_gm2 [expr {$R(RZA) * $gm(9)}] inv_gm2_kohm [expr {1e-3 / $gm(9)}] r_out [expr {$rOut}] rs $R(RSA) \
        cm_error_mv [expr {$cmError * 1e3}] cm_margin $cmMargin i_me1b_ua [expr {$iME1B * 1e6}] \
        i_mx_ua [expr {$iMX * 1e6}] itail_ua [expr {$iPair * 1e6}] i2_ua [expr {$i2 * 1e6}] \
        c1_ff [expr {$c1 * 1e15}] c2_ff [expr {$c2 * 1e15}] cc_pf [expr {$C(CCA) * 1e12}] \
        rz_kohm [expr {$R(RZA) * 1e-3}] vds_pair $vdsPair vsd_load $vsdLoad tail $tail o1 $o1 \
        gm_id1 [dict get $m1 gm_id] gm_id9 [dict get $m9 gm_id] offset_mv [offset $state $sizes $gm(1) $gm(7) $gm8] \
        saturation_mv [expr {[lindex $saturation 1] * 1e3}] saturation_device [lindex $saturation 0] \
        cgd_ff [expr {$cgd9 * 1e15}] p2_mhz [expr {$gm(9) * $C(CCA) / ($c1 * $c2 + $C(CCA) * ($c1 + $c2)) / (2 * acos(-1)) * 1e-6}] \
        currents [dict create MB1 $ibias MB2 $iMB2 MB5 $iMB5 ME0 $iME0 M0 $i0 M11A $i2 M11B $i2 MB3 $iMB2 \
            MB3C $iMB2 MB4 $iMB5 MB6 $iMB6 MB7 $iMB6 M1A [expr {$iPair / 2}] M1B [expr {$iPair / 2}] \
            M3A [expr {$iPair / 2}] M3B [expr {$iPair / 2}] M5A [expr {$iPair / 2}] M5B [expr {$iPair / 2}] \
            M7A $i7 M7B $i7 M8A $i8 M8B $i8 M9A $i2 M9B $i2 ME2A $iME1A ME1A $iME1A ME1B $iME1B MX $iME1B \
            MCN 0 MCP 0 MSA 0 MSB 0]]
}

# Return the loop gain in dB at DC, the 0 dB crossing in Hz and the phase margin
# in degrees of the two-stage half circuit: Rz and Cc in series across the second
# stage, Cgd of the second stage beside them, and the pole of the cascode node
proc nunsize::plan::loop {model} {
    dict with model {}
    set dc [expr {$gm1 * $gm2 * $r1 * $r2}]
    if {$dc <= 1} {
        return [list [expr {20 * log10(max($dc, 1e-30))}] 0.0 0.0]
    }
    set previous {}
    set phase 0.0
    for {set step 0} {$step <= 80} {incr step} {
        set frequency [expr {10 ** (2 + $step / 10.0)}]
        lassign [transfer $model $frequency] magnitude angle
        set phase [unwrap $phase $angle]
        if {$magnitude < 1} {
            break
        }
        set previous [list $frequency $phase]
    }
    if {$magnitude >= 1 || $previous eq ""} {
        return [list [expr {20 * log10($dc)}] 0.0 0.0]
    }

    # Halve the bracket in log frequency
    lassign $previous low lowPhase
    set high $frequency
    for {set pass 0} {$pass < 30} {incr pass} {
        set middle [expr {sqrt($low * $high)}]
        lassign [transfer $model $middle] magnitude angle
        if {$magnitude >= 1} {
            set low $middle
            set lowPhase [unwrap $lowPhase $angle]
        } else {
            set high $middle
        }
    }
    lassign [transfer $model $low] magnitude angle
    set crossing [unwrap $lowPhase $angle]
    return [list [expr {20 * log10($dc)}] $low [expr {180.0 + $crossing * 180 / acos(-1)}]]
}

# Return the angle nearest to a previous one, so that phase runs on past -180 degrees
proc nunsize::plan::unwrap {previous angle} {
    set turn [expr {2 * acos(-1)}]
    while {$angle - $previous > $turn / 2} {
        set angle [expr {$angle - $turn}]
    }
    while {$previous - $angle > $turn / 2} {
        set angle [expr {$angle + $turn}]
    }
    return $angle
}

# Return magnitude and angle of the loop gain at one frequency
proc nunsize::plan::transfer {model frequency} {
    dict with model {}
    set w [expr {2 * acos(-1) * $frequency}]

    # Series Rz and Cc: Y = jwCc / (1 + jwCcRz)
    set a [expr {$w * $cc * $rz}]
    set denominator [expr {1 + $a * $a}]
    set yRe [expr {$w * $cc * $a / $denominator}]
    set yIm [expr {$w * $cc / $denominator}]
    set bRe $yRe
    set bIm [expr {$yIm + $w * $cgd}]

    # Numerator gm1' (gm2 - B), with gm1' = gm1 / (1 + jw/pn1)
    set p [expr {$w / $pn1}]
    set g1Re [expr {$gm1 / (1 + $p * $p)}]
    set g1Im [expr {-$gm1 * $p / (1 + $p * $p)}]
    set nRe [expr {$g1Re * ($gm2 - $bRe) + $g1Im * $bIm}]
    set nIm [expr {$g1Im * ($gm2 - $bRe) - $g1Re * $bIm}]

    # Denominator (G1 + jwC1 + B)(G2 + jwC2 + B) + B (gm2 - B)
    set aRe [expr {1.0 / $r1 + $bRe}]
    set aIm [expr {$w * $c1 + $bIm}]
    set cRe [expr {1.0 / $r2 + $bRe}]
    set cIm [expr {$w * $c2 + $bIm}]
    set dRe [expr {$aRe * $cRe - $aIm * $cIm + $bRe * ($gm2 - $bRe) + $bIm * $bIm}]
    set dIm [expr {$aRe * $cIm + $aIm * $cRe + $bIm * ($gm2 - $bRe) - $bRe * $bIm}]

    set tRe [expr {($nRe * $dRe + $nIm * $dIm) / ($dRe * $dRe + $dIm * $dIm)}]
    set tIm [expr {($nIm * $dRe - $nRe * $dIm) / ($dRe * $dRe + $dIm * $dIm)}]
    return [list [expr {hypot($tRe, $tIm)}] [expr {atan2($tIm, $tRe)}]]
}

# Return the input-referred offset sigma in mV of the pair and its two loads
proc nunsize::plan::offset {state sizes gm1 gm7 gm8} {
    set an [dict get $state mismatch n]
    set ap [dict get $state mismatch p]
    set sum 0.0
    foreach {name constant gain} [list M1A $an 1.0 M7A $ap [expr {$gm7 / $gm1}] M8A $ap [expr {$gm8 / $gm1}]] {
        set area [expr {[size $sizes $name W] * [size $sizes $name L]}]
        set sum [expr {$sum + 2 * ($constant * $gain) ** 2 / $area}]
    }
    return [expr {sqrt($sum) * 1e3}]
}

# Read the sizes of a sizes file or of a SPICE netlist of the cell
proc nunsize::plan::read_sizes {path} {
    if {![file isfile $path]} {
        nunsize::fail "no sizes file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set sizes [dict create]
    if {[regexp -line {^\s*\.subckt\s} $text]} {
        if {[namespace which -command ::netlist_sizes::parse] eq ""} {
            uplevel #0 [list source [file join $nunsize::plan::root layout netlist_sizes.tcl]]
        }
        if {[catch {::netlist_sizes::parse $path} netlist]} {
            nunsize::fail $netlist
        }
        foreach device [dict get $netlist devices] {
            set name [regsub {^X} [dict get $device name] ""]
            dict set sizes $name [dict get $device sizes]
        }
    } else {
        dict for {name record} [dict get [nunsize::emit::read_sizes $path] devices] {
            dict set sizes $name [dict get $record sizes]
        }
    }
    foreach name [concat [dict keys $nunsize::plan::devices] [dict keys $nunsize::plan::resistors] \
            $nunsize::plan::capacitors] {
        if {![dict exists $sizes $name]} {
            nunsize::fail "$path sizes no $name"
        }
        dict for {key value} [dict get $sizes $name] {
            if {![nunsize::finite $value] || $value <= 0} {
                nunsize::fail "$path: $name has $key '$value'"
            }
        }
    }
    return $sizes
}

# Load everything that a plan reads
proc nunsize::plan::setup {specPath tables} {
    set spec [read_spec $specPath]
    set limits [nunsize::limits::read [dict get $spec limits]]
    set temps [lsort -real -unique [lmap {name corner} [dict get $limits corners] {dict get $corner temp}]]
    set extremes {}
    dict for {name corner} [dict get $limits corners] {
        foreach key {res cap} {
            if {[dict get $corner $key] ni $extremes} {
                lappend extremes [dict get $corner $key]
            }
        }
    }

    # Check every table first, so that one message names every command needed
    set missing {}
    set processes [lsort -unique [lmap {name corner} [dict get $limits corners] {dict get $corner process}]]
    foreach polarity {n p} {
        foreach process $processes {
            set path [file join $tables [table_device $polarity] $process.tsv]
            if {![file isfile $path]} {
                set command [nunsize::table::maker [table_device $polarity] $process {0.5 1 2} \
                    [lmap temp $temps {format %g $temp}]]
                if {[file normalize $tables] ne [file normalize build/char]} {
                    append command " -tables $tables"
                }
                lappend missing "$path (make it with: $command)"
            }
        }
    }
    if {[llength $missing]} {
        nunsize::fail "missing table[expr {[llength $missing] > 1 ? "s" : ""}]: [join $missing {; }]"
    }

    set typical ""
    dict for {name corner} [dict get $limits corners] {
        dict with corner {
            if {$process eq "tt" && abs($vdd - 3.3) < 1e-9 && $temp == 27 && $res eq "nom" && $cap eq "nom"} {
                set typical $name
            }
        }
    }
    if {$typical eq ""} {
        nunsize::fail "[dict get $spec limits] has no typical corner (tt, 3.3 V, 27 C, typical passives)"
    }
    return [dict create spec $spec limits $limits tables $tables typical $typical \
        passives [nunsize::passive::measure $extremes $temps] \
        mismatch [dict create n [nunsize::kit::mismatch nfet_g5v0d10v5] p [nunsize::kit::mismatch pfet_g5v0d10v5]]]
}

# Round a width to whole steps per finger
proc nunsize::plan::width {width fingers step {up 0}} {
    set perFinger [expr {$width / $fingers / $step}]
    set perFinger [expr {$up ? ceil($perFinger - 1e-9) : max(1.0, round($perFinger))}]
    return [expr {$perFinger * $step * $fingers}]
}

proc nunsize::plan::half_step {value {up 0}} {
    return [expr {($up ? ceil($value * 2 - 1e-9) : round($value * 2)) / 2.0}]
}

# Return the current density of a device group at a gm/ID, at the typical
# corner and the bias of the last evaluation
proc nunsize::plan::density {state polarity length gmid vds vsb} {
    set typical [dict get $state limits corners [dict get $state typical]]
    set point [nunsize::table::point [dict get $state tables] [table_device $polarity] \
        [dict get $typical process] $length [dict get $typical temp] \
        [expr {max(0.05, round($vds * 20) / 20.0)}] [expr {max(0.0, round($vsb * 20) / 20.0)}] $gmid]
    return [dict get $point id_w]
}

# Return the widest pair that keeps gm/ID within the spec's range at typical
proc nunsize::plan::pair_widest {state here} {
    set pair [dict get $state spec pair]
    set gmid [lindex [dict get $pair gmid] 1]
    set vds [dict get $here vds_pair]
    set vsb [dict get $here tail]
    while {[catch {density $state n [dict get $pair L] $gmid $vds $vsb} density]} {
        set gmid [expr {$gmid - 0.25}]
        if {$gmid <= [lindex [dict get $pair gmid] 0]} {
            nunsize::fail "relation offset: the pair reaches no gm/ID in its range [dict get $pair gmid] at typical"
        }
    }
    return [expr {[dict get $here itail_ua] * 1e-6 / 2 / $density * 1e6}]
}

# Return the sizes for a choice of Cc side, tail and sink fingers, Rz and RS length
proc nunsize::plan::derive {state choice} {
    set spec [dict get $state spec]
    dict with choice {}
    set ibias [dict get $spec ibias]
    set mirrorN [dict get $spec mirror nfet]
    set mirrorP [dict get $spec mirror pfet]
    set unitN [expr {$ibias / [dict get $mirrorN fingers]}]
    set copies [dict get $spec copies]
    set unitP [expr {[dict get $copies MB2] * $unitN / [dict get $mirrorP fingers]}]
    set sizes [dict create]

    # Mirrors and fixed branches
    dict set sizes [dict get $mirrorN device] [unit $mirrorN [dict get $mirrorN fingers]]
    dict set sizes [dict get $mirrorP device] [unit $mirrorP [dict get $mirrorP fingers]]
    dict for {name count} $copies {
        dict set sizes $name [unit [expr {[kind_of $name] eq "n" ? $mirrorN : $mirrorP}] $count]
    }
    dict set sizes M0 [unit $mirrorN $tail]
    foreach name {M11A M11B} {
        dict set sizes $name [unit $mirrorN $sink]
    }

    # Loads: M8 copies ME2A, M7 takes the rest of half the pair current
    set cmfb [dict get $spec cmfb]
    set iME0 [expr {[dict get $copies ME0] * $unitN}]
    set i8 [expr {[dict get $cmfb gain] * [dict get $cmfb share] * $iME0}]
    set iPair [expr {$tail * $unitN - [dict get $copies MB6] * $unitP}]
    set loadFingers [expr {round(($iPair / 2 - $i8) / $unitP)}]
    if {$loadFingers < 1} {
        nunsize::fail "relation cm split: the pair's $iPair A leaves no current for M7 beside the CMFB's [format %.3g $i8] A" 3
    }
    foreach name {M7A M7B} {
        dict set sizes $name [unit $mirrorP $loadFingers]
    }
    foreach name {M8A M8B} {
        dict set sizes $name [unit $mirrorP [expr {[dict get $cmfb gain] * [dict get $copies ME2A]}]]
    }

    # Pair, cascodes and the second stage by current density
    set pair [dict get $spec pair]
    foreach name {M1A M1B} {
        dict set sizes $name [mos [width $pairWidth [dict get $pair nf] [dict get $pair step] 1] \
            [dict get $pair L] [dict get $pair nf]]
    }
    set iMB6 [expr {[dict get $copies MB6] * $unitP}]
    set cascodeN [dict get $spec cascode nfet]
    set cascodeP [dict get $spec cascode pfet]
    set stage2 [dict get $spec stage2]
    foreach {names current record density} [list {M3A M3B} [expr {$iPair / 2}] $cascodeN $densityN \
            MB7 $iMB6 $cascodeN $densityN {M5A M5B} [expr {$iPair / 2}] $cascodeP $densityP \
            {MB4} [expr {[dict get $copies MB5] * $unitN}] $cascodeP $densityP \
            {MB3C} [expr {[dict get $copies MB2] * $unitN}] $cascodeP $densityP \
            {M9A M9B} [expr {$sink * $unitN}] $stage2 $density9] {
        set fingers [expr {[llength $names] == 1 ? [dict get $record bias_nf] : [dict get $record nf]}]
        set size [mos [width [expr {$current / $density * 1e6}] $fingers 0.5] [dict get $record L] $fingers]
        foreach name $names {
            dict set sizes $name $size
        }
    }

    # Bias resistors at their drops, typical corner
    set passives [dict get $state passives]
    set bias [dict get $spec bias]
    set iMB5 [expr {[dict get $copies MB5] * $unitN}]
    dict set sizes RB2 [dict create L [half_step [nunsize::passive::length $passives rhi035 nom 27.0 \
        [expr {[dict get $bias vds_pair] / $iMB6}]]]]
    dict set sizes RB1 [dict create L [half_step [nunsize::passive::length $passives rhi035 nom 27.0 \
        [expr {[dict get $bias vsd_load] / $iMB5}]]]]
    foreach name {RZA RZB} {
        dict set sizes $name [dict create L $rzLength]
    }
    foreach name {RSA RSB} {
        dict set sizes $name [dict create L $rsLength]
    }
    foreach name {CCA CCB} {
        dict set sizes $name [dict create W $side L $side MF $plates]
    }
    set capacitor [dict get $spec sense capacitor]
    foreach name {CSA CSB} {
        dict set sizes $name [dict create W [dict get $capacitor W] L [dict get $capacitor L] MF 1]
    }
    dict for {name size} [dict get $spec size] {
        dict set sizes $name $size
    }
    return $sizes
}

proc nunsize::plan::unit {mirror count} {
    return [mos [expr {[dict get $mirror width] * $count}] [dict get $mirror L] $count]
}

proc nunsize::plan::mos {width length fingers} {
    return [dict create W [expr {double($width)}] L $length nf $fingers]
}

# Return each predicted row's aim, limit and sense: 1 for a least value, -1 for a greatest
proc nunsize::plan::aims {state} {
    variable predicted
    variable stretchPredicted
    set margin [dict get $state spec margin]
    set rows [dict get $state limits rows]
    set aims [dict create]
    foreach {row figure} [concat $predicted $stretchPredicted] {
        if {![dict exists $rows $row]} {
            nunsize::fail "[dict get $state limits path] has no row $row"
        }
        set record [dict get $rows $row]
        if {[dict exists $record min]} {
            set limit [dict get $record min]
            dict set aims $row [dict create figure $figure limit $limit sense 1 \
                aim [expr {$limit * (1 + $margin)}] stretch [dict get $record stretch]]
        } else {
            set limit [dict get $record max]
            dict set aims $row [dict create figure $figure limit $limit sense -1 \
                aim [expr {$limit * (1 - $margin)}] stretch [dict get $record stretch]]
        }
    }
    return $aims
}

# Return the worst corner of one figure and its value: the least for sense 1,
# the greatest for sense -1
proc nunsize::plan::worst {figures figure sense} {
    set worstName ""
    set worstValue ""
    dict for {name values} $figures {
        set value [dict get $values $figure]
        if {$worstName eq "" || $sense * $value < $sense * $worstValue} {
            set worstName $name
            set worstValue $value
        }
    }
    return [list $worstName $worstValue]
}

# Return the relative margin of a value against a limit, in the row's sense
proc nunsize::plan::margin_of {value limit sense} {
    return [expr {$sense * (double($value) - $limit) / abs(double($limit))}]
}

proc nunsize::plan::evaluate_some {state sizes names} {
    set figures [dict create]
    foreach name $names {
        dict set figures $name [corner_figures $state $sizes [dict get $state limits corners $name]]
    }
    return $figures
}

# Return the shortest resistor of a kind that is at least a value per corner
proc nunsize::plan::resistor_length {state kind needs} {
    set length 0.5
    dict for {name ohm} $needs {
        set corner [dict get $state limits corners $name]
        set needed [nunsize::passive::length [dict get $state passives] $kind [dict get $corner res] \
            [dict get $corner temp] $ohm]
        set length [expr {max($length, $needed)}]
    }
    return [half_step $length 1]
}

# Size the block: the search over Cc, with the tail from the slew row, the sink
# from the phase margin and GBW rows, Rz from gm2 and the sense resistors from
# the output resistance. Returns sizes, figures and the choice.
proc nunsize::plan::size_block {state} {
    set spec [dict get $state spec]
    set aims [aims $state]
    set typical [dict get $state typical]
    set passives [dict get $state passives]
    set copies [dict get $spec copies]
    set ibias [dict get $spec ibias]
    set unitN [expr {$ibias / [dict get $spec mirror nfet fingers]}]
    set unitP [expr {[dict get $copies MB2] * $unitN / [dict get $spec mirror pfet fingers]}]
    set iMB6 [expr {[dict get $copies MB6] * $unitP}]
    set load [dict get $spec load]
    set pair [dict get $spec pair]
    set slewAim [expr {[dict get $aims slew aim] + [dict get $spec loss slew]}]

    # Start at the middle of the Cc range, with the tail from the slew relation,
    # guessed biases for the densities and the hand-book pair and sink
    set cc [dict get $spec cc]
    set side [expr {round(sqrt(([dict get $cc min] + [dict get $cc max]) / 2 / 2e-15) / [dict get $cc step]) \
        * [dict get $cc step]}]
    set side [expr {min($side, $nunsize::passive::largestSide)}]
    set ccHigh [nunsize::passive::capacitance $passives high $side $side]
    set tail [expr {int(ceil((2 * $ccHigh * $slewAim * 1e6 + $iMB6) / $unitN))}]
    set choice [dict create side $side plates 1 tail $tail sink $tail rzLength 10.0 rsLength 100.0 \
        pairWidth [expr {10.0 * [dict get $pair nf]}] \
        densityN [density $state n [dict get $spec cascode nfet L] [dict get $spec cascode nfet gmid] 1.2 0.9] \
        densityP [density $state p [dict get $spec cascode pfet L] [dict get $spec cascode pfet gmid] 0.8 0.4] \
        density9 [density $state p [dict get $spec stage2 L] [dict get $spec stage2 gmid] 1.65 0]]

    # Settle the densities at the biases of a typical run, the sink at
    # gm2/CL = 2.2 gm1/Cc, Rz and RS at typical, and the pair's area at the
    # offset aim with the loads' share
    for {set pass 0} {$pass < 2} {incr pass} {
        set sizes [derive $state $choice]
        set here [corner_figures $state $sizes [dict get $state limits corners $typical]]
        set typicalOnly [dict create $typical $here]
        set gm2 [expr {2.2 * [dict get $here gm1_us] * 1e-6 * $load / ([dict get $here cc_pf] * 1e-12)}]
        set sink [expr {max(2, int(ceil($gm2 / [dict get $here gm_id9] / $unitN)))}]
        dict set choice rzLength [rz_length $state $typicalOnly [dict get $choice sink] $sink]
        dict set choice rsLength [rs_length $state $typicalOnly [dict get $choice sink] $sink]
        dict set choice sink $sink
        dict set choice densityN [density $state n [dict get $spec cascode nfet L] [dict get $spec cascode nfet gmid] \
            [expr {[dict get $here o1] - [dict get $here tail] - [dict get $here vds_pair]}] \
            [expr {[dict get $here tail] + [dict get $here vds_pair]}]]
        dict set choice densityP [density $state p [dict get $spec cascode pfet L] [dict get $spec cascode pfet gmid] \
            [expr {[dict get $state limits corners $typical vdd] - [dict get $here vsd_load] - [dict get $here o1]}] \
            [dict get $here vsd_load]]
        set sigma [dict get $here offset_mv]
        set area [expr {[size $sizes M1A W] * [size $sizes M1A L]}]
        set pairShare [expr {sqrt(2) * [dict get $state mismatch n] * 1e3 / sqrt($area)}]
        set loadShare [expr {sqrt(max(0.0, $sigma ** 2 - $pairShare ** 2))}]
        set aim [dict get $aims offset_sigma aim]
        if {$loadShare < $aim * 0.95} {
            set pairAim [expr {sqrt($aim ** 2 - $loadShare ** 2)}]
            set needed [expr {2 * ([dict get $state mismatch n] * 1e3 / $pairAim) ** 2 / [dict get $pair L]}]
        } else {
            set needed [expr {$area / [dict get $pair L] * 4}]
        }
        dict set choice pairWidth [expr {min($needed, [pair_widest $state $here])}]
    }

    # Screen candidates on the corners that were worst, then check all corners
    set base [evaluate $state [derive $state $choice]]
    set screen [worst_corners $aims $base [list $typical]]
    set best ""
    for {set round 0} {$round < 3} {incr round} {
        set best [search $state $choice $base $screen $aims $slewAim]
        set sizes [derive $state [dict get $best choice]]
        set figures [evaluate $state $sizes]
        set missed {}
        dict for {row aim} $aims {
            if {[dict get $aim stretch]} {
                continue
            }
            lassign [worst $figures [dict get $aim figure] [dict get $aim sense]] name value
            if {$name ni $screen && [margin_of $value [dict get $aim aim] [dict get $aim sense]] < 0} {
                lappend missed $name
            }
        }
        if {[llength $missed] == 0} {
            break
        }
        set screen [lsort -unique [concat $screen $missed]]
        set base $figures
        set choice [dict get $best choice]
    }
    return [dict create sizes $sizes figures $figures choice [dict get $best choice] \
        screen $screen candidates [dict get $best candidates]]
}

# Return the typical corner and the three worst corners of every predicted row
proc nunsize::plan::worst_corners {aims figures names} {
    dict for {row aim} $aims {
        set ranked [lsort -real -index 1 [lmap {name values} $figures {
            list $name [expr {[dict get $aim sense] * [dict get $values [dict get $aim figure]]}]}]]
        foreach item [lrange $ranked 0 2] {
            lappend names [lindex $item 0]
        }
    }
    return [lsort -unique $names]
}

# Return the least relative margin over the binding rows and the row that sets it
proc nunsize::plan::least_margin {aims figures {against aim} {except ""}} {
    set least ""
    set which ""
    dict for {row aim} $aims {
        if {[dict get $aim stretch] || $row eq $except} {
            continue
        }
        lassign [worst $figures [dict get $aim figure] [dict get $aim sense]] name value
        set margin [margin_of $value [dict get $aim $against] [dict get $aim sense]]
        if {$least eq "" || $margin < $least} {
            set least $margin
            set which $row
        }
    }
    return [list $least $which]
}

# Try every Cc side; for each, the tail that the slew aim needs and the least
# sink that meets the phase margin and GBW aims on the screening corners
proc nunsize::plan::search {state choice base screen aims slewAim} {
    set spec [dict get $state spec]
    set passives [dict get $state passives]
    set copies [dict get $spec copies]
    set unitN [expr {[dict get $spec ibias] / [dict get $spec mirror nfet fingers]}]
    set unitP [expr {[dict get $copies MB2] * $unitN / [dict get $spec mirror pfet fingers]}]
    set iMB6 [expr {[dict get $copies MB6] * $unitP}]
    set cc [dict get $spec cc]
    set baseSink [dict get $choice sink]
    set cgd [expr {[dict get $base [lindex $screen 0] cgd_ff] * 1e-15}]
    set supplyLimit [dict get $aims supply_current limit]
    set candidates {}

    set side [dict get $cc step]
    set sides {}
    while {[nunsize::passive::capacitance $passives nom $side $side] <= [dict get $cc max] * (1 + 1e-9)
            && $side <= $nunsize::passive::largestSide} {
        if {[nunsize::passive::capacitance $passives nom $side $side] >= [dict get $cc min] * (1 - 1e-9)} {
            lappend sides $side
        }
        set side [expr {$side + [dict get $cc step]}]
    }
    if {[llength $sides] == 0} {
        nunsize::fail "relation Cc: no square MIM side gives a Cc in the spec's range" 1
    }

    foreach side $sides {
        set ccHigh [nunsize::passive::capacitance $passives high $side $side]
        set tail [expr {int(ceil((2 * ($ccHigh + $cgd) * $slewAim * 1e6 + $iMB6) / $unitN - 1e-9))}]
        set sink [expr {max(2, int($baseSink * 0.5))}]
        for {set tries 0} {$tries < 60} {incr tries} {
            dict set choice side $side
            dict set choice tail $tail
            dict set choice sink $sink
            dict set choice rzLength [rz_length $state $base $baseSink $sink]
            dict set choice rsLength [rs_length $state $base $baseSink $sink]
            set figures [evaluate_some $state [derive $state $choice] $screen]
            lassign [worst $figures idd_ua -1] name supply
            lappend candidates [dict create choice $choice supply $supply \
                aim [least_margin $aims $figures] limit [least_margin $aims $figures limit] \
                others [least_margin $aims $figures limit supply_current] where $name]
            if {$supply > $supplyLimit} {
                break
            }

            # Raise the tail for slew, or for GBW once the phase margin holds; else the sink
            lassign [worst $figures slew_vus 1] name slew
            lassign [worst $figures pm_deg 1] name pm
            lassign [worst $figures gbw_mhz 1] name gbw
            if {$slew < [dict get $aims slew aim]} {
                incr tail
            } elseif {$pm >= [dict get $aims pm aim] && $gbw >= [dict get $aims gbw aim]} {
                break
            } elseif {$gbw < [dict get $aims gbw aim] && $pm >= [dict get $aims pm aim]} {
                incr tail
            } else {
                incr sink
            }
        }
    }

    # Take the least supply among the candidates that meet every aim; else the largest
    # least margin to the aims among those that meet every limit; else the largest
    # least margin to the limits
    set chosen ""
    set rank ""
    foreach candidate $candidates {
        set aimMargin [lindex [dict get $candidate aim] 0]
        set limitMargin [lindex [dict get $candidate limit] 0]
        if {$aimMargin >= 0} {
            set key [list 3 [expr {-[dict get $candidate supply]}]]
        } elseif {$limitMargin >= 0} {
            set key [list 2 $aimMargin]
        } else {
            set key [list 1 $limitMargin]
        }
        if {$rank eq "" || [lindex $key 0] > [lindex $rank 0]
                || ([lindex $key 0] == [lindex $rank 0] && [lindex $key 1] > [lindex $rank 1])} {
            set rank $key
            set chosen $candidate
        }
    }

    # Name the least supply of the candidates that meet every other limit
    if {[lindex $rank 0] == 1} {
        set least ""
        foreach candidate $candidates {
            if {[lindex [dict get $candidate others] 0] >= 0
                    && ($least eq "" || [dict get $candidate supply] < [dict get $least supply])} {
                set least $candidate
            }
        }
        if {$least ne ""} {
            nunsize::fail [format "infeasible: supply_current: the least supply of a design that meets every\
                other limit is %.4g uA at %s against the limit %g uA; no sizes written" \
                [dict get $least supply] [dict get $least where] $supplyLimit] 1
        }
    }
    return [dict create choice [dict get $chosen choice] candidates [llength $candidates]]
}

# Return the Rz length that keeps ratio/gm2 at every corner, gm2 scaled from a base run
proc nunsize::plan::rz_length {state base baseSink sink} {
    set rz [dict get $state spec rz]
    set needs [dict create]
    dict for {name values} $base {
        set gm2 [expr {[dict get $values gm2_us] * 1e-6 * $sink / $baseSink}]
        dict set needs $name [expr {[dict get $rz ratio] / $gm2}]
    }
    return [resistor_length $state rhi $needs]
}

# Return the sense resistor length at ratio times the output resistance at every corner
proc nunsize::plan::rs_length {state base baseSink sink} {
    set ratio [dict get $state spec sense ratio]
    set needs [dict create]
    dict for {name values} $base {
        dict set needs $name [expr {$ratio * [dict get $values r_out] * $baseSink / $sink}]
    }
    return [resistor_length $state rxhi $needs]
}

# Write a number with a SPICE suffix
proc nunsize::plan::spice_number {value} {
    foreach {scale suffix} {1e-15 f 1e-12 p 1e-9 n 1e-6 u 1e-3 m 1 ""} {
        set scaled [expr {$value / $scale}]
        if {abs($scaled) < 1000} {
            return [format %g%s $scaled $suffix]
        }
    }
    return [format %g $value]
}

# Write a file through a temporary file in its folder
proc nunsize::plan::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

proc nunsize::plan::sizes_text {state cell sizes} {
    variable devices
    variable resistors
    variable capacitors
    set spec [dict get $state spec]
    set lines [list "# $cell sizes, written by nunsize plan from [dict get $spec path]" \
        "# Sizes in um. A device line holds W, L and nf, L alone or W and L."]
    foreach name [concat [dict keys $devices] [dict keys $resistors] $capacitors] {
        set record {}
        dict for {key value} [dict get $sizes $name] {
            lappend record $key [expr {$key in {nf MF} ? int($value) : [format %g $value]}]
        }
        lappend lines [list device $name $record]
    }
    lappend lines "# Testbench values, written into every testbench of the cell"
    lappend lines [list testbench cload [spice_number [dict get $spec load]]]
    lappend lines [list testbench iref [spice_number [dict get $spec ibias]]]
    return [join $lines \n]\n
}

proc nunsize::plan::expect_text {state cell figures} {
    set lines [list "# $cell figures predicted by nunsize plan from [dict get $state spec path] at every corner of\
        [dict get $state limits path]" "# One Tcl list per corner: corner NAME {figure value ...}"]
    dict for {name values} $figures {
        set record {}
        dict for {key value} $values {
            if {$key eq "currents"} {
                continue
            }
            lappend record $key [expr {[string is double -strict $value] ? [format %.6g $value] : $value}]
        }
        lappend lines [list corner $name $record]
    }
    return [join $lines \n]\n
}

# Print the sizes with typical currents, then every predicted row
proc nunsize::plan::report {state sizes figures} {
    variable devices
    variable resistors
    variable capacitors
    set typical [dict get $state typical]
    set here [dict get $figures $typical]
    puts [format "%-6s %8s %6s %4s %10s" device W/um L/um nf I/uA]
    foreach name [dict keys $devices] {
        set size [dict get $sizes $name]
        puts [format "%-6s %8g %6g %4d %10.2f" $name [dict get $size W] [dict get $size L] \
            [expr {[dict exists $size nf] ? int([dict get $size nf]) : 1}] [expr {[dict get $here currents $name] * 1e6}]]
    }
    set passives [dict get $state passives]
    foreach name [dict keys $resistors] {
        puts [format "%-6s %8s %6g %4s %10s  %.4g kohm at typical" $name "" [dict get $sizes $name L] "" "" \
            [expr {[nunsize::passive::resistance $passives [kind_of $name] nom 27.0 [dict get $sizes $name L]] * 1e-3}]]
    }
    foreach name $capacitors {
        puts [format "%-6s %8g %6g %4s %10s  %.4g pF at typical" $name [dict get $sizes $name W] [dict get $sizes $name L] \
            "" "" [expr {[nunsize::passive::capacitance $passives nom [dict get $sizes $name W] [dict get $sizes $name L]] * 1e12}]]
    }
    puts ""
    puts [format "%-16s %10s %10s  %-20s %8s %8s %8s" row typical worst corner aim limit margin]
    dict for {row aim} [aims $state] {
        set figure [dict get $aim figure]
        lassign [worst $figures $figure [dict get $aim sense]] name value
        if {$row eq "offset_sigma"} {
            set name $typical
            set value [dict get $here $figure]
        }
        puts [format "%-16s %10.4g %10.4g  %-20s %8.4g %8.4g %7.1f%%" $row [dict get $here $figure] $value $name \
            [dict get $aim aim] [dict get $aim limit] [expr {100 * [margin_of $value [dict get $aim limit] [dict get $aim sense]]}]]
    }
    puts ""
    set worstOf [dict create $typical typical]
    dict for {row aim} [aims $state] {
        if {$row ne "offset_sigma"} {
            lassign [worst $figures [dict get $aim figure] [dict get $aim sense]] name value
            dict lappend worstOf $name $row
        }
    }
    puts [format "%-20s %7s %7s %7s %7s %7s %7s %7s %9s  %s" corner gm1/uS gm2/uS gbw/MHz pm/deg \
        slew gain/dB idd/uA offset/mV "worst of"]
    dict for {corner rows} $worstOf {
        set values [dict get $figures $corner]
        puts [format "%-20s %7.1f %7.1f %7.2f %7.2f %7.2f %7.2f %7.1f %9.2f  %s" $corner \
            {*}[lmap figure {gm1_us gm2_us gbw_mhz pm_deg slew_vus gain_db idd_ua offset_mv} {
                dict get $values $figure}] [join $rows {, }]]
    }
    puts ""
    foreach {figure sense label} {gm1_us 1 "gm1/uS" gm2_us 1 "gm2/uS" rz_gm2 1 "Rz gm2" cm_margin 1 "CMFB range margin" \
            cm_error_mv -1 "cm error/mV" cm_error_mv 1 "cm error/mV" p2_mhz 1 "p2/MHz" c1_ff -1 "C1/fF" \
            c2_ff -1 "C2/fF" itail_ua 1 "pair/uA" saturation_mv 1 "VDS-VDSAT/mV"} {
        lassign [worst $figures $figure $sense] name value
        set extra ""
        if {$figure eq "saturation_mv"} {
            set extra " ([dict get $figures $name saturation_device])"
        }
        puts [format "%-18s typical %-10.4g %s %-10.4g at %s%s" $label [dict get $here $figure] \
            [expr {$sense > 0 ? "least" : "most "}] $value $name $extra]
    }
}

# The plan subcommand
proc nunsize::plan::command {specPath options} {
    set tables [expr {[dict exists $options -tables] ? [dict get $options -tables] : "build/char"}]
    set out [expr {[dict exists $options -out] ? [dict get $options -out] : "build/plan"}]
    set cell [file rootname [file tail $specPath]]
    set start [clock milliseconds]
    set state [setup $specPath $tables]
    set corners [dict size [dict get $state limits corners]]
    set aims [aims $state]

    if {[dict exists $options -sizes]} {
        set sizes [read_sizes [dict get $options -sizes]]
        set figures [evaluate $state $sizes]
        puts "plan: figures predicted for the sizes of [dict get $options -sizes] at $corners corners"
        report $state $sizes $figures
        puts "plan: [expr {([clock milliseconds] - $start) / 1000.0}] s wall"
        return
    }

    # Remove the last plan first, so that a failed plan leaves none for emit
    file delete [file join $out $cell.sizes] [file join $out $cell.expect]
    set result [size_block $state]
    set sizes [dict get $result sizes]
    set figures [dict get $result figures]
    puts "plan: $cell sized from $specPath at $corners corners ([dict get $result candidates] candidates tried)"
    report $state $sizes $figures

    # Refuse a plan that misses a limit; name the rows that give way on the aim
    set failed {}
    set short {}
    dict for {row aim} $aims {
        if {[dict get $aim stretch]} {
            continue
        }
        lassign [worst $figures [dict get $aim figure] [dict get $aim sense]] name value
        if {[margin_of $value [dict get $aim limit] [dict get $aim sense]] < 0} {
            lappend failed [format "%s reaches %.4g at %s against the limit %g" $row $value $name [dict get $aim limit]]
        } elseif {[margin_of $value [dict get $aim aim] [dict get $aim sense]] < 0} {
            lappend short [format "%s keeps %.1f %% at %s, not %.0f %%" $row \
                [expr {100 * [margin_of $value [dict get $aim limit] [dict get $aim sense]]}] $name \
                [expr {100 * [dict get $state spec margin]}]]
        }
    }
    lassign [worst $figures cm_margin 1] name value
    set cmfbMargin [dict get $state spec cmfb margin]
    if {$value < 0} {
        lappend failed [format "cm split leaves the CMFB out of its range by %.0f %% at %s" [expr {-100 * $value}] $name]
    } elseif {$value < $cmfbMargin} {
        lappend short [format "cm split keeps %.0f %% of the CMFB range at %s, not %.0f %%" \
            [expr {100 * $value}] $name [expr {100 * $cmfbMargin}]]
    }
    lassign [worst $figures rz_gm2 1] name value
    if {$value < [dict get $state spec rz least]} {
        lappend failed [format "rz: Rz gm2 is %.3g at %s, below its least %g" $value $name [dict get $state spec rz least]]
    }
    lassign [worst $figures saturation_mv 1] name value
    if {$value < 0} {
        lappend failed [format "saturation: %s is %.0f mV into triode at %s" \
            [dict get $figures $name saturation_device] [expr {-$value}] $name]
    }
    if {[llength $failed]} {
        nunsize::fail "infeasible: [join $failed {; }]; no sizes written"
    }
    foreach line $short {
        puts "plan: gives way: $line"
    }
    dict for {row aim} $aims {
        if {[dict get $aim stretch]} {
            set corner [expr {$row eq "offset_sigma" ? [dict get $state typical] : ""}]
            if {$corner eq ""} {
                lassign [worst $figures [dict get $aim figure] [dict get $aim sense]] corner value
            }
            set value [dict get $figures $corner [dict get $aim figure]]
            if {[margin_of $value [dict get $aim limit] [dict get $aim sense]] < 0} {
                puts [format "plan: stretch row %s reaches %.4g at %s against %g (a stretch row gates nothing)" \
                    $row $value $corner [dict get $aim limit]]
            }
        }
    }
    write_file [file join $out $cell.sizes] [sizes_text $state $cell $sizes]
    write_file [file join $out $cell.expect] [expect_text $state $cell $figures]
    puts "plan: wrote [file join $out $cell.sizes] and [file join $out $cell.expect]"
    puts "plan: [expr {([clock milliseconds] - $start) / 1000.0}] s wall"
}
