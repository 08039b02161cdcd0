namespace eval ketch::core {
    variable pi 3.141592653589793

    # option, default, unit, kind of value, meaning
    variable table {
        -rs          50            ohm  positive     "source resistance"
        -band        {300e6 3e9}   Hz   band         "lower and upper edge of the band"
        -vdd         1.2           V    positive     "supply at the typical corner"
        -ibudget     8e-3          A    positive     "bound on the summed current of what is sized"
        -gain        15            dB   positive     "gain target to the output, which M5 is sized against"
        -i1          4.0e-3        A    positive     "stage-1 current"
        -a0          12            V/V  positive     "loop gain at low frequency"
        -ro3         150           ohm  nonnegative  "output resistance of stage 3"
        -a1          3             V/V  nonnegative  "stage-1 gain taken as the Miller factor"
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
        -gmid_next   10            1/V  positive     "gm/ID of the stage-2 input, which sets the level of n1"
        -reuse       {0 1}         -    choices      "current reuse to try: 0 without, 1 with"
        -cc_ratio    8             -    positive     "coupling capacitor over the gate load of M2"
        -cc_side     30.0          um   positive     "largest side of the coupling capacitor, the kit's cap_cmim limit"
        -rb          10e3          ohm  positive     "bias resistor to the gate of M2"
        -rb_width    0.5           um   positive     "width of RB"
        -rf_width    1.0           um   positive     "width of RF"
        -typical     mos_tt        -    corner       "typical MOS corner"
        -slow        mos_ss        -    corner       "slow MOS corner"
        -vdd_slow    1.14          V    positive     "supply at the slow corner"
        -fast        mos_ff        -    corner       "fast MOS corner"
        -vdd_fast    1.26          V    positive     "supply at the fast corner"
        -res_typical res_typ       -    name         "typical rppd corner"
        -cap_typical cap_typ       -    name         "typical cap_cmim corner"
        -temp        27            C    number       "temperature of the typical corner"
        -nmos        sg13_lv_nmos  -    device       "input device"
        -pmos        sg13_lv_pmos  -    device       "current source device"
    }
    variable defaults [dict create]

    # bounds of the predictions against ngspice, as a ratio less one, and in ohm for Im Zin
    variable bounds {zre 0.10 zim 2.0 gain 0.10 excess 0.10 s11 0.15 idd 0.10}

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

# the conductance whose 4 k T0 equals the summed drain noise of the devices at freq, channel and flicker,
# so that it stands for gamma times gm in the noise factor with the source at 290 K
proc ketch::core::equivalent {devices freq} {
    set density 0.0
    foreach device $devices {
        set density [expr {$density + [dict get $device sid] + [dict get $device sfl] / double($freq)}]
    }
    expr {$density / (4.0 * $ketch::linear::boltzmann * $ketch::linear::t0)}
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

# the table point where figure (id_w or vgs, both falling as gm/ID rises) meets target, searched
# between gm/ID 3 and 30 or the table's own ends where they lie inside; the searches repeat with
# the same arguments while R5 and the CF code are found, so each answer is kept for its table
proc ketch::core::at {device corner length vds figure target} {
    variable found
    set table [ketch::table load $device $corner]
    set file [dict get $table file]
    set key [list $file [file mtime $file] $length $vds $figure $target]
    if {[info exists found] && [dict exists $found $key]} {
        return [dict get $found $key]
    }
    set point [search $device $corner $length $vds $figure $target]
    if {[info exists found] && [dict size $found] > 100000} {
        set found {}
    }
    dict set found $key $point
    return $point
}

proc ketch::core::search {device corner length vds figure target} {
    set names {id_w "current density" vgs VGS}
    set units {id_w A/um vgs V}
    if {![dict exists $names $figure]} {
        error "ketch::core::at: no search on $figure (known: id_w, vgs)"
    }
    set low 3.0
    set high 30.0
    foreach end {low high} {
        for {set step 0} {[catch {ketch::table lookup $device $corner -L $length -vds $vds -gmid [set $end]} point]} {incr step} {
            if {$step < 4 && [regexp {above the weak-inversion maximum \(([^ ]+) at} $point -> most] && $end eq "high"} {
                set high [expr {min($high, $most) * (1.0 - 1e-9)}]
            } elseif {$step < 4 && [regexp {below the least in the table \(([^ ]+) at} $point -> least] && $end eq "low"} {
                set low [expr {max($low, $least) * (1.0 + 1e-9)}]
            } else {
                error "$device $corner: no table point at L = $length, VDS = $vds: $point"
            }
            if {$low >= $high} {
                error "$device $corner: no table point at L = $length, VDS = $vds: $point"
            }
        }
        set edge($end) $point
    }
    set flow [dict get $edge(low) $figure]
    set fhigh [dict get $edge(high) $figure]
    if {$target > $flow || $target < $fhigh} {
        error "$device $corner: [dict get $names $figure] $target [dict get $units $figure] at L = $length, VDS = $vds lies outside the table\
            ($fhigh to $flow)"
    }

    # false position with the Illinois rule, on the log of a current density
    set logs [expr {$figure eq "id_w"}]
    set flow [expr {$logs ? log($flow / $target) : $flow - $target}]
    set fhigh [expr {$logs ? log($fhigh / $target) : $fhigh - $target}]
    if {$flow == 0} {
        return $edge(low)
    }
    if {$fhigh == 0} {
        return $edge(high)
    }
    set side 0
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {$low + $flow * ($high - $low) / ($flow - $fhigh)}]
        set point [ketch::table lookup $device $corner -L $length -vds $vds -gmid $middle]
        set value [dict get $point $figure]
        set residual [expr {$logs ? log($value / $target) : $value - $target}]
        if {abs($residual) < 1e-9 || $high - $low < 1e-9} {
            break
        }
        if {$residual > 0} {
            set low $middle
            set flow $residual
            if {$side > 0} {
                set fhigh [expr {$fhigh / 2.0}]
            }
            set side 1
        } else {
            set high $middle
            set fhigh $residual
            if {$side < 0} {
                set flow [expr {$flow / 2.0}]
            }
            set side -1
        }
    }
    return $point
}

# a diode-connected device at a current, its VDS settled on its own VGS from a fixed start, so that
# the same arguments always give the same point
proc ketch::core::diode {device corner length current width} {
    set vds 0.7
    for {set step 0} {$step < 40} {incr step} {
        set point [at $device $corner $length $vds id_w [expr {double($current) / $width}]]
        set vgs [dict get $point vgs]
        if {abs($vgs - $vds) < 1e-7} {
            return $point
        }
        set vds $vgs
    }
    error "ketch::lna core: the $device diode at $corner does not settle on its own VGS"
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
            if {!($value > -Inf && $value < Inf)} {
                error "$what must be a finite number$named, not $value"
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

# the predicted supply current at tt and the typical supply, against -ibudget
proc ketch::core::budget {o idd} {
    set vdd [format %g [dict get $o -vdd]]
    set total [dict get $idd tt $vdd]
    set limit [dict get $o -ibudget]
    if {$total > $limit} {
        error [format "ketch::lna core: the predicted supply current %.4g mA at tt and %s V is over the budget of %.4g mA (-ibudget)" \
            [expr {$total * 1e3}] $vdd [expr {$limit * 1e3}]]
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

# a refusal leaves the database as it was, the bias block's entries included
proc ketch::core::size {args} {
    set before [ketch::db all]
    try {
        sizing {*}$args
    } on error {message options} {
        set ::ketch::db $before
        return -options $options $message
    }
}

proc ketch::core::sizing {args} {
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
    dict set best gain_target_db ${-gain}
    dict set best gain_margin_db ${-gain_margin}
    if {[dict get $best reuse]} {
        dict set best cc_side [cmim_side [dict get $best cc] ${-cap_typical}]
        dict set best rb_length [rppd_length ${-rb} ${-rb_width} ${-res_typical} ${-temp}]
    }

    # the bias block, then the later stages around stage 1
    # the sinks see the core's own reference diodes
    set headers [later $o $best]
    set bias [dict get [ketch::bias::size -ipb [dict get $best iref] -iph ${-iph} \
        -pb_load [list [expr {[dict get $best ng2r] * ${-wf}}] [dict get $best l2]] \
        -ph_load [list [expr {[dict get $headers ngh] * ${-wf}}] ${-lh}]] predict]
    set sizes [whole $o $best $bias]
    set forecast [forecast $o $best $sizes $bias]
    saturation $o $forecast
    set idd [currents $o $best $sizes $bias]
    dict set best idd [budget $o $idd]

    ketch::db set core options $o
    ketch::db set core predict [dict merge $best [dict create whole $sizes forecast $forecast \
        figures [figures $o $forecast] idd_corners $idd]]
    ketch::db set cells lna_stage1 [cell $o $best]
    ketch::db set cells lna_core [corecell $o $best $sizes]
    ketch::db set cells lna_cfbank [cfcell $o]
    ketch::db set cells lna_top [topcell $o]
    ketch::db save
    report $best
    wholereport $o $sizes $forecast $idd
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
                    sid [expr {[dict get $point sid_w] * $w}] sfl [expr {[dict get $point sfl_w] * $w}] \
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
    set cc [expr {$reuse ? min(${-cc_ratio} * $cg2, [cmim_value ${-cc_side} ${-cap_typical}]) : 0.0}]
    dict set figures cc $cc
    set rb [expr {$reuse ? ${-rb} : Inf}]

    foreach {corner vdd} [list ${-typical} ${-vdd} ${-slow} ${-vdd_slow}] {
        set p1 [dict get $m1 $corner]
        set p2 [dict get $m2 $corner]
        # the input's share of gm2 and its capacitance take the Miller factor -a1, as the fixed input budget does;
        # the unloaded gain takes cgd of M2 times the stage's own gain, which itself depends on the share
        set gm1 [dict get $p1 gm]
        set gm2 [dict get $p2 gm]
        set load [expr {[dict get $p1 gds] + [dict get $p2 gds]}]
        set cg2 [expr {[dict get $p2 cgg] + [dict get $p2 cgd] * ${-a1}}]
        set share [expr {$reuse ? $cc / ($cc + $cg2) : 0.0}]
        set signal [expr {$gm1 + $share * $gm2}]
        set unloaded [expr {$signal / $load}]
        for {set step 0} {$reuse && $step < 20} {incr step} {
            set own [expr {$cc / ($cc + [dict get $p2 cgg] + [dict get $p2 cgd] * $unloaded)}]
            set next [expr {($gm1 + $own * $gm2) / $load}]
            if {abs($next - $unloaded) < 1e-6 * $next} {
                break
            }
            set unloaded $next
        }
        set cin [expr {[cin [dict get $p1 cgg] [dict get $p1 cgd] ${-a1} ${-cpad} ${-cwire} ${-cf_max}] + $share * $cg2}]
        set nf {}
        foreach freq [frequencies ${-band}] {
            lappend nf $freq [db2 [noise_factor ${-rs} $rf 1.0 $signal [equivalent [list $p1 $p2] $freq] $cin $freq $rb]]
        }
        dict set figures $corner [dict create vdd $vdd vn1 [dict get $p1 vds] vgs1 [dict get $p1 vgs] vgs2 [dict get $p2 vgs] \
            gmid1 [dict get $p1 gmid] gmid2 [dict get $p2 gmid] gm1 $gm1 gm2 $gm2 gm_signal $signal ft1 [dict get $p1 ft] \
            gain_unloaded $unloaded share $share \
            sid1 [dict get $p1 sid] sfl1 [dict get $p1 sfl] sid2 [dict get $p2 sid] sfl2 [dict get $p2 sfl] \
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
    ketch::say [format "%-30s %12.4g  mA at tt, budget %.4g mA" "supply current" \
        [expr {[dict get $figures idd] * 1e3}] [expr {[dict get $o -ibudget] * 1e3}]]
    ketch::say [format "%-30s %12.4g  dB, %g dB above it at ss (-gain_margin), for M5 in the whole core" "gain target" \
        [dict get $figures gain_target_db] [dict get $figures gain_margin_db]]
    if {[dict get $figures reuse]} {
        ketch::say [format "%-30s %12.4g  pF" "coupling capacitor" [expr {[dict get $figures cc] * 1e12}]]
    } else {
        ketch::say [format "%-30s %12s" "current reuse" no]
    }
}

# whole core: stages 2 and 3, M5, headers, decoupling and the CF bank

namespace eval ketch::core {
    # option, default, unit, kind of value, meaning
    variable wholetable {
        -i2          0.6e-3        A    positive     "stage-2 current at tt"
        -i3          0.4e-3        A    positive     "stage-3 current at tt"
        -i5          0.7e-3        A    positive     "current of M5 at tt, a replica of M4"
        -gmid_out    8             1/V  positive     "gm/ID of M4 and M5"
        -a2          1.6           V/V  positive     "stage-2 gain, gm of M3 times R2"
        -iph         0.1e-3        A    positive     "header reference current at tt"
        -lh          0.26          um   positive     "header length"
        -gmid_h      14            1/V  positive     "gm/ID of the headers"
        -decap       5             -    positive     "admittance of the decoupling at the lower edge over the conductance of the resistor it grounds"
        -decap_l     4.0           um   positive     "length of the MOS decoupling fingers"
        -r2_width    1.0           um   positive     "width of R2"
        -r3_width    2.0           um   positive     "width of R3"
        -r5_width    4.0           um   positive     "width of R5"
        -cf_unit     8e-15         F    positive     "CF bank unit"
        -cf_bits     3             -    positive     "CF bank bits"
        -cf_switch   2.0           um   positive     "switch width per CF unit"
        -cload       200e-15       F    positive     "load at OUT"
        -gain_margin 5             dB   nonnegative  "least predicted gain at ss above -gain, which sets R5"
        -idd_max     8.7e-3        A    positive     "bound on the supply current at 1.2 V at every corner, hot included"
        -s11_max     -11           dB   number       "bound on the predicted S11 over the band at tt, ss and ff, every CF code"
        -cdb_n       0.185e-15     F/um nonnegative  "nmos drain junction per um of width, PSP at VDS 0.6 V on 2 um fingers"
        -cdb_p       0.162e-15     F/um nonnegative  "pmos drain junction per um of width, PSP at VSD 0.6 V on 2 um fingers"
    }
    foreach {option value unit kind meaning} $wholetable {
        dict set defaults $option $value
    }
    append table " $wholetable"
    unset option value unit kind meaning
}

# an rppd of the given length and width at a corner and temperature
proc ketch::core::rppd_value {length width corner temp} {
    dict get [ketch::table rppd $corner -temp $temp -w $width -l $length] r
}

proc ketch::core::cmim_value {side corner} {
    dict get [ketch::table cmim $corner -w $side -l $side] c
}

# small-signal figures of a device of width w at a table point, with the model's own drain noise,
# transcapacitance and gate resistance
proc ketch::core::device {point width} {
    dict create width $width id [expr {[dict get $point id_w] * $width}] vgs [dict get $point vgs] gmid [dict get $point gmid] \
        gm [expr {[dict get $point gmid] * [dict get $point id_w] * $width}] gds [expr {[dict get $point gds_w] * $width}] \
        cgg [expr {[dict get $point cgg_w] * $width}] cgd [expr {[dict get $point cgd_w] * $width}] \
        cdg [expr {[dict get $point cdg_w] * $width}] sid [expr {[dict get $point sid_w] * $width}] \
        sfl [expr {[dict get $point sfl_w] * $width}] rg [expr {[dict get $point rgw] / $width}]
}

# the corners of the specification with their MOS tables and passive corners; hot reads mos_ff swept at 85 C
proc ketch::core::corners {o} {
    dict with o {}
    dict create \
        tt [dict create mos ${-typical} vdd ${-vdd} temp ${-temp} res ${-res_typical} cap ${-cap_typical}] \
        ss [dict create mos ${-slow} vdd ${-vdd_slow} temp 85 res res_wcs cap cap_wcs] \
        ff [dict create mos ${-fast} vdd ${-vdd_fast} temp -40 res res_bcs cap cap_bcs] \
        hot [dict create mos ${-fast}.85 vdd 1.14 temp 85 res res_bcs cap cap_bcs]
}

# the corners that the gain, noise and match are predicted at
proc ketch::core::predicted {} {
    return {tt ss ff}
}

# what the bias block delivers at a corner and supply
proc ketch::core::delivered {bias corner vdd} {
    set key [format %g $vdd]
    if {![dict exists $bias $corner $key]} {
        error "ketch::lna core: the bias block gives no prediction at $corner and $key V"
    }
    dict get $bias $corner $key
}

# headers, reference diode and stage-2 and -3 devices at tt; R3 and R5 come later from the loop
proc ketch::core::later {o stage1} {
    dict with o {}
    set typical ${-typical}
    set vin [dict get $stage1 $typical vgs1]
    set wf ${-wf}

    # M4 and M5 at gm/ID -gmid_out, n2 at their VGS
    set point [ketch::table lookup ${-nmos} $typical -L 0.13 -vds $vin -gmid ${-gmid_out}]
    set ng4 [fingers [expr {${-i3} / [dict get $point id_w]}] $wf]
    set ng5 [expr {max(2, 2 * round(${-i5} / ${-i3} * $ng4 / 2.0))}]
    set n2 [dict get $point vgs]

    # M3 at gm/ID -gmid_next, which set the level of n1 for stage 1
    set point [ketch::table lookup ${-nmos} $typical -L 0.13 -vds $n2 -gmid ${-gmid_next}]
    set ng3 [fingers [expr {${-i2} / [dict get $point id_w]}] $wf]
    set m3 [device [at ${-nmos} $typical 0.13 $n2 id_w [expr {${-i2} / ($ng3 * $wf)}]] [expr {$ng3 * $wf}]]
    set r2 [expr {${-a2} / [dict get $m3 gm]}]

    # headers mirror the reference diode by whole fingers
    set point [ketch::table lookup ${-pmos} $typical -L ${-lh} -vds 0.3 -gmid ${-gmid_h}]
    set ngh [fingers [expr {${-iph} / [dict get $point id_w]}] $wf]
    set ratio2 [expr {round(${-i2} / ${-iph})}]
    set ratio3 [expr {round(${-i3} / ${-iph})}]
    if {abs($ratio2 * ${-iph} - ${-i2}) > 1e-9 || abs($ratio3 * ${-iph} - ${-i3}) > 1e-9} {
        error [format "ketch::lna core: stage currents %.4g and %.4g mA are not whole multiples of the header reference %.4g mA (-iph)" \
            [expr {${-i2} * 1e3}] [expr {${-i3} * 1e3}] [expr {${-iph} * 1e3}]]
    }
    dict create ng3 $ng3 ng4 $ng4 ng5 $ng5 ngh $ngh ngp3 [expr {$ratio2 * $ngh}] ngp4 [expr {$ratio3 * $ngh}] \
        r2 $r2 r2_length [rppd_length $r2 ${-r2_width} ${-res_typical} ${-temp}]
}

# operating point of every device at a corner and supply, each stage at the current that its mirror
# delivers from the bias block's prediction there
proc ketch::core::operate {o stage1 sizes bias corner {vdd {}}} {
    dict with o {}
    set wf ${-wf}
    set c [dict get [corners $o] $corner]
    set mos [dict get $c mos]
    set res [dict get $c res]
    set temp [dict get $c temp]
    if {$vdd eq ""} {
        set vdd [dict get $c vdd]
    }
    set supplied [delivered $bias $corner $vdd]
    set op [dict create corner $corner mos $mos vdd $vdd temp $temp \
        ipb [dict get $supplied ipb] iph [dict get $supplied iph] own [dict get $supplied own]]

    set resistors [list R2 [dict get $sizes r2_length] ${-r2_width} R3 [dict get $sizes r3_length] ${-r3_width} \
        R5 [dict get $sizes r5_length] ${-r5_width} RF [dict get $stage1 rf_length] ${-rf_width}]
    if {[dict get $stage1 reuse]} {
        lappend resistors RB [dict get $stage1 rb_length] ${-rb_width}
        dict set op CC [cmim_value [dict get $stage1 cc_side] [dict get $c cap]]
    }
    foreach {name length width} $resistors {
        dict set op $name [rppd_value $length $width $res $temp]
    }

    # the two reference diodes at what the bias block sinks
    set l2 [dict get $stage1 l2]
    foreach {name length width current} [list \
            M2R $l2 [expr {[dict get $stage1 ng2r] * $wf}] [dict get $supplied ipb] \
            PHR ${-lh} [expr {[dict get $sizes ngh] * $wf}] [dict get $supplied iph]] {
        set point [diode ${-pmos} $mos $length $current $width]
        dict set op $name [dict merge [device $point $width] [dict create vds [dict get $point vgs]]]
    }
    set vb [dict get $op M2R vgs]
    set vh [dict get $op PHR vgs]

    # the loop's levels, settled together: each mirror's output follows its drain, and each drain
    # is the gate of the next stage or sits on a load resistor
    set w1 [dict get $stage1 w1]
    set w2 [dict get $stage1 w2]
    set w3 [expr {[dict get $sizes ng3] * $wf}]
    set w4 [expr {[dict get $sizes ng4] * $wf}]
    set wp3 [expr {[dict get $sizes ngp3] * $wf}]
    set wp4 [expr {[dict get $sizes ngp4] * $wf}]
    set typical [dict get $stage1 ${-typical}]
    set levels [dict create vin [dict get $typical vgs1] n1 [dict get $typical vn1] n2 [dict get $typical vgs1]]
    dict set levels h2 [expr {[dict get $levels n2] + ${-i2} * [dict get $op R2]}]
    dict set levels h3 [expr {[dict get $levels vin] + ${-i3} * [dict get $op R3]}]
    for {set step 0} {$step < 50} {incr step} {
        dict with levels {
            set i2 [expr {[dict get [at ${-pmos} $mos ${-lh} [expr {max($vdd - $h2, 0.05)}] vgs $vh] id_w] * $wp3}]
            set i3 [expr {[dict get [at ${-pmos} $mos ${-lh} [expr {max($vdd - $h3, 0.05)}] vgs $vh] id_w] * $wp4}]
            set next [dict create n2 [dict get [at ${-nmos} $mos 0.13 $vin id_w [expr {$i3 / $w4}]] vgs]]
            dict set next n1 [dict get [at ${-nmos} $mos 0.13 [dict get $next n2] id_w [expr {$i2 / $w3}]] vgs]
            set i1 [expr {[dict get [at ${-pmos} $mos $l2 [expr {$vdd - [dict get $next n1]}] vgs $vb] id_w] * $w2}]
            dict set next vin [dict get [at ${-nmos} $mos [dict get $stage1 l1] [dict get $next n1] id_w [expr {$i1 / $w1}]] vgs]
            dict set next h2 [expr {[dict get $next n2] + $i2 * [dict get $op R2]}]
            dict set next h3 [expr {[dict get $next vin] + $i3 * [dict get $op R3]}]
        }
        set moved 0.0
        dict for {node level} $next {
            set moved [expr {max($moved, abs($level - [dict get $levels $node]))}]
        }
        set levels $next
        if {$moved < 1e-6} {
            break
        }
    }
    if {$moved >= 1e-6} {
        error "ketch::lna core: the DC levels of the core at $corner and $vdd V do not settle"
    }
    dict with levels {}
    dict set op vin $vin
    dict set op n1 $n1
    dict set op n2 $n2
    dict set op h2 $h2
    dict set op h3 $h3
    foreach {name device length vds width current} [list \
            M1 ${-nmos} [dict get $stage1 l1] $n1 $w1 $i1 \
            M3 ${-nmos} 0.13 $n2 $w3 $i2 \
            M4 ${-nmos} 0.13 $vin $w4 $i3] {
        dict set op $name [dict merge [device [at $device $mos $length $vds id_w [expr {$current / $width}]] $width] [dict create vds $vds]]
    }
    dict set op M2 [dict merge [device [at ${-pmos} $mos $l2 [expr {$vdd - $n1}] vgs $vb] $w2] [dict create vds [expr {$vdd - $n1}]]]
    foreach {name node width} [list P3 h2 $wp3 P4 h3 $wp4] {
        set vsd [expr {$vdd - [dict get $op $node]}]
        if {$vsd < 0.05} {
            error [format "ketch::lna core: header %s has %.0f mV across it at %s (%s at %.3f V)" $name [expr {$vsd * 1e3}] $corner $node [dict get $op $node]]
        }
        dict set op $name [dict merge [device [at ${-pmos} $mos ${-lh} $vsd vgs $vh] $width] [dict create vds $vsd]]
    }

    # M5 at the VGS of M4, its drain below R5
    set w5 [expr {[dict get $sizes ng5] * $wf}]
    set vout [expr {$vdd - $i3 * $w5 / $w4 * [dict get $op R5]}]
    for {set step 0} {$step < 20} {incr step} {
        set m5 [device [at ${-nmos} $mos 0.13 [expr {max($vout, 0.05)}] vgs $n2] $w5]
        set next [expr {$vdd - [dict get $m5 id] * [dict get $op R5]}]
        if {abs($next - $vout) < 1e-6} {
            break
        }
        set vout $next
    }
    dict set op M5 [dict merge $m5 [dict create vds $vout]]
    dict set op out $vout
    return $op
}

# the small-signal network of the core at one operating point, CF at code
proc ketch::core::network {o sizes op code} {
    dict with o {}
    set kelvin [expr {273.15 + [dict get $op temp]}]
    set elements {}
    set reuse [dict exists $op CC]
    set g2 [expr {$reuse ? "g2" : "pb"}]
    set mos [list M1 n1 in 0   M2 n1 $g2 0   M2R pb pb 0   M3 n2 n1 0   M4 n3 n2 0   M5 out n2 0]
    foreach {name drain gate source} $mos {
        set d [dict get $op $name]
        set figures [dict filter $d key gm gds cgg cgd cdg sid sfl rg]
        dict set figures t $kelvin
        lappend elements {*}[ketch::linear::transistor $name $drain $gate $source $figures]
        set junction [expr {[string match M2* $name] ? ${-cdb_p} : ${-cdb_n}}]
        lappend elements [list c $name.db $drain 0 [expr {$junction * [dict get $d width]}]]
    }

    # headers with their gates on ph, which the reference diode holds
    foreach {name node} {P3 h2 P4 h3} {
        set d [dict get $op $name]
        lappend elements [list g $name.ds $node 0 [dict get $d gds]] \
            [list c $name.gd $node 0 [dict get $d cgd]] \
            [list noise $name.id $node 0 [dict get $d sid]] \
            [list flicker $name.fl $node 0 [dict get $d sfl]]
    }
    set resistors {RF in n3 R2 h2 n2 R3 h3 n3 R5 out 0}
    if {$reuse} {
        lappend resistors RB pb g2
        lappend elements [list c CC in g2 [dict get $op CC]]
    }
    foreach {name a b} $resistors {
        lappend elements {*}[ketch::linear::resistor $name $a $b [dict get $op $name] $kelvin]
    }
    lappend elements [list c C2 h2 0 [dict get $sizes c2]] [list c C3 h3 0 [dict get $sizes c3]] \
        [list c load out 0 ${-cload}]
    set cf [expr {$code * ${-cf_unit}}]
    if {$cf > 0} {
        lappend elements [list c CF in 0 $cf]
    }
    return $elements
}

# gain, noise figure, S11 and input impedance at each frequency
proc ketch::core::respond {o network frequencies} {
    set figures {}
    foreach freq $frequencies {
        dict set figures $freq [ketch::linear::port $network $freq in out [dict get $o -rs]]
    }
    return $figures
}

# what stages 2 and 3 and the output stage add to the noise figure, in dB
proc ketch::core::later_noise {point} {
    set factor [expr {pow(10.0, [dict get $point nf_db] / 10.0)}]
    set later 0.0
    dict for {source share} [dict get $point noise] {
        if {[regexp {^(M3|M4|M5|P3|P4|R2|R3|R5)\.} $source]} {
            set later [expr {$later + $share}]
        }
    }
    expr {10.0 * log10($factor / ($factor - $later))}
}

proc ketch::core::worst {figures key pick} {
    set values [lmap {freq point} $figures {dict get $point $key}]
    tcl::mathfunc::$pick {*}$values
}

# the decoupling that keeps a resistor's far end at ground at the lower edge, as MOS fingers
proc ketch::core::decap {o resistance} {
    dict with o {}
    variable pi
    set low [lindex ${-band} 0]
    set capacitance [expr {${-decap} / (2.0 * $pi * $low * $resistance)}]
    set point [ketch::table lookup ${-nmos} ${-typical} -L 0.52 -vds 0.05 -gmid 4]
    set perarea [expr {[dict get $point cgg_w] / 0.52}]
    set fingers [expr {max(2, 2 * int(ceil($capacitance / ($perarea * ${-wf} * ${-decap_l}) / 2.0)))}]
    dict create c [expr {$fingers * $perarea * ${-wf} * ${-decap_l}}] ng $fingers
}

# a value between low and high where figure crosses target, found by false position on the log of
# the value with the Illinois rule, so that a smooth figure takes a handful of evaluations
proc ketch::core::solve {script low high target what} {
    set flow [uplevel 1 [list apply [list value $script] $low]]
    set fhigh [uplevel 1 [list apply [list value $script] $high]]
    if {($flow - $target) * ($fhigh - $target) > 0} {
        error [format "ketch::lna core: %s cannot be met between %.4g and %.4g (%.4g to %.4g against %.4g)" $what $low $high $flow $fhigh $target]
    }
    set rlow [expr {$flow - $target}]
    set rhigh [expr {$fhigh - $target}]
    if {$rlow == 0} {
        return $low
    }
    if {$rhigh == 0} {
        return $high
    }
    set side 0
    set middle $low
    for {set step 0} {$step < 60} {incr step} {
        set t [expr {$rlow / ($rlow - $rhigh)}]
        set middle [expr {exp(log($low) + $t * (log($high) - log($low)))}]
        set residual [expr {[uplevel 1 [list apply [list value $script] $middle]] - $target}]
        if {abs($residual) <= 1e-7 * max(1.0, abs($target)) || $high / $low < 1.000001} {
            break
        }
        if {$residual * $rlow > 0} {
            set low $middle
            set rlow $residual
            if {$side > 0} {
                set rhigh [expr {$rhigh / 2.0}]
            }
            set side 1
        } else {
            set high $middle
            set rhigh $residual
            if {$side < 0} {
                set rlow [expr {$rlow / 2.0}]
            }
            set side -1
        }
    }
    return $middle
}

# the least rppd of a width that rppd_length draws
proc ketch::core::shortest {width corner temp} {
    expr {[rppd_value 0.51 $width $corner $temp] * 1.001}
}

# sizes of the later stages for a given R3 and R5, with their decoupling
proc ketch::core::resize {o sizes r3 r5} {
    dict with o {}
    dict set sizes r3 $r3
    dict set sizes r3_length [rppd_length $r3 ${-r3_width} ${-res_typical} ${-temp}]
    dict set sizes r5 $r5
    dict set sizes r5_length [rppd_length $r5 ${-r5_width} ${-res_typical} ${-temp}]
    foreach {name r} [list 2 [dict get $sizes r2] 3 $r3] {
        set cap [decap $o $r]
        dict set sizes c$name [dict get $cap c]
        dict set sizes ngc$name [dict get $cap ng]
    }
    return $sizes
}

# input impedance, S11, gain and noise at one corner, for the searches
proc ketch::core::predict {o stage1 sizes bias corner code frequencies {op {}}} {
    if {$op eq ""} {
        set op [operate $o $stage1 $sizes $bias $corner]
    }
    respond $o [network $o $sizes $op $code] $frequencies
}

# the least gain over the band at ss for an R5
proc ketch::core::slowgain {o stage1 sizes bias r5 code frequencies} {
    set sizes [resize $o $sizes [dict get $sizes r3] $r5]
    worst [predict $o $stage1 $sizes $bias ss $code $frequencies] gain_db min
}

# stages 2 and 3, M5 and the CF code around a sized stage 1, at the currents the bias block delivers
proc ketch::core::whole {o stage1 bias} {
    dict with o {}
    set typical ${-typical}
    set low [lindex ${-band} 0]
    set frequencies [frequencies ${-band}]
    set middle [expr {2 ** (${-cf_bits} - 1)}]
    set sizes [later $o $stage1]
    set sizes [resize $o $sizes 200.0 150.0]

    # R3 sets the loop gain, so the input resistance at the lower edge, which is least at ff and greatest
    # at ss; it is placed where the two lie equally far from Rs. Both resistors stop where their header
    # or M5 would have 0.3 V left at tt
    set r3max [expr {(${-vdd} - [dict get $stage1 $typical vgs1] - 0.3) / ${-i3}}]
    set r5max [expr {(${-vdd} - 0.3) / ${-i5}}]
    set r3 [solve {
        upvar o o stage1 stage1 sizes sizes bias bias middle middle low low
        set sizes [ketch::core::resize $o $sizes $value [dict get $sizes r5]]
        set sum 0.0
        foreach corner {ss ff} {
            set zin [dict get [ketch::core::predict $o $stage1 $sizes $bias $corner $middle $low] $low zin]
            set sum [expr {$sum + [lindex $zin 0]}]
        }
        return $sum
    } [shortest ${-r3_width} ${-res_typical} ${-temp}] $r3max [expr {2.0 * ${-rs}}] \
        "R3: input resistance at [format %g $low] Hz summed over ss and ff (ohm) of [format %g [expr {2.0 * ${-rs}}]]"]
    set sizes [resize $o $sizes $r3 [dict get $sizes r5]]

    # R5 sets the gain to OUT, least at ss; a target that the shortest R5 already passes takes that one
    set target [expr {${-gain} + ${-gain_margin}}]
    set r5min [shortest ${-r5_width} ${-res_typical} ${-temp}]
    set floor [slowgain $o $stage1 $sizes $bias $r5min $middle $frequencies]
    dict set sizes r5_shortest [expr {$floor >= $target}]
    if {$floor >= $target} {
        set r5 $r5min
        ketch::say [format "R5 is the shortest that is drawn, %.4g ohm, whose least gain at ss of %.2f dB is already above -gain %g dB with -gain_margin %g dB" \
            $r5 $floor ${-gain} ${-gain_margin}]
    } else {
        set ceiling [slowgain $o $stage1 $sizes $bias $r5max $middle $frequencies]
        if {$ceiling < $target} {
            error [format "ketch::lna core: -gain %g dB with -gain_margin %g dB asks for %.2f dB at ss, and the longest R5 (%.4g ohm, which leaves M5 0.3 V at tt) gives %.2f dB" \
                ${-gain} ${-gain_margin} $target $r5max $ceiling]
        }
        set r5 [solve {
            upvar o o stage1 stage1 sizes sizes bias bias middle middle frequencies frequencies
            ketch::core::slowgain $o $stage1 $sizes $bias $value $middle $frequencies
        } $r5min $r5max $target "R5: least gain at ss (dB) of $target"]
    }
    set sizes [resize $o $sizes [dict get $sizes r3] $r5]

    # CF code with the least worst S11 over the band at tt, ss and ff
    set ops {}
    foreach corner [predicted] {
        dict set ops $corner [operate $o $stage1 $sizes $bias $corner]
    }
    set codes {}
    for {set code 0} {$code < 2 ** ${-cf_bits}} {incr code} {
        set worst -Inf
        foreach corner [predicted] {
            set s11 [worst [predict $o $stage1 $sizes $bias $corner $code $frequencies [dict get $ops $corner]] s11_db max]
            set worst [expr {max($worst, $s11)}]
        }
        lappend codes [list $code $worst]
    }
    dict set sizes cf_code [lindex [lsort -real -index 1 [lsort -integer -index 0 $codes]] 0 0]
    dict set sizes cf_codes $codes

    # every code must keep the match, since the notch settings take them all; the worst code is named
    lassign [lindex [lsort -real -decreasing -index 1 $codes] 0] code worst
    if {$worst > ${-s11_max}} {
        error [format "ketch::lna core: predicted S11 %.2f dB with CF code %d is over %.2f dB (-s11_max)" $worst $code ${-s11_max}]
    }
    return $sizes
}

# cells of the core and the CF bank in the database's form
proc ketch::core::corecell {o stage1 sizes} {
    dict with o {}
    set wf ${-wf}
    set n ${-nmos}
    set p ${-pmos}
    set devices [dict create \
        stage1 [dict create model lna_stage1 in in n1 n1 n3 n3 pb pb vdd vdd vss vss] \
        M3 [dict create model $n d n2 g n1 s vss b vss w [expr {[dict get $sizes ng3] * $wf}] l 0.13 ng [dict get $sizes ng3]] \
        M4 [dict create model $n d n3 g n2 s vss b vss w [expr {[dict get $sizes ng4] * $wf}] l 0.13 ng [dict get $sizes ng4]] \
        M5 [dict create model $n d out g n2 s vss b vss w [expr {[dict get $sizes ng5] * $wf}] l 0.13 ng [dict get $sizes ng5]] \
        PHR [dict create model $p d ph g ph s vdd b vdd w [expr {[dict get $sizes ngh] * $wf}] l ${-lh} ng [dict get $sizes ngh]] \
        P3 [dict create model $p d h2 g ph s vdd b vdd w [expr {[dict get $sizes ngp3] * $wf}] l ${-lh} ng [dict get $sizes ngp3]] \
        P4 [dict create model $p d h3 g ph s vdd b vdd w [expr {[dict get $sizes ngp4] * $wf}] l ${-lh} ng [dict get $sizes ngp4]] \
        R2 [dict create model rppd p h2 n n2 w ${-r2_width} l [dict get $sizes r2_length] b 0] \
        R3 [dict create model rppd p h3 n n3 w ${-r3_width} l [dict get $sizes r3_length] b 0] \
        R5 [dict create model rppd p vdd n out w ${-r5_width} l [dict get $sizes r5_length] b 0] \
        C2 [dict create model $n d vss g h2 s vss b vss w [expr {[dict get $sizes ngc2] * $wf}] l ${-decap_l} ng [dict get $sizes ngc2]] \
        C3 [dict create model $n d vss g h3 s vss b vss w [expr {[dict get $sizes ngc3] * $wf}] l ${-decap_l} ng [dict get $sizes ngc3]]]
    dict create ports {in out pb ph vdd vss} nets {n1 n2 n3 h2 h3} devices $devices
}

# binary bank from in to vss, each unit capacitor repeated and switched to vss by its bit
proc ketch::core::cfcell {o} {
    dict with o {}
    set side [cmim_side ${-cf_unit} ${-cap_typical}]
    set devices {}
    set ports in
    set nets {}
    for {set bit 0} {$bit < ${-cf_bits}} {incr bit} {
        set weight [expr {2 ** $bit}]
        lappend ports cf$bit
        lappend nets x$bit
        for {set unit 0} {$unit < $weight} {incr unit} {
            dict set devices C${bit}_$unit [dict create model cap_cmim p in n x$bit w $side l $side]
        }
        dict set devices S$bit [dict create model ${-nmos} d x$bit g cf$bit s vss b vss \
            w [expr {$weight * ${-cf_switch}}] l 0.13 ng [expr {max(1, int(ceil($weight * ${-cf_switch} / ${-wf})))}]]
    }
    lappend ports vss
    dict create ports $ports nets $nets devices $devices
}

proc ketch::core::topcell {o} {
    dict with o {}
    set bank [dict create model lna_cfbank in in vss vss]
    set ports {in out}
    for {set bit 0} {$bit < ${-cf_bits}} {incr bit} {
        dict set bank cf$bit cf$bit
        lappend ports cf$bit
    }
    lappend ports vdd vss
    dict create ports $ports nets {pb ph} devices [dict create \
        core [dict create model lna_core in in out out pb pb ph ph vdd vdd vss vss] \
        bias [dict create model lna_bias pb pb ph ph vdd vdd vss vss] \
        cfbank $bank]
}

# |V(n3)/V(in)| falls 3 dB below its value at the lower edge
proc ketch::core::bandwidth {o network} {
    set low [lindex [dict get $o -band] 0]
    set reference [forward $network $low]
    set high 1e11
    if {[forward $network $high] > $reference / sqrt(2.0)} {
        return $high
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[forward $network $middle] > $reference / sqrt(2.0)} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {sqrt($low * $high)}
}

proc ketch::core::forward {network freq} {
    set v [ketch::linear::solve $network $freq in]
    lassign [dict get $v n3] ar ai
    lassign [dict get $v in] br bi
    expr {hypot($ar, $ai) / hypot($br, $bi)}
}

# predicted figures at tt, ss and ff, keyed by the MOS corner, with the margins of every device
proc ketch::core::forecast {o stage1 sizes bias} {
    dict with o {}
    set frequencies [frequencies ${-band}]
    set low [lindex ${-band} 0]
    set code [dict get $sizes cf_code]
    set result {}
    foreach corner [predicted] {
        set op [operate $o $stage1 $sizes $bias $corner]
        set network [network $o $sizes $op $code]
        set figures [respond $o $network $frequencies]
        set entry [dict create op $op]
        foreach {freq point} $figures {
            foreach key {gain_db nf_db s11_db zin gain} {
                dict set entry $key $freq [dict get $point $key]
            }
            dict set entry later_db $freq [later_noise $point]
        }
        dict set entry rin [lindex [dict get $figures $low zin] 0]
        dict set entry bandwidth [bandwidth $o $network]
        set margins {}
        foreach device {M1 M2 M2R M3 M4 M5 PHR P3 P4} {
            set d [dict get $op $device]
            dict set margins $device [expr {[dict get $d vds] - [vdsat [dict get $d gmid]]}]
        }
        dict set entry margins $margins
        dict set result [dict get $op mos] $entry
    }
    return $result
}

# the predictions that verify reads, as MOS corner, then frequency in Hz written by format %g
proc ketch::core::figures {o forecast} {
    set result {}
    dict for {corner entry} $forecast {
        foreach freq [frequencies [dict get $o -band]] {
            set point {}
            foreach key {zin gain s11_db nf_db} {
                dict set point $key [dict get $entry $key $freq]
            }
            dict set result $corner [format %g $freq] $point
        }
    }
    return $result
}

# supply current of one operating point: both references, every stage and the bias block's own
proc ketch::core::supply {op} {
    set total [dict get $op own]
    foreach key {ipb iph} {
        set total [expr {$total + [dict get $op $key]}]
    }
    foreach device {M2 P3 P4 M5} {
        set total [expr {$total + [dict get $op $device id]}]
    }
    return $total
}

# supply current at every corner at the typical supply and at the corner's own; the bound holds at the
# typical supply, and the corner that draws the most there is named
proc ketch::core::currents {o stage1 sizes bias} {
    set typical [format %g [dict get $o -vdd]]
    set idd {}
    set worst ""
    dict for {corner c} [corners $o] {
        foreach vdd [lsort -unique -real [list [dict get $o -vdd] [dict get $c vdd]]] {
            dict set idd $corner [format %g $vdd] [supply [operate $o $stage1 $sizes $bias $corner $vdd]]
        }
        set current [dict get $idd $corner $typical]
        if {$worst eq "" || $current > $most} {
            set worst $corner
            set most $current
        }
    }
    if {$most > [dict get $o -idd_max]} {
        error [format "ketch::lna core: supply current %.3f mA at %s and %s V is over %.3f mA (-idd_max)" \
            [expr {$most * 1e3}] $worst $typical [expr {[dict get $o -idd_max] * 1e3}]]
    }
    return $idd
}

# a predicted figure against its simulated value: the error as a ratio less one, or in ohm for the
# input reactance, which crosses zero in the band, with the bound and the verdict
proc ketch::core::judge {figure predicted simulated} {
    variable bounds
    if {![dict exists $bounds $figure]} {
        error "ketch::core::judge: no bound for $figure (known: [join [dict keys $bounds] {, }])"
    }
    foreach value [list $predicted $simulated] {
        if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
            error "ketch::core::judge: $figure '$value' is not a finite number"
        }
    }
    if {$figure eq "zim"} {
        set error [expr {$predicted - $simulated}]
        set kind ohm
        set bound [dict get $bounds $figure]
    } else {
        if {$simulated == 0} {
            error "ketch::core::judge: simulated $figure is zero"
        }
        set error [expr {double($predicted) / $simulated - 1.0}]
        set kind ratio
        set bound [dict get $bounds $figure]
    }
    list $error $kind $bound [expr {abs($error) <= $bound ? "ok" : "miss"}]
}

# the device with the least margin at ss is named
proc ketch::core::saturation {o forecast} {
    set slow [dict get $o -slow]
    set worst ""
    dict for {device margin} [dict get $forecast $slow margins] {
        if {$worst eq "" || $margin < $least} {
            set worst $device
            set least $margin
        }
    }
    if {$least < [dict get $o -margin]} {
        error [format "ketch::lna core: %s saturation margin %.0f mV at %s is under %.0f mV" \
            $worst [expr {$least * 1e3}] $slow [expr {[dict get $o -margin] * 1e3}]]
    }
}

proc ketch::core::wholereport {o sizes forecast idd} {
    set corners [dict keys $forecast]
    ketch::say [format "%-30s[string repeat { %12s} [llength $corners]]" "whole core" {*}$corners]
    foreach {label key} {gain gain_db "noise figure" nf_db "noise of the later stages" later_db S11 s11_db} {
        foreach freq [frequencies [dict get $o -band]] {
            set values [lmap corner $corners {dict get $forecast $corner $key $freq}]
            ketch::say [format "%-30s[string repeat { %12.2f} [llength $corners]]  dB" \
                "$label at [format %g [expr {$freq / 1e9}]] GHz" {*}$values]
        }
    }
    set values [lmap corner $corners {dict get $forecast $corner rin}]
    ketch::say [format "%-30s[string repeat { %12.1f} [llength $corners]]  ohm" "input resistance" {*}$values]
    set values [lmap corner $corners {expr {[dict get $forecast $corner bandwidth] / 1e9}}]
    ketch::say [format "%-30s[string repeat { %12.3g} [llength $corners]]  GHz" "loop bandwidth" {*}$values]
    foreach device [dict keys [dict get $forecast [lindex $corners 0] margins]] {
        set values [lmap corner $corners {expr {[dict get $forecast $corner margins $device] * 1e3}}]
        ketch::say [format "%-30s[string repeat { %12.0f} [llength $corners]]  mV" "saturation margin of $device" {*}$values]
    }
    foreach {label device} {"stage-1 current" M2 "stage-2 current" P3 "stage-3 current" P4 "current of M5" M5} {
        set values [lmap corner $corners {expr {[dict get $forecast $corner op $device id] * 1e3}}]
        ketch::say [format "%-30s[string repeat { %12.4f} [llength $corners]]  mA" $label {*}$values]
    }
    dict for {corner supplies} $idd {
        dict for {vdd current} $supplies {
            ketch::say [format "%-30s %12.3f  mA" "supply current at $corner, $vdd V" [expr {$current * 1e3}]]
        }
    }
    foreach {label key unit scale} {R2 r2 ohm 1 R3 r3 ohm 1 R5 r5 ohm 1 "decoupling of h2" c2 pF 1e12 "decoupling of h3" c3 pF 1e12} {
        ketch::say [format "%-30s %12.4g  %s" $label [expr {[dict get $sizes $key] * $scale}] $unit]
    }
    ketch::say [format "%-30s %12d  of [expr {2 ** [dict get $o -cf_bits] - 1}]" "CF code with the notch off" [dict get $sizes cf_code]]
}
