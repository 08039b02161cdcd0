namespace eval ketch::bias {
    # option, default, unit, kind of value, meaning
    variable table {
        -ipb        0.1968e-3  A    positive  "current sunk from pb (M2R)"
        -iph        0.1e-3     A    positive  "current sunk from ph (PHR)"
        -iptat      9e-6       A    positive  "current of the beta multiplier"
        -ictat      28e-6      A    positive  "current of the VGS/R cell"
        -share      0.15       -    fraction  "part of pb taken from the beta multiplier"
        -share_ph   0.15       -    part      "part of ph taken from the beta multiplier"
        -k          8          -    ratio     "width ratio of the beta-multiplier pair"
        -l          0.5        um   positive  "length of the cell and output devices"
        -wp         4          um   positive  "width of the diode MP1"
        -wn         4          um   positive  "width of MN1 to MN4 and of MP3, MP4"
        -wc         16         um   positive  "width of MN5, which takes the VGS/R current through MP5"
        -r_width    0.5        um   positive  "width of R1 and R2"
        -wf         2.0        um   positive  "finger width, as the tables are drawn"
        -pb_load    {4 0.13}   um   load      "width and length of M2R"
        -ph_load    {4 0.5}    um   load      "width and length of PHR"
        -vdd        1.2        V    positive  "supply at the typical corner"
        -margin     0.05       V    nonneg    "saturation margin of the pb sinks at the slow corner"
        -own_max    0.2e-3     A    positive  "bound on the block's own current at typical"
        -spread     1.2        -    ratio     "bound on the summed output over its typical value"
        -nmos       sg13_lv_nmos -  device    "nmos device"
        -pmos       sg13_lv_pmos -  device    "pmos device"
    }
    variable defaults [dict create]
    foreach {option value unit kind meaning} $table {
        dict set defaults $option $value
    }
    unset option value unit kind meaning

    # corner, MOS table, resistors, capacitors, temperature, own supply; hot reads the mos_ff table swept at 85 C
    variable corners {
        tt  {mos mos_tt res res_typ cap cap_typ temp 27 vdd 1.2}
        ss  {mos mos_ss res res_wcs cap cap_wcs temp 85 vdd 1.14}
        ff  {mos mos_ff res res_bcs cap cap_bcs temp -40 vdd 1.26}
        hot {mos mos_ff.85 res res_bcs cap cap_bcs temp 85 vdd 1.14}
    }
    variable tabled {tt ss ff hot}

    # the probe: v(y) is the VGS/R cell's current times R2
    variable probe y
    variable levels
}

proc ketch::bias::options {arguments} {
    variable defaults
    variable table
    set o [ketch::options "ketch::bias::size" $defaults $arguments]
    foreach {option default unit kind meaning} $table {
        check $option [dict get $o $option] $unit $kind
    }
    foreach model {-nmos -pmos} {
        set wf [dict get [ketch::table load [dict get $o $model] mos_tt] meta wf]
        if {abs([dict get $o -wf] - $wf) > 1e-9} {
            error "ketch::bias::size: -wf [dict get $o -wf] um differs from the $wf um fingers that the [dict get $o $model] table is drawn with"
        }
    }
    return $o
}

proc ketch::bias::check {option value unit kind} {
    set what "ketch::bias::size: $option"
    set suffix [expr {$unit eq "-" ? "" : " $unit"}]
    switch -- $kind {
        positive - nonneg - fraction - part - ratio {
            if {![ketch::table::isnumber $value]} {
                error "$what must be a number, not '$value'"
            }
            if {$kind eq "positive" && $value <= 0} {
                error "$what must be above zero, not $value$suffix"
            }
            if {$kind eq "nonneg" && $value < 0} {
                error "$what must not be negative, not $value$suffix"
            }
            if {$kind eq "fraction" && ($value <= 0 || $value >= 1)} {
                error "$what must lie between 0 and 1, not $value"
            }
            if {$kind eq "part" && ($value < 0 || $value > 1)} {
                error "$what must lie from 0 to 1, not $value"
            }
            if {$kind eq "ratio" && $value <= 1} {
                error "$what must be above 1, not $value"
            }
        }
        load {
            if {[llength $value] != 2} {
                error "$what takes a width and a length, not '$value'"
            }
            foreach number $value {
                check $option $number $unit positive
            }
        }
        device {
            set type [string range $option 1 end]
            if {$value ne "sg13_lv_$type"} {
                error "$what must be sg13_lv_$type, not '$value'"
            }
        }
    }
}

# table figures

# the table point where id_w or vgs meets target, both falling as gm/ID rises; ketch::core::at
# searches gm/ID from 3 to 30 only, which leaves out the cold weak-inversion densities of the cells
# and the strong-inversion loads
proc ketch::bias::at {device corner length vds figure target} {
    set low 1.0
    set high 45.0
    set point ""
    while {$high - $low > 2e-4} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[catch {ketch::table lookup $device $corner -L $length -vds $vds -gmid $middle} found]} {
            if {[string match "*above the weak-inversion maximum*" $found]} {
                set high $middle
            } elseif {[string match "*below the least*" $found]} {
                set low $middle
            } else {
                error $found
            }
            continue
        }
        set point $found
        if {[dict get $point $figure] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    if {$point eq "" || abs([dict get $point $figure] - $target) > 1e-3 * abs($target)} {
        error "$device $corner: $figure $target at L = $length um, VDS = $vds V lies outside the table"
    }
    return $point
}

# VGS of a diode-connected device at a current, with its VDS equal to its VGS
proc ketch::bias::diode {device corner length current width} {
    variable levels
    set key [list $device $corner $length]
    set vds [expr {[info exists levels($key)] ? $levels($key) : 0.9}]
    for {set step 0} {$step < 20} {incr step} {
        set point [at $device $corner $length $vds id_w [expr {double($current) / $width}]]
        set vgs [dict get $point vgs]
        if {abs($vgs - $vds) < 1e-4} {
            break
        }
        set vds $vgs
    }
    set levels($key) $vgs
    return $point
}

# current of a device of width at a VGS and VDS
proc ketch::bias::current {device corner length vgs vds width} {
    set point [at $device $corner $length $vds vgs $vgs]
    expr {[dict get $point id_w] * $width}
}

proc ketch::bias::resistance {corner temp width length} {
    dict get [ketch::table rppd $corner -temp $temp -w $width -l $length] r
}

# the VGS/R cell: I = VGS(MN3 at I) / R2, with MN3's drain at VGS3 + VGS4
proc ketch::bias::ctat {o corner r2} {
    dict with o {}
    set current [expr {0.4 / $r2}]
    for {set step 0} {$step < 40} {incr step} {
        set follower [dict get [diode ${-nmos} $corner ${-l} $current ${-wn}] vgs]
        set point [at ${-nmos} $corner ${-l} [expr {$follower + 0.4}] id_w [expr {$current / ${-wn}}]]
        set vgs [dict get $point vgs]
        set next [expr {$vgs / $r2}]
        if {abs($next - $current) < 1e-4 * $current} {
            break
        }
        set current $next
    }
    return [list $current $vgs]
}

# the beta multiplier: VSG1(I1) = VSG2(I) + I R1, where MN2 returns I1 from MN1's I at pa's level
proc ketch::bias::pair {o corner vdd current r1} {
    dict with o {}
    set wide [expr {${-k} * ${-wp}}]
    set gate [dict get [diode ${-nmos} $corner ${-l} $current ${-wn}] vgs]
    set i1 $current
    for {set step 0} {$step < 20} {incr step} {
        set vsg1 [dict get [diode ${-pmos} $corner ${-l} $i1 ${-wp}] vgs]
        set next [current ${-nmos} $corner ${-l} $gate [expr {$vdd - $vsg1}] ${-wn}]
        if {abs($next - $i1) < 1e-4 * $i1} {
            break
        }
        set i1 $next
    }
    set drop [expr {$current * $r1}]

    # a current far above the balance leaves MP2 no drain voltage, so its VDS is held at the table's least
    set vds [expr {max(0.05, $vdd - $drop - $gate)}]
    set vsg2 [dict get [at ${-pmos} $corner ${-l} $vds id_w [expr {$current / $wide}]] vgs]
    list [expr {$vsg1 - $vsg2 - $drop}] $i1 $gate
}

# the current at which the pair balances, by false position on its residual (Illinois rule)
proc ketch::bias::ptat {o corner vdd r1} {
    set low [expr {0.3 * [dict get $o -iptat]}]
    set high [expr {3.0 * [dict get $o -iptat]}]
    set flow [lindex [pair $o $corner $vdd $low $r1] 0]
    set fhigh [lindex [pair $o $corner $vdd $high $r1] 0]
    if {$flow <= 0 || $fhigh >= 0} {
        error "ketch::bias::size: the beta multiplier at $corner has no balance between [format %.3g $low] and [format %.3g $high] A"
    }
    set side 0
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {$low + $flow * ($high - $low) / ($flow - $fhigh)}]
        set residual [lindex [pair $o $corner $vdd $middle $r1] 0]
        if {abs($residual) < 1e-5} {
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
    return $middle
}

# level of a load's drain, the load being a PMOS diode at vdd
proc ketch::bias::level {o corner vdd load current} {
    lassign $load width length
    expr {$vdd - [dict get [diode [dict get $o -pmos] $corner $length $current $width] vgs]}
}

# sizing

proc ketch::bias::size {args} {
    variable corners
    set o [options $args]
    dict with o {}
    set typical [dict get $corners tt]
    set mos [dict get $typical mos]
    set res [dict get $typical res]
    set temp [dict get $typical temp]

    # VGS/R cell
    set vgs3 [dict get [at ${-nmos} $mos ${-l} 0.8 id_w [expr {${-ictat} / ${-wn}}]] vgs]
    set follower [dict get [diode ${-nmos} $mos ${-l} ${-ictat} ${-wn}] vgs]
    set vgs3 [dict get [at ${-nmos} $mos ${-l} [expr {$vgs3 + $follower}] id_w [expr {${-ictat} / ${-wn}}]] vgs]
    set r2 [expr {$vgs3 / ${-ictat}}]
    set r2_length [ketch::core::rppd_length $r2 ${-r_width} $res $temp]

    # beta multiplier
    set r1 0.0
    for {set step 0} {$step < 20} {incr step} {
        set residual [lindex [pair $o $mos ${-vdd} ${-iptat} $r1] 0]
        set r1 [expr {$r1 + $residual / ${-iptat}}]
        if {$r1 <= 0} {
            error "ketch::bias::size: the pair of ratio ${-k} leaves no voltage for R1 at ${-iptat} A"
        }
        if {abs($residual) < 1e-7} {
            break
        }
    }
    set r1_length [ketch::core::rppd_length $r1 ${-r_width} $res $temp]

    # sinks, each output split between the two cells at its own drain level
    set sinks {}
    set r1_drawn [resistance $res $temp ${-r_width} $r1_length]
    set r2_drawn [resistance $res $temp ${-r_width} $r2_length]
    set iptat [ptat $o $mos ${-vdd} $r1_drawn]
    lassign [ctat $o $mos $r2_drawn] ictat
    set gates [dict create \
        pd [dict get [diode ${-nmos} $mos ${-l} $iptat ${-wn}] vgs] \
        c [dict get [diode ${-nmos} $mos ${-l} $ictat ${-wc}] vgs]]
    foreach {port target load share} [list pb ${-ipb} ${-pb_load} ${-share} ph ${-iph} ${-ph_load} ${-share_ph}] {
        set drain [level $o $mos ${-vdd} $load $target]
        foreach {gate part} [list pd $share c [expr {1.0 - $share}]] {
            if {$part <= 0.0} {
                continue
            }
            set density [expr {[current ${-nmos} $mos ${-l} [dict get $gates $gate] $drain 1.0]}]
            set width [expr {round($part * $target / $density * 100.0) / 100.0}]
            dict set sinks $port $gate $width
        }
    }

    set cell [cell $o $r1_length $r2_length $sinks]
    set predict [predict $o $cell $r1_length $r2_length $sinks]
    dict set predict r1 $r1_drawn
    dict set predict r2 $r2_drawn
    limits $o $predict

    ketch::db set bias options $o
    ketch::db set bias predict $predict
    ketch::db set cells lna_bias $cell
    return [dict create cell $cell predict $predict]
}

# the figures at every corner that has tables, at 1.2 V and at the corner's own supply
proc ketch::bias::predict {o cell r1_length r2_length sinks} {
    variable corners
    variable tabled
    variable probe
    dict with o {}
    set result [dict create]
    foreach name $tabled {
        set corner [dict get $corners $name]
        set mos [dict get $corner mos]
        set temp [dict get $corner temp]
        set r1 [resistance [dict get $corner res] $temp ${-r_width} $r1_length]
        set r2 [resistance [dict get $corner res] $temp ${-r_width} $r2_length]
        foreach vdd [lsort -unique -real [list ${-vdd} [dict get $corner vdd]]] {
            set iptat [ptat $o $mos $vdd $r1]
            lassign [ctat $o $mos $r2] ictat vgs3
            set i1 [lindex [pair $o $mos $vdd $iptat $r1] 1]
            set gates [dict create \
                pd [dict get [diode ${-nmos} $mos ${-l} $iptat ${-wn}] vgs] \
                c [dict get [diode ${-nmos} $mos ${-l} $ictat ${-wc}] vgs]]
            set figures [dict create iptat $iptat ictat $ictat own [expr {$iptat + $i1 + 3.0 * $ictat}] probe $vgs3]
            foreach {port load} [list pb ${-pb_load} ph ${-ph_load}] {
                # the load's level moves with the current it carries, so both are settled together
                set total [dict get $o -i$port]
                for {set step 0} {$step < 20} {incr step} {
                    set drain [level $o $mos $vdd $load $total]
                    set next 0.0
                    dict for {gate width} [dict get $sinks $port] {
                        set next [expr {$next + [current ${-nmos} $mos ${-l} [dict get $gates $gate] $drain $width]}]
                    }
                    if {abs($next - $total) < 1e-5 * $total} {
                        break
                    }
                    set total $next
                }
                dict set figures i$port $next
                dict set figures v$port $drain
                set least Inf
                dict for {gate width} [dict get $sinks $port] {
                    set point [at ${-nmos} $mos ${-l} $drain vgs [dict get $gates $gate]]
                    set least [expr {min($least, $drain - [ketch::core::vdsat [dict get $point gmid]])}]
                }
                dict set figures margin_$port $least
            }
            dict set figures total [expr {[dict get $figures ipb] + [dict get $figures iph]}]
            dict set result $name [format %g $vdd] $figures
        }
    }
    dict set result probe [dict create net $probe resistor R2 value [dict get $result tt [format %g ${-vdd}] probe]]
    return $result
}

proc ketch::bias::limits {o predict} {
    variable corners
    variable tabled
    set vdd [format %g [dict get $o -vdd]]
    set typical [dict get $predict tt $vdd total]
    foreach name $tabled {
        dict for {supply figures} [dict get $predict $name] {
            set ratio [expr {[dict get $figures total] / $typical}]
            if {$supply eq $vdd && ($ratio > [dict get $o -spread] || $ratio < 1.0 / [dict get $o -spread])} {
                error [format "ketch::bias::size: the summed output at %s is %.3f times its typical value, beyond %g (-spread)" \
                    $name $ratio [dict get $o -spread]]
            }
        }
    }
    # only the margin of pb is bounded, and that of ph is reported
    set slow [dict get $predict ss [format %g [dict get $corners ss vdd]]]
    if {[dict get $slow margin_pb] < [dict get $o -margin]} {
        error [format "ketch::bias::size: the pb sinks have %.0f mV of saturation margin at ss, under %.0f mV (-margin)" \
            [expr {[dict get $slow margin_pb] * 1e3}] [expr {[dict get $o -margin] * 1e3}]]
    }
    set own [dict get $predict tt $vdd own]
    if {$own > [dict get $o -own_max]} {
        error [format "ketch::bias::size: the block's own current %.4g mA at tt is over %.4g mA (-own_max)" \
            [expr {$own * 1e3}] [expr {[dict get $o -own_max] * 1e3}]]
    }
}

# a device of width w drawn in fingers no wider than wf
proc ketch::bias::mos {o model d g s b width length} {
    set ng [expr {max(1, int(ceil($width / [dict get $o -wf] - 1e-9)))}]
    dict create model [dict get $o $model] d $d g $g s $s b $b w $width l $length ng $ng
}

proc ketch::bias::cell {o r1_length r2_length sinks} {
    dict with o {}
    set d [dict create]

    # beta multiplier
    dict set d MP1 [mos $o -pmos pa pa vdd vdd ${-wp} ${-l}]
    dict set d MP2 [mos $o -pmos pd pa pr pr [expr {${-k} * ${-wp}}] ${-l}]
    dict set d R1 [dict create model rppd p vdd n pr w ${-r_width} l $r1_length b 0]
    dict set d MN1 [mos $o -nmos pd pd vss vss ${-wn} ${-l}]
    dict set d MN2 [mos $o -nmos pa pd vss vss ${-wn} ${-l}]

    # VGS/R cell and its copy to an nmos gate
    dict set d MN3 [mos $o -nmos x y vss vss ${-wn} ${-l}]
    dict set d MN4 [mos $o -nmos z x y vss ${-wn} ${-l}]
    dict set d R2 [dict create model rppd p y n vss w ${-r_width} l $r2_length b 0]
    dict set d MP3 [mos $o -pmos z z vdd vdd ${-wn} ${-l}]
    dict set d MP4 [mos $o -pmos x z vdd vdd ${-wn} ${-l}]
    dict set d MP5 [mos $o -pmos c z vdd vdd ${-wn} ${-l}]
    dict set d MN5 [mos $o -nmos c c vss vss ${-wc} ${-l}]

    # sinks
    foreach {port prefix} {pb MB ph MH} {
        set k 0
        dict for {gate width} [dict get $sinks $port] {
            dict set d $prefix[incr k] [mos $o -nmos $port $gate vss vss $width ${-l}]
        }
    }

    # leakage shunts
    # they hold the zero state at tt, ss and ff, because the cells otherwise leave it on leakage
    # during the supply ramp and a cell without its start-up branch would still start
    dict set d MK1 [mos $o -nmos pd vdd vss vss 0.15 10]
    dict set d MK2 [mos $o -nmos x vdd vss vss 0.15 10]
    dict set d MK3 [mos $o -pmos pa vss vdd vdd 0.15 10]
    dict set d MK4 [mos $o -pmos z vss vdd vdd 0.15 10]

    # start-up
    # s is held high by a long pmos chain until both cells conduct. MS5 senses pd, the lowest
    # gate of the two cells, and is made wide for the cold fast corner.
    dict set d MS1 [mos $o -pmos s vss s1 vdd 0.15 10]
    dict set d MS2 [mos $o -pmos s1 vss s2 vdd 0.15 10]
    dict set d MS3 [mos $o -pmos s2 vss s3 vdd 0.15 10]
    dict set d MS4 [mos $o -pmos s3 vss vdd vdd 0.15 10]
    dict set d MS5 [mos $o -nmos s pd m vss 16 0.13]
    dict set d MS6 [mos $o -nmos m x vss vss 8 0.13]
    dict set d MS7 [mos $o -nmos pa s vss vss 0.3 4]
    dict set d MS8 [mos $o -nmos z s vss vss 0.3 4]

    set sinkrow [lsearch -all -inline -regexp [dict keys $d] {^M[BH][0-9]+$}]
    dict create ports {pb ph vdd vss} nets {pa pd pr x y z c s s1 s2 s3 m} devices $d \
        rows [list {MP1 MP2 MP3 MP4 MP5} {R1 R2} {MN1 MN2 MN3 MN4 MN5} $sinkrow {MK1 MK2 MK3 MK4} {MS1 MS2 MS3 MS4 MS5 MS6 MS7 MS8}]
}

# the cell as a subcircuit for ngspice, its vss taken as ground
proc ketch::bias::subckt {cell {name lna_bias}} {
    set lines [list ".subckt $name [join [dict get $cell ports]]"]
    dict for {device figures} [dict get $cell devices] {
        lappend lines [ketch::spice::instance $device $figures]
    }
    lappend lines ".ends $name"
    join $lines \n
}

# testbenches

# the cell with its start-up injection removed
proc ketch::bias::without {cell} {
    dict unset cell devices MS7
    dict unset cell devices MS8
    return $cell
}

# the two core references as the loads, each fed through a 0 V source to read its current
proc ketch::bias::loads {o} {
    lassign [dict get $o -pb_load] wpb lpb
    lassign [dict get $o -ph_load] wph lph
    join [list \
        "xm2r pb pb spb vdd sg13_lv_pmos w=${wpb}u l=${lpb}u ng=[expr {max(1, int(ceil($wpb / 2.0 - 1e-9)))}]" \
        "vpb vdd spb 0" \
        "xphr ph ph sph vdd sg13_lv_pmos w=${wph}u l=${lph}u ng=[expr {max(1, int(ceil($wph / 2.0 - 1e-9)))}]" \
        "vph vdd sph 0" \
        "xbias pb ph vdd 0 lna_bias"] \n
}

# op: each corner at 1.2 V and at its own supply; startup: a 1 us ramp at each corner's own supply
# after the operating point; zero: as startup, with the operating point started from the zero state
proc ketch::bias::benches {cell kind {o {}}} {
    variable corners
    variable defaults
    set o [dict merge $defaults $o]
    set common "[subckt $cell]\n[loads $o]\n"
    set currents {
        let ipb = i(vpb)
        let iph = i(vph)
        let total = ipb + iph
        let own = -i(vsupply) - total
        let iptat = @n.xbias.xmp2.nsg13_lv_pmos[ids]
        let ictat = @n.xbias.xmn4.nsg13_lv_nmos[ids]
        let vy = v(xbias.y)
        let istart = @n.xbias.xms4.nsg13_lv_pmos[ids]
        let inject = @n.xbias.xms7.nsg13_lv_nmos[ids] + @n.xbias.xms8.nsg13_lv_nmos[ids]
        let vpb = v(pb)
        let vph = v(ph)
        let margin_pb = min(vpb - @n.xbias.xmb1.nsg13_lv_nmos[vdss], vpb - @n.xbias.xmb2.nsg13_lv_nmos[vdss])
        let margin_ph = min(vph - @n.xbias.xmh1.nsg13_lv_nmos[vdss], vph - @n.xbias.xmh2.nsg13_lv_nmos[vdss])
    }
    set runs {}
    dict for {name corner} $corners {
        set head "* lna_bias $kind at $name\n[ketch::spice::models [list [lindex [ketch::table::splitname [dict get $corner mos]] 0] [dict get $corner res] [dict get $corner cap]]]\n"
        append head ".option threads=1\n.temp [dict get $corner temp]\n$common"
        set own [dict get $corner vdd]
        if {$kind eq "op"} {
            foreach vdd [lsort -unique -real [list [dict get $o -vdd] $own]] {
                set deck "${head}vsupply vdd 0 $vdd\n.control\nop\n$currents\nprint ipb iph total own iptat ictat vy istart inject vpb vph margin_pb margin_ph > $kind.txt\n.endc\n.end\n"
                lappend runs [list $kind-$name-[format %g $vdd] $deck $kind.txt]
            }
            continue
        }
        set deck "${head}vsupply vdd 0 dc $own pwl(0 0 1u $own)\n"
        if {$kind eq "zero"} {
            append deck ".nodeset v(xbias.pa)=$own v(xbias.pr)=$own v(xbias.z)=$own v(xbias.pd)=0 v(xbias.y)=0 v(xbias.x)=0 v(xbias.c)=0\n"
        }
        append deck ".control\nop\nlet vy_op = v(xbias.y)\nlet total_op = i(vpb) + i(vph)\nprint vy_op total_op > $kind.txt\n"
        append deck "tran 10n 5u\nmeas tran vy_end find v(xbias.y) at=5u\nmeas tran vs_end find v(xbias.s) at=5u\n"
        append deck "meas tran pb_end find i(vpb) at=5u\nmeas tran ph_end find i(vph) at=5u\nlet total_end = pb_end + ph_end\n"
        append deck "print vy_end total_end vs_end >> $kind.txt\n.endc\n.end\n"
        lappend runs [list $kind-$name $deck $kind.txt]
    }
    return $runs
}

proc ketch::bias::results {folders} {
    set results [dict create]
    foreach folder $folders {
        set run [file tail $folder]
        set kind [lindex [split $run -] 0]
        set names [expr {$kind eq "op" ? {ipb iph total own iptat ictat vy istart inject vpb vph margin_pb margin_ph} : {vy_op total_op vy_end total_end vs_end}}]
        dict set results $run [ketch::spice::values [file join $folder $kind.txt] $names]
    }
    return $results
}
