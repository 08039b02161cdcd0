# noise of the sized stage 1 in an ideal loop against the noise model of the sizing
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ketch

set settings [ketch::options noise_study {-size {} -corners {} -frequencies {} -res_slow res_wcs -cap_slow cap_wcs} $argv]

# sizing in a build folder of its own
set env(KETCH_BUILD) [ketch::build noise]
ketch::db reset
set figures [ketch::lna core {*}[dict get $settings -size]]
set o [ketch::db get core options]
set cell [ketch::db get cells lna_stage1]
set devices [dict get $cell devices]
set rs [dict get $o -rs]
set a0 [dict get $o -a0]
set a1 [dict get $o -a1]
set ro3 [dict get $o -ro3]
set calibration [lindex [dict get $o -band] 0]

# MOS, rppd and cap_cmim corners, supply and temperature of each corner of the study
set typical [dict get $o -typical]
set slow [dict get $o -slow]
set conditions [dict create \
    $typical [list $typical [dict get $o -res_typical] [dict get $o -cap_typical] [dict get $o -vdd] [dict get $o -temp]] \
    $slow [list $slow [dict get $settings -res_slow] [dict get $settings -cap_slow] [dict get $o -vdd_slow] \
        [dict get [ketch::table load [dict get $o -nmos] $slow] meta temp]]]
set corners [dict get $settings -corners]
if {![llength $corners]} {
    set corners [list $typical $slow]
}
foreach corner $corners {
    if {![dict exists $conditions $corner]} {
        error "noise_study: corner $corner is neither the sizing's typical ($typical) nor its slow corner ($slow)"
    }
}
set frequencies [dict get $settings -frequencies]
if {![llength $frequencies]} {
    set frequencies [ketch::core::frequencies [dict get $o -band]]
}
foreach freq $frequencies {
    if {![ketch::table::isnumber $freq] || $freq <= 0} {
        error "noise_study: a frequency must be a number above zero, not '$freq'"
    }
}

# title, models, the devices of the cell, the supply, iref for the bias block and cinput
# for the pad, the wiring and the CF bank at its largest code, all at the corner's conditions
proc stage {title corner} {
    global o figures devices conditions
    lassign [dict get $conditions $corner] mos res cap vdd temp
    set deck "* $title\n[ketch::spice::models [list $mos $res $cap]]\n.option threads=1\n.temp $temp\n"
    dict for {name device} $devices {
        append deck [ketch::spice::instance $name $device]\n
    }
    append deck "vsupply vdd 0 $vdd\niref pb 0 [dict get $figures iref]\n"
    append deck "cinput in 0 [expr {[dict get $o -cpad] + [dict get $o -cwire] + [dict get $o -cf_max]}]\n"
}

proc bench {title corner load control} {
    global figures conditions rs a0 a1 ro3
    set point [dict get $figures [lindex [dict get $conditions $corner] 0]]
    set deck [stage $title $corner]

    # ideal parts
    append deck "* ideal and noiseless parts, because the model counts the noise of stage 1 alone:\n"
    append deck "* iref, cinput, eloop and rloop for stages 2 and 3 as a gain of a0 / a1 behind Ro3 about the levels\n"
    append deck "* vinput and vlevel, rload for the load that sets the stage gain to a1, and cblock for the dc block of the port.\n"
    append deck "* the loop holds n1 near vlevel, so rload carries little dc current.\n"
    append deck "vlevel level 0 [dict get $point vn1]\nvinput reference 0 [dict get $point vgs1]\n"
    append deck "rload n1 level [format %.6g $load] noisy=0\n"
    append deck "eloop drive reference n1 level [expr {double($a0) / $a1}]\nrloop drive n3 $ro3 noisy=0\n"
    append deck "vsource source 0 dc 0 ac 1\nrsource source port $rs\ncblock port in 1\n"
    append deck ".control\n$control.endc\n.end\n"
}

proc acline {freq} {
    format "ac lin 1 %g %g\n" $freq $freq
}

# noise power of each element of a noise1 print, and of its parts
proc noises {file {required {onoise_spectrum onoise_rsource}}} {
    if {![file exists $file]} {
        error "noise_study: no output $file"
    }
    set f [open $file r]
    set lines [split [string trim [read $f]] \n]
    close $f
    set pairs {}
    foreach line $lines {
        if {![regexp {^(\S.*?)\s*=\s*(\S+)$} $line -> name value] || ![ketch::table::isnumber $value]} {
            error "noise_study: $file: unparsed line '$line'"
        }
        lappend pairs $name $value
    }
    set names [lsort -unique [dict keys $pairs]]
    foreach name $required {
        if {$name ni $names} {
            error "noise_study: $file has no $name"
        }
    }
    # a part prints as its element's name and a suffix, and some parts print twice under one name, so their powers add
    set totals [lsearch -all -inline -glob $names onoise_*]
    set totals [lsearch -all -inline -not -exact $totals onoise_spectrum]
    foreach name $totals {
        foreach other $totals {
            if {[string first $other $name] == 0 && [string index $name [string length $other]] in {_ " "}} {
                set totals [lsearch -all -inline -not -exact $totals $name]
                break
            }
        }
    }
    set elements [dict create]
    foreach {name value} $pairs {
        foreach total $totals {
            set element [string range $total 7 end]
            if {$name eq $total} {
                dict set elements $element total [expr {$value * $value}]
            } elseif {[string first $total $name] == 0 && [string index $name [string length $total]] in {_ " "}} {
                set part [string range $name [string length $total]+1 end]
                set sum [expr {[dict exists $elements $element parts $part] ? [dict get $elements $element parts $part] : 0.0}]
                dict set elements $element parts $part [expr {$sum + $value * $value}]
            }
        }
    }
    list [expr {[dict get $pairs onoise_spectrum] ** 2}] $elements
}

# the load of n1 for a stage gain of a1, with 1 / gain taken as linear in 1 / load between two runs
proc solveload {first second} {
    global a1
    lassign $first load1 gain1
    lassign $second load2 gain2
    set slope [expr {(1.0 / $gain1 - 1.0 / $gain2) / (1.0 / $load1 - 1.0 / $load2)}]
    set intercept [expr {1.0 / $gain1 - $slope / $load1}]
    if {$slope <= 0 || 1.0 / $a1 <= $intercept} {
        error "noise_study: no load of n1 gives a stage gain of $a1 (gains $gain1 at $load1 ohm, $gain2 at $load2 ohm)"
    }
    expr {$slope / (1.0 / $a1 - $intercept)}
}

# drain noise densities of M1 and M2 as the sizing holds them
proc model {point} {
    dict create M1 [dict create sid [dict get $point sid1] sfl [dict get $point sfl1]] \
        M2 [dict create sid [dict get $point sid2] sfl [dict get $point sfl2]]
}

# model terms of F - 1 by device, from the predicted figures
proc predicted {corner freq} {
    global o figures rs
    set point [dict get $figures $corner]
    set rf [dict get $figures rf]
    set rb [expr {[dict get $figures reuse] ? [dict get $o -rb] : Inf}]
    set signal [dict get $point gm_signal]
    set shunt [expr {1.0 + double($rs) / $rf}]
    set reactive [expr {2.0 * $ketch::core::pi * $freq * [dict get $point cin] * $rs}]
    set drain [expr {1.0 / ($signal * $signal * $rs) * ($shunt * $shunt + $reactive * $reactive)}]
    set devices [model $point]
    set terms [dict create M1 [expr {$drain * [ketch::core::equivalent [list [dict get $devices M1]] $freq]}] \
        M2 [expr {$drain * [ketch::core::equivalent [list [dict get $devices M2]] $freq]}] \
        M2R 0.0 RF [expr {double($rs) / $rf}] CC 0.0 RB [expr {double($rs) / $rb}]]
    set factor [ketch::core::noise_factor $rs $rf 1.0 $signal [ketch::core::equivalent [dict values $devices] $freq] \
        [dict get $point cin] $freq $rb]
    set sum [expr {1.0 + [tcl::mathop::+ {*}[dict values $terms]]}]
    if {abs($sum / $factor - 1.0) > 1e-9} {
        error "noise_study: model terms sum to $sum, the noise model gives $factor"
    }
    return $terms
}

# stage gain at two loads near the one that the predicted figures ask for
set runs {}
foreach corner $corners {
    set point [dict get $figures $corner]
    set signal [dict get $point gm_signal]
    set estimate [expr {1.0 / ($signal * (1.0 / $a1 - 1.0 / [dict get $point gain_unloaded]))}]
    if {$estimate <= 0} {
        error "noise_study: the predicted unloaded gain at $corner is under a1 = $a1"
    }
    foreach k {1 2} load [list $estimate [expr {1.25 * $estimate}]] {
        set control "[acline $calibration]let gain = mag(v(n1) / v(in))\nprint gain > gain.txt\n"
        lappend runs [list load-$corner-$k [bench "stage-1 load, $corner" $corner $load $control] gain.txt]
        dict set loads $corner $k $load
    }
}
set folders [ketch::spice::batch noise-load $runs]
foreach run $runs folder $folders {
    regexp {^load-(.*)-([12])$} [lindex $run 0] -> corner k
    set gain [dict get [ketch::spice::values [file join $folder gain.txt] gain] gain]
    dict set loads $corner $k [list [dict get $loads $corner $k] $gain]
}
foreach corner $corners {
    dict set loads $corner [solveload [dict get $loads $corner 1] [dict get $loads $corner 2]]
}

# noise, gains, input and bias at each corner and frequency
set gate2 [dict get $devices M2 g]
set current1 "@n.xm1.n[dict get $devices M1 model]\[ids\]"
set runs {}
foreach corner $corners {
    foreach freq $frequencies {
        set control "op\nlet vin = v(in)\nlet vn1 = v(n1)\nlet vg2 = v($gate2)\nlet i1 = $current1\n"
        append control "print vin vn1 vg2 i1 > bias.txt\n"
        append control "[acline $calibration]let stage = mag(v(n1) / v(in))\nlet loop = mag(v(drive) / v(in))\n"
        append control "print stage loop > loop.txt\n[acline $freq]let zin = v(in) / -i(vsource)\n"
        append control "let zre = real(zin)\nlet zim = imag(zin)\nprint zre zim > input.txt\n"
        append control [format "noise v(n1) vsource lin 1 %g %g 1\nprint all > noise.txt\n" $freq $freq]
        set ghz [format %g [expr {$freq / 1e9}]]
        set title "stage-1 noise in the loop, $corner at $ghz GHz"
        lappend runs [list noise-$corner-${ghz}ghz [bench $title $corner [dict get $loads $corner] $control] \
            {bias.txt loop.txt input.txt noise.txt}]
    }
}
set folders [ketch::spice::batch noise $runs]
foreach run $runs folder $folders {
    dict set outputs [lindex $run 0] $folder
}
foreach corner $corners {
    set name noise-$corner-[format %g [expr {[lindex $frequencies 0] / 1e9}]]ghz
    dict set bias $corner [ketch::spice::values [file join [dict get $outputs $name] bias.txt] {vin vn1 vg2 i1}]
}

# input admittance and transconductance of stage 1 with n1 held at the loop's bias,
# which the channel noise is referred through
set runs {}
foreach corner $corners {
    foreach freq $frequencies {
        set ghz [format %g [expr {$freq / 1e9}]]
        set deck [stage "stage 1 with n1 held, $corner at $ghz GHz" $corner]
        append deck "* the ideal parts of the loop, with drive held at its dc level\n"
        append deck "vdrive drive 0 [dict get $bias $corner vin]\nrloop drive n3 $ro3 noisy=0\n"
        append deck "vdrain n1 0 [dict get $bias $corner vn1]\nvin in 0 dc [dict get $bias $corner vin] ac 1\n"
        append deck ".control\n[acline $freq]let yin = -i(vin)\nlet yre = real(yin)\nlet yim = imag(yin)\n"
        append deck "let gm = mag(i(vdrain))\nprint yre yim gm > held.txt\n.endc\n.end\n"
        lappend runs [list held-$corner-${ghz}ghz $deck held.txt]
    }
}

# drain noise current of M1 and M2 alone at the loop's bias
set top [lindex [dict get $o -band] 1]
foreach corner $corners {
    lassign [dict get $conditions $corner] mos - - vdd temp
    set deck "* channel noise of M1 and M2 alone, $corner\n[ketch::spice::models $mos]\n.option threads=1\n.temp $temp\n"
    append deck "vsupply vdd 0 $vdd\n"
    set control ".control\nop\n"
    foreach k {1 2} name {M1 M2} gate [list [dict get $bias $corner vin] [dict get $bias $corner vg2]] {
        set device [dict get $devices $name]
        set map [list [dict get $device d] drain$k [dict get $device g] gate$k]
        append deck "[ketch::spice::instance $name $device $map]\nvgate$k gate$k 0 dc $gate ac 1\n"
        append deck "vdrain$k drain$k 0 [dict get $bias $corner vn1]\nhsense$k sense$k 0 vdrain$k 1\n"
        append control "let gm$k = @n.x[string tolower $name].n[dict get $device model]\[gm\]\n"
    }
    append control "print gm1 gm2 > gm.txt\n"
    foreach k {1 2} {
        append control [format "noise v(sense$k) vgate$k lin 1 %g %g 1\nprint all > drain$k.txt\n" $top $top]
    }
    lappend runs [list channel-$corner "$deck$control.endc\n.end\n" {gm.txt drain1.txt drain2.txt}]
}
set folders [ketch::spice::batch noise-held $runs]
foreach run $runs folder $folders {
    dict set outputs [lindex $run 0] $folder
}

# gamma as S_id / (4 k T gm), from the channel part of the drain noise alone
set alone {}
foreach corner $corners {
    set folder [dict get $outputs channel-$corner]
    set temp [lindex [dict get $conditions $corner] 4]
    set gm [ketch::spice::values [file join $folder gm.txt] {gm1 gm2}]
    foreach k {1 2} name {M1 M2} {
        lassign [noises [file join $folder drain$k.txt] onoise_spectrum] total elements
        set device [dict get $devices $name]
        set element n.x[string tolower $name].n[dict get $device model]
        if {![dict exists $elements $element parts idid]} {
            error "noise_study: channel-$corner: no channel noise of $name"
        }
        set transconductance [expr {abs([dict get $gm gm$k])}]
        set current [expr {[dict get $elements $element parts idid] / (4.0 * 1.380649e-23 * ($temp + 273.15))}]
        dict set channel $corner $name $current
        dict set gammas $corner $name [expr {$current / $transconductance}]
        lappend alone [format "%-7s %-6s %9.2f %9.2f %7.3f" $corner $name [expr {[dict get $figures $corner gm$k] * 1e3}] \
            [expr {$transconductance * 1e3}] [dict get $gammas $corner $name]]
    }
}

# the cell device that a noisy element belongs to
set owners [dict create rsource source]
dict for {name device} $devices {
    dict set owners x[string tolower $name] $name
}
proc owner {element} {
    global owners
    set parts [split $element .]
    set top [expr {[llength $parts] > 1 ? [lindex $parts 1] : [lindex $parts 0]}]
    if {![dict exists $owners $top]} {
        error "noise_study: noise from $element, which belongs to no device of the cell"
    }
    dict get $owners $top
}

proc label {corner freq} {
    format "%-7s %6.3f" $corner [expr {$freq / 1e9}]
}

set names [dict keys $devices]
set transistors [lmap name $names {expr {[string match sg13_* [dict get $devices $name model]] ? $name : [continue]}}]
set sources {channel idid "induced gate" igig "gate resistance" rgate flicker flicker}
puts [format "%-7s %6s %9s %9s %7s %7s %7s %7s %7s %6s %6s %6s" corner GHz "NF model" "NF sim" "F model" "F sim" \
    "Re Zin" "Rp in" "C in" stage loop I1]
set shares {}
set parts {}
set referred {}
foreach corner $corners {
    foreach freq $frequencies {
        set name noise-$corner-[format %g [expr {$freq / 1e9}]]ghz
        set folder [dict get $outputs $name]
        set gains [ketch::spice::values [file join $folder loop.txt] {stage loop}]
        set input [ketch::spice::values [file join $folder input.txt] {zre zim}]
        lassign [noises [file join $folder noise.txt]] total elements
        set power [dict create]
        set split [dict create]
        dict for {element noise} $elements {
            set device [owner $element]
            dict set power $device [expr {([dict exists $power $device] ? [dict get $power $device] : 0.0) + [dict get $noise total]}]
            dict set split $device [dict get $noise parts]
        }
        foreach device [concat source $names] {
            if {![dict exists $power $device]} {
                error "noise_study: $name: no noise of $device"
            }
        }
        set source [dict get $power source]
        set factor [expr {$total / $source}]
        set terms [predicted $corner $freq]
        set model [expr {1.0 + [tcl::mathop::+ {*}[dict values $terms]]}]

        set zre [dict get $input zre]
        set zim [dict get $input zim]
        set magnitude [expr {$zre * $zre + $zim * $zim}]
        set cin [expr {-$zim / $magnitude / (2.0 * $ketch::core::pi * $freq)}]
        puts [format "%s %9.3f %9.3f %7.4f %7.4f %7.2f %7.2f %7.1f %6.3f %6.2f %6.3f" [label $corner $freq] \
            [ketch::core::db2 $model] [ketch::core::db2 $factor] $model $factor $zre [expr {$magnitude / $zre}] \
            [expr {$cin * 1e15}] [dict get $gains stage] [dict get $gains loop] [expr {[dict get $bias $corner i1] * 1e3}]]

        set line "[label $corner $freq] sim  "
        set row "[label $corner $freq] model"
        foreach device $names {
            append line [format " %8.5f" [expr {[dict get $power $device] / $source}]]
            append row [format " %8.5f" [dict get $terms $device]]
        }
        lappend shares $line $row

        # channel term of the model against the same term built from the bench's own figures
        set held [ketch::spice::values [file join [dict get $outputs held-$corner-[format %g [expr {$freq / 1e9}]]ghz] held.txt] {yre yim gm}]
        set point [dict get $figures $corner]
        set omega [expr {2.0 * $ketch::core::pi * $freq}]
        set rf [dict get $figures rf]
        set shunt [expr {1.0 + $rs * [dict get $held yre]}]
        set bracket [expr {$shunt ** 2 + ($rs * [dict get $held yim]) ** 2}]
        foreach device {M1 M2} {
            lappend referred [format "%s %-5s %6.3f %6.3f %7.2f %7.2f %7.4f %7.4f %6.0f %6.0f %7.4f %7.4f %7.4f" \
                [label $corner $freq] $device \
                [expr {[ketch::core::equivalent [list [dict get [model $point] $device]] $freq] / [dict get $point [string tolower gm[string index $device 1]]]}] \
                [dict get $gammas $corner $device] \
                [expr {[dict get $point gm_signal] * 1e3}] [expr {[dict get $held gm] * 1e3}] \
                [expr {1.0 + double($rs) / $rf}] $shunt \
                [expr {[dict get $point cin] * 1e15}] [expr {[dict get $held yim] / $omega * 1e15}] [dict get $terms $device] \
                [expr {[dict get $channel $corner $device] * $bracket / ([dict get $held gm] ** 2 * $rs)}] \
                [expr {[dict get $split $device idid] / $source}]]
        }

        foreach device $transistors {
            set line "[label $corner $freq] [format %-5s $device]"
            set rest [dict get $power $device]
            foreach {label key} $sources {
                set value [expr {[dict exists $split $device $key] ? [dict get $split $device $key] : 0.0}]
                set rest [expr {$rest - $value}]
                append line [format " %15.4f" [expr {$value / $source}]]
            }
            lappend parts [append line [format " %15.4f" [expr {$rest / $source}]]]
        }
    }
}
puts "stage and loop gain at [format %g [expr {$calibration / 1e9}]] GHz, Re Zin and Rp in (parallel) in ohm, C in in fF, I1 in mA"
puts ""
puts "F - 1 by device"
puts [format "%-7s %6s %-5s%s" corner GHz "" [join [lmap device $names {format " %8s" $device}] ""]]
puts [join $shares \n]
puts ""
puts "F - 1 by noise source"
puts [format "%-7s %6s %-5s%s" corner GHz "" [join [lmap {label key} [concat $sources {other {}}] {format " %15s" $label}] ""]]
puts [join $parts \n]

puts ""
puts "channel term of F - 1, the model's against one built from PSP's gamma and from G, 1 + Rs Re Y and C with n1 held"
puts [format "%-7s %6s %-5s %6s %6s %7s %7s %7s %7s %6s %6s %7s %7s %7s" corner GHz "" gamma PSP "G mS" bench \
    shunt bench "C fF" bench model built sim]
puts [join $referred \n]
puts ""
puts [format "channel noise at %g GHz, alone at the loop's bias" [expr {$top / 1e9}]]
puts [format "%-7s %-6s %9s %9s %7s" corner device "gm model" "gm sim" gamma]
puts [join $alone \n]
