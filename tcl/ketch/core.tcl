namespace eval ketch::core {
    variable kT [expr {1.380649e-23 * 300.0}]
    variable pi 3.141592653589793

    # option, default, unit, kind of value, meaning
    variable table {
        -rs          50            ohm  positive     "source resistance"
        -band        {300e6 3e9}   Hz   band         "lower and upper edge of the band"
        -vdd         1.2           V    positive     "supply at the typical corner"
        -ibudget     8e-3          A    positive     "bound on the summed current of what is sized"
        -gain        15            dB   positive     "gain target to the output, which M5 is sized against"
        -i1          3.0e-3        A    positive     "stage-1 current"
        -a0          12            V/V  positive     "loop gain at low frequency"
        -ro3         150           ohm  nonnegative  "output resistance of stage 3"
        -a1          3             V/V  nonnegative  "stage-1 gain taken as the Miller factor"
        -gamma       1.3           -    positive     "channel noise factor"
        -cin_max     0.6e-12       F    positive     "input capacitance limit"
        -cpad        80e-15        F    nonnegative  "pad side of the input"
        -cwire       20e-15        F    nonnegative  "input wiring"
        -cf_max      60e-15        F    nonnegative  "CF bank at its largest code"
        -margin      0.05          V    nonnegative  "saturation margin at the slow corner"
        -wf          2.0           um   positive     "finger width, as the tables are drawn"
        -ln          {0.13 0.26}   um   lengths      "nmos lengths to try"
        -lp          {0.13 0.26}   um   lengths      "pmos lengths to try"
        -gmid_n      {6 20 0.5}    1/V  steps        "nmos gm/ID first, last and step"
        -gmid_p      {4 12 0.5}    1/V  steps        "pmos gm/ID first, last and step"
        -gmid_next   12            1/V  positive     "gm/ID of the stage-2 input, which sets the level of n1"
        -reuse       {0 1}         -    choices      "current reuse to try: 0 without, 1 with"
        -cc_ratio    8             -    positive     "coupling capacitor over the gate load of M2"
        -rb          10e3          ohm  positive     "bias resistor to the gate of M2"
        -rb_width    0.5           um   positive     "width of RB"
        -rf_width    1.0           um   positive     "width of RF"
        -typical     mos_tt        -    corner       "typical MOS corner"
        -slow        mos_ss        -    corner       "slow MOS corner"
        -vdd_slow    1.14          V    positive     "supply at the slow corner"
        -res_typical res_typ       -    name         "typical rppd corner"
        -cap_typical cap_typ       -    name         "typical cap_cmim corner"
        -temp        27            C    number       "temperature of the typical corner"
        -nmos        sg13_lv_nmos  -    device       "input device"
        -pmos        sg13_lv_pmos  -    device       "current source device"
    }
    variable defaults [dict create]
    foreach {option value unit kind meaning} $table {
        dict set defaults $option $value
    }
    unset option value unit kind meaning
}

proc ketch::lna {what args} {
    switch -- $what {
        core {
            return [ketch::core::size {*}$args]
        }
        default {
            error "ketch::lna: unknown part $what (known: core)"
        }
    }
}

# equations

# shunt-feedback match: Rin = (RF + Ro3) / (1 + A0)
proc ketch::core::rf_match {rs a0 ro3} {
    set rf [expr {$rs * (1.0 + $a0) - $ro3}]
    if {$rf <= 0} {
        error "no feedback resistor matches $rs ohm with loop gain $a0 and Ro3 = $ro3 ohm"
    }
    return $rf
}

proc ketch::core::rin {rf ro3 a0} {
    expr {double($rf + $ro3) / (1.0 + $a0)}
}

# input-referred stage-1 drain noise over a source rs shunted by rf and cin;
# gm_noise carries the channel noise, gm_signal is the input's transconductance
proc ketch::core::noise_factor {rs rf gamma gm_signal gm_noise cin freq {rb Inf}} {
    variable pi
    set shunt [expr {1.0 + double($rs) / $rf}]
    set reactive [expr {2.0 * $pi * $freq * $cin * $rs}]
    expr {1.0 + double($rs) / $rf + double($rs) / $rb
          + $gamma * $gm_noise / ($gm_signal * $gm_signal * $rs) * ($shunt * $shunt + $reactive * $reactive)}
}

# gm1 that meets a noise factor at low frequency, stage 1 alone;
# the factor is compared with the floor 1 + Rs/RF as one sum, because taking its two terms
# off in turn leaves about 1e-16 at the floor and returns a gm1 near 4e14 S
proc ketch::core::gm_for_noise {rs rf gamma factor} {
    set shunt [expr {1.0 + double($rs) / $rf}]
    if {$factor <= $shunt} {
        error "noise factor $factor is out of reach: RF alone gives $shunt"
    }
    expr {$gamma * $shunt * $shunt / ($rs * ($factor - $shunt))}
}

# cgg holds cgd once, so the Miller term adds cgd times the stage gain
proc ketch::core::cin {cgg cgd gain cpad cwire cf} {
    expr {$cgg + $cgd * $gain + $cpad + $cwire + $cf}
}

proc ketch::core::vdsat {gmid} {
    expr {2.0 / $gmid}
}

proc ketch::core::db2 {x} {
    expr {10.0 * log10($x)}
}

# table access

# the table point where figure (id_w or vgs, both falling as gm/ID rises) meets target
proc ketch::core::at {device corner length vds figure target} {
    set names {id_w "current density" vgs VGS}
    set units {id_w A/um vgs V}
    if {![dict exists $names $figure]} {
        error "ketch::core::at: no search on $figure (known: id_w, vgs)"
    }
    set low 3.0
    set high 30.0
    foreach end {low high} {
        while {[catch {ketch::table lookup $device $corner -L $length -vds $vds -gmid [set $end]} point]} {
            if {$end eq "low"} {
                set low [expr {$low + 0.5}]
            } else {
                set high [expr {$high - 0.5}]
            }
            if {$low >= $high} {
                error "$device $corner: no table point at L = $length, VDS = $vds: $point"
            }
        }
        set edge($end) $point
    }
    if {$target > [dict get $edge(low) $figure] || $target < [dict get $edge(high) $figure]} {
        error "$device $corner: [dict get $names $figure] $target [dict get $units $figure] at L = $length, VDS = $vds lies outside the table\
            ([dict get $edge(high) $figure] to [dict get $edge(low) $figure])"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set point [ketch::table lookup $device $corner -L $length -vds $vds -gmid $middle]
        if {[dict get $point $figure] > $target} {
            set low $middle
        } else {
            set high $middle
        }
        if {$high - $low < 1e-6} {
            break
        }
    }
    return $point
}

proc ketch::core::fingers {width wf} {
    set units [expr {int(ceil($width / (2.0 * $wf) - 1e-9))}]
    expr {max(2, 2 * $units)}
}

# sizing

proc ketch::core::options {arguments} {
    variable defaults
    variable table
    set o [ketch::options "ketch::lna core" $defaults $arguments]
    foreach {option default unit kind meaning} $table {
        check $option [dict get $o $option] $unit $kind
    }
    return $o
}

# one option's value against its kind
proc ketch::core::check {option value unit kind} {
    set what "ketch::lna core: $option"
    set named [expr {$unit eq "-" ? "" : " ($unit)"}]
    set suffix [expr {$unit eq "-" ? "" : " $unit"}]
    switch -- $kind {
        number - positive - nonnegative {
            if {![ketch::table::isnumber $value]} {
                error "$what must be a number$named, not '$value'"
            }
            if {$kind eq "positive" && $value <= 0} {
                error "$what must be above zero, not $value$suffix"
            }
            if {$kind eq "nonnegative" && $value < 0} {
                error "$what must not be negative, not $value$suffix"
            }
        }
        band {
            positives $option $value $unit 2 "two frequencies, the lower and the upper edge"
            lassign $value low high
            if {$low >= $high} {
                error "$what lower edge $low$suffix is not below the upper edge $high$suffix"
            }
        }
        lengths {
            if {![llength $value]} {
                error "$what needs at least one length"
            }
            foreach length $value {
                check $option $length $unit positive
            }
        }
        steps {
            positives $option $value $unit 3 "first, last and step"
            lassign $value first last
            if {$first > $last} {
                error "$what first $first is above last $last"
            }
        }
        choices {
            if {![llength $value] || [llength [lsort -unique $value]] != [llength $value]} {
                error "$what takes 0, 1 or both, each once, not '$value'"
            }
            foreach choice $value {
                if {$choice ni {0 1}} {
                    error "$what takes 0, 1 or both, not '$value'"
                }
            }
        }
        corner {
            if {![string match mos_* $value]} {
                error "$what must name a MOS corner (mos_tt, mos_ss, mos_ff), not '$value'"
            }
        }
        device {
            set type [string range $option 1 end]
            set known [lsearch -all -inline $ketch::table::mos *_$type]
            if {$value ni $known} {
                error "$what must be one of [join $known {, }], not '$value'"
            }
        }
        name {
            if {![regexp {^[a-z]+_[a-z]+$} $value]} {
                error "$what must name a corner, not '$value'"
            }
        }
    }
}

proc ketch::core::positives {option value unit count description} {
    if {[llength $value] != $count} {
        error "ketch::lna core: $option takes $description, not '$value'"
    }
    foreach number $value {
        check $option $number $unit positive
    }
}

# what the options ask of the tables, before any sizing
proc ketch::core::against {o} {
    dict with o {}
    foreach {type device lengths} [list n ${-nmos} ${-ln} p ${-pmos} ${-lp}] {
        foreach corner [list ${-typical} ${-slow}] {
            set table [ketch::table load $device $corner]
            set have [dict get $table lengths]
            set low [lindex $have 0]
            set high [lindex $have end]
            foreach length $lengths {
                if {$length < $low - 1e-9 || $length > $high + 1e-9} {
                    error "ketch::lna core: -l$type $length um is outside the $device table at $corner ($low to $high um)"
                }
            }
            set wf [dict get $table meta wf]
            if {abs(${-wf} - $wf) > 1e-9} {
                error "ketch::lna core: -wf ${-wf} um differs from the $wf um fingers that the $device table at $corner is drawn with"
            }
        }
    }
    if {${-i1} > ${-ibudget}} {
        error [format "ketch::lna core: stage-1 current %.4g mA alone is over the budget of %.4g mA (-ibudget)" \
            [expr {${-i1} * 1e3}] [expr {${-ibudget} * 1e3}]]
    }
}

# the level of n1 at each corner, with room for M2 below the supply
proc ketch::core::levels {o} {
    dict with o {}
    set levels {}
    foreach {corner vdd option} [list ${-typical} ${-vdd} -vdd ${-slow} ${-vdd_slow} -vdd_slow] {
        set level [dict get [ketch::table lookup ${-nmos} $corner -L 0.13 -vds 0.6 -gmid ${-gmid_next}] vgs]
        set drains [dict get [ketch::table load ${-pmos} $corner] drains]
        set room [expr {$vdd - $level}]
        if {$room < [lindex $drains 0] || $room > [lindex $drains end]} {
            error [format "ketch::lna core: %s %g V puts M2's VDS at %.3f V at %s (n1 sits at %.3f V), outside the %s table (%g to %g V)" \
                $option $vdd $room $corner $level ${-pmos} [lindex $drains 0] [lindex $drains end]]
        }
        dict set levels $corner $level
    }
    return $levels
}

# the summed current of what is sized, against -ibudget
proc ketch::core::budget {o figures} {
    set i1 [dict get $o -i1]
    set iref [dict get $figures iref]
    set total [expr {$i1 + $iref}]
    set limit [dict get $o -ibudget]
    if {$total > $limit} {
        error [format "ketch::lna core: the sized current %.4g mA (stage 1 %.4g mA, mirror reference %.4g mA) is over the budget of %.4g mA (-ibudget)" \
            [expr {$total * 1e3}] [expr {$i1 * 1e3}] [expr {$iref * 1e3}] [expr {$limit * 1e3}]]
    }
    return $total
}

# noise is predicted at the band edges and at 1 GHz where it lies inside
proc ketch::core::frequencies {band} {
    lassign $band low high
    if {$low < 1e9 && $high > 1e9} {
        return [list $low 1e9 $high]
    }
    list $low $high
}

proc ketch::core::size {args} {
    set o [options $args]
    against $o
    dict with o {}
    set rf [rf_match ${-rs} ${-a0} ${-ro3}]

    # stage-2 gate sets the dc level of n1
    set levels [levels $o]
    set inputs [candidates $o n $levels]
    set sources [candidates $o p $levels]
    if {![llength $inputs] || ![llength $sources]} {
        error "ketch::lna core: no stage-1 point inside the tables ([llength $inputs] for M1, [llength $sources] for M2)"
    }

    set candidates {}
    foreach reuse ${-reuse} {
        foreach m1 $inputs {
            foreach m2 $sources {
                lappend candidates [combine $o $rf $reuse $m1 $m2]
            }
        }
    }
    set best [pick $candidates]

    dict set best rf $rf
    dict set best rf_length [rppd_length $rf ${-rf_width} ${-res_typical} ${-temp}]
    dict set best rin [rin $rf ${-ro3} ${-a0}]
    dict set best ng2r 2
    dict set best ratio [expr {[dict get $best ng2] / [dict get $best ng2r]}]
    dict set best iref [reference $o $best]
    dict set best idd [budget $o $best]
    dict set best gain_target_db ${-gain}
    if {[dict get $best reuse]} {
        dict set best cc_side [cmim_side [dict get $best cc] ${-cap_typical}]
        dict set best rb_length [rppd_length ${-rb} ${-rb_width} ${-res_typical} ${-temp}]
    }

    ketch::db set core options $o
    ketch::db set core predict $best
    ketch::db set cells lna_stage1 [cell $o $best]
    ketch::db save
    report $best
    return $best
}

# M2R's drain sits at its own VGS, not at M2's drain, so the reference is what M2R carries
# at M2's typical VGS with that VDS; the finger ratio alone leaves M2 about 5% short of i1
proc ketch::core::reference {o figures} {
    dict with o {}
    set vgs [dict get $figures ${-typical} vgs2]
    set point [at ${-pmos} ${-typical} [dict get $figures l2] $vgs vgs $vgs]
    expr {[dict get $point id_w] * [dict get $figures ng2r] * ${-wf}}
}

# the least noise among the sizes that meet every limit
proc ketch::core::pick {candidates} {
    set best {}
    set refusals [dict create]
    foreach candidate $candidates {
        set fault [dict get $candidate fault]
        if {$fault ne ""} {
            set limit [expr {[dict exists $candidate limit] ? [dict get $candidate limit] : "limits"}]
            dict lappend refusals $limit $fault
        } elseif {$best eq "" || [dict get $candidate objective] < [dict get $best objective]} {
            set best $candidate
        }
    }
    if {$best eq ""} {
        if {![llength $candidates]} {
            error "ketch::lna core: no stage-1 size to choose from"
        }
        set reasons {}
        dict for {limit faults} $refusals {
            lappend reasons "[llength $faults] sizes fail the $limit, such as [lindex $faults 0]"
        }
        error "ketch::lna core: no stage-1 size meets the limits:\n[join $reasons \n]"
    }
    return $best
}

# one device's sizes over its gm/ID and L grid, drawn at typical and followed to slow at the same current density
proc ketch::core::candidates {o type levels} {
    dict with o {}
    array set vn1 $levels
    if {$type eq "n"} {
        set device ${-nmos}
        set lengths ${-ln}
        lassign ${-gmid_n} first last step
    } else {
        set device ${-pmos}
        set lengths ${-lp}
        lassign ${-gmid_p} first last step
    }
    set corners [list ${-typical} ${-vdd} ${-slow} ${-vdd_slow}]
    set found {}
    foreach length $lengths {
        for {set gmid $first} {$gmid <= $last + 1e-9} {set gmid [expr {$gmid + $step}]} {
            set vds [expr {$type eq "n" ? $vn1(${-typical}) : ${-vdd} - $vn1(${-typical})}]
            if {[catch {ketch::table lookup $device ${-typical} -L $length -vds $vds -gmid $gmid} point]} {
                continue
            }
            set ng [fingers [expr {${-i1} / [dict get $point id_w]}] ${-wf}]
            set w [expr {$ng * ${-wf}}]
            set entry [dict create l $length ng $ng w $w]
            foreach {corner vdd} $corners {
                set vds [expr {$type eq "n" ? $vn1($corner) : $vdd - $vn1($corner)}]
                if {[catch {at $device $corner $length $vds id_w [expr {${-i1} / $w}]} point]} {
                    set entry {}
                    break
                }
                set figure [dict get $point gmid]
                dict set entry $corner [dict create vdd $vdd vds $vds vgs [dict get $point vgs] gmid $figure \
                    gm [expr {$figure * ${-i1}}] gds [expr {[dict get $point gds_w] * $w}] \
                    cgg [expr {[dict get $point cgg_w] * $w}] cgd [expr {[dict get $point cgd_w] * $w}] \
                    ft [dict get $point ft] margin [expr {$vds - [vdsat $figure]}]]
            }
            if {$entry ne ""} {
                lappend found $entry
            }
        }
    }
    return $found
}

# stage-1 figures of an input device, a source and the choice of current reuse
proc ketch::core::combine {o rf reuse m1 m2} {
    dict with o {}
    set figures [dict create reuse $reuse l1 [dict get $m1 l] ng1 [dict get $m1 ng] w1 [dict get $m1 w] \
        l2 [dict get $m2 l] ng2 [dict get $m2 ng] w2 [dict get $m2 w] cc 0 fault ""]
    set name [format "M1 %.0f um L %.2f, M2 %.0f um L %.2f, reuse %d" \
        [dict get $m1 w] [dict get $m1 l] [dict get $m2 w] [dict get $m2 l] $reuse]

    # coupling capacitor from the source's gate load at typical
    set gate [dict get $m2 ${-typical}]
    set cg2 [expr {[dict get $gate cgg] + [dict get $gate cgd] * ${-a1}}]
    set cc [expr {$reuse ? ${-cc_ratio} * $cg2 : 0.0}]
    dict set figures cc $cc
    set rb [expr {$reuse ? ${-rb} : Inf}]

    foreach {corner vdd} [list ${-typical} ${-vdd} ${-slow} ${-vdd_slow}] {
        set p1 [dict get $m1 $corner]
        set p2 [dict get $m2 $corner]
        set cg2 [expr {[dict get $p2 cgg] + [dict get $p2 cgd] * ${-a1}}]
        set share [expr {$reuse ? $cc / ($cc + $cg2) : 0.0}]
        set gm1 [dict get $p1 gm]
        set gm2 [dict get $p2 gm]
        set signal [expr {$gm1 + $share * $gm2}]
        set cin [expr {[cin [dict get $p1 cgg] [dict get $p1 cgd] ${-a1} ${-cpad} ${-cwire} ${-cf_max}] + $share * $cg2}]
        set nf {}
        foreach freq [frequencies ${-band}] {
            lappend nf $freq [db2 [noise_factor ${-rs} $rf ${-gamma} $signal [expr {$gm1 + $gm2}] $cin $freq $rb]]
        }
        dict set figures $corner [dict create vdd $vdd vn1 [dict get $p1 vds] vgs1 [dict get $p1 vgs] vgs2 [dict get $p2 vgs] \
            gmid1 [dict get $p1 gmid] gmid2 [dict get $p2 gmid] gm1 $gm1 gm2 $gm2 gm_signal $signal ft1 [dict get $p1 ft] \
            gain_unloaded [expr {$signal / ([dict get $p1 gds] + [dict get $p2 gds])}] share $share \
            cgg1 [dict get $p1 cgg] cin $cin margin_m1 [dict get $p1 margin] margin_m2 [dict get $p2 margin] nf_db $nf]

        if {[dict get $figures fault] ne ""} {
            continue
        }
        if {$cin > ${-cin_max}} {
            dict set figures limit "input capacitance"
            dict set figures fault [format "%s: input capacitance %.0f fF at %s is over %.0f fF" \
                $name [expr {$cin * 1e15}] $corner [expr {${-cin_max} * 1e15}]]
        }
        foreach device {M1 M2} margin [list [dict get $p1 margin] [dict get $p2 margin]] {
            if {$margin < ${-margin} && [dict get $figures fault] eq ""} {
                dict set figures limit "saturation margin"
                dict set figures fault [format "%s: %s saturation margin %.0f mV at %s is under %.0f mV" \
                    $name $device [expr {$margin * 1e3}] $corner [expr {${-margin} * 1e3}]]
            }
        }
    }
    dict set figures objective [dict get $figures ${-slow} nf_db [lindex ${-band} 1]]
    return $figures
}

proc ketch::core::cell {o figures} {
    dict with o {}
    set wf ${-wf}
    set devices [dict create \
        M1 [dict create model ${-nmos} d n1 g in s vss b vss w [dict get $figures w1] l [dict get $figures l1] ng [dict get $figures ng1]] \
        M2 [dict create model ${-pmos} d n1 g pb s vdd b vdd w [dict get $figures w2] l [dict get $figures l2] ng [dict get $figures ng2]] \
        M2R [dict create model ${-pmos} d pb g pb s vdd b vdd w [expr {[dict get $figures ng2r] * $wf}] l [dict get $figures l2] ng [dict get $figures ng2r]] \
        RF [dict create model rppd p in n n3 w ${-rf_width} l [dict get $figures rf_length] b 0]]
    set cell [dict create ports {in n1 n3 pb vdd vss} devices $devices rows {{M1} {M2 M2R}}]

    # schematic spots (column row, or column row turn flip) and the nets drawn as wires
    dict set cell place {vdd {2 0} pb {0 1} M2 {2 2} M2R {3 2} n1 {4 2.5} in {0 3} M1 {2 3} RF {0 4} n3 {4 4} vss {2 5}}
    dict set cell wires {in n1 n3 {pb M2R}}
    if {[dict get $figures reuse]} {
        set side [dict get $figures cc_side]
        dict set cell devices M2 g g2
        dict set cell devices CC [dict create model cap_cmim p in n g2 w $side l $side]
        dict set cell devices RB [dict create model rppd p pb n g2 w ${-rb_width} l [dict get $figures rb_length] b 0]
        dict set cell nets {g2}
        dict set cell place CC {1 2 2 1}
        dict set cell place RB {1 1}
        dict lappend cell wires g2
    }
    return $cell
}

proc ketch::core::rppd_length {value width corner temp} {
    set sheet [ketch::table rppd $corner -temp $temp]
    set length [expr {($value - 2.0 * [dict get $sheet rend] / $width) * ($width + [dict get $sheet dw]) / [dict get $sheet rsh]}]
    if {$length < 0.5} {
        error [format "an rppd of %.6g ohm at width %g um would be %.6g um long, under 0.5 um" $value $width $length]
    }
    expr {round($length * 100.0) / 100.0}
}

# square plate: ca s^2 + 4 cp s = c
proc ketch::core::cmim_side {value corner} {
    set plate [ketch::table cmim $corner]
    set ca [dict get $plate ca]
    set cp [dict get $plate cp]
    set side [expr {(-4.0 * $cp + sqrt(16.0 * $cp * $cp + 4.0 * $ca * $value)) / (2.0 * $ca)}]
    expr {ceil($side * 100.0) / 100.0}
}

proc ketch::core::report {figures} {
    set o [ketch::db get core options]
    set typical [dict get $o -typical]
    set slow [dict get $o -slow]
    ketch::say [format "%-30s %12s %12s" "stage 1 and RF" $typical $slow]
    foreach {label key scale unit} {
        "gm of M1" gm1 1e3 mS
        "gm of M2" gm2 1e3 mS
        "input transconductance" gm_signal 1e3 mS
        "gm/ID of M1" gmid1 1 1/V
        "gm/ID of M2" gmid2 1 1/V
        "fT of M1" ft1 1e-9 GHz
        "stage-1 gain, unloaded" gain_unloaded 1 V/V
        "input capacitance" cin 1e15 fF
        "VGS of M1 (input level)" vgs1 1 V
        "level of n1" vn1 1 V
        "saturation margin of M1" margin_m1 1e3 mV
        "saturation margin of M2" margin_m2 1e3 mV
    } {
        ketch::say [format "%-30s %12.4g %12.4g  %s" $label \
            [expr {[dict get $figures $typical $key] * $scale}] [expr {[dict get $figures $slow $key] * $scale}] $unit]
    }
    foreach {freq nf} [dict get $figures $typical nf_db] {freq2 nf2} [dict get $figures $slow nf_db] {
        ketch::say [format "%-30s %12.3f %12.3f  dB" "NF at [format %g [expr {$freq / 1e9}]] GHz" $nf $nf2]
    }
    ketch::say [format "%-30s %12.1f  ohm" RF [dict get $figures rf]]
    ketch::say [format "%-30s %12.1f  ohm" "input resistance" [dict get $figures rin]]
    ketch::say [format "%-30s %12.4g  um, L %g, %d fingers" "M1 width" [dict get $figures w1] [dict get $figures l1] [dict get $figures ng1]]
    ketch::say [format "%-30s %12.4g  um, L %g, %d fingers" "M2 width" [dict get $figures w2] [dict get $figures l2] [dict get $figures ng2]]
    ketch::say [format "%-30s %12.4g  mA" "mirror reference" [expr {[dict get $figures iref] * 1e3}]]
    ketch::say [format "%-30s %12.4g  mA, budget %.4g mA" "current of what is sized" \
        [expr {[dict get $figures idd] * 1e3}] [expr {[dict get $o -ibudget] * 1e3}]]
    ketch::say [format "%-30s %12.4g  dB, for M5 in the whole core" "gain target" [dict get $figures gain_target_db]]
    if {[dict get $figures reuse]} {
        ketch::say [format "%-30s %12.4g  pF" "coupling capacitor" [expr {[dict get $figures cc] * 1e12}]]
    } else {
        ketch::say [format "%-30s %12s" "current reuse" no]
    }
}
