package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ketch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# hand figures: Rs 50, A0 12, Ro3 150 give RF = 50 * 13 - 150 = 500 ohm;
# 2.5 dB is F = 1.77828, so gm1 = 1.3 * 1.1^2 / (50 * (1.77828 - 1.1)) = 46.38 mS;
# at 3 GHz with 0.5 pF, (2 pi 3e9 0.5e-12 50)^2 = 0.22207, so
# F = 1.1 + 1.3 / (0.046382 * 50) * (1.21 + 0.22207) = 1.90276

test core-rf-1 {RF from the match} -body {
    ketch::core::rf_match 50 12 150
} -result 500.0

test core-rf-2 {the match gives back the source resistance} -body {
    near [ketch::core::rin 500 150 12] 50.0 1e-9
} -result 1

test core-rf-3 {a loop gain too small for Ro3 is refused} -body {
    ketch::core::rf_match 50 1 200
} -returnCodes error -match glob -result {no feedback resistor matches 50 ohm*}

test core-gm-1 {gm1 from the noise target} -body {
    near [ketch::core::gm_for_noise 50 500 1.3 [expr {pow(10, 0.25)}]] 0.046382 1e-4
} -result 1

test core-gm-2 {the noise factor at that gm1 gives the target back} -body {
    near [ketch::core::noise_factor 50 500 1.3 0.046382 0.046382 0 1e6] 1.77828 1e-4
} -result 1

test core-gm-3 {a target below what RF alone gives is refused} -body {
    ketch::core::gm_for_noise 50 500 1.3 1.05
} -returnCodes error -match glob -result {noise factor 1.05 is out of reach*}

test core-nf-1 {input capacitance raises the noise factor at 3 GHz} -body {
    near [ketch::core::noise_factor 50 500 1.3 0.046382 0.046382 0.5e-12 3e9] 1.90276 1e-4
} -result 1

test core-cin-1 {input capacitance from the parts} -body {
    # 300 fF gate, 60 fF gate-drain times a gain of 5, 80 fF pad, 20 fF wiring, 60 fF CF
    near [ketch::core::cin 300e-15 60e-15 5 80e-15 20e-15 60e-15] 760e-15 1e-9
} -result 1

test core-fingers-1 {widths round up to units of two fingers} -body {
    list [ketch::core::fingers 9.0 2.0] [ketch::core::fingers 8.0 2.0] [ketch::core::fingers 1.0 2.0]
} -result {6 4 2}

test core-options-1 {an unknown option is refused} -body {
    ketch::lna core -bogus 1
} -returnCodes error -result {ketch::lna core: unknown option -bogus}

test core-options-2 {an unknown part is refused} -body {
    ketch::lna shell
} -returnCodes error -match glob -result {ketch::lna: unknown part shell*}

# synthetic devices: a point each at typical and slow
proc device {cgg cgd margin_typical margin_slow {gm 0.03}} {
    set entry [dict create l 0.13 ng 10 w 20.0]
    foreach corner {mos_tt mos_ss} margin [list $margin_typical $margin_slow] vdd {1.2 1.14} {
        dict set entry $corner [dict create vdd $vdd vds 0.55 vgs 0.6 gmid 10.0 gm $gm gds 0.002 \
            cgg $cgg cgd $cgd ft 30e9 margin $margin]
    }
    return $entry
}

# M1 alone: 100 fF + 30 fF * 3 + 80 + 20 + 60 fF = 350 fF
test core-limit-1 {input capacitance just under its limit passes} -body {
    set o [ketch::core::options {-cin_max 351e-15}]
    dict get [ketch::core::combine $o 500.0 0 [device 100e-15 30e-15 0.3 0.3] [device 50e-15 10e-15 0.3 0.3]] fault
} -result {}

test core-limit-2 {input capacitance just over its limit is refused} -body {
    set o [ketch::core::options {-cin_max 349e-15}]
    dict get [ketch::core::combine $o 500.0 0 [device 100e-15 30e-15 0.3 0.3] [device 50e-15 10e-15 0.3 0.3]] fault
} -match glob -result {*input capacitance 350 fF at mos_tt is over 349 fF}

test core-limit-3 {saturation margin just over 50 mV at ss passes} -body {
    set o [ketch::core::options {}]
    dict get [ketch::core::combine $o 500.0 0 [device 100e-15 30e-15 0.3 0.051] [device 50e-15 10e-15 0.3 0.3]] fault
} -result {}

test core-limit-4 {M1 short of margin at ss is named} -body {
    set o [ketch::core::options {}]
    dict get [ketch::core::combine $o 500.0 0 [device 100e-15 30e-15 0.3 0.049] [device 50e-15 10e-15 0.3 0.3]] fault
} -match glob -result {*M1 saturation margin 49 mV at mos_ss is under 50 mV}

test core-limit-5 {M2 short of margin at ss is named} -body {
    set o [ketch::core::options {}]
    dict get [ketch::core::combine $o 500.0 0 [device 100e-15 30e-15 0.3 0.3] [device 50e-15 10e-15 0.3 0.049]] fault
} -match glob -result {*M2 saturation margin 49 mV at mos_ss is under 50 mV}

test core-reuse-1 {current reuse adds the source's share of gm and gate load} -body {
    # cc = 8 * (50 + 10 * 3) fF = 640 fF, share 640 / 720 = 0.8889
    set o [ketch::core::options {}]
    set figures [ketch::core::combine $o 500.0 1 [device 100e-15 30e-15 0.3 0.3 0.03] [device 50e-15 10e-15 0.3 0.3 0.02]]
    list [near [dict get $figures cc] 640e-15 1e-9] \
        [near [dict get $figures mos_tt gm_signal] [expr {0.03 + 0.02 * 640.0 / 720.0}] 1e-9] \
        [near [dict get $figures mos_tt cin] [expr {350e-15 + 80e-15 * 640.0 / 720.0}] 1e-9]
} -result {1 1 1}

proc candidate {objective {fault ""}} {
    dict create objective $objective fault $fault
}

test core-pick-1 {the least noise wins, in both orders} -body {
    list [dict get [ketch::core::pick [list [candidate 3.1] [candidate 2.9]]] objective] \
        [dict get [ketch::core::pick [list [candidate 2.9] [candidate 3.1]]] objective]
} -result {2.9 2.9}

test core-pick-2 {a refused size is passed over however quiet} -body {
    list [dict get [ketch::core::pick [list [candidate 2.0 refused] [candidate 3.0]]] objective] \
        [dict get [ketch::core::pick [list [candidate 3.0] [candidate 2.0 refused]]] objective]
} -result {3.0 3.0}

test core-pick-3 {nothing left is an error that gives the reasons} -body {
    ketch::core::pick [list [candidate 2.0 "M1 saturation margin 10 mV at mos_ss is under 50 mV"]]
} -returnCodes error -match glob -result {*no stage-1 size meets the limits*M1 saturation margin 10 mV*}

# sizing on the committed tables, in a build folder of its own
set env(KETCH_BUILD) [ketch::rundir test-core]
file delete -force $env(KETCH_BUILD)

test core-size-1 {sizing at ss and 1.14 V refuses stacks without the margin asked} -body {
    ketch::db reset
    ketch::lna core -margin 0.5
} -returnCodes error -match glob -result {*no stage-1 size meets the limits*fail the saturation margin*saturation margin * mV at mos_* is under 500 mV*}

test core-size-2 {the chosen size meets its limits at both corners} -body {
    ketch::db reset
    set figures [ketch::lna core]
    set faults {}
    foreach corner {mos_tt mos_ss} {
        if {[dict get $figures $corner cin] > 0.6e-12} {
            lappend faults "cin $corner"
        }
        foreach key {margin_m1 margin_m2} {
            if {[dict get $figures $corner $key] < 0.05} {
                lappend faults "$key $corner"
            }
        }
    }
    list $faults [file exists [ketch::dbfile]] [ketch::db exists cells lna_stage1 devices M1]
} -result {{} 1 1}

test core-size-3 {a missing table stops the sizing and names it} -body {
    ketch::db reset
    ketch::lna core -slow mos_sf
} -returnCodes error -match glob -result {*mos_sf*}

# the sized cell against a direct operating point of its netlist
test core-op-1 {M1's current, gm and gate capacitance at the predicted bias} -body {
    ketch::db reset
    set figures [ketch::lna core]
    set point [dict get $figures mos_tt]
    set m1 [ketch::db get cells lna_stage1 devices M1]
    set deck "* stage-1 operating point\n[ketch::spice::models {mos_tt res_typ cap_typ}]\n.option threads=1\n.temp 27\n"
    append deck "xm1 n1 in 0 0 sg13_lv_nmos w=[dict get $m1 w]u l=[dict get $m1 l]u ng=[dict get $m1 ng]\n"
    append deck "vin in 0 [dict get $point vgs1]\nvn1 n1 0 [dict get $point vn1]\n.op\n.control\nrun\n"
    append deck "print -i(vn1) @n.xm1.nsg13_lv_nmos\[gm\] @n.xm1.nsg13_lv_nmos\[cgg\] @n.xm1.nsg13_lv_nmos\[cgsol\] @n.xm1.nsg13_lv_nmos\[cgdol\] > op.txt\n.endc\n.end\n"
    set folder [lindex [ketch::spice::batch test-core [list [list op $deck op.txt]] -jobs 1] 0]
    set text [read [set f [open [file join $folder op.txt]]]][close $f]
    foreach name {current gm cgg cgsol cgdol} pattern {{-i\(vn1\)} {\[gm\]} {\[cgg\]} {\[cgsol\]} {\[cgdol\]}} {
        regexp -line -- "${pattern}\\s*=\\s*(\\S+)" $text -> value($name)
    }
    set cgg [expr {$value(cgg) + $value(cgsol) + $value(cgdol)}]
    # overlap per um falls with the finger count, so the four-finger table reads about 8% high at 52 fingers
    list [near $value(current) 3.0e-3 0.02] [near $value(gm) [dict get $point gm1] 0.02] \
        [near $cgg [dict get $point cgg1] 0.12] [expr {[dict get $point cgg1] >= $cgg}]
} -result {1 1 1 1}

unset env(KETCH_BUILD)

cleanupTests
