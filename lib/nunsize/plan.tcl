# fdota sizing plan

namespace eval nunsize::plan {
    # Keys of a spec file: the words that follow the key, before the reason
    variable keys {
        limits 1 load 1 ibias 1 margin 1 wiring 2 loss 2 mirror 2 copies 1 cmfb 1
        pair 1 cascode 2 stage2 1 bias 1 cc 1 rz 1 sense 1 step 1 size 2
    }
    variable required {limits load ibias margin mirror copies cmfb pair cascode stage2 bias cc rz sense step}

    # Fields of the dict-valued keys: name and whether it may be a list
    variable fields {
        mirror  {device 0 width 1 L 1 fingers 1}
        cmfb    {gain 1 share 1 margin 1}
        pair    {L 1 nf 1 step 1 gmid 2}
        cascode {L 1 gmid 1 nf 1 bias_nf 1}
        stage2  {L 1 gmid 2 nf 1}
        bias    {vds_pair 1 vsd_load 1}
        cc      {min 1 max 1 step 1}
        rz      {ratio 1 least 1}
        sense   {ratio 1 capacitor 0}
        step    {feedback 1 drive 1}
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
                set names [dict get {wiring {first_stage output tail cascode mirror} loss {slew cmfb_pm pm gbw dc_gain}} $key]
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
    foreach net {first_stage output tail cascode mirror} {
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
                if {[lindex $value 0] > [lindex $value 1]} {
                    nunsize::fail "$where: $key $name has its least [lindex $value 0] above its greatest [lindex $value 1]"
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
proc nunsize::plan::op {state polarity process temp length vds vsb idw {width ""}} {
    variable cache
    set vds [expr {max(0.05, round($vds * 200) / 200.0)}]
    set vsb [expr {max(0.0, round($vsb * 200) / 200.0)}]
    set idw [expr {exp(round(log($idw) * 400) / 400.0)}]
    set key [list [file normalize [dict get $state tables]] $polarity $process $temp $length $vds $vsb $idw]
    if {![dict exists $cache $key]} {
        dict set cache $key [nunsize::table::at_current [dict get $state tables] [table_device $polarity] \
            $process $length $temp $vds $vsb $idw]
    }
    set point [dict get $cache $key]

    # Move VGS and Vth by the corner's Vth shift of this width against the unit device
    if {$width ne ""} {
        set shift [nunsize::kit::vth_shift [table_device $polarity] $process $length \
            [expr {round($width * 1e8) / 100.0}]]
        dict set point vgs [expr {[dict get $point vgs] + $shift}]
        dict set point vth [expr {[dict get $point vth] + $shift}]
    }
    return $point
}

# Return the width in m by which the kit shifts a device's Vth at a corner:
# its total width on the schematic, the width of one finger in the layout,
# which extraction turns into one device for each finger
proc nunsize::plan::shift_width {state sizes name} {
    set width [expr {[size $sizes $name W] * 1e-6}]
    if {[dict exists $state devices] && [dict get $state devices] eq "schematic"} {
        return $width
    }
    set fingers [expr {[dict exists $sizes $name nf] ? [dict get $sizes $name nf] : 1}]
    return [expr {$width / $fingers}]
}

# Return the current density of a mirror copy at the reference's VGS and its
# own VDS, by Newton steps in the log of the current from a guess
proc nunsize::plan::copy_density {state polarity process temp length width vgs vds guess} {
    set density $guess
    for {set pass 0} {$pass < 4} {incr pass} {
        set point [op $state $polarity $process $temp $length $vds 0 $density $width]
        set error [expr {$vgs - [dict get $point vgs]}]
        if {abs($error) < 2e-4} {
            break
        }
        set density [expr {$density * exp(max(-1.0, min(1.0, $error * [dict get $point gm_id])))}]
    }
    return $density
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
        set SW($name) [shift_width $state $sizes $name]
    }
    foreach name {RB1 RB2 RZA RSA} {
        set R($name) [nunsize::passive::resistance $passives [kind_of $name] $res $temp [size $sizes $name L]]
    }
    foreach name {CCA CSA} {
        set C($name) [expr {[nunsize::passive::capacitance $passives $cap [size $sizes $name W] [size $sizes $name L]] \
            * [plates $sizes $name]}]
    }

    # Reference diode and the nfet copies, with their early voltages
    set density [expr {$ibias / $W(MB1)}]
    set ref [op $state n $process $temp $L(MB1) 1.0 0 $density $SW(MB1)]
    set ref [op $state n $process $temp $L(MB1) [dict get $ref vgs] 0 $density $SW(MB1)]
    set vgsRef [dict get $ref vgs]
    set earlyN [expr {[dict get $ref gm_gds] / [dict get $ref gm_id]}]
    set copyN [list apply {{state process temp length ibias wRef vgsRef early width shiftWidth vds} {
        set guess [expr {$ibias / $wRef * (1 + $vds / $early) / (1 + $vgsRef / $early)}]
        expr {$width * [nunsize::plan::copy_density $state n $process $temp $length $shiftWidth $vgsRef $vds $guess]}
    }} $state $process $temp $L(MB1) $ibias $W(MB1) $vgsRef $earlyN]

    # Second stage
    set i2 [{*}$copyN $W(M11A) $SW(M11A) $vcm]
    set m9 [op $state p $process $temp $L(M9A) [expr {$vdd - $vcm}] 0 [expr {$i2 / $W(M9A)}] $SW(M9A)]
    set m11 [op $state n $process $temp $L(M11A) $vcm 0 [expr {$i2 / $W(M11A)}] $SW(M11A)]
    set o1 [expr {$vdd - [dict get $m9 vgs]}]

    # PMOS reference, its copies and the load bias. The drains of MB5, MB2 and ME0
    # are taken at fixed estimates (a VSG and a drop below vdd, a VGS below vcm),
    # because they enter only through the early-voltage correction.
    set iMB5 [{*}$copyN $W(MB5) $SW(MB5) [expr {$vdd - 1.4}]]
    set vsdLoad [expr {$iMB5 * $R(RB1)}]
    set iMB2 [{*}$copyN $W(MB2) $SW(MB2) [expr {$vdd - 1.3}]]
    set i7 [expr {$iMB2 * $W(M7A) / $W(MB3)}]
    set m7 [op $state p $process $temp $L(M7A) $vsdLoad 0 [expr {$i7 / $W(M7A)}] $SW(M7A)]
    set earlyP [expr {[dict get $m7 gm_gds] / [dict get $m7 gm_id]}]
    set iMB6 [expr {$iMB2 * $W(MB6) / $W(MB3)}]
    set iMX [expr {$iMB2 * $W(MX) / $W(MB3)}]

    # Pair and tail, with the tail node found from the pair's VGS
    set vdsPair [expr {$iMB6 * $R(RB2)}]
    set tail [expr {$vcm - 1.0}]
    for {set pass 0} {$pass < 3} {incr pass} {
        set i0 [{*}$copyN $W(M0) $SW(M0) [expr {max($tail, 0.05)}]]
        set iPair [expr {$i0 - $iMB6}]
        if {$iPair <= 0} {
            nunsize::fail "at $process, [format %g $vdd] V, [format %g $temp] C the tail carries no more than the cascode bias"
        }
        set m1 [op $state n $process $temp $L(M1A) $vdsPair [expr {max($tail, 0.0)}] [expr {$iPair / 2 / $W(M1A)}] $SW(M1A)]
        set tail [expr {$vcm - [dict get $m1 vgs]}]
    }
    set n1 [expr {$tail + $vdsPair}]
    set m3 [op $state n $process $temp $L(M3A) [expr {$o1 - $n1}] $n1 [expr {$iPair / 2 / $W(M3A)}] $SW(M3A)]
    set p1 [expr {$vdd - $vsdLoad}]
    set m5 [op $state p $process $temp $L(M5A) [expr {$p1 - $o1}] $vsdLoad [expr {$iPair / 2 / $W(M5A)}] $SW(M5A)]

    # Common-mode split: M8 takes what the tail leaves after M7
    set i8 [expr {$iPair / 2 - $i7}]
    set iME0 [{*}$copyN $W(ME0) $SW(ME0) [expr {$vcm - 1.0}]]
    if {$i8 > 0} {
        set m8 [op $state p $process $temp $L(M8A) $vsdLoad 0 [expr {$i8 / $W(M8A)}] $SW(M8A)]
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
        [expr {$iME0 / 2 / $W(ME1A)}] $SW(ME1A)]
    set gmME1 [expr {[dict get $me1 gm_id] * $iME0 / 2}]
    set cmError [expr {2 * ($iME1A - $iME0 / 2) / $gmME1}]
    set low [expr {$iME0 - $iMX}]
    set range [expr {$iME0 - $low}]
    set cmMargin [expr {min($iME1A - $low, $iME0 - $iME1A) / $range}]

    # Saturation margin of the signal path and the sources, VDS - VDSAT
    set m0 [op $state n $process $temp $L(M0) [expr {max($tail, 0.05)}] 0 [expr {$i0 / $W(M0)}] $SW(M0)]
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

    # Slew of each output in the gain -1 step, less what extraction takes beyond the wiring
    set edges [slew_inputs $state $corner $sizes [dict create vcm $vcm tail $tail vdsPair $vdsPair o1 $o1 \
        iPair $iPair iMB6 $iMB6 i2 $i2 m1 $m1 m3 $m3 m0 $m0 c2 $c2 cc [expr {$C(CCA) + $cgd9}] \
        rs $R(RSA) rz $R(RZA) gds9 $gds(9) gds11 $gds(11) gmME1 $gmME1 me1 $me1 iME1A $iME1A i8 $i8 \
        m8 [expr {$i8 > 0 ? $m8 : {}}]]]
    lassign [slew_edges $edges] rise fall sinkLimited
    set slew [expr {min($rise, $fall) * 1e-6 - [dict get $spec loss slew]}]
    set slewSink [expr {$sinkLimited && $fall < $rise}]
    set supply [expr {$ibias + $iMB2 + $iMB5 + $i0 + 2 * $i2 + $iME0}]

    return [dict create idd_ua [expr {$supply * 1e6}] gain_db $gain gbw_mhz [expr {$gbw * 1e-6}] \
        pm_deg $pm slew_vus $slew slew_sink $slewSink slew_rise_vus [expr {$rise * 1e-6}] slew_fall_vus [expr {$fall * 1e-6}] \
        slew_naive_vus [expr {$iPair / (2 * ($C(CCA) + $cgd9)) * 1e-6}] \
        c_ride_ff [expr {[dict get $edges ca] * 1e15}] c_off_ff [expr {[dict get $edges cb] * 1e15}] \
        tail_step [dict get $edges dvt] g_cm_us [expr {[dict get $edges g] * 1e6}] gm1_us [expr {$gm(1) * 1e6}] gm2_us [expr {$gm(9) * 1e6}] \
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

# Return the plate count of a capacitor, 1 when the sizes give none
proc nunsize::plan::plates {sizes name} {
    if {![dict exists $sizes $name MF]} {
        return 1
    }
    return [dict get $sizes $name MF]
}

# Return what the slew relation needs at one corner. The cascode bias of M3 is
# built on the tail (MB6 into MB7 and RB2), so vbnc and the cascode node of the
# on side ride with the tail: every capacitance from them to a still node is
# charged through the on side at the step and given back while the tail falls.
proc nunsize::plan::slew_inputs {state corner sizes here} {
    set spec [dict get $state spec]
    dict with corner {}
    dict with here {}
    foreach name {M0 M1A M3A MB7 MB6 M9A} {
        set W($name) [expr {[size $sizes $name W] * 1e-6}]
        set L($name) [size $sizes $name L]
        set nf($name) [expr {[dict exists $sizes $name nf] ? [dict get $sizes $name nf] : 1}]
        set SW($name) [shift_width $state $sizes $name]
    }
    set step [dict get $spec step]
    set gateStep [expr {[dict get $step drive] / 4.0}]

    # Tail jump: the on gate moves by a quarter of the drive, the pair's VGS grows to the full current
    set vgsHalf [dict get $m1 vgs]
    set dvt $gateStep
    for {set pass 0} {$pass < 2} {incr pass} {
        set m1Full [op $state n $process $temp $L(M1A) $vdsPair [expr {$tail + $dvt}] [expr {$iPair / $W(M1A)}] $SW(M1A)]
        set dvt [expr {max($gateStep - ([dict get $m1Full vgs] - $vgsHalf), 0.0)}]
    }

    # Cascode bias diode MB7 and its source MB6
    set rb2 [expr {$tail + $vdsPair}]
    set mb7 [op $state n $process $temp $L(MB7) 1.0 $rb2 [expr {$iMB6 / $W(MB7)}] $SW(MB7)]
    set mb7 [op $state n $process $temp $L(MB7) [dict get $mb7 vgs] $rb2 [expr {$iMB6 / $W(MB7)}] $SW(MB7)]
    set vbnc [expr {$rb2 + [dict get $mb7 vgs]}]
    set mb6 [op $state p $process $temp $L(MB6) [expr {max($vdd - $vbnc, 0.05)}] 0 [expr {$iMB6 / $W(MB6)}] $SW(MB6)]

    # Junctions: a device's drain capacitance less its gate-drain part, and a
    # source scaled from it by the diffusion areas of its fingers
    set drain [list apply {{device width} {expr {([dict get $device cdd_w] - [dict get $device cgd_w]) * $width}}}]
    set sourceRatio [list apply {{fingers} {expr {double((int($fingers) + 2) / 2) / ((int($fingers) + 1) / 2)}}}]
    set overlap [list apply {{device width} {expr {[dict get $device cgd_w] * $width}}}]
    set bulk [list apply {{device width} {
        expr {([dict get $device cgg_w] - [dict get $device cgs_w] - [dict get $device cgd_w]) * $width}
    }}]

    # Tail: pair sources, M0's drain, and the off gate's overlap, which its gate
    # swings past twice as fast as the tail falls
    set sourceJunction [expr {[{*}$drain $m1 $W(M1A)] * [{*}$sourceRatio $nf(M1A)]}]
    set tailOwn [expr {2 * $sourceJunction + [dict get $m0 cdd_w] * $W(M0) + 2 * [{*}$overlap $m1 $W(M1A)]}]

    # vbnc and rb2: MB7's drain and source, MB6's drain, the on cascode's gate
    # overlap to its first-stage output and its gate-bulk part, and the whole
    # gate of the off cascode, whose source stays up
    set bias [expr {[dict get $mb7 cdd_w] * $W(MB7) + [{*}$drain $mb7 $W(MB7)] * [{*}$sourceRatio $nf(MB7)] \
        + [dict get $mb6 cdd_w] * $W(MB6) + [{*}$overlap $m3 $W(M3A)] + [{*}$bulk $m3 $W(M3A)] \
        + [dict get $m3 cgg_w] * $W(M3A)}]

    # Cascode node: the pair's drain and the cascode's source
    set node [expr {[{*}$drain $m1 $W(M1A)] + [{*}$drain $m3 $W(M3A)] * [{*}$sourceRatio $nf(M3A)] \
        + [dict get $spec wiring cascode]}]
    set ca [expr {$tailOwn + $bias + $node + [dict get $spec wiring tail]}]

    # The off cascode node rises until M3B is off and stays there while the
    # pair slews; the off pair's gate falls by the gate step meanwhile
    set dvb [expr {$dvt + max([dict get $m3 vgs] - [dict get $m3 vth], 0.0)}]
    set cb [expr {$node + [{*}$overlap $m1 $W(M1A)] * ($dvb + $gateStep) / max($dvb, 1e-3)}]

    # CMFB: M8 copies ME2A, which takes half of ME1A's change, through the
    # pole of vcmfb (the gates of M8A, M8B and ME2A and the drains of ME2A and ME1A)
    set g [expr {[dict get $spec cmfb gain] * $gmME1 / 2.0}]
    foreach name {ME2A M8A ME1A} {
        set W($name) [expr {[size $sizes $name W] * 1e-6}]
        set L($name) [size $sizes $name L]
        set SW($name) [shift_width $state $sizes $name]
    }
    set iMirror [expr {max($iME1A, 0.05 * [dict get $spec ibias])}]
    set me2 [op $state p $process $temp $L(ME2A) 1.0 0 [expr {$iMirror / $W(ME2A)}] $SW(ME2A)]
    set me2 [op $state p $process $temp $L(ME2A) [dict get $me2 vgs] 0 [expr {$iMirror / $W(ME2A)}] $SW(ME2A)]
    set mirrorNode [expr {([dict get $me2 cgg_w] + [dict get $me2 cdd_w]) * $W(ME2A) \
        + [dict get $me1 cdd_w] * $W(ME1A) + [dict get $spec wiring mirror]}]
    if {$m8 ne ""} {
        set mirrorNode [expr {$mirrorNode + 2 * [dict get $m8 cgg_w] * $W(M8A)}]
    }
    set pole [expr {$mirrorNode / ([dict get $me2 gm_id] * $iMirror)}]

    # The kick arrives with the time constant of the input network on the pair's gate
    set kick [expr {[dict get $step feedback] / 2 * [dict get $m1 cgg_w] * $W(M1A)}]

    # Second stage: each output pulls the first-stage output with it through
    # the output conductance, the sense resistor and the feedback network, and
    # each first-stage output steps to the VSG of M9's current while slewing
    set naive [expr {$iPair / (2 * $cc)}]
    set gout [expr {$gds11 + 1.0 / $rs + 1.0 / (2 * [dict get $step feedback])}]
    set feedback [expr {[dict get $step drive] / 8.0 / [dict get $step feedback]}]
    set c2 [expr {$c2 - [dict get $m1 cgg_w] * $W(M1A)}]
    set iRise [expr {$i2 + ($c2 + $cc) * $naive + $feedback}]
    set iFall [expr {max($i2 - ($c2 + $cc) * $naive - $feedback, 0.25 * $i2)}]
    set vsgRest [dict get [op $state p $process $temp $L(M9A) [expr {$vdd - $vcm}] 0 [expr {$i2 / $W(M9A)}] $SW(M9A)] vgs]
    set factors {}
    set shifts {}
    foreach current [list $iRise $iFall] {
        set m9 [op $state p $process $temp $L(M9A) [expr {$vdd - $vcm}] 0 [expr {$current / $W(M9A)}] $SW(M9A)]
        set gm9 [expr {[dict get $m9 gm_id] * $current}]
        lappend factors [expr {1.0 / (1 + ($gout + $gm9 / [dict get $m9 gm_gds]) / $gm9)}]
        lappend shifts [expr {$vsgRest - [dict get $m9 vgs]}]
    }
    lassign $factors rising falling
    lassign $shifts shiftRise shiftFall

    # A falling output can go no faster than the sink discharges it with M9 off
    set sinkLimit [expr {max($i2 - $feedback, 0.0) / ($c2 + $cc)}]

    return [dict create ipair $iPair cc $cc ca $ca cb $cb dvt $dvt dvb $dvb g $g rz $rz pole $pole kick $kick \
        rising $rising falling $falling shift_rise $shiftRise shift_fall $shiftFall sink_limit $sinkLimit \
        swing [expr {[dict get $step drive] / 2.0}]]
}

# Return the 20 to 80 % rates in V/s of the rising and the falling output of
# the gain -1 step. The step charges the tail capacitance ca through the on
# side and the off cascode node cb through the off side, and steps both
# first-stage outputs, which lifts the output common mode. The CMFB, which
# lags by the pole of its mirror node, takes that back through both loads,
# from the rising side's current, while the tail falls with the on gate at
# half the falling output's rate and gives ca's charge back.
proc nunsize::plan::slew_edges {inputs} {
    dict with inputs {}
    foreach name {ipair cc g swing rising falling pole kick} {
        if {![nunsize::finite [set $name]] || [set $name] <= 0} {
            nunsize::fail "relation slew: $name is [set $name], not a positive number"
        }
    }
    set qa [expr {$ca * $dvt}]
    set qb [expr {$cb * $dvb}]

    # Settle the tail's rate against the falling output's
    set rate [expr {$ipair / (4 * $cc)}]
    for {set pass 0} {$pass < 6} {incr pass} {
        set rate [expr {$falling * ($ipair / 2 - $ca * $rate / 2) / $cc / 2}]
    }
    if {$ipair / 2 - $ca * $rate <= 0} {
        nunsize::fail "relation slew: the tail capacitance takes the whole pair current"
    }

    # Charges that arrive with the kick: the nodes above, and each output's
    # first-stage output and Rz, whose mean lifts the common mode too
    set startRise [expr {$qa + ($shift_rise + $ipair / 2 * $rz) * $cc / $rising}]
    set startFall [expr {-$qb - ($shift_fall - $ipair / 2 * $rz) * $cc / $falling}]
    set lift [expr {$qa + $qb + $cc * ($shift_rise + $shift_fall)}]

    # Step the common-mode loop exactly: c the output common mode, j the
    # extra current of each load, s its integral; the kick arrives as
    # lift/kick e^(-t/kick) and the falling tail takes ca times its rate
    set step 1e-9
    set matrix [list [list 0.0 [expr {-1.0 / $cc}] 0.0] [list [expr {$g / $pole}] [expr {-1.0 / $pole}] 0.0] \
        [list 0.0 1.0 0.0]]
    lassign [exact_step $matrix $step [expr {1.0 / $kick}]] transition constant decaying
    set force [list [expr {-$ca * $rate / (2 * $cc)}] 0.0 0.0]
    set arrival [list [expr {$lift / $kick / (2 * $cc)}] 0.0 0.0]
    set stepConstant [matrix_vector $constant $force]
    set stepDecaying [matrix_vector $decaying $arrival]

    set fullRise [expr {$swing * $cc / $rising}]
    set fullFall [expr {$swing * $cc / $falling}]
    set state {0.0 0.0 0.0}
    set crossings [dict create]
    set last {0.0 0.0 0.0}
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {$index * $step}]
        set arrived [expr {1 - exp(-$time / $kick)}]
        set integral [lindex $state 2]
        set riseCharge [expr {$startRise * $arrived + ($ipair / 2 - $ca * $rate) * $time - $integral}]
        set fallCharge [expr {$startFall * $arrived + $ipair / 2 * $time + $integral}]
        set now [list $time [expr {$riseCharge / $fullRise}] [expr {$fallCharge / $fullFall}]]

        # Note the first crossing of each level, in a straight line between steps
        foreach edge {rise fall} column {1 2} {
            foreach level {0.2 0.8} {
                if {![dict exists $crossings $edge $level] && [lindex $now $column] >= $level && $index > 0} {
                    set before [lindex $last $column]
                    set fraction [expr {($level - $before) / ([lindex $now $column] - $before)}]
                    dict set crossings $edge $level [expr {$time - $step + $fraction * $step}]
                }
            }
        }
        if {[dict size $crossings] == 2 && [dict size [dict get $crossings rise]] == 2
                && [dict size [dict get $crossings fall]] == 2} {
            break
        }
        set last $now
        set state [vector_sum [matrix_vector $transition $state] $stepConstant \
            [vector_scale $stepDecaying [expr {exp(-$time / $kick)}]]]
    }
    set rates {}
    foreach edge {rise fall} {
        if {![dict exists $crossings $edge 0.2] || ![dict exists $crossings $edge 0.8]} {
            nunsize::fail "relation slew: the $edge edge never reaches 80 % of its step in 4 us"
        }
        lappend rates [expr {0.6 * $swing / ([dict get $crossings $edge 0.8] - [dict get $crossings $edge 0.2])}]
    }
    lappend rates [expr {$sink_limit < [lindex $rates 1]}]
    lset rates 1 [expr {min([lindex $rates 1], $sink_limit)}]
    return $rates
}

# Return, for x' = A x + u + w e^(-rate t), the exact step over h: the
# transition e^(A h), the factor of a constant u and the factor of w at the
# step's start, by Taylor series (h times the norm of A stays well below 1)
proc nunsize::plan::exact_step {matrix step rate} {
    set size [llength $matrix]
    set identity {}
    for {set row 0} {$row < $size} {incr row} {
        set line [lrepeat $size 0.0]
        lset line $row 1.0
        lappend identity $line
    }
    set shifted [matrix_sum $matrix [matrix_scale $identity $rate]]
    set transition $identity
    set constant [matrix_scale $identity $step]
    set decaying [matrix_scale $identity $step]
    set power $identity
    set powerShifted $identity
    for {set order 1} {$order <= 14} {incr order} {
        set power [matrix_scale [matrix_product $power $matrix] [expr {$step / $order}]]
        set powerShifted [matrix_scale [matrix_product $powerShifted $shifted] [expr {$step / ($order + 1)}]]
        set transition [matrix_sum $transition $power]
        set constant [matrix_sum $constant [matrix_scale $power [expr {$step / ($order + 1)}]]]
        set decaying [matrix_sum $decaying [matrix_scale $powerShifted $step]]
    }
    return [list $transition $constant [matrix_scale $decaying [expr {exp(-$rate * $step)}]]]
}

proc nunsize::plan::matrix_product {left right} {
    set size [llength $left]
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            set sum 0.0
            for {set inner 0} {$inner < $size} {incr inner} {
                set sum [expr {$sum + [lindex $left $row $inner] * [lindex $right $inner $column]}]
            }
            lappend line $sum
        }
        lappend result $line
    }
    return $result
}

proc nunsize::plan::matrix_sum {left right} {
    lmap a $left b $right {lmap x $a y $b {expr {$x + $y}}}
}

proc nunsize::plan::matrix_scale {matrix factor} {
    lmap row $matrix {lmap x $row {expr {$x * $factor}}}
}

proc nunsize::plan::matrix_vector {matrix vector} {
    lmap row $matrix {
        set sum 0.0
        foreach x $row y $vector {
            set sum [expr {$sum + $x * $y}]
        }
        set sum
    }
}

proc nunsize::plan::vector_sum {args} {
    set result [lindex $args 0]
    foreach vector [lrange $args 1 end] {
        set result [lmap x $result y $vector {expr {$x + $y}}]
    }
    return $result
}

proc nunsize::plan::vector_scale {vector factor} {
    lmap x $vector {expr {$x * $factor}}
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
                    [lmap temp $temps {format %g $temp}] $tables]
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
        return -code error -errorcode {NUNSIZE SPLIT} \
            "relation cm split: the pair's [format %.3g $iPair] A leaves no current for M7 beside the CMFB's [format %.3g $i8] A"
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

# Size the block: the search over the second stage's gm/ID and Cc, with the
# tail from the slew row, the sink from the phase margin and GBW rows, Rz from
# gm2 and the sense resistors from the output resistance. Returns sizes,
# figures and the choice.
proc nunsize::plan::size_block {state} {
    set spec [dict get $state spec]
    set aims [aims $state]
    set typical [dict get $state typical]
    set passives [dict get $state passives]
    set unitN [expr {[dict get $spec ibias] / [dict get $spec mirror nfet fingers]}]
    set load [dict get $spec load]
    set pair [dict get $spec pair]
    set stage2 [dict get $spec stage2]
    set options [cc_options $state]
    set gmids [stage2_gmids $spec]

    # Start in the middle of the Cc options and the gm/ID range, with guessed
    # biases for the densities and the hand-book pair and sink
    set middle [lindex $options [expr {[llength $options] / 2}]]
    set gmid2 [lindex $gmids [expr {[llength $gmids] / 2}]]
    set choice [dict create side [dict get $middle side] plates [dict get $middle plates] \
        tail [start_tail $state $middle 1.0] sink 8 rzLength 10.0 rsLength 100.0 gmid2 $gmid2 \
        pairWidth [expr {10.0 * [dict get $pair nf]}] \
        densityN [density $state n [dict get $spec cascode nfet L] [dict get $spec cascode nfet gmid] 1.2 0.9] \
        densityP [density $state p [dict get $spec cascode pfet L] [dict get $spec cascode pfet gmid] 0.8 0.4] \
        density9 [density $state p [dict get $stage2 L] $gmid2 1.65 0]]
    dict set choice sink [dict get $choice tail]

    # Settle the densities at the biases of a typical run, the sink at
    # gm2/CL = 2.2 gm1/Cc, Rz and RS at typical, and the pair's area at the
    # offset aim with the loads' share. A tail too small for the common-mode
    # split is raised first.
    for {set pass 0} {$pass < 2} {incr pass} {
        set sizes [derive_raising $state choice]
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
    set base [evaluate $state [derive_raising $state choice]]
    set screen [worst_corners [checks $state] $base [list $typical] 2]
    set best ""
    for {set round 0} {$round < 3} {incr round} {
        set best [search $state $choice $base $screen $aims $options $gmids]
        set sizes [derive $state [dict get $best choice]]
        set figures [evaluate $state $sizes]
        set missed {}
        dict for {row aim} [checks $state] {
            lassign [worst $figures [dict get $aim figure] [dict get $aim sense]] name value
            if {$name ni $screen && [check_margin $aim $value aim] < 0} {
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
        screen $screen candidates [dict get $best candidates] rejected [dict get $best rejected]]
}

# Return the typical corner and the three worst corners of every predicted row
proc nunsize::plan::worst_corners {aims figures names {count 3}} {
    dict for {row aim} $aims {
        set ranked [lsort -real -index 1 [lmap {name values} $figures {
            list $name [expr {[dict get $aim sense] * [dict get $values [dict get $aim figure]]}]}]]
        foreach item [lrange $ranked 0 [expr {$count - 1}]] {
            lappend names [lindex $item 0]
        }
    }
    return [lsort -unique $names]
}

# Return the Cc options of the spec's range in rising order: each square
# side on the spec's grid, on as few equal plates as reach it
proc nunsize::plan::cc_options {state} {
    set cc [dict get $state spec cc]
    set passives [dict get $state passives]
    set largest $nunsize::passive::largestSide
    set onePlate [nunsize::passive::capacitance $passives nom $largest $largest]
    set options {}
    for {set plates 1} {$plates <= 16} {incr plates} {
        set side [dict get $cc step]
        while {$side <= $largest + 1e-9} {
            set value [expr {$plates * [nunsize::passive::capacitance $passives nom $side $side]}]
            if {$value >= [dict get $cc min] * (1 - 1e-9) && $value <= [dict get $cc max] * (1 + 1e-9)
                    && ($plates == 1 || $value > ($plates - 1) * $onePlate * (1 + 1e-9))} {
                lappend options [dict create side $side plates $plates value $value]
            }
            set side [expr {$side + [dict get $cc step]}]
        }
    }
    if {[llength $options] == 0} {
        nunsize::fail "relation Cc: no square MIM side of at most $largest um on up to 16 plates gives a Cc\
            in the spec's range [dict get $cc min] to [dict get $cc max] F" 1
    }
    return [lsort -real -index 5 $options]
}

# Return the second stage's gm/ID values to try: the spec's range in steps of 1 /V
proc nunsize::plan::stage2_gmids {spec} {
    lassign [dict get $spec stage2 gmid] least greatest
    set values {}
    for {set value $least} {$value <= $greatest + 1e-9} {set value [expr {$value + 1.0}]} {
        lappend values $value
    }
    if {[lindex $values end] < $greatest - 1e-9} {
        lappend values $greatest
    }
    return $values
}

# Return the tail fingers that give the slew aim with a Cc option, the slew
# relation's shortfall against Itail/(2 Cc) taken as a ratio
proc nunsize::plan::start_tail {state option ratio} {
    set spec [dict get $state spec]
    set copies [dict get $spec copies]
    set unitN [expr {[dict get $spec ibias] / [dict get $spec mirror nfet fingers]}]
    set unitP [expr {[dict get $copies MB2] * $unitN / [dict get $spec mirror pfet fingers]}]
    set iMB6 [expr {[dict get $copies MB6] * $unitP}]
    set aim [expr {[dict get [aims $state] slew aim] + [dict get $spec loss slew]}]
    set ccHigh [expr {[dict get $option plates] * [nunsize::passive::capacitance [dict get $state passives] high \
        [dict get $option side] [dict get $option side]]}]
    return [expr {max(2, int(ceil((2 * $ccHigh * $aim * 1e6 / $ratio + $iMB6) / $unitN - 1e-9)))}]
}

# Derive the sizes of a choice, raising its tail while the common-mode split
# leaves no current for M7
proc nunsize::plan::derive_raising {state choiceName} {
    upvar 1 $choiceName choice
    for {set tries 0} {$tries < 200} {incr tries} {
        try {
            return [derive $state $choice]
        } trap {NUNSIZE SPLIT} {message} {
            dict incr choice tail
        }
    }
    nunsize::fail "relation cm split: no tail up to [dict get $choice tail] fingers leaves current for M7" 3
}

# Return every condition that a plan holds at every corner: the predicted
# binding rows, and the relations that the plan keeps (the common-mode split,
# the saturation margin, Rz against 1/gm2), each with its figure, limit, aim,
# sense and the scale of a margin to a limit of 0
proc nunsize::plan::checks {state} {
    set checks [dict create]
    dict for {row aim} [aims $state] {
        if {![dict get $aim stretch]} {
            dict set checks $row [dict merge $aim [dict create scale [expr {abs(double([dict get $aim limit]))}]]]
        }
    }
    set spec [dict get $state spec]
    dict set checks cm_split [dict create figure cm_margin limit 0.0 aim [dict get $spec cmfb margin] \
        sense 1 scale 1.0]
    dict set checks saturation [dict create figure saturation_mv limit 0.0 aim 0.0 sense 1 scale 100.0]
    dict set checks rz [dict create figure rz_gm2 limit [dict get $spec rz least] aim [dict get $spec rz least] \
        sense 1 scale [dict get $spec rz least]]
    return $checks
}

# Return the margin of a value against a check's limit or aim, relative to the check's scale
proc nunsize::plan::check_margin {check value against} {
    return [expr {[dict get $check sense] * (double($value) - [dict get $check $against]) / [dict get $check scale]}]
}

# Return the least margin over the checks, against the limit or the aim, and
# every check with its margin, worst first
proc nunsize::plan::check_margins {checks figures against} {
    set margins {}
    dict for {name check} $checks {
        lassign [worst $figures [dict get $check figure] [dict get $check sense]] corner value
        lappend margins [list $name [check_margin $check $value $against] $value $corner]
    }
    set margins [lsort -real -index 1 $margins]
    return [list [lindex $margins 0 1] $margins]
}

# Try candidates over the second stage's gm/ID and the Cc options; for each,
# the tail that the slew aim needs and the least sink that meets the phase
# margin and GBW aims on the screening corners. A candidate whose relations
# fail is rejected and the search goes on.
proc nunsize::plan::search {state choice base screen aims options gmids} {
    set spec [dict get $state spec]
    set checks [checks $state]
    set baseSink [dict get $choice sink]
    set baseGmid [dict get $choice gmid2]
    set supplyLimit [dict get $aims supply_current limit]
    set candidates {}
    set rejected {}

    # Take the slew relation's shortfall against Itail/(2 Cc) from the base run
    lassign [worst $base slew_vus 1] name slew
    set ratio [expr {max(0.3, ([dict get $base $name slew_vus] + [dict get $spec loss slew]) \
        / [dict get $base $name slew_naive_vus])}]

    foreach gmid2 $gmids {
        dict set choice gmid2 $gmid2
        dict set choice density9 [density $state p [dict get $spec stage2 L] $gmid2 1.65 0]
        foreach option $options {
            dict set choice side [dict get $option side]
            dict set choice plates [dict get $option plates]
            set tail [start_tail $state $option $ratio]
            set sink [expr {max(2, int($baseSink * 0.5))}]
            set lastPm ""
            for {set tries 0} {$tries < 60} {incr tries} {
                dict set choice tail $tail
                dict set choice sink $sink
                set scale [expr {$sink * $gmid2 / double($baseSink * $baseGmid)}]
                dict set choice rzLength [rz_length $state $base 1.0 $scale]
                dict set choice rsLength [rs_length $state $base $baseSink $sink]
                try {
                    set figures [evaluate_some $state [derive $state $choice] $screen]
                } trap {NUNSIZE SPLIT} {message} {
                    lappend rejected [list $choice $message]
                    incr tail
                    continue
                } trap {NUNSIZE} {message} {
                    lappend rejected [list $choice $message]
                    break
                }
                lassign [worst $figures idd_ua -1] name supply
                lassign [check_margins $checks $figures aim] aimMargin
                lassign [check_margins $checks $figures limit] limitMargin misses
                lappend candidates [dict create choice $choice supply $supply aim $aimMargin \
                    limit $limitMargin misses $misses]
                if {$supply > $supplyLimit} {
                    break
                }

                # Raise the tail for slew in proportion, or by a finger for GBW once the
                # phase margin holds; else the sink, by the fingers that the last sink
                # step suggests, until the phase margin stops rising
                lassign [worst $figures slew_vus 1] slewCorner slew
                lassign [worst $figures pm_deg 1] name pm
                lassign [worst $figures gbw_mhz 1] name gbw
                set pmAim [dict get $aims pm aim]
                if {$slew < [dict get $aims slew aim] && [dict get $figures $slewCorner slew_sink]} {
                    set sink [expr {$sink + max(1, int(ceil($sink * (0.5 * [dict get $aims slew aim] / max($slew, 0.1) - 0.5))))}]
                    set lastPm ""
                } elseif {$slew < [dict get $aims slew aim]} {
                    set tail [expr {$tail + max(1, int(ceil($tail * (0.5 * [dict get $aims slew aim] / max($slew, 0.1) - 0.5))))}]
                    set lastPm ""
                } elseif {$pm >= $pmAim && $gbw >= [dict get $aims gbw aim]} {
                    break
                } elseif {$gbw < [dict get $aims gbw aim] && $pm >= $pmAim} {
                    incr tail
                    set lastPm ""
                } else {
                    if {[info exists lastPm] && $lastPm ne ""} {
                        set gain [expr {($pm - $lastPm) / $lastStep}]
                        if {$gain < 0.05} {
                            break
                        }
                        set step [expr {max(1, min(6, int(ceil(($pmAim - $pm) / $gain))))}]
                    } else {
                        set step 1
                    }
                    set lastPm $pm
                    set lastStep $step
                    incr sink $step
                }
            }
            set lastPm ""
        }
    }
    if {[llength $candidates] == 0} {
        set reasons [lsort -unique [lmap item $rejected {lindex $item 1}]]
        nunsize::fail "infeasible: every candidate fails a relation ([join [lrange $reasons 0 2] {; }]); no sizes written" 1
    }

    # Take the least supply among the candidates that meet every aim; else the
    # largest least margin to the aims among those that meet every limit; else
    # the fewest rows past their limits, then the largest least margin
    set chosen ""
    set rank ""
    foreach candidate $candidates {
        if {[dict get $candidate aim] >= 0} {
            set key [list 3 0 [expr {-[dict get $candidate supply]}]]
        } elseif {[dict get $candidate limit] >= 0} {
            set key [list 2 0 [dict get $candidate aim]]
        } else {
            set missed 0
            foreach item [dict get $candidate misses] {
                if {[lindex $item 1] < 0} {
                    incr missed
                }
            }
            set key [list 1 [expr {-$missed}] [dict get $candidate limit]]
        }
        if {$rank eq "" || [ranks_above $key $rank]} {
            set rank $key
            set chosen $candidate
        }
    }

    # Name the rows that the best candidate misses, the one that misses most first
    if {[lindex $rank 0] == 1} {
        set missed {}
        foreach item [dict get $chosen misses] {
            lassign $item name margin value corner
            if {$margin < 0} {
                set limit [dict get $checks $name limit]
                lappend missed [format "%s reaches %.4g at %s against the limit %g" $name $value $corner $limit]
            }
        }
        puts "plan: no candidate meets every limit: [llength $candidates] tried, [llength $rejected] rejected by a relation"
        nunsize::fail "infeasible: [join $missed {; }]; no sizes written" 1
    }
    return [dict create choice [dict get $chosen choice] candidates [llength $candidates] \
        rejected [llength $rejected]]
}

# Return 1 when a rank key comes before another: each item greater, in order
proc nunsize::plan::ranks_above {key other} {
    foreach mine $key theirs $other {
        if {$mine > $theirs} {
            return 1
        }
        if {$mine < $theirs} {
            return 0
        }
    }
    return 0
}

# Return the Rz length that keeps ratio/gm2 at every corner, gm2 scaled from a base run
proc nunsize::plan::rz_length {state base baseSink sink} {
    set rz [dict get $state spec rz]
    set needs [dict create]
    dict for {name values} $base {
        set gm2 [expr {[dict get $values gm2_us] * 1e-6 * double($sink) / $baseSink}]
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
    set passives [dict get $state passives]

    # Print the transistors
    puts [format "%-6s %8s %6s %4s %10s" device W/um L/um nf I/uA]
    foreach name [dict keys $devices] {
        set size [dict get $sizes $name]
        puts [format "%-6s %8g %6g %4d %10.2f" $name [dict get $size W] [dict get $size L] \
            [expr {[dict exists $size nf] ? int([dict get $size nf]) : 1}] [expr {[dict get $here currents $name] * 1e6}]]
    }
    puts "W is the total width of the nf fingers, and I the drain current at $typical."

    # Print the resistors; each model name ends in its width, 0p35 for 0.35 um
    puts ""
    puts [format "%-9s %-18s %6s %6s %10s" resistor type W/um L/um R/kohm]
    foreach name [dict keys $resistors] {
        set model [dict get $nunsize::passive::resistors [kind_of $name] model]
        if {![regexp {^sky130_fd_pr__(\w+_(\d+)p(\d+))$} $model -> type whole fraction]} {
            nunsize::fail "report: the resistor model $model of $name does not end in its width"
        }
        set length [dict get $sizes $name L]
        puts [format "%-9s %-18s %6g %6g %10.4g" $name $type $whole.$fraction $length \
            [expr {[nunsize::passive::resistance $passives [kind_of $name] nom 27.0 $length] * 1e-3}]]
    }
    puts "R is the resistance at typical passives and 27 C."

    # Print the capacitors, one plate and all MF plates in parallel
    puts ""
    puts [format "%-9s %-18s %6s %6s %4s %9s %9s" capacitor type W/um L/um MF plate/pF total/pF]
    set type [regsub {^sky130_fd_pr__} $nunsize::passive::capacitor ""]
    foreach name $capacitors {
        set plate [expr {[nunsize::passive::capacitance $passives nom [dict get $sizes $name W] \
            [dict get $sizes $name L]] * 1e12}]
        set count [plates $sizes $name]
        puts [format "%-9s %-18s %6g %6g %4g %9.4g %9.4g" $name $type [dict get $sizes $name W] \
            [dict get $sizes $name L] $count $plate [expr {$plate * $count}]]
    }
    puts "W and L are the sides of one plate, and the capacitance is at typical passives."

    # Print each predicted row at typical and at its worst corner
    set units {idd_ua uA gain_db dB gbw_mhz MHz pm_deg deg slew_vus V/us offset_mv mV}
    puts ""
    puts [format "%-16s %-5s %10s %10s  %-20s %8s %8s %8s" row unit typical worst corner aim limit margin]
    dict for {row aim} [aims $state] {
        set figure [dict get $aim figure]
        if {![dict exists $units $figure]} {
            nunsize::fail "report: no unit known for the figure $figure of row $row"
        }
        lassign [worst $figures $figure [dict get $aim sense]] name value
        if {$row eq "offset_sigma"} {
            set name $typical
            set value [dict get $here $figure]
        }
        puts [format "%-16s %-5s %10.4g %10.4g  %-20s %8.4g %8.4g %7.1f%%" $row [dict get $units $figure] \
            [dict get $here $figure] $value $name [dict get $aim aim] [dict get $aim limit] \
            [expr {100 * [margin_of $value [dict get $aim limit] [dict get $aim sense]]}]]
    }

    # Print the typical corner and each worst corner
    puts ""
    set worstOf [dict create $typical typical]
    dict for {row aim} [aims $state] {
        if {$row ne "offset_sigma"} {
            lassign [worst $figures [dict get $aim figure] [dict get $aim sense]] name value
            dict lappend worstOf $name $row
        }
    }
    puts [format "%-20s %7s %7s %7s %7s %11s %7s %7s %9s  %s" corner gm1/uS gm2/uS gbw/MHz pm/deg \
        slew/(V/us) gain/dB idd/uA offset/mV "worst of"]
    dict for {corner rows} $worstOf {
        set values [dict get $figures $corner]
        puts [format "%-20s %7.1f %7.1f %7.2f %7.2f %11.2f %7.2f %7.1f %9.2f  %s" $corner \
            {*}[lmap figure {gm1_us gm2_us gbw_mhz pm_deg slew_vus gain_db idd_ua offset_mv} {
                dict get $values $figure}] [join $rows {, }]]
    }

    # Print the figures that the relations check
    set notes {rz_gm2 " (Rz times gm2, no unit)" cm_margin " (fraction of the CMFB range)"}
    puts ""
    foreach {figure sense label} {gm1_us 1 "gm1/uS" gm2_us 1 "gm2/uS" rz_gm2 1 "Rz gm2" cm_margin 1 "CMFB range margin" \
            cm_error_mv -1 "cm error/mV" cm_error_mv 1 "cm error/mV" p2_mhz 1 "p2/MHz" c1_ff -1 "C1/fF" \
            c2_ff -1 "C2/fF" itail_ua 1 "pair/uA" saturation_mv 1 "VDS-VDSAT/mV"} {
        lassign [worst $figures $figure $sense] name value
        set extra ""
        if {[dict exists $notes $figure]} {
            set extra [dict get $notes $figure]
        }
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

    # Predict the schematic: no wiring and nothing lost to extraction
    if {[dict exists $options -schematic]} {
        if {![dict exists $options -sizes]} {
            nunsize::usage "plan: -schematic predicts given sizes, so it needs -sizes"
        }
    }
    if {[dict exists $options -expect] && ![dict exists $options -sizes]} {
        nunsize::usage "plan: -expect writes the figures of given sizes, so it needs -sizes"
    }
    if {[dict exists $options -schematic]} {
        foreach key {wiring loss} {
            dict for {name value} [dict get $state spec $key] {
                dict set state spec $key $name 0.0
            }
        }
        dict set state devices schematic
    }
    set corners [dict size [dict get $state limits corners]]
    set aims [aims $state]

    if {[dict exists $options -sizes]} {
        set sizes [read_sizes [dict get $options -sizes]]
        set figures [evaluate $state $sizes]
        puts "plan: figures predicted for the sizes of [dict get $options -sizes] at $corners corners"
        report $state $sizes $figures
        if {[dict exists $options -expect]} {
            write_file [dict get $options -expect] [expect_text $state $cell $figures]
            puts "plan: wrote [dict get $options -expect]"
        }
        puts "plan: [expr {([clock milliseconds] - $start) / 1000.0}] s wall"
        return
    }

    # Remove the last plan first, so that a failed plan leaves none for emit
    file delete [file join $out $cell.sizes] [file join $out $cell.expect]
    set result [size_block $state]
    set sizes [dict get $result sizes]
    set figures [dict get $result figures]
    puts "plan: $cell sized from $specPath at $corners corners ([dict get $result candidates] candidates tried, [dict get $result rejected] rejected by a relation)"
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
