namespace eval ketch::core {
    variable kT [expr {1.380649e-23 * 300.0}]
    variable pi 3.141592653589793

    variable defaults {
        -rs 50 -band {300e6 3e9} -vdd 1.2 -ibudget 8e-3 -gain 15
        -i1 3.0e-3 -a0 12 -ro3 150 -gamma 1.3
        -cin_max 0.6e-12 -cpad 80e-15 -cwire 20e-15 -cf_max 60e-15
        -margin 0.05 -wf 2.0 -ln {0.13 0.26} -lp 0.26 -gmid_p 6 -gmid_next 12
        -gmid_range {6 24 0.5} -typical mos_tt -slow mos_ss -vdd_slow 1.14
        -res_typical res_typ -temp 27 -rf_width 1.0
        -nmos sg13_lv_nmos -pmos sg13_lv_pmos
    }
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

# input-referred stage-1 drain noise over a source rs shunted by rf and cin
proc ketch::core::noise_factor {rs rf gamma gm1 gm2 cin freq} {
    variable pi
    set shunt [expr {1.0 + double($rs) / $rf}]
    set reactive [expr {2.0 * $pi * $freq * $cin * $rs}]
    expr {1.0 + double($rs) / $rf
          + $gamma * ($gm1 + $gm2) / ($gm1 * $gm1 * $rs) * ($shunt * $shunt + $reactive * $reactive)}
}

# gm1 that meets a noise factor at low frequency, stage 1 alone
proc ketch::core::gm_for_noise {rs rf gamma factor} {
    set shunt [expr {1.0 + double($rs) / $rf}]
    set room [expr {$factor - 1.0 - double($rs) / $rf}]
    if {$room <= 0} {
        error "noise factor $factor is out of reach: RF alone gives [expr {1.0 + double($rs) / $rf}]"
    }
    expr {$gamma * $shunt * $shunt / ($rs * $room)}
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

# the table point that carries current density idw; id/w falls as gm/id rises
proc ketch::core::at_density {device corner length vds idw} {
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
    if {$idw > [dict get $edge(low) id_w] || $idw < [dict get $edge(high) id_w]} {
        error "$device $corner: current density $idw A/um at L = $length, VDS = $vds lies outside the table\
            ([dict get $edge(high) id_w] to [dict get $edge(low) id_w])"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set point [ketch::table lookup $device $corner -L $length -vds $vds -gmid $middle]
        if {[dict get $point id_w] > $idw} {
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
    set options $defaults
    if {[llength $arguments] % 2} {
        error "ketch::lna core: options come in pairs"
    }
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "ketch::lna core: unknown option $key"
        }
        dict set options $key $value
    }
    return $options
}

proc ketch::core::size {args} {
    set o [options $args]
    dict with o {}
    set rs ${-rs}
    set i1 ${-i1}
    set wf ${-wf}
    set fhigh [lindex ${-band} 1]
    set flow [lindex ${-band} 0]

    set rf [rf_match $rs ${-a0} ${-ro3}]
    set corners [list ${-typical} ${-vdd} ${-slow} ${-vdd_slow}]

    # stage-2 gate sets the dc level of n1
    foreach {corner vdd} $corners {
        set vn1($corner) [dict get [ketch::table lookup ${-nmos} $corner -L 0.13 -vds 0.6 -gmid ${-gmid_next}] vgs]
    }

    # mirror source M2 from its gm/id at typical, in units of two fingers
    set corner ${-typical}
    set point [ketch::table lookup ${-pmos} $corner -L ${-lp} -vds [expr {${-vdd} - $vn1($corner)}] -gmid ${-gmid_p}]
    set ng2 [fingers [expr {$i1 / [dict get $point id_w]}] $wf]
    set w2 [expr {$ng2 * $wf}]
    set ratio [expr {$ng2 / 2}]
    if {$ratio < 2} {
        error "M2 needs at least two units of two fingers, got $ng2 fingers"
    }

    lassign ${-gmid_range} first last step
    set best {}
    set tried 0
    set refusals {}
    foreach length ${-ln} {
        for {set gmid $first} {$gmid <= $last + 1e-9} {set gmid [expr {$gmid + $step}]} {
            if {[catch {ketch::table lookup ${-nmos} ${-typical} -L $length -vds $vn1(${-typical}) -gmid $gmid} point]} {
                continue
            }
            set ng1 [fingers [expr {$i1 / [dict get $point id_w]}] $wf]
            set w1 [expr {$ng1 * $wf}]
            incr tried
            if {[catch {evaluate $o $rf $length $w1 $w2 [array get vn1]} candidate]} {
                lappend refusals "L $length gm/ID $gmid: $candidate"
                continue
            }
            dict set candidate ng1 $ng1
            dict set candidate gmid_chosen $gmid
            set fault [dict get $candidate fault]
            if {$fault ne ""} {
                lappend refusals "L $length gm/ID $gmid: $fault"
                continue
            }
            if {$best eq "" || [dict get $candidate objective] < [dict get $best objective]} {
                set best $candidate
            }
        }
    }
    if {$best eq ""} {
        if {$tried == 0} {
            error "ketch::lna core: no stage-1 point inside the tables"
        }
        error "ketch::lna core: no stage-1 size meets the limits; last refusals:\n[join [lrange $refusals end-4 end] \n]"
    }

    set rfl [rf_length $rf ${-rf_width} ${-res_typical} ${-temp}]
    set ng1 [dict get $best ng1]
    set l1 [dict get $best l1]
    set cell [dict create \
        ports {in n1 n3 pb vdd vss} \
        devices [dict create \
            M1 [dict create model ${-nmos} d n1 g in s vss b vss w [expr {$ng1 * $wf}] l $l1 ng $ng1] \
            M2 [dict create model ${-pmos} d n1 g pb s vdd b vdd w $w2 l ${-lp} ng $ng2] \
            M2R [dict create model ${-pmos} d pb g pb s vdd b vdd w [expr {2 * $wf}] l ${-lp} ng 2] \
            RF [dict create model rppd p in n n3 w ${-rf_width} l $rfl b 0]] \
        rows {{M1} {M2 M2R}}]

    dict set best rf $rf
    dict set best rf_length $rfl
    dict set best ratio $ratio
    dict set best iref [expr {$i1 / $ratio}]
    dict set best rin [rin $rf ${-ro3} ${-a0}]
    ketch::db set core options $o
    ketch::db set core predict $best
    ketch::db set cells lna_stage1 $cell
    ketch::db save
    report $best
    return $best
}

# figures of one stage-1 size at typical and slow
proc ketch::core::evaluate {o rf l1 w1 w2 levels} {
    dict with o {}
    array set vn1 $levels
    set rs ${-rs}
    set i1 ${-i1}
    set figures [dict create l1 $l1 w1 $w1 w2 $w2 fault ""]
    foreach {corner vdd} [list ${-typical} ${-vdd} ${-slow} ${-vdd_slow}] {
        set p1 [at_density ${-nmos} $corner $l1 $vn1($corner) [expr {$i1 / $w1}]]
        set p2 [at_density ${-pmos} $corner ${-lp} [expr {$vdd - $vn1($corner)}] [expr {$i1 / $w2}]]
        set gm1 [expr {[dict get $p1 gmid] * $i1}]
        set gm2 [expr {[dict get $p2 gmid] * $i1}]
        set gds [expr {([dict get $p1 gds_w] * $w1) + ([dict get $p2 gds_w] * $w2)}]
        set gain [expr {$gm1 / $gds}]
        set cgg [expr {[dict get $p1 cgg_w] * $w1}]
        set cgd [expr {[dict get $p1 cgd_w] * $w1}]
        set cin [cin $cgg $cgd $gain ${-cpad} ${-cwire} ${-cf_max}]
        set margin1 [expr {$vn1($corner) - [vdsat [dict get $p1 gmid]]}]
        set margin2 [expr {$vdd - $vn1($corner) - [vdsat [dict get $p2 gmid]]}]
        set nf {}
        foreach freq [list [lindex ${-band} 0] 1e9 [lindex ${-band} 1]] {
            lappend nf $freq [db2 [noise_factor $rs $rf ${-gamma} $gm1 $gm2 $cin $freq]]
        }
        dict set figures $corner [dict create vdd $vdd vn1 $vn1($corner) vgs1 [dict get $p1 vgs] vgs2 [dict get $p2 vgs] \
            gmid1 [dict get $p1 gmid] gm1 $gm1 gm2 $gm2 ft1 [dict get $p1 ft] gain1 $gain cgg1 $cgg cgd1 $cgd cin $cin \
            margin_m1 $margin1 margin_m2 $margin2 nf_db $nf]
        if {$cin > ${-cin_max}} {
            dict set figures fault [format "input capacitance %.0f fF at %s is over %.0f fF" \
                [expr {$cin * 1e15}] $corner [expr {${-cin_max} * 1e15}]]
        }
        foreach {device margin} [list M1 $margin1 M2 $margin2] {
            if {$margin < ${-margin} && [dict get $figures fault] eq ""} {
                dict set figures fault [format "%s saturation margin %.0f mV at %s is under %.0f mV" \
                    $device [expr {$margin * 1e3}] $corner [expr {${-margin} * 1e3}]]
            }
        }
    }
    dict set figures objective [lindex [dict get $figures ${-slow} nf_db] end]
    return $figures
}

proc ketch::core::rf_length {rf width corner temp} {
    set sheet [ketch::table rppd $corner -temp $temp]
    set rsh [dict get $sheet rsh]
    set rend [dict get $sheet rend]
    set length [expr {($rf - 2.0 * $rend / $width) * $width / $rsh}]
    if {$length < 0.5} {
        error "RF of $rf ohm needs an rppd of length $length um, under 0.5 um at width $width um"
    }
    expr {round($length * 200.0) / 200.0}
}

proc ketch::core::report {figures} {
    set o [ketch::db get core options]
    set typical [dict get $o -typical]
    set slow [dict get $o -slow]
    ketch::say [format "%-28s %12s %12s" "stage 1 and RF" $typical $slow]
    foreach {label key scale unit} {
        "gm1" gm1 1e3 mS
        "gm/ID of M1" gmid1 1 1/V
        "gain of stage 1" gain1 1 V/V
        "fT of M1" ft1 1e-9 GHz
        "input capacitance" cin 1e15 fF
        "VGS of M1" vgs1 1 V
        "level of n1" vn1 1 V
        "saturation margin M1" margin_m1 1e3 mV
        "saturation margin M2" margin_m2 1e3 mV
    } {
        ketch::say [format "%-28s %12.4g %12.4g  %s" $label \
            [expr {[dict get $figures $typical $key] * $scale}] [expr {[dict get $figures $slow $key] * $scale}] $unit]
    }
    foreach {freq nf} [dict get $figures $typical nf_db] {freq2 nf2} [dict get $figures $slow nf_db] {
        ketch::say [format "%-28s %12.3f %12.3f  dB" "NF at [format %g [expr {$freq / 1e9}]] GHz" $nf $nf2]
    }
    ketch::say [format "%-28s %12.1f  ohm" RF [dict get $figures rf]]
    ketch::say [format "%-28s %12.1f  ohm" "input resistance" [dict get $figures rin]]
    ketch::say [format "%-28s %12.4g  um" "M1 width, L [dict get $figures l1]" [dict get $figures w1]]
    ketch::say [format "%-28s %12.4g  um" "M2 width" [dict get $figures w2]]
    ketch::say [format "%-28s %12.4g  mA" "mirror reference" [expr {[dict get $figures iref] * 1e3}]]
}
