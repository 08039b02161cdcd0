package require tcltest
namespace import ::tcltest::*
configure {*}$argv
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ketch

proc deck {title corners temp body} {
    return "* $title\n[ketch::spice::models $corners]\n.option threads=1\n.temp $temp\n$body.end\n"
}

# the testbenches of the sized stage 1

proc benches {figures cell o} {
    set typical [dict get $o -typical]
    set slow [dict get $o -slow]
    set tt [dict get $figures $typical]
    set ss [dict get $figures $slow]
    set devices [dict get $cell devices]
    set supply "vsupply vdd 0 [dict get $o -vdd]\niref pb 0 [dict get $figures iref]\n"
    set runs {}

    # mirror
    set body $supply
    foreach name {M2 M2R RB} {
        if {[dict exists $devices $name]} {
            append body [ketch::spice::instance $name [dict get $devices $name]]\n
        }
    }
    append body "vn1 n1 0 [dict get $tt vn1]\n"
    append body ".control\nop\nlet i2 = i(vn1)\nlet vsg2 = [dict get $o -vdd] - v(pb)\nprint i2 vsg2 > mirror.txt\n.endc\n"
    lappend runs [list mirror [deck "stage-1 mirror" [list $typical [dict get $o -res_typical]] [dict get $o -temp] $body] mirror.txt]

    # unloaded gain
    set body $supply
    foreach name {M1 M2 M2R CC RB} {
        if {[dict exists $devices $name]} {
            append body [ketch::spice::instance $name [dict get $devices $name]]\n
        }
    }
    append body "vin in 0 dc [dict get $tt vgs1] ac 1\n"
    append body "lhold n1 hold 1e6\nvhold hold 0 [dict get $tt vn1]\n"
    append body ".control\nac lin 1 200e6 200e6\nlet gain = vm(n1)\nlet phase = vp(n1) * 180 / pi\nprint gain phase > gain.txt\n.endc\n"
    lappend runs [list gain [deck "stage-1 unloaded gain" [list $typical [dict get $o -res_typical] [dict get $o -cap_typical]] [dict get $o -temp] $body] gain.txt]

    # passives
    set body ""
    set control ".control\nop\n"
    foreach name {RF RB CC} {
        if {![dict exists $devices $name]} {
            continue
        }
        set device [dict get $devices $name]
        set node [string tolower $name]
        set drive [expr {$name eq "CC" ? "dc 0 ac 1" : 0.1}]
        append body "v$node $node 0 $drive\n[ketch::spice::instance $name $device [list [dict get $device p] $node [dict get $device n] 0]]\n"
        if {$name eq "CC"} {
            append control "ac lin 1 1e6 1e6\nlet cc = real(imag(-i(vcc)) / (2 * pi * 1e6))\nprint cc >> passive.txt\n"
        } else {
            append control "let $node = 0.1 / -i(v$node)\nprint $node >> passive.txt\n"
        }
    }
    append body $control ".endc\n"
    lappend runs [list passive [deck "stage-1 passives" [list [dict get $o -res_typical] [dict get $o -cap_typical]] [dict get $o -temp] $body] passive.txt]

    # saturation
    set body "vsupply vdd 0 [dict get $o -vdd_slow]\n"
    append body "[ketch::spice::instance M1 [dict get $devices M1] {n1 drain1 in gate1}]\n"
    # M2's gate is g2 with current reuse and pb without
    append body "[ketch::spice::instance M2 [dict get $devices M2] {n1 drain2 g2 gate2 pb gate2}]\n"
    append body "vgate1 gate1 0 [dict get $ss vgs1]\nvdrain1 drain1 0 [dict get $ss vn1]\n"
    append body "vgate2 gate2 0 [expr {[dict get $o -vdd_slow] - [dict get $ss vgs2]}]\nvdrain2 drain2 0 [dict get $ss vn1]\n"
    append body ".control\nop\n"
    foreach name {xm1.nsg13_lv_nmos xm2.nsg13_lv_pmos} k {1 2} {
        append body "let vdss$k = @n.$name\[vdss\]\nlet ids$k = @n.$name\[ids\]\n"
    }
    append body "print vdss1 ids1 vdss2 ids2 > saturation.txt\n.endc\n"
    set temp [dict get [ketch::table load [dict get $o -nmos] $slow] meta temp]
    lappend runs [list saturation [deck "stage-1 saturation" [list $slow] $temp $body] saturation.txt]

    return $runs
}

# the sized cell against ngspice at one point each, in a build folder of its own
set env(KETCH_BUILD) [ketch::rundir test-sized]
file delete -force $env(KETCH_BUILD)

# size once and run every bench in one batch
set failure ""
if {[catch {
    ketch::db reset
    set figures [ketch::lna core]
    set options [ketch::db get core options]
    set runs [benches $figures [ketch::db get cells lna_stage1] $options]
    set folders [ketch::spice::batch sized $runs -jobs [ketch::nproc]]
} message]} {
    set failure "sizing or benches failed: $message"
}

proc simulated {bench names} {
    if {$::failure ne ""} {
        error $::failure
    }
    foreach folder $::folders {
        if {[file tail $folder] eq $bench} {
            return [ketch::spice::values [file join $folder $bench.txt] $names]
        }
    }
    error "no bench $bench in the batch"
}

proc figure {args} {
    if {$::failure ne ""} {
        error $::failure
    }
    dict get $::figures {*}$args
}

proc option {name} {
    if {$::failure ne ""} {
        error $::failure
    }
    dict get $::options $name
}

# a message where value lies outside low to high
proc within {label value low high} {
    if {$value >= $low && $value <= $high} {
        return {}
    }
    list [format "%s %.6g is outside %.6g to %.6g" $label $value $low $high]
}

# the helpers on bad input
set scratch [file join $env(KETCH_BUILD) scratch]
file mkdir $scratch
set garbled [file join $scratch garbled.txt]
set f [open $garbled w]
puts $f "rf = 4.990529e+02\nrb = nan\ncc 1.3e-12"
close $f

test sized-values-1 {an output that ngspice did not leave fails} -body {
    ketch::spice::values [file join $scratch nosuch.txt] rf
} -returnCodes error -match glob -result {no output */nosuch.txt}

test sized-values-2 {every name asked for needs a number} -body {
    list [ketch::spice::values $garbled rf] [catch {ketch::spice::values $garbled {rf rb}} message] $message \
        [catch {ketch::spice::values $garbled {cc}} message] $message
} -match glob -result {{rf 4.990529e+02} 1 {*garbled.txt: no number for rb} 1 {*garbled.txt: no number for cc}}

test sized-within-1 {both ends of a window, just inside and just past} -body {
    list [within x 1.0 1.0 2.0] [within x 2.0 1.0 2.0] [within x 0.999 1.0 2.0] [within x 2.001 1.0 2.0]
} -result {{} {} {{x 0.999 is outside 1 to 2}} {{x 2.001 is outside 1 to 2}}}

test sized-instance-1 {a cell device of a model with no instance line fails} -body {
    ketch::spice::instance D1 {model diodevdd_2kv p a n b w 1 l 1}
} -returnCodes error -result {no instance line for model diodevdd_2kv}

test sized-instance-2 {instance lines of a transistor, an rppd and a cap_cmim} -body {
    list [ketch::spice::instance M2 {model sg13_lv_pmos d n1 g g2 s vdd b vdd w 64.0 l 0.13 ng 32} {g2 gate2}] \
        [ketch::spice::instance RF {model rppd p in n n3 w 1.0 l 1.67 b 0}] \
        [ketch::spice::instance M1 {model sg13_lv_nmos d n1 g in s vss b vss w 104.0 l 0.13 ng 52}] \
        [ketch::spice::instance CC {model cap_cmim p in n g2 w 29.41 l 29.41}]
} -result {{xm2 n1 gate2 vdd vdd sg13_lv_pmos w=64.0u l=0.13u ng=32} {xrf in n3 0 rppd w=1.0u l=1.67u b=0} {xm1 n1 in 0 0 sg13_lv_nmos w=104.0u l=0.13u ng=52} {xcc in g2 cap_cmim w=29.41u l=29.41u}}

test sized-mirror-1 {M2 carries i1 from the sized reference current through M2R} -body {
    set i1 [option -i1]
    within "M2 current" [dict get [simulated mirror {i2 vsg2}] i2] [expr {0.99 * $i1}] [expr {1.01 * $i1}]
} -result {}

test sized-mirror-2 {M2R's gate sits at the predicted VGS of M2} -body {
    set vgs [figure [option -typical] vgs2]
    within "VSG of M2R" [dict get [simulated mirror {i2 vsg2}] vsg2] [expr {$vgs - 0.003}] [expr {$vgs + 0.003}]
} -result {}

# 200 MHz is over 20 times the corner of CC with RB (near 9 MHz) and 25 times under the pole at n1
# (near 5 GHz), so each moves the gain by about 0.1%
test sized-gain-1 {unloaded stage gain at 200 MHz against the predicted gain} -body {
    set gain [figure [option -typical] gain_unloaded]
    set point [simulated gain {gain phase}]
    # the prediction multiplies cgd2 by -a1, but the unloaded stage multiplies it by its own gain of 12.6,
    # which drops the share of gm2 from 0.86 to 0.70 here with CC at 6.0 times M2's gate load.
    concat [within "gain" [dict get $point gain] [expr {0.95 * $gain}] [expr {1.05 * $gain}]] \
        [within "phase from 180 degrees" [expr {180.0 - abs([dict get $point phase])}] 0 5]
} -result {}

# lengths round to 0.01 um, which is 1.3 ohm on RF and 2.5 ohm on RB, and CC is the whole 30 um plate.
# The end terms (14% of RF, 1.4% of RB) and the perimeter (0.35% of CC) lie well outside.
test sized-passive-1 {RF as drawn against the matched value} -body {
    set rf [figure rf]
    within "RF" [dict get [simulated passive rf] rf] [expr {0.997 * $rf}] [expr {1.003 * $rf}]
} -result {}

test sized-passive-2 {RB as drawn against -rb} -body {
    set rb [option -rb]
    within "RB" [dict get [simulated passive rb] rb] [expr {0.999 * $rb}] [expr {1.001 * $rb}]
} -result {}

test sized-passive-3 {CC as drawn against the sized coupling capacitance} -body {
    set cc [figure cc]
    within "CC" [dict get [simulated passive cc] cc] [expr {0.9998 * $cc}] [expr {1.001 * $cc}]
} -result {}

# PSP's vdss takes velocity saturation and moderate inversion, where 2 / (gm/ID) is the square-law
# overdrive, so vdss comes out 16% under it at gm/ID 6.8 and 22% under it at 4.4
foreach {index device} {1 M1 2 M2} {
    test sized-margin-$index "$device's saturation margin at the slow corner against PSP's vdss" -body {
        set point [figure [option -slow]]
        set margin [dict get $point margin_[string tolower $device]]
        set vds [expr {$index == 1 ? [dict get $point vn1] : [dict get $point vdd] - [dict get $point vn1]}]
        set simulated [simulated saturation {vdss1 ids1 vdss2 ids2}]
        set current [dict get $simulated ids$index]
        set i1 [option -i1]
        concat [within "$device current" $current [expr {0.98 * $i1}] [expr {1.02 * $i1}]] \
            [within "$device vdss over vds less the margin" [expr {[dict get $simulated vdss$index] / ($vds - $margin)}] 0.75 1.0]
    } -result {}
}

unset env(KETCH_BUILD)

cleanupTests
