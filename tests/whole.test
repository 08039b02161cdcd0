package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ketch

set env(KETCH_BUILD) [ketch::rundir test-whole]
file delete -force $env(KETCH_BUILD)
set cases [file join $root tests cases whole]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc readfile {file} {
    set f [open $file r]
    set text [read $f]
    close $f
    return $text
}

proc writefile {file text} {
    set f [open $file w]
    puts -nonewline $f $text
    close $f
    return $file
}

# the measured value against the predicted one, as a ratio either way
proc factor {label measured predicted limit} {
    if {$measured <= 0 || $predicted <= 0} {
        return [list [format "%s: measured %.6g, predicted %.6g, not both above zero" $label $measured $predicted]]
    }
    set ratio [expr {max($measured / $predicted, $predicted / $measured)}]
    if {$ratio <= $limit} {
        return {}
    }
    list [format "%s: measured %.6g, predicted %.6g, %.3g times apart (limit %g)" $label $measured $predicted $ratio $limit]
}

# the design as design/lna.tcl makes it, sized and emitted once on first use
proc sized {} {
    if {[info exists ::sizing]} {
        if {[lindex $::sizing 0] ne "ok"} {
            error [lindex $::sizing 1]
        }
        return
    }
    rename ketch::say ::loud
    proc ketch::say {text} {}
    try {
        ketch::db reset
        ketch::lna core -rs 50 -band {300e6 3e9} -vdd 1.2 -ibudget 8e-3 -gain 15
        ketch::emit
        set ::sizing ok
    } on error message {
        set ::sizing [list failed "sizing or emit failed: $message"]
        error [lindex $::sizing 1]
    } finally {
        rename ketch::say {}
        rename ::loud ketch::say
    }
}

proc design {args} {
    sized
    ketch::db get {*}$args
}

proc bias {} {
    design bias predict
}

# the whole core sized again around the saved stage 1 with options changed
proc rewhole {args} {
    set o [dict merge [design core options] $args]
    set stage1 [design core predict]
    set sizes [ketch::core::whole $o $stage1 [bias]]
    dict create o $o sizes $sizes forecast [ketch::core::forecast $o $stage1 $sizes [bias]]
}

# sizing refusals

test whole-margin-1 {headers at a low gm/ID leave P3 and P4 short at ss, and P4, the shorter, is named} -body {
    set run [rewhole -gmid_h 6]
    set margins [dict get $run forecast mos_ss margins]
    list [expr {[dict get $margins P4] < [dict get $margins P3]}] [expr {[dict get $margins P3] < 0.05}] \
        [catch {ketch::core::saturation [dict get $run o] [dict get $run forecast]} message] $message
} -result {1 1 1 {ketch::lna core: P4 saturation margin 27 mV at mos_ss is under 50 mV}}

test whole-margin-5 {a larger R2 as well puts P3 below P4 and alone short, and P3 is named} -body {
    set run [rewhole -gmid_h 6 -a2 3 -s11_max 0]
    set margins [dict get $run forecast mos_ss margins]
    list [expr {[dict get $margins P3] < [dict get $margins P4]}] [expr {[dict get $margins P4] < 0.05}] \
        [catch {ketch::core::saturation [dict get $run o] [dict get $run forecast]} message] $message
} -result {1 0 1 {ketch::lna core: P3 saturation margin -98 mV at mos_ss is under 50 mV}}

test whole-margin-2 {a bound just above the least margin at ss names its device, M2, and one just below passes} -body {
    set o [design core options]
    set forecast [design core predict forecast]
    set least [tcl::mathfunc::min {*}[dict values [dict get $forecast mos_ss margins]]]
    set result [list [expr {[dict get $forecast mos_ss margins M2] == $least}]]
    foreach margin [list [expr {$least - 1e-4}] [expr {$least + 1e-4}]] {
        dict set o -margin $margin
        lappend result [catch {ketch::core::saturation $o $forecast} message] $message
    }
    set result
} -match glob -result {1 0 {} 1 {ketch::lna core: M2 saturation margin 129 mV at mos_ss is under 129 mV}}

# margins of the sized core with two of them replaced
proc margins {corner changes} {
    set forecast [design core predict forecast]
    foreach {device margin} $changes {
        dict set forecast $corner margins $device $margin
    }
    return $forecast
}

test whole-margin-3 {of two devices short at ss, the one with less margin is named, in both orders} -body {
    set o [design core options]
    set result {}
    foreach changes {{P3 0.03 M3 0.04} {P3 0.04 M3 0.03} {M3 0.04 P3 0.03} {M3 0.03 P3 0.04}} {
        catch {ketch::core::saturation $o [margins mos_ss $changes]} message
        lappend result [lindex $message 2]
    }
    set result
} -result {P3 M3 P3 M3}

test whole-margin-4 {a margin short at tt alone is not refused, because the bound holds at ss} -body {
    ketch::core::saturation [design core options] [margins mos_tt {P3 0.01 M3 0.02}]
} -result {}

# the supply current at 1.2 V of every corner, and the greatest of them
proc greatest {idd} {
    set worst ""
    dict for {corner supplies} $idd {
        set current [dict get $supplies 1.2]
        if {$worst eq "" || $current > $most} {
            set worst $corner
            set most $current
        }
    }
    list $worst $most
}

test whole-idd-1 {the supply current bound just under and just over the greatest corner at 1.2 V} -body {
    set o [design core options]
    set stage1 [design core predict]
    set sizes [design core predict whole]
    lassign [greatest [design core predict idd_corners]] worst most
    dict set o -idd_max [expr {$most * 1.0001}]
    set result [list [dict keys [ketch::core::currents $o $stage1 $sizes [bias]]]]
    dict set o -idd_max [expr {$most * 0.9999}]
    lappend result [catch {ketch::core::currents $o $stage1 $sizes [bias]} message] \
        [string match "ketch::lna core: supply current [format %.3f [expr {$most * 1e3}]] mA at $worst and 1.2 V is over * mA (-idd_max)" $message]
} -result {{tt ss ff hot} 1 1}

# the bias block's own current raised at one corner makes that corner draw the most
proc raised {bias corner amount} {
    dict set bias $corner 1.2 own [expr {[dict get $bias $corner 1.2 own] + $amount}]
    return $bias
}

test whole-idd-2 {a hot corner that draws the most is refused at hot} -body {
    set o [design core options]
    set stage1 [design core predict]
    set sizes [design core predict whole]
    set bias [raised [bias] hot 2e-3]
    lassign [greatest [ketch::core::currents [dict replace $o -idd_max 1.0] $stage1 $sizes $bias]] worst most
    dict set o -idd_max [expr {$most * 0.9999}]
    list $worst [catch {ketch::core::currents $o $stage1 $sizes $bias} message] $message
} -match glob -result {hot 1 {ketch::lna core: supply current * mA at hot and 1.2 V is over * mA (-idd_max)}}

test whole-idd-4 {with two corners over the bound, the one that draws more is named, in both orders} -body {
    set o [design core options]
    set stage1 [design core predict]
    set sizes [design core predict whole]
    set idd [design core predict idd_corners]
    set most [lindex [greatest $idd] 1]
    dict set o -idd_max $most
    set result {}
    foreach {slow fast} {1.0e-3 1.1e-3 1.1e-3 1.0e-3} {
        set bias [raised [raised [bias] ss [expr {$most - [dict get $idd ss 1.2] + $slow}]] ff [expr {$most - [dict get $idd ff 1.2] + $fast}]]
        catch {ketch::core::currents $o $stage1 $sizes $bias} message
        lappend result [lindex $message 7]
    }
    set result
} -result {ff ss}

# 4 mA in stage 1, 0.2 and 0.1 mA in the two references, 0.6, 0.4 and 0.7 mA in stages 2 and 3
# and M5, and 0.05 mA of the bias block's own: 6.05 mA
test whole-idd-3 {the supply current of an operating point against a hand figure} -body {
    set op [dict create ipb 0.2e-3 iph 0.1e-3 own 0.05e-3 M1 {id 9} M2 {id 4e-3} P3 {id 0.6e-3} P4 {id 0.4e-3} \
        M3 {id 9} M4 {id 9} M5 {id 0.7e-3} PHR {id 9} M2R {id 9}]
    near [ketch::core::supply $op] 6.05e-3 1e-12
} -result 1

test whole-idd-5 {every corner carries its current at 1.2 V and at its own supply} -body {
    set idd [design core predict idd_corners]
    lmap corner [dict keys $idd] {list $corner [dict keys [dict get $idd $corner]]}
} -result {{tt 1.2} {ss {1.14 1.2}} {ff {1.2 1.26}} {hot {1.14 1.2}}}

test whole-iph-1 {stage currents that are not whole multiples of -iph are refused, just past and just inside} -body {
    set o [design core options]
    set stage1 [design core predict]
    set result {}
    foreach {option value} {-i2 0.6000015e-3 -i3 0.4000015e-3 -i2 0.6000005e-3 -i3 0.4000005e-3 -i2 0.7e-3} {
        set trial [dict replace $o $option $value]
        if {[catch {ketch::core::later $trial $stage1} message]} {
            lappend result $message
        } else {
            lappend result [expr {[dict get $message ngp3] / [dict get $message ngh]}] [expr {[dict get $message ngp4] / [dict get $message ngh]}]
        }
    }
    set result
} -result {{ketch::lna core: stage currents 0.6 and 0.4 mA are not whole multiples of the header reference 0.1 mA (-iph)} {ketch::lna core: stage currents 0.6 and 0.4 mA are not whole multiples of the header reference 0.1 mA (-iph)} 6 4 6 4 7 4}

test whole-iph-2 {a stage-3 current of 0.45 mA on a 0.1 mA reference is refused} -body {
    ketch::core::later [dict replace [design core options] -i3 0.45e-3] [design core predict]
} -returnCodes error -result {ketch::lna core: stage currents 0.6 and 0.45 mA are not whole multiples of the header reference 0.1 mA (-iph)}

# R3 is found with the middle CF code, so the two resistances are read there; the drawn R3 is rounded
# to 0.01 um, about 0.6% of its value, which is what the 5% allows
test whole-r3-1 {R3 puts the input resistance at the lower edge as far below Rs at ff as above it at ss} -body {
    set o [design core options]
    set stage1 [design core predict]
    set sizes [design core predict whole]
    set rin {}
    foreach corner {ss ff} {
        set zin [dict get [ketch::core::predict $o $stage1 $sizes [bias] $corner 4 300e6] 300e6 zin]
        lappend rin [lindex $zin 0]
    }
    lassign $rin slow fast
    list [expr {$slow > 50.0}] [expr {$fast < 50.0}] [near [expr {$slow - 50.0}] [expr {50.0 - $fast}] 0.05]
} -result {1 1 1}

# the greatest gain at ss that R5 can give, read from the refusal of an unreachable one
test whole-gain-1 {a gain margin past what the longest R5 gives is refused and the figure named, one just under it passes} -body {
    catch {rewhole -gain_margin 40} message
    if {![regexp {^ketch::lna core: -gain 15 dB with -gain_margin 40 dB asks for 55.00 dB at ss, and the longest R5 \(\S+ ohm, which leaves M5 0.3 V at tt\) gives (\S+) dB$} $message -> reach]} {
        error "unexpected refusal: $message"
    }
    set result {}
    foreach step {0.05 -0.05} {
        set margin [expr {$reach - 15 + $step}]
        if {[catch {rewhole -gain_margin $margin} run]} {
            lappend result [string match "ketch::lna core: -gain 15 dB with -gain_margin * dB asks for *" $run]
        } else {
            set gains [dict get $run forecast mos_ss gain_db]
            lappend result [expr {[tcl::mathfunc::min {*}[dict values $gains]] >= 15 + $margin - 0.01}]
        }
    }
    set result
} -result {1 1}

# what the shortest R5 gives, read from the sized core at a low target
proc shortrun {gain} {
    set said {}
    rename ketch::say ::quiet
    proc ketch::say {text} {lappend ::said $text}
    set ::said {}
    try {
        set run [rewhole -gain $gain -gain_margin 0]
    } finally {
        rename ketch::say {}
        rename ::quiet ketch::say
    }
    list $run $::said
}

test whole-gain-2 {a target under what the shortest R5 gives takes that R5 and says so, one just above it does not} -body {
    lassign [shortrun 0.5] run said
    set floor [tcl::mathfunc::min {*}[dict values [dict get $run forecast mos_ss gain_db]]]
    set shortest [ketch::core::shortest 4.0 res_typ 27]
    set result [list [dict get $run sizes r5_shortest] [expr {abs([dict get $run sizes r5] - $shortest) < 1e-9}] \
        [llength [lsearch -all -glob $said "R5 is the shortest that is drawn*above -gain 0.5 dB*"]]]
    lassign [shortrun [expr {$floor + 0.05}]] run said
    lappend result [dict get $run sizes r5_shortest] [expr {[dict get $run sizes r5] > $shortest}] [llength $said]
} -result {1 1 1 0 1 0}

# helpers against hand figures

# rppd at res_typ and 27 C: rsh 260 ohm, rend 35.0007 ohm um, dw 0.012 um;
# 10 um by 1 um is 260 * 10 / 1.012 + 2 * 35.0007 = 2639.1714 ohm
test whole-rppd-1 {rppd_value of 10 um by 1 um against the hand figure} -body {
    near [ketch::core::rppd_value 10 1 res_typ 27] 2639.1714 1e-6
} -result 1

test whole-rppd-2 {rppd_length of that value gives 10 um back, and RF of 500 ohm 1.67 um} -body {
    list [ketch::core::rppd_length 2639.1714 1 res_typ 27] [ketch::core::rppd_length 500 1 res_typ 27]
} -result {10.0 1.67}

test whole-rppd-3 {rppd_value at the length that rppd_length gives is within the 0.01 um rounding} -body {
    set result {}
    foreach {value width} {266.3 1 332.9 2 255.7 4 10e3 0.5} {
        set length [ketch::core::rppd_length $value $width res_typ 27]
        set step [expr {[ketch::core::rppd_value [expr {$length + 0.01}] $width res_typ 27] - [ketch::core::rppd_value $length $width res_typ 27]}]
        lappend result [expr {abs([ketch::core::rppd_value $length $width res_typ 27] - $value) <= 0.5 * $step + 1e-9}]
    }
    set result
} -result {1 1 1 1}

# cap_cmim at cap_typ: ca 1.5 fF/um2, cp 0.04 fF/um; 2.26 um is 1.5 * 5.1076 + 4 * 0.04 * 2.26 = 8.0230 fF
test whole-cmim-1 {cmim_value of a 2.26 um plate against the hand figure, and cmim_side back} -body {
    set value [ketch::core::cmim_value 2.26 cap_typ]
    list [near $value 8.0230e-15 1e-4] [ketch::core::cmim_side $value cap_typ] [ketch::core::cmim_side 8e-15 cap_typ]
} -result {1 2.26 2.26}

# a 4 um finger at L 0.52 um: cgg_w 5.9548 fF/um / 0.52 um * 2 um * 4 um = 91.61 fF;
# 5 / (2 pi 300 MHz 266.3 ohm) = 9.961 pF, 108.7 fingers, so 110
test whole-decap-1 {decap for R2 of 266.3 ohm against the hand figure} -body {
    set cap [ketch::core::decap [design core options] 266.3]
    list [dict get $cap ng] [near [dict get $cap c] 10.0773e-12 1e-3]
} -result {110 1}

test whole-decap-2 {the decoupling meets -decap / (2 pi f R) and a pair of fingers fewer would not} -body {
    set o [design core options]
    set result {}
    foreach resistance {100 266.3 332.9 1000} {
        set cap [ketch::core::decap $o $resistance]
        set target [expr {5.0 / (2 * 3.141592653589793 * 300e6 * $resistance)}]
        set c [dict get $cap c]
        set ng [dict get $cap ng]
        lappend result [expr {$c >= $target && $c * ($ng - 2) / $ng < $target && $ng % 2 == 0}]
    }
    set result
} -result {1 1 1 1}

# ceil already gives one pair for any capacitance above zero, so the floor acts at zero alone
test whole-decap-3 {a resistance that asks for no decoupling still gets two fingers, as a large one does} -body {
    list [dict get [ketch::core::decap [design core options] Inf] ng] [dict get [ketch::core::decap [design core options] 1e9] ng]
} -result {2 2}

test whole-solve-1 {solve on a rising figure: value squared reaches 25 at 5} -body {
    near [ketch::core::solve {expr {$value * $value}} 1.0 100.0 25.0 "square"] 5.0 1e-4
} -result 1

test whole-solve-2 {solve on a falling figure: 100 over the value reaches 20 at 5} -body {
    near [ketch::core::solve {expr {100.0 / $value}} 1.0 100.0 20.0 "ratio"] 5.0 1e-4
} -result 1

test whole-solve-3 {a target above the range is refused, naming the figure, its range and the target} -body {
    ketch::core::solve {expr {$value * $value}} 1.0 100.0 2e4 "square of the value"
} -returnCodes error -result {ketch::lna core: square of the value cannot be met between 1 and 100 (1 to 1e+04 against 2e+04)}

test whole-solve-4 {a target below the range of a falling figure is refused} -body {
    ketch::core::solve {expr {100.0 / $value}} 1.0 100.0 0.5 "ratio"
} -returnCodes error -result {ketch::lna core: ratio cannot be met between 1 and 100 (100 to 1 against 0.5)}

# F = 2 with later shares summing to 0.25: 10 log10(2 / 1.75) = 0.57992 dB; the early shares,
# M2R's among them, are left out however large
test whole-later-1 {the later-stage noise of a made-up point with one share of each kind} -body {
    set made [dict create nf_db [expr {10.0 * log10(2.0)}] noise [dict create \
        M1.id 0.3 M1.fl 0.05 M1.rg 0.02 M2.id 0.2 M2.fl 0.1 M2R.id 0.04 RF.n 0.01 RB.n 0.005 \
        M3.id 0.05 M3.fl 0.01 M3.rg 0.01 M4.id 0.03 M4.fl 0.01 M5.id 0.04 M5.rg 0.01 \
        P3.id 0.02 P3.fl 0.005 P4.id 0.02 P4.fl 0.005 R2.n 0.01 R3.n 0.01 R5.n 0.02]]
    near [ketch::core::later_noise $made] 0.579919 1e-5
} -result 1

# the elements of the sized network at ss with CF code 3, by name
proc elements {} {
    set o [design core options]
    set op [ketch::core::operate $o [design core predict] [design core predict whole] [bias] ss]
    set result {}
    foreach element [ketch::core::network $o [design core predict whole] $op 3] {
        dict set result [lindex $element 1] $element
    }
    list $op $result
}

# each device's drain noise and flicker between its own drain and source, its drain junction from
# the drain, its gate resistance from the net that drives it, with the table's figures at its own point
test whole-network-1 {each device's noise, flicker, junction and gate resistance on its own nodes} -body {
    lassign [elements] op elements
    set o [design core options]
    set wrong {}
    foreach {name drain gate source junction} [list M1 n1 in 0 [dict get $o -cdb_n] M2 n1 g2 0 [dict get $o -cdb_p] \
            M2R pb pb 0 [dict get $o -cdb_p] M3 n2 n1 0 [dict get $o -cdb_n] M4 n3 n2 0 [dict get $o -cdb_n] M5 out n2 0 [dict get $o -cdb_n]] {
        set d [dict get $op $name]
        set gi [string map {. _} $name]_gate
        foreach {element expected} [list \
                $name.id [list noise $name.id $drain $source [dict get $d sid]] \
                $name.flicker [list flicker $name.flicker $drain $source [dict get $d sfl]] \
                $name.db [list c $name.db $drain 0 [expr {$junction * [dict get $d width]}]] \
                $name.rg [list g $name.rg $gate $gi [expr {1.0 / [dict get $d rg]}]] \
                $name.gm [list gm $name.gm $drain $source $gi $source [dict get $d gm]] \
                $name.cm [list cm $name.cm $drain $source $gi $source [expr {[dict get $d cgd] - [dict get $d cdg]}]]] {
            if {![dict exists $elements $element]} {
                lappend wrong "$element missing"
                continue
            }
            set have [dict get $elements $element]
            if {[lrange $have 0 end-1] ne [lrange $expected 0 end-1] || ![near [lindex $have end] [lindex $expected end] 1e-12]} {
                lappend wrong "$element is '$have', not '$expected'"
            }
        }
    }
    foreach {name node} {P3 h2 P4 h3} {
        set d [dict get $op $name]
        foreach {element expected} [list $name.id [list noise $name.id $node 0 [dict get $d sid]] \
                $name.fl [list flicker $name.fl $node 0 [dict get $d sfl]]] {
            if {![dict exists $elements $element] || [dict get $elements $element] ne $expected} {
                lappend wrong "$element"
            }
        }
    }
    set wrong
} -result {}

# the figures of one device against the table at its operating point, by hand: M3 at ss
test whole-network-2 {M3's drain noise, flicker, transcapacitance and gate resistance from the table at its own point} -body {
    lassign [elements] op elements
    set m3 [dict get $op M3]
    set width [dict get $m3 width]
    set looked [ketch::table lookup sg13_lv_nmos mos_ss -L 0.13 -vds [dict get $m3 vds] -gmid [dict get $m3 gmid]]
    list [near [dict get $m3 sid] [expr {[dict get $looked sid_w] * $width}] 1e-9] \
        [near [dict get $m3 sfl] [expr {[dict get $looked sfl_w] * $width}] 1e-9] \
        [near [dict get $m3 cdg] [expr {[dict get $looked cdg_w] * $width}] 1e-9] \
        [near [dict get $m3 rg] [expr {[dict get $looked rgw] / $width}] 1e-9] \
        [expr {$width == 28.0}]
} -result {1 1 1 1 1}

test whole-worst-1 {worst picks the least and the greatest over frequencies, unequal values in both orders} -body {
    set rising {3e8 {s11_db -20} 1e9 {s11_db -15} 3e9 {s11_db -12}}
    set falling {3e8 {s11_db -12} 1e9 {s11_db -15} 3e9 {s11_db -20}}
    list [ketch::core::worst $rising s11_db max] [ketch::core::worst $falling s11_db max] \
        [ketch::core::worst $rising s11_db min] [ketch::core::worst $falling s11_db min]
} -result {-12 -12 -20 -20}

# the CF pick in whole, with the searches held at the sized R3 and R5 and S11 of each code given
# the searches of whole held at the sized R3 and R5, and predict replaced by script, while whole runs
proc held {script body} {
    set ::held $script
    rename ketch::core::solve ::realsolve
    rename ketch::core::predict ::realpredict
    rename ketch::core::slowgain ::realslowgain
    proc ketch::core::solve {script low high target what} {
        dict get [design core predict whole] [expr {[string match "R3*" $what] ? "r3" : "r5"}]
    }
    set ::gains {-Inf Inf}
    proc ketch::core::slowgain {args} {
        set ::gains [lassign $::gains gain]
        return $gain
    }
    proc ketch::core::predict {o stage1 sizes bias corner code frequencies {op {}}} {
        apply [list {corner code} $::held] $corner $code
    }
    try {
        uplevel 1 $body
    } finally {
        foreach name {solve predict slowgain} {
            rename ketch::core::$name {}
        }
        rename ::realsolve ketch::core::solve
        rename ::realpredict ketch::core::predict
        rename ::realslowgain ketch::core::slowgain
    }
}

# the shortest R5 gives -Inf and the longest Inf, so that whole takes its R5 search, which is held
proc pickcode {s11} {
    set ::given $s11
    held {
        lassign [dict get $::given $corner $code] low high
        dict create 3e8 [dict create s11_db $low gain_db 100] 3e9 [dict create s11_db $high gain_db 100]
    } {
        # the pick is tested apart from the S11 bound, which every made-up code here would pass
        set sizes [ketch::core::whole [dict merge [design core options] {-s11_max 0}] [design core predict] [bias]]
    }
    dict get $sizes cf_code
}

# S11 at each corner and both frequencies from a rule of the code
proc codes {rule} {
    set result {}
    foreach corner {tt ss ff} {
        for {set code 0} {$code < 8} {incr code} {
            dict set result $corner $code [apply [list {code corner} $rule] $code $corner]
        }
    }
    return $result
}

test whole-s11-1 {a bound just under the worst code's predicted S11 names that code, one just over passes} -body {
    sized
    set codes [design core predict whole cf_codes]
    lassign [lindex [lsort -real -decreasing -index 1 $codes] 0] code worst
    set result [list [catch {rewhole -s11_max [expr {$worst - 0.01}]} message] $message]
    lappend result [catch {rewhole -s11_max [expr {$worst + 0.01}]}]
} -match glob -result {1 {ketch::lna core: predicted S11 * dB with CF code 7 is over * dB (-s11_max)} 0}

test whole-s11-2 {of two codes over the bound, the worse is named, in both orders of the codes} -body {
    sized
    set result {}
    foreach rule {{expr {$code == 2 ? -5 : ($code == 5 ? -8 : -20)}} {expr {$code == 5 ? -5 : ($code == 2 ? -8 : -20)}}} {
        set ::rule $rule
        held {
            set value [apply [list code $::rule] $code]
            dict create 3e8 [dict create s11_db $value gain_db 100] 3e9 [dict create s11_db -30 gain_db 100]
        } {
            catch {ketch::core::whole [design core options] [design core predict] [bias]} message
        }
        lappend result [lindex $message 9]
    }
    set result
} -result {2 5}

test whole-cf-1 {the code with the least worst S11 wins, with S11 rising and falling with the code} -body {
    sized
    list [pickcode [codes {list [expr {-20.0 + $code}] -25}]] [pickcode [codes {list -25 [expr {-10.0 - $code}]}]]
} -result {0 7}

test whole-cf-2 {a code good at tt alone loses to one fair at both corners} -body {
    sized
    list [pickcode [codes {
        if {$code == 3} {return [list -30 [expr {$corner eq "tt" ? -30 : -5}]]}
        if {$code == 6} {return {-15 -15}}
        return {-10 -10}
    }]] [pickcode [codes {
        if {$code == 6} {return [list -30 [expr {$corner eq "ss" ? -30 : -5}]]}
        if {$code == 3} {return {-15 -15}}
        return {-10 -10}
    }]]
} -result {6 3}

test whole-cf-6 {a code good at tt and ss but poor at ff loses to one fair at all three} -body {
    sized
    pickcode [codes {
        if {$code == 5} {return [list -30 [expr {$corner eq "ff" ? -5 : -30}]]}
        if {$code == 2} {return {-15 -15}}
        return {-10 -10}
    }]
} -result 2

test whole-cf-3 {a code good at the lower edge alone loses to one fair at both edges} -body {
    sized
    pickcode [codes {
        if {$code == 1} {return {-30 -8}}
        if {$code == 4} {return {-12 -12}}
        return {-10 -10}
    }]
} -result 4

# lsort is stable, so of codes tied on the least worst S11 the lowest code is taken
test whole-cf-4 {of two codes tied on the least worst S11 the lower code wins} -body {
    sized
    list [pickcode [codes {expr {$code in {2 6} ? {-15 -15} : {-10 -10}}}]] \
        [pickcode [codes {expr {$code in {1 5} ? {-15 -15} : {-10 -10}}}]]
} -result {2 1}

test whole-cf-5 {the sized code is the least worst of the codes it recorded} -body {
    set sizes [design core predict whole]
    set codes [dict get $sizes cf_codes]
    set least [tcl::mathfunc::min {*}[lmap pair $codes {lindex $pair 1}]]
    list [llength $codes] [expr {[lindex $codes [dict get $sizes cf_code] 1] == $least}]
} -result {8 1}

test whole-cfcell-1 {the CF bank at 3 bits: ports, units repeated by weight, switch widths and fingers} -body {
    set cell [ketch::core::cfcell [design core options]]
    set devices [dict get $cell devices]
    set units {}
    set switches {}
    foreach bit {0 1 2} {
        lappend units [llength [dict keys $devices C${bit}_*]]
        lappend switches [dict get $devices S$bit w] [dict get $devices S$bit ng] [dict get $devices S$bit d] [dict get $devices S$bit g]
    }
    set plates [lsort -unique [lmap name [dict keys $devices C*] {list [dict get $devices $name p] [dict get $devices $name w] [dict get $devices $name l]}]]
    list [dict get $cell ports] [dict get $cell nets] $units $switches $plates [dict size $devices]
} -result {{in cf0 cf1 cf2 vss} {x0 x1 x2} {1 2 4} {2.0 1 x0 cf0 4.0 2 x1 cf1 8.0 4 x2 cf2} {{in 2.26 2.26}} 10}

test whole-cfcell-2 {two bits with 3 um switches per unit round the fingers up} -body {
    set o [dict replace [design core options] -cf_bits 2 -cf_switch 3.0]
    set devices [dict get [ketch::core::cfcell $o] devices]
    list [lsort [dict keys $devices]] [dict get $devices S0 w] [dict get $devices S0 ng] [dict get $devices S1 w] [dict get $devices S1 ng]
} -result {{C0_0 C1_0 C1_1 S0 S1} 3.0 2 6.0 3}

test whole-topcell-1 {lna_top holds the core, the bias block and the CF bank with its bits at the top} -body {
    set cell [ketch::core::topcell [design core options]]
    list [dict get $cell ports] [dict get $cell nets] [dict get $cell devices]
} -result {{in out cf0 cf1 cf2 vdd vss} {pb ph} {core {model lna_core in in out out pb pb ph ph vdd vdd vss vss} bias {model lna_bias pb pb ph ph vdd vdd vss vss} cfbank {model lna_cfbank in in vss vss cf0 cf0 cf1 cf1 cf2 cf2}}}

test whole-topcell-2 {the database's lna_top and lna_cfbank are the ones the helpers give} -body {
    set o [design core options]
    list [expr {[design cells lna_top] eq [ketch::core::topcell $o]}] [expr {[design cells lna_cfbank] eq [ketch::core::cfcell $o]}]
} -result {1 1}

# the stored predictions against ngspice at tt, ss and ff and 0.3, 1 and 3 GHz, by design/predictions.tcl
# on this test's build; each listed miss is a figure outside its bound, with its cause
set listed {
    {ff 3e+09 s11} "the match at ff and 3 GHz lies within 1 ohm of Rs, so |S11| near 0.01 is the difference of two nearly equal impedances and a few tenths of an ohm in Zin move it by 20%"
}

proc compared {} {
    if {![info exists ::compared]} {
        sized
        set script [file join $::root design predictions.tcl]
        if {[catch {exec [info nameofexecutable] $script 2>@1} output]} {
            error "design/predictions.tcl failed: $output"
        }
        set rows {}
        set summary ""
        foreach line [split $output \n] {
            if {[regexp {^(tt|ss|ff)\s+(\S+)\s+(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(ratio|ohm)\s+(\S+)\s+(ok|miss)$} $line -> corner freq figure predicted simulated error kind bound verdict]} {
                lappend rows [dict create corner $corner freq $freq figure $figure predicted $predicted simulated $simulated \
                    error $error kind $kind bound $bound verdict $verdict]
            } elseif {[regexp {^(\d+) figures, (\d+) outside their bounds$} $line -> count misses]} {
                set summary [list $count $misses]
            }
        }
        if {$summary eq "" || [lindex $summary 0] != [llength $rows]} {
            error "design/predictions.tcl gave [llength $rows] rows and the summary '$summary':\n$output"
        }
        set ::compared $rows
    }
    return $::compared
}

test whole-judge-1 {each ratio bound just inside and just past, above and below the simulated figure} -body {
    set result {}
    foreach {figure bound} {zre 0.10 gain 0.10 excess 0.10 s11 0.15 idd 0.10} {
        foreach factor [list [expr {1 + $bound - 1e-6}] [expr {1 + $bound + 1e-6}] [expr {1 - $bound + 1e-6}] [expr {1 - $bound - 1e-6}]] {
            lappend result [lindex [ketch::core::judge $figure [expr {20.0 * $factor}] 20.0] 3]
        }
    }
    lsort -unique [lmap {a b c d} $result {list $a $b $c $d}]
} -result {{ok miss ok miss}}

test whole-judge-2 {Im Zin is held to 2 ohm either way, near zero and far from it} -body {
    set result {}
    foreach {predicted simulated} {5.999 4.0 6.001 4.0 -2.999 -1.0 -3.001 -1.0 -21.999 -20.0 -22.001 -20.0} {
        lappend result [lrange [ketch::core::judge zim $predicted $simulated] 1 3]
    }
    set result
} -result {{ohm 2.0 ok} {ohm 2.0 miss} {ohm 2.0 ok} {ohm 2.0 miss} {ohm 2.0 ok} {ohm 2.0 miss}}

test whole-judge-3 {an unknown figure, a garbled or infinite value and a zero simulation fail} -body {
    set result {}
    foreach {figure predicted simulated} {nf 1 1 zre 1 abc gain Inf 1 gain 1 0} {
        lappend result [catch {ketch::core::judge $figure $predicted $simulated} message] $message
    }
    set result
} -result {1 {ketch::core::judge: no bound for nf (known: zre, zim, gain, excess, s11, idd)} 1 {ketch::core::judge: zre 'abc' is not a finite number} 1 {ketch::core::judge: gain 'Inf' is not a finite number} 1 {ketch::core::judge: simulated gain is zero}}

test whole-match-1 {the comparison holds the supply current and five figures at three frequencies at each corner} -body {
    set result {}
    foreach corner {tt ss ff} {
        set rows [lsearch -all -inline -index 1 [compared] $corner]
        lappend result $corner [lsort -unique [lmap row $rows {dict get $row figure}]] [llength $rows]
    }
    set result
} -result {tt {excess gain idd s11 zim zre} 16 ss {excess gain idd s11 zim zre} 16 ff {excess gain idd s11 zim zre} 16}

test whole-match-2 {every figure lies within its bound but for the listed misses} -body {
    set unlisted {}
    foreach row [compared] {
        set key "[dict get $row corner] [dict get $row freq] [dict get $row figure]"
        if {[dict get $row verdict] eq "miss"} {
            if {[dict exists $::listed $key]} {
                puts "listed miss: $key, error [dict get $row error] against [dict get $row bound]: [dict get $::listed $key]"
            } else {
                lappend unlisted "$key: predicted [dict get $row predicted], simulated [dict get $row simulated]"
            }
        }
    }
    set unlisted
} -result {}

# predictions against ngspice on the emitted lna_top at tt

proc point {} {
    if {![info exists ::point]} {
        sized
        set ::point [ketch::bench::run [file join $::cases point.sp] -dut [ketch::build xschem lna_top.spice] \
            -dir [ketch::build runs whole point]]
    }
    return $::point
}

proc predicted {} {
    set forecast [design core predict forecast mos_tt]
    dict create \
        gain [expr {10 ** ([dict get $forecast gain_db 1e9] / 20.0)}] \
        factor [expr {10 ** ([dict get $forecast nf_db 1e9] / 10.0)}] \
        reflection [expr {10 ** ([dict get $forecast s11_db 3e9] / 20.0)}] \
        rin [dict get $forecast rin] \
        idd [expr {[design core predict idd_corners tt 1.2] * 1e3}]
}

# the tighter bounds hold where the small-signal model is close: gain, noise, input resistance and current
test whole-sim-1 {gain at 1 GHz, V/V, within a factor of 2 and within 30% of ngspice} -body {
    set measured [dict get [point] gain_1g]
    set predicted [dict get [predicted] gain]
    concat [factor "gain at 1 GHz" $measured $predicted 2] [factor "gain at 1 GHz" $measured $predicted 1.3]
} -result {}

# F lies between 1 and 2 on both sides, so its excess over 1 is compared as well
test whole-sim-2 {noise factor at 1 GHz within a factor of 2, and its excess over 1 within 30%, of ngspice} -body {
    set measured [dict get [point] f_1g]
    set predicted [dict get [predicted] factor]
    concat [factor "noise factor at 1 GHz" $measured $predicted 2] \
        [factor "noise factor less one at 1 GHz" [expr {$measured - 1}] [expr {$predicted - 1}] 1.3]
} -result {}

test whole-sim-3 {|S11| at 3 GHz within a factor of 2 of ngspice} -body {
    factor "|S11| at 3 GHz" [dict get [point] s11_3g] [dict get [predicted] reflection] 2
} -result {}

test whole-sim-4 {input resistance at 0.3 GHz within a factor of 2 and within 15% of ngspice} -body {
    set measured [dict get [point] rin_300m]
    set predicted [dict get [predicted] rin]
    concat [factor "input resistance at 0.3 GHz" $measured $predicted 2] \
        [factor "input resistance at 0.3 GHz" $measured $predicted 1.15]
} -result {}

test whole-sim-5 {supply current at tt and 1.2 V within a factor of 2 and within 20% of ngspice} -body {
    set measured [dict get [point] idd_ma]
    set predicted [dict get [predicted] idd]
    concat [factor "supply current" $measured $predicted 2] [factor "supply current" $measured $predicted 1.2]
} -result {}

# start-up with and without the start-up branch

set corners {
    tt {mos_tt res_typ cap_typ} 27 1.2
    ss {mos_ss res_wcs cap_wcs} 85 1.14
    ff {mos_ff res_bcs cap_bcs} -40 1.26
    hot {mos_ff res_bcs cap_bcs} 85 1.14
}

# a copy of the project with the patch applied, sized and emitted into its own build folder
proc patched {patch} {
    set copy [ketch::build runs whole [file rootname [file tail $patch]]]
    file delete -force $copy
    file mkdir $copy
    foreach part {tcl tests tables design} {
        file copy [file join $::root $part] $copy
    }
    exec patch --batch --forward --fuzz=0 --no-backup-if-mismatch --reject-file=- -p1 -d $copy -i $patch
    set saved $::env(KETCH_BUILD)
    set ::env(KETCH_BUILD) [file join $copy build]
    try {
        exec [info nameofexecutable] [file join $copy design lna.tcl] 2>@1
    } finally {
        set ::env(KETCH_BUILD) $saved
    }
    return $copy
}

proc settled {deck label} {
    set result {}
    foreach {name corner temp vdd} $::corners {
        set figures [ketch::bench::run $deck -corner $corner -temp $temp -vdd $vdd -dir [ketch::build runs whole $label-$name]]
        lappend result $name [dict get $figures settled]
    }
    return $result
}

test whole-startup-1 {the startup bench of the emitted core prints settled = 1 at every corner} -body {
    sized
    settled [ketch::build benches startup.sp] real
} -result {tt 1.000000e+00 ss 1.000000e+00 ff 1.000000e+00 hot 1.000000e+00}

test whole-startup-2 {without the start-up branch the startup bench prints settled = 0 at every corner} -body {
    set copy [patched [file join $cases no-startup.patch]]
    set deck [file join $copy build benches startup.sp]
    list [regexp -all {\mXMS[78]\M} [readfile $deck]] [settled $deck bare]
} -result {0 {tt 0.000000e+00 ss 0.000000e+00 ff 0.000000e+00 hot 0.000000e+00}}

# a broken measure and a missing deck

test whole-run-1 {the emitted ac deck runs and prints its figure} -body {
    sized
    dict keys [ketch::bench::run [ketch::build benches ac.sp] -dir [ketch::build runs whole ac]]
} -result gain_min_db

test whole-run-2 {a copy of the ac deck with a measure that fails fails the run} -body {
    sized
    set text [readfile [ketch::build benches ac.sp]]
    set broken [string map [list "let gain_min_db = \$least" "meas ac crossing when vdb(out)=200\nlet gain_min_db = \$least"] $text]
    if {$broken eq $text} {
        error "the ac deck has no gain_min_db line to break"
    }
    set deck [writefile [ketch::build runs whole acbroken.sp] $broken]
    ketch::bench::run $deck -dir [ketch::build runs whole acbroken]
} -returnCodes error -match glob -result {bench deck *acbroken.sp (run *, log *): ngspice reported '*crossing*'}

test whole-run-3 {a copy of the ac deck that reads a missing node fails the run} -body {
    sized
    set text [readfile [ketch::build benches ac.sp]]
    set broken [string map {{let gain = db(v(out)/v(in))} {let gain = db(v(nowhere)/v(in))}} $text]
    if {$broken eq $text} {
        error "the ac deck has no gain line to break"
    }
    set deck [writefile [ketch::build runs whole acnode.sp] $broken]
    ketch::bench::run $deck -dir [ketch::build runs whole acnode]
} -returnCodes error -match glob -result {bench deck *acnode.sp (run *, log *): ngspice reported '*nowhere*'}

test whole-run-4 {a missing deck fails the run} -body {
    sized
    ketch::bench::run [ketch::build benches none.sp]
} -returnCodes error -match glob -result {bench deck */benches/none.sp not found}

cleanupTests
