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

    # drawn size of the leakage shunts MK1 to MK4 and of each device of the start-up chain MS1 to MS4,
    # at which the shunt tables are built
    variable shunt {w 0.15 l 10}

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
    drawn $o
    return $o
}

# the shunt and follower tables of every corner must be drawn at the cell's own sizes
proc ketch::bias::drawn {o {dir ""}} {
    variable corners
    variable shunt
    set follower [dict create w [dict get $o -wn] l [dict get $o -l]]
    dict for {name corner} $corners {
        foreach {kind size what flag} [list shunt $shunt "the cell's shunts" -shunts follower $follower "MN4 as -wn and -l give it" -follower] {
            set table [ketch::table::loadsweep $kind [dict get $corner mos] -dir $dir]
            set file [dict get $table file]
            set drawn [expr {[dict exists $table meta $kind] ? [dict get $table meta $kind] : ""}]
            if {[catch {dict size $drawn}] || ![dict exists $drawn w] || ![dict exists $drawn l]
                    || ![ketch::table::isnumber [dict get $drawn w]] || ![ketch::table::isnumber [dict get $drawn l]]} {
                error "ketch::bias::size: $file has no '# $kind: w W l L' line"
            }
            foreach key {w l} {
                if {abs([dict get $drawn $key] - [dict get $size $key]) > 1e-9} {
                    error "ketch::bias::size: $file is drawn at w [dict get $drawn w] l [dict get $drawn l] um, not at\
                        w [dict get $size w] l [dict get $size l] um of $what (ketch::table build $flag)"
                }
            }
        }
    }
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

    # halved until a table point lies on each side, then false position between them (Illinois rule)
    # on the figure, taken in log for id_w
    set flow ""
    set fhigh ""
    set last ""
    while {$high - $low > 2e-4} {
        if {$flow ne "" && $fhigh ne ""} {
            set middle [expr {$low + $flow * ($high - $low) / ($flow - $fhigh)}]
        } else {
            set middle [expr {0.5 * ($low + $high)}]
        }
        if {[catch {ketch::table lookup $device $corner -L $length -vds $vds -gmid $middle} found]} {
            if {[string match "*above the weak-inversion maximum*" $found]} {
                set high $middle
                set fhigh ""
            } elseif {[string match "*below the least*" $found]} {
                set low $middle
                set flow ""
            } else {
                error $found
            }
            continue
        }
        set point $found
        set value [dict get $point $figure]
        set distance [expr {$figure eq "id_w" ? log($value / $target) : $value - $target}]
        if {abs($distance) < 1e-7} {
            break
        }
        if {$distance > 0} {
            set low $middle
            set flow $distance
            if {$last eq "low" && $fhigh ne ""} {
                set fhigh [expr {$fhigh / 2.0}]
            }
            set last low
        } else {
            set high $middle
            set fhigh $distance
            if {$last eq "high" && $flow ne ""} {
                set flow [expr {$flow / 2.0}]
            }
            set last high
        }
    }
    if {$point eq "" || abs([dict get $point $figure] - $target) > 1e-3 * abs($target)} {
        error "$device $corner: $figure $target at L = $length um, VDS = $vds V lies outside the table"
    }
    return $point
}

# VGS of a diode-connected device at a current, with its VDS equal to its VGS; leak, where given, is
# a command that returns the current of a shunt at the diode's node, whose VDS is the diode's VGS,
# and the diode carries the rest
proc ketch::bias::diode {device corner length current width {leak {}}} {
    variable levels
    set key [list $device $corner $length]
    set vds [expr {[info exists levels($key)] ? $levels($key) : 0.9}]
    for {set step 0} {$step < 20} {incr step} {
        set carried $current
        if {[llength $leak]} {
            set carried [expr {$current - [{*}$leak $vds]}]
            if {$carried <= 0} {
                error [format "ketch::bias::size: the shunt at a %s diode takes all of its %.3g A at %s" $device $current $corner]
            }
        }
        set point [at $device $corner $length $vds id_w [expr {double($carried) / $width}]]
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

# slope factor n from the weak-inversion peak of gm/ID, which is 1 / (n UT), in the table column
# of L and VDS nearest to length and vds
proc ketch::bias::slope {device corner length vds} {
    set table [ketch::table load $device $corner]
    set picks {}
    foreach {list value} [list [dict get $table lengths] $length [dict get $table drains] $vds] {
        lappend picks [lindex [lsort -real -index 1 [lmap item $list {list $item [expr {abs($item - $value)}]}]] 0 0]
    }
    set index [lsearch -exact [dict get $ketch::table::columns mos] gmid]
    set peak [tcl::mathfunc::max {*}[lmap row [dict get $table blocks $picks] {lindex $row $index}]]
    expr {1.0 / ([thermal [dict get $table meta temp]] * $peak)}
}

proc ketch::bias::thermal {temp} {
    expr {8.617333e-5 * ($temp + 273.15)}
}

# saturation voltage at a table point through moderate inversion: the EKV form 2 UT sqrt(IC + 1/4) + 3 UT,
# written with gm/ID, is 2 / (n gm/ID) + 2 UT. The square law 2 / (gm/ID) alone falls up to 20% under
# PSP's vdss for the sinks, whose gm/ID lies from 12 to 23.
proc ketch::bias::vdsat {device corner length point} {
    set n [slope $device $corner $length [dict get $point vds]]
    set temp [dict get [ketch::table load $device $corner] meta temp]
    expr {2.0 / ($n * [dict get $point gmid]) + 2.0 * [thermal $temp]}
}

proc ketch::bias::resistance {corner temp width length} {
    dict get [ketch::table rppd $corner -temp $temp -w $width -l $length] r
}

# current of a shunt (nmos or pmos) or of the start-up chain (chain) with its gate at the full supply
proc ketch::bias::leak {corner vdd type vds} {
    dict get [ketch::table shunt $corner -vgs $vdd -vds $vds] $type
}

# the root of a residual that falls as x rises: a bracket grown from guess in steps of 5%, then false
# position inside it (Illinois rule); residual is a command that takes x and returns a dict holding residual
proc ketch::bias::balance {residual guess tolerance what} {
    set low $guess
    set flow [dict get [{*}$residual $low] residual]
    set high $low
    set fhigh $flow
    set factor [expr {$flow > 0 ? 1.05 : 1.0 / 1.05}]
    for {set step 0} {$step < 40 && ($flow > 0) == ($fhigh > 0)} {incr step} {
        set low $high
        set flow $fhigh
        set high [expr {$high * $factor}]
        set fhigh [dict get [{*}$residual $high] residual]
    }
    if {($flow > 0) == ($fhigh > 0)} {
        error [format "ketch::bias::size: %s has no balance between %.4g and %.4g" $what \
            [expr {min($guess, $high)}] [expr {max($guess, $high)}]]
    }
    if {$low > $high} {
        lassign [list $low $flow $high $fhigh] high fhigh low flow
    }
    set side 0
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {$low + $flow * ($high - $low) / ($flow - $fhigh)}]
        set figures [{*}$residual $middle]
        set value [dict get $figures residual]
        if {abs($value) < $tolerance} {
            break
        }
        if {$value > 0} {
            set low $middle
            set flow $value
            if {$side > 0} {
                set fhigh [expr {$fhigh / 2.0}]
            }
            set side 1
        } else {
            set high $middle
            set fhigh $value
            if {$side < 0} {
                set flow [expr {$flow / 2.0}]
            }
            set side -1
        }
    }
    dict set figures at $middle
    return $figures
}

# the VGS/R cell at a current through MN4 and R2: MP3 carries it less MK4's current, MN4 follows x with
# its source at y and its body at vss, and what MP4 delivers into x less MK2's current is MN3's
proc ketch::bias::loop {o corner vdd r2 current} {
    dict with o {}
    set y [expr {$current * $r2}]
    set vsg [dict get [diode ${-pmos} $corner ${-l} $current ${-wn} [list leak $corner $vdd pmos]] vgs]
    set z [expr {$vdd - $vsg}]

    # far from the balance MN4 or MP4 would have no drain voltage left, so each VDS is held at the table's least
    set vgs4 [dict get [at ${-nmos} $corner ${-l} [expr {max(0.05, $z - $y)}] id_w [expr {$current / ${-wn}}]] vgs]
    set x [expr {min($vdd - 0.05, $y + $vgs4 + [dict get [ketch::table follower $corner -vsb $y] shift])}]
    set mn3 [current ${-nmos} $corner ${-l} $y $x ${-wn}]
    set mp4 [current ${-pmos} $corner ${-l} $vsg [expr {$vdd - $x}] ${-wn}]
    set mk2 [leak $corner $vdd nmos $x]
    dict create residual [expr {($mp4 - $mk2 - $mn3) / $current}] y $y x $x z $z vsg $vsg mn3 $mn3 mp4 $mp4 mk2 $mk2 \
        mk4 [leak $corner $vdd pmos $vsg]
}

# the VGS/R cell's current at R2
proc ketch::bias::ctat {o corner vdd r2} {
    set figures [balance [list ketch::bias::loop $o $corner $vdd $r2] [dict get $o -ictat] 2e-4 \
        "the VGS/R cell at $corner and $vdd V"]
    dict set figures ictat [dict get $figures at]
    return $figures
}

# MP5 at MP3's VSG into the diode MN5, whose VGS is the gate c of the sinks
proc ketch::bias::copy {o corner vdd vsg current} {
    dict with o {}
    set mp5 $current
    for {set step 0} {$step < 20} {incr step} {
        set c [dict get [diode ${-nmos} $corner ${-l} $mp5 ${-wc}] vgs]
        set next [current ${-pmos} $corner ${-l} $vsg [expr {$vdd - $c}] ${-wn}]
        if {abs($next - $mp5) < 1e-5 * $mp5} {
            break
        }
        set mp5 $next
    }
    list $next $c
}

# the beta multiplier: VSG1(I1) = VSG2(I) + I R1, where MN1 carries I less MK1's current and MN2 returns
# I1 from MN1's gate at pa's level, of which MP1 carries what MK3 leaves
proc ketch::bias::pair {o corner vdd r1 current} {
    dict with o {}
    set wide [expr {${-k} * ${-wp}}]
    set gate [dict get [diode ${-nmos} $corner ${-l} $current ${-wn} [list leak $corner $vdd nmos]] vgs]
    set i1 $current
    for {set step 0} {$step < 20} {incr step} {
        set vsg1 [dict get [diode ${-pmos} $corner ${-l} $i1 ${-wp} [list leak $corner $vdd pmos]] vgs]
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
    dict create residual [expr {$vsg1 - $vsg2 - $drop}] i1 $next pd $gate vsg1 $vsg1 \
        mk1 [leak $corner $vdd nmos $gate] mk3 [leak $corner $vdd pmos $vsg1]
}

# the current of MP2 and R1 at which the pair balances
proc ketch::bias::ptat {o corner vdd r1} {
    set figures [balance [list ketch::bias::pair $o $corner $vdd $r1] [dict get $o -iptat] 1e-5 \
        "the beta multiplier at $corner and $vdd V"]
    dict set figures iptat [dict get $figures at]
    return $figures
}

# level of a load's drain, the load being a PMOS diode at vdd
proc ketch::bias::level {o corner vdd load current} {
    lassign $load width length
    expr {$vdd - [dict get [diode [dict get $o -pmos] $corner $length $current $width] vgs]}
}

# the cell's levels and currents at a MOS corner and supply, without the sinks; the start-up
# chain runs from vdd to s, which MS5 and MS6 hold at vss once both cells conduct
proc ketch::bias::solve {o corner vdd r1 r2} {
    set cell [ctat $o $corner $vdd $r2]
    dict unset cell residual
    dict unset cell at
    lassign [copy $o $corner $vdd [dict get $cell vsg] [expr {[dict get $cell ictat] - [dict get $cell mk4]}]] mp5 c
    dict set cell c $c
    dict set cell mp5 $mp5
    set pair [ptat $o $corner $vdd $r1]
    foreach key {iptat i1 pd vsg1 mk1 mk3} {
        dict set cell $key [dict get $pair $key]
    }
    dict set cell istart [leak $corner $vdd chain $vdd]

    # MP1 and MK3 carry what MN2 sinks, MP3 and MK4 what MN4 sinks
    dict with cell {
        set own [expr {$iptat + $i1 + $ictat + $mp4 + $mp5 + $istart}]
    }
    dict set cell own $own
    return $cell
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

    # VGS/R cell: R2 at which the loop balances at -ictat
    set r2 [dict get [balance [list ketch::bias::loopat $o $mos ${-vdd} ${-ictat}] [expr {0.4 / ${-ictat}}] 2e-4 \
        "the VGS/R cell at ${-ictat} A"] at]
    set r2_length [ketch::core::rppd_length $r2 ${-r_width} $res $temp]

    # beta multiplier
    set r1 0.0
    for {set step 0} {$step < 20} {incr step} {
        set residual [dict get [pair $o $mos ${-vdd} $r1 ${-iptat}] residual]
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
    set gates [solve $o $mos ${-vdd} $r1_drawn $r2_drawn]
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

proc ketch::bias::loopat {o corner vdd current r2} {
    loop $o $corner $vdd $r2 $current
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
            set gates [solve $o $mos $vdd $r1 $r2]
            set figures [dict create]
            foreach key {iptat ictat own istart} {
                dict set figures $key [dict get $gates $key]
            }
            dict set figures probe [dict get $gates y]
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
                    set least [expr {min($least, $drain - [vdsat ${-nmos} $mos ${-l} $point])}]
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
    variable shunt
    set size [list [dict get $shunt w] [dict get $shunt l]]
    dict set d MK1 [mos $o -nmos pd vdd vss vss {*}$size]
    dict set d MK2 [mos $o -nmos x vdd vss vss {*}$size]
    dict set d MK3 [mos $o -pmos pa vss vdd vdd {*}$size]
    dict set d MK4 [mos $o -pmos z vss vdd vdd {*}$size]

    # start-up
    # s is held high by a long pmos chain until both cells conduct. MS5 senses pd, the lowest
    # gate of the two cells, and is made wide for the cold fast corner.
    dict set d MS1 [mos $o -pmos s vss s1 vdd {*}$size]
    dict set d MS2 [mos $o -pmos s1 vss s2 vdd {*}$size]
    dict set d MS3 [mos $o -pmos s2 vss s3 vdd {*}$size]
    dict set d MS4 [mos $o -pmos s3 vss vdd vdd {*}$size]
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
