package require tcltest
namespace import ::tcltest::*
configure {*}$argv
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

test core-rf-4 {an RF of exactly zero is refused} -body {
    ketch::core::rf_match 50 12 650
} -returnCodes error -result {no feedback resistor matches 50 ohm with loop gain 12 and Ro3 = 650 ohm}

test core-rf-5 {an RF just above zero is accepted} -body {
    near [ketch::core::rf_match 50 12 649.999] 0.001 1e-6
} -result 1

test core-gm-1 {gm1 from the noise target} -body {
    near [ketch::core::gm_for_noise 50 500 1.3 [expr {pow(10, 0.25)}]] 0.046382 1e-4
} -result 1

test core-gm-2 {the noise factor at that gm1 gives the target back} -body {
    near [ketch::core::noise_factor 50 500 1.3 0.046382 0.046382 0 1e6] 1.77828 1e-4
} -result 1

test core-gm-3 {a target below what RF alone gives is refused} -body {
    ketch::core::gm_for_noise 50 500 1.3 1.05
} -returnCodes error -match glob -result {noise factor 1.05 is out of reach*}

# 1.3 * 1.1^2 / (50 * 1e-6) = 31460 S
test core-gm-4 {a noise factor just above what RF alone gives needs a large, finite gm1} -body {
    near [ketch::core::gm_for_noise 50 500 1.3 1.100001] 31460.0 1e-6
} -result 1

test core-gm-5 {a noise factor equal to what RF alone gives is refused} -body {
    ketch::core::gm_for_noise 50 500 1.3 [expr {1.0 + 50.0 / 500}]
} -returnCodes error -result {noise factor 1.1 is out of reach: RF alone gives 1.1}

test core-nf-1 {input capacitance raises the noise factor at 3 GHz} -body {
    near [ketch::core::noise_factor 50 500 1.3 0.046382 0.046382 0.5e-12 3e9] 1.90276 1e-4
} -result 1

# gm_signal 40 mS, gm_noise 50 mS, RB 10 kohm: 1 + 0.1 + 50 / 10e3 = 1.105, and
# 1.3 * 0.05 / (0.04^2 * 50) = 0.8125 times (1.21 + 0.22207) = 1.16355, so F = 2.26855
test core-nf-2 {the noise factor with unequal signal and noise gm and a finite RB} -body {
    near [ketch::core::noise_factor 50 500 1.3 0.04 0.05 0.5e-12 3e9 10e3] 2.26855 1e-5
} -result 1

test core-cin-1 {input capacitance from the parts} -body {
    # 300 fF gate, 60 fF gate-drain times a gain of 5, 80 fF pad, 20 fF wiring, 60 fF CF
    near [ketch::core::cin 300e-15 60e-15 5 80e-15 20e-15 60e-15] 760e-15 1e-9
} -result 1

test core-fingers-1 {widths round up to units of two fingers} -body {
    list [ketch::core::fingers 9.0 2.0] [ketch::core::fingers 8.0 2.0] [ketch::core::fingers 1.0 2.0]
} -result {6 4 2}

# passive sizing at res_typ and 27 C: rsh 260, rend 35.0007, dw 0.012
# l = (R - 2 rend / w) (w + dw) / rsh, rounded to 0.01 um
# RF 500 ohm at 1 um: (500 - 70.0014) * 1.012 / 260 = 1.6737
# RB 10 kohm at 0.5 um: (10000 - 140.0028) * 0.512 / 260 = 19.4166
# 200 ohm at 2 um, end term 17% of R: (200 - 35.0007) * 2.012 / 260 = 1.2768
test core-rppd-1 {RF, RB and a short resistor against hand figures} -body {
    list [ketch::core::rppd_length 500 1.0 res_typ 27] [ketch::core::rppd_length 10e3 0.5 res_typ 27] \
        [ketch::core::rppd_length 200 2.0 res_typ 27]
} -result {1.67 19.42 1.28}

# the 0.5 um floor at 1 um: 0.5 * 260 / 1.012 + 70.0014 = 198.4599 ohm
test core-rppd-2 {the 0.5 um floor just inside and just past} -body {
    list [ketch::core::rppd_length 198.47 1.0 res_typ 27] \
        [catch {ketch::core::rppd_length 198.45 1.0 res_typ 27} message] $message
} -result {0.5 1 {an rppd of 198.45 ohm at width 1 um would be 0.499961 um long, under 0.5 um}}

# cap_cmim at cap_typ: ca 1.5 fF/um^2, cp 0.04 fF/um, side s from 1.5 s^2 + 0.16 s = C in fF, rounded up
# CC 1302 fF: (-0.16 + sqrt(0.0256 + 7812)) / 3 = 29.4086
# 5 fF, perimeter 9% of C: (-0.16 + sqrt(0.0256 + 30)) / 3 = 1.7732
test core-cmim-1 {the CC side and a small plate against hand figures} -body {
    list [ketch::core::cmim_side 1.302e-12 cap_typ] [ketch::core::cmim_side 5e-15 cap_typ]
} -result {29.41 1.78}

test core-options-1 {an unknown option is refused} -body {
    ketch::lna core -bogus 1
} -returnCodes error -match glob -result {ketch::lna core: unknown option -bogus (known: -a0, -a1, -a2, -band, *, -vdd_slow, -wf)}

# options: each bound from both sides, on the checks alone
foreach {name arguments pattern} {
    rs-zero       {-rs 0}                 {ketch::lna core: -rs must be above zero, not 0 ohm}
    rs-empty      {-rs {}}                {ketch::lna core: -rs must be a number (ohm), not ''}
    rs-word       {-rs fifty}             {ketch::lna core: -rs must be a number (ohm), not 'fifty'}
    rs-infinite   {-rs 1e400}             {ketch::lna core: -rs must be a finite number (ohm), not 1e400}
    gain-infinite {-gain -1e400}          {ketch::lna core: -gain must be a finite number (dB), not -1e400}
    vdd-zero      {-vdd 0}                {ketch::lna core: -vdd must be above zero, not 0 V}
    ibudget-zero  {-ibudget 0}            {ketch::lna core: -ibudget must be above zero, not 0 A}
    gain-negative {-gain -15}             {ketch::lna core: -gain must be above zero, not -15 dB}
    gain-zero     {-gain 0}               {ketch::lna core: -gain must be above zero, not 0 dB}
    ro3-negative  {-ro3 -1e-9}            {ketch::lna core: -ro3 must not be negative, not -1e-9 ohm}
    margin-word   {-margin 50mV}          {ketch::lna core: -margin must be a number (V), not '50mV'}
    band-inverted {-band {3e9 300e6}}     {ketch::lna core: -band lower edge 3e9 Hz is not below the upper edge 300e6 Hz}
    band-equal    {-band {1e9 1e9}}       {ketch::lna core: -band lower edge 1e9 Hz is not below the upper edge 1e9 Hz}
    band-one      {-band 3e9}             {ketch::lna core: -band takes two frequencies, the lower and the upper edge, not '3e9'}
    band-negative {-band {-3e8 3e9}}      {ketch::lna core: -band must be above zero, not -3e8 Hz}
    ln-empty      {-ln {}}                {ketch::lna core: -ln needs at least one length}
    ln-word       {-lp {0.13 long}}       {ketch::lna core: -lp must be a number (um), not 'long'}
    gmid-order    {-gmid_n {20 6 0.5}}    {ketch::lna core: -gmid_n first 20 is above last 6}
    gmid-step     {-gmid_p {4 12 0}}      {ketch::lna core: -gmid_p must be above zero, not 0 1/V}
    gmid-short    {-gmid_p {4 12}}        {ketch::lna core: -gmid_p takes first, last and step, not '4 12'}
    reuse-twice   {-reuse {1 1}}          {ketch::lna core: -reuse takes 0, 1 or both, each once, not '1 1'}
    reuse-other   {-reuse 2}              {ketch::lna core: -reuse takes 0, 1 or both, not '2'}
    reuse-none    {-reuse {}}             {ketch::lna core: -reuse takes 0, 1 or both, each once, not ''}
    corner-other  {-slow res_wcs}         {ketch::lna core: -slow must name a MOS corner (mos_tt, mos_ss, mos_ff), not 'res_wcs'}
    device-swap   {-nmos sg13_lv_pmos}    {ketch::lna core: -nmos must be one of sg13_lv_nmos, not 'sg13_lv_pmos'}
    kit-other     {-pmos nokit_pmos}      {ketch::lna core: -pmos must be one of sg13_lv_pmos, not 'nokit_pmos'}
} {
    test core-options-$name "a refused option value: $arguments" -body {
        ketch::core::options $arguments
    } -returnCodes error -result $pattern
}

test core-options-inside {values just inside each bound pass the checks} -body {
    set passed {}
    foreach arguments {
        {-rs 1e-9} {-ro3 0} {-margin 0} {-gain 1e-9} {-band {1e9 1.000001e9}}
        {-gmid_n {6 6 0.5}} {-reuse 1} {-reuse {1 0}} {-a1 0} {-cpad 0} {-rs 1e300}
    } {
        lappend passed [expr {![catch {ketch::core::options $arguments}]}]
    }
    set passed
} -result {1 1 1 1 1 1 1 1 1 1 1}

test core-options-table {every option has a default, a unit, a kind and a meaning} -body {
    set faults {}
    foreach {option default unit kind meaning} $ketch::core::table {
        if {$unit eq "" || $meaning eq "" || ![string match -* $option]} {
            lappend faults $option
        }
    }
    list $faults [expr {[llength $ketch::core::table] / 5}] [dict size $ketch::core::defaults]
} -result {{} 58 58}

test core-band-1 {noise frequencies: band edges with 1 GHz only where it lies inside} -body {
    list [ketch::core::frequencies {300e6 3e9}] [ketch::core::frequencies {1.5e9 3e9}] \
        [ketch::core::frequencies {300e6 1e9}]
} -result {{300e6 1e9 3e9} {1.5e9 3e9} {300e6 1e9}}

test core-budget-1 {the predicted supply current at tt and 1.2 V just under and just over -ibudget} -body {
    set idd [dict create tt {1.2 6.2e-3} ss {1.14 5e-3 1.2 9e-3} hot {1.14 9.5e-3 1.2 9.9e-3}]
    list [ketch::core::budget [ketch::core::options {-ibudget 6.2001e-3}] $idd] \
        [catch {ketch::core::budget [ketch::core::options {-ibudget 6.1999e-3}] $idd} message] $message
} -result {6.2e-3 1 {ketch::lna core: the predicted supply current 6.2 mA at tt and 1.2 V is over the budget of 6.2 mA (-ibudget)}}

test core-budget-2 {stage 1 alone over -ibudget is refused before sizing} -body {
    ketch::core::against [ketch::core::options {-i1 3e-3 -ibudget 2.999e-3}]
} -returnCodes error -result {ketch::lna core: stage-1 current 3 mA alone is over the budget of 2.999 mA (-ibudget)}

# options against the committed tables
foreach {name arguments pattern} {
    ln-high   {-ln {0.13 2}}  {ketch::lna core: -ln 2 um is outside the sg13_lv_nmos table at mos_tt (0.13 to 0.52 um)}
    ln-above  {-ln 0.521}     {ketch::lna core: -ln 0.521 um is outside the sg13_lv_nmos table at mos_tt (0.13 to 0.52 um)}
    lp-below  {-lp 0.129}     {ketch::lna core: -lp 0.129 um is outside the sg13_lv_pmos table at mos_tt (0.13 to 0.52 um)}
    wf        {-wf 1}         {ketch::lna core: -wf 1 um differs from the 2 um fingers that the sg13_lv_nmos table at mos_tt is drawn with}
} {
    test core-tables-$name "an option the tables cannot serve: $arguments" -body {
        ketch::core::against [ketch::core::options $arguments]
    } -returnCodes error -result $pattern
}

test core-tables-edges {the table's own first and last L pass} -body {
    ketch::core::against [ketch::core::options {-ln {0.13 0.52} -lp {0.52 0.13}}]
} -result {}

test core-levels-1 {the supply must leave M2 a VDS inside the table, just past and just inside} -body {
    set level [dict get [ketch::table lookup sg13_lv_nmos mos_tt -L 0.13 -vds 0.6 -gmid 10] vgs]
    set low [expr {$level + 0.0499}]
    set high [expr {$level + 0.0501}]
    list [catch {ketch::core::levels [ketch::core::options [list -vdd $low]]} message] \
        [string match "ketch::lna core: -vdd * V puts M2's VDS at 0.050 V at mos_tt (n1 sits at * V), outside the sg13_lv_pmos table (0.05 to 1.26 V)" $message] \
        [catch {ketch::core::levels [ketch::core::options [list -vdd $high]]}]
} -result {1 1 0}

test core-levels-2 {a supply too high for the table is named with the slow option} -body {
    ketch::core::levels [ketch::core::options {-vdd_slow 1.9}]
} -returnCodes error -match glob -result {ketch::lna core: -vdd_slow 1.9 V puts M2's VDS at * V at mos_ss (n1 sits at * V), outside the sg13_lv_pmos table (0.05 to 1.26 V)}

test core-options-2 {an unknown part is refused} -body {
    ketch::lna shell
} -returnCodes error -match glob -result {ketch::lna: unknown part shell*}

# synthetic devices: a point each at typical and slow
# cgg, cgd and gm take one value for both corners or a typical and a slow one
# the drain noise is 4 k T0 1.3 gm without flicker, so that the noise factor is the one of gamma 1.3
proc device {cgg cgd margin_typical margin_slow {gm 0.03}} {
    set entry [dict create l 0.13 ng 10 w 20.0]
    foreach corner {mos_tt mos_ss} side {0 end} margin [list $margin_typical $margin_slow] vdd {1.2 1.14} {
        set g [lindex $gm $side]
        dict set entry $corner [dict create vdd $vdd vds 0.55 vgs 0.6 gmid 10.0 gm $g gds 0.002 \
            cgg [lindex $cgg $side] cgd [lindex $cgd $side] ft 30e9 margin $margin \
            sid [expr {4.0 * 1.380649e-23 * 290.0 * 1.3 * $g}] sfl 0.0]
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

# limits at one corner only: 110 fF of cgg gives 360 fF where 100 fF gives 350 fF
foreach {corner cgg} {mos_ss {100e-15 110e-15} mos_tt {110e-15 100e-15}} {
    test core-limit-cin-$corner "input capacitance over its limit at $corner alone, just inside and just past" -body {
        set input [device $cgg 30e-15 0.3 0.3]
        set source [device 50e-15 10e-15 0.3 0.3]
        list [dict get [ketch::core::combine [ketch::core::options {-cin_max 361e-15}] 500.0 0 $input $source] fault] \
            [dict get [ketch::core::combine [ketch::core::options {-cin_max 359e-15}] 500.0 0 $input $source] fault]
    } -match glob -result "{} {*: input capacitance 360 fF at $corner is over 359 fF}"
}

foreach {name corner} {M1 mos_tt M1 mos_ss M2 mos_tt M2 mos_ss} {
    test core-limit-margin-$name-$corner "$name saturation margin at $corner alone, just inside and just past" -body {
        set faults {}
        foreach margin {0.051 0.049} {
            set margins [expr {$corner eq "mos_tt" ? [list $margin 0.3] : [list 0.3 $margin]}]
            set others {0.3 0.3}
            if {$name eq "M1"} {
                set input [device 100e-15 30e-15 {*}$margins]
                set source [device 50e-15 10e-15 {*}$others]
            } else {
                set input [device 100e-15 30e-15 {*}$others]
                set source [device 50e-15 10e-15 {*}$margins]
            }
            lappend faults [dict get [ketch::core::combine [ketch::core::options {}] 500.0 0 $input $source] fault]
        }
        set faults
    } -match glob -result "{} {*: $name saturation margin 49 mV at $corner is under 50 mV}"
}

# both corners or both devices failing: the first corner checked is named, then M1 before M2
test core-fault-corner {with both corners over the input limit, typical is named whichever is worse} -body {
    set o [ketch::core::options {-cin_max 355e-15}]
    set source [device 50e-15 10e-15 0.3 0.3]
    list [dict get [ketch::core::combine $o 500.0 0 [device {110e-15 120e-15} 30e-15 0.3 0.3] $source] fault] \
        [dict get [ketch::core::combine $o 500.0 0 [device {120e-15 110e-15} 30e-15 0.3 0.3] $source] fault]
} -match glob -result {{*: input capacitance 360 fF at mos_tt is over 355 fF} {*: input capacitance 370 fF at mos_tt is over 355 fF}}

test core-fault-device {with both devices short of margin, M1 is named whichever is shorter} -body {
    set o [ketch::core::options {}]
    list [dict get [ketch::core::combine $o 500.0 0 [device 100e-15 30e-15 0.3 0.03] [device 50e-15 10e-15 0.3 0.04]] fault] \
        [dict get [ketch::core::combine $o 500.0 0 [device 100e-15 30e-15 0.3 0.04] [device 50e-15 10e-15 0.3 0.03]] fault]
} -match glob -result {{*: M1 saturation margin 30 mV at mos_ss is under 50 mV} {*: M1 saturation margin 40 mV at mos_ss is under 50 mV}}

test core-fault-limit {input capacitance at typical is named before a margin short at slow} -body {
    set o [ketch::core::options {-cin_max 355e-15}]
    dict get [ketch::core::combine $o 500.0 0 [device {200e-15 100e-15} 0 0.3 0.03] [device 50e-15 10e-15 0.3 0.3]] fault
} -match glob -result {*: input capacitance 360 fF at mos_tt is over 355 fF}

test core-reuse-1 {current reuse adds the source's share of gm and gate load} -body {
    # cc = 8 * (50 + 10 * 3) fF = 640 fF, share 640 / 720 = 0.8889
    set o [ketch::core::options {}]
    set figures [ketch::core::combine $o 500.0 1 [device 100e-15 30e-15 0.3 0.3 0.03] [device 50e-15 10e-15 0.3 0.3 0.02]]
    list [near [dict get $figures cc] 640e-15 1e-9] \
        [near [dict get $figures mos_tt gm_signal] [expr {0.03 + 0.02 * 640.0 / 720.0}] 1e-9] \
        [near [dict get $figures mos_tt cin] [expr {350e-15 + 80e-15 * 640.0 / 720.0}] 1e-9]
} -result {1 1 1}

# reuse at ss with cg2 of 80 fF at tt and 90 fF at ss: cc = 8 * 80 = 640 fF, share 640 / 730 = 0.87671,
# gm_signal = 25 + 0.87671 * 15 = 38.151 mS, gm_noise 40 mS, cin = 110 + 90 + 160 + 0.87671 * 90 = 438.90 fF,
# (2 pi 3e9 438.90e-15 50)^2 = 0.17111, 1.3 * 0.04 / (0.038151^2 * 50) = 0.71454,
# F = 1 + 0.1 + 50 / 10e3 + 0.71454 * (1.21 + 0.17111) = 2.09186, 3.2053 dB
# the unloaded gain puts M2's cgd at the stage's own gain A in place of 3:
# A = (25 + 15 s) / 4 with s = 640 / (640 + 60 + 10 A), so 10 A^2 + 637.5 A - 6775 = 0 and A = 9.27734
test core-reuse-2 {noise and gain with current reuse at ss against hand figures} -body {
    set o [ketch::core::options {}]
    set figures [ketch::core::combine $o 500.0 1 [device {100e-15 110e-15} 30e-15 0.3 0.3 {0.03 0.025}] \
        [device {50e-15 60e-15} 10e-15 0.3 0.3 {0.02 0.015}]]
    set slow [dict get $figures mos_ss]
    list [near [dict get $slow share] 0.876712 1e-5] [near [dict get $slow gm_signal] 0.0381507 1e-5] \
        [near [dict get $slow cin] 438.904e-15 1e-5] [near [expr {pow(10, [dict get $slow nf_db 3e9] / 10)}] 2.09186 1e-5] \
        [near [dict get $slow gain_unloaded] 9.27734 1e-5] [near [dict get $figures objective] 3.2053 1e-4]
} -result {1 1 1 1 1 1}

# the objective is NF at ss at the upper edge: one size quieter at tt, the other at ss;
# then one quieter at the lower edge with 1.2 pF of gate, the other at the upper edge with 100 fF
test core-objective-corner {the size quieter at ss wins over one quieter at tt, in both orders} -body {
    set o [ketch::core::options {}]
    set source [device 50e-15 10e-15 0.3 0.3 0.02]
    set typical [ketch::core::combine $o 500.0 0 [dict replace [device 100e-15 30e-15 0.3 0.3 {0.05 0.025}] ng 12] $source]
    set slow [ketch::core::combine $o 500.0 0 [dict replace [device 100e-15 30e-15 0.3 0.3 {0.035 0.035}] ng 14] $source]
    list [expr {[dict get $typical mos_tt nf_db 3e9] < [dict get $slow mos_tt nf_db 3e9]}] \
        [dict get [ketch::core::pick [list $typical $slow]] ng1] [dict get [ketch::core::pick [list $slow $typical]] ng1]
} -result {1 14 14}

test core-objective-edge {the size quieter at the upper edge wins over one quieter at the lower edge, in both orders} -body {
    set o [ketch::core::options {-cin_max 2e-12}]
    set source [device 50e-15 10e-15 0.3 0.3 0.02]
    set lower [ketch::core::combine $o 500.0 0 [dict replace [device 1.2e-12 30e-15 0.3 0.3 0.05] ng 12] $source]
    set upper [ketch::core::combine $o 500.0 0 [dict replace [device 100e-15 30e-15 0.3 0.3 0.04] ng 14] $source]
    list [expr {[dict get $lower mos_ss nf_db 300e6] < [dict get $upper mos_ss nf_db 300e6]}] \
        [dict get [ketch::core::pick [list $lower $upper]] ng1] [dict get [ketch::core::pick [list $upper $lower]] ng1]
} -result {1 14 14}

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

test core-pick-4 {the least noise among three, a quieter refused one with them, in every order} -body {
    set picked {}
    foreach order {{0 1 2} {0 2 1} {1 0 2} {1 2 0} {2 0 1} {2 1 0}} {
        set candidates {}
        foreach index $order {
            lappend candidates [lindex [list [candidate 3.1] [candidate 2.9] [candidate 2.0 refused]] $index]
        }
        lappend picked [dict get [ketch::core::pick $candidates] objective]
    }
    set picked
} -result {2.9 2.9 2.9 2.9 2.9 2.9}

# sizing on the committed tables, in a build folder of its own
set env(KETCH_BUILD) [ketch::rundir test-core]
file delete -force $env(KETCH_BUILD)

test core-size-1 {sizing at ss and 1.14 V refuses stacks without the margin asked} -body {
    ketch::db reset
    ketch::lna core -margin 0.5
} -returnCodes error -match glob -result {*no stage-1 size meets the limits*fail the saturation margin*saturation margin * mV at mos_* is under 500 mV*}

# a target other than the default, with its 5 dB margin inside the 20.91 dB that R5 can reach at ss
test core-size-2 {the chosen size meets its limits at both corners} -body {
    ketch::db reset
    set figures [ketch::lna core -gain 15.5]
    set faults {}
    if {[ketch::db get core predict gain_target_db] != 15.5} {
        lappend faults "gain target"
    }
    if {[dict get $figures objective] != [dict get $figures mos_ss nf_db 3e9]} {
        lappend faults "objective"
    }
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

# the default sizing, once for the tests below
proc sized {} {
    if {![info exists ::sized]} {
        ketch::db reset
        set figures [ketch::lna core]
        set ::sized [list $figures [ketch::db get cells lna_stage1 devices] [ketch::db get core predict idd_corners tt 1.2]]
    }
    return $::sized
}

# the whole sizing runs before the budget is known, so each case is a whole sizing
test core-size-4 {-ibudget just under the predicted supply current stops the sizing and names both figures, just over passes} -body {
    set idd [lindex [sized] 2]
    set result {}
    foreach factor {0.9999 1.0001} {
        ketch::db reset
        lappend result [catch {ketch::lna core -ibudget [expr {$idd * $factor}]} message]
        lappend result [string match [format "ketch::lna core: the predicted supply current %.4g mA at tt and 1.2 V is over the budget of %.4g mA (-ibudget)" \
            [expr {$idd * 1e3}] [expr {$idd * $factor * 1e3}]] $message]
    }
    set result
} -result {1 1 0 0}

test core-size-5 {a refusal leaves the saved database as it was} -body {
    set file [ketch::dbfile]
    file mkdir [file dirname $file]
    set f [open $file w]
    puts $f {core {options {-rs 50}}}
    close $f
    set before [file mtime $file][read [set f [open $file]]][close $f]
    ketch::db reset
    ketch::db set marker 1
    foreach arguments {
        {-ibudget 0} {-gain -15} {-band {3e9 300e6}} {-ln {0.13 2}} {-rs {}} {-rs fifty} {-vdd 0} {-vdd 2}
        {-rs 1e400} {-gain 1e400} {-ibudget 5e-3} {-gain 40}
    } {
        if {![catch {ketch::lna core {*}$arguments}]} {
            lappend before "accepted $arguments"
        }
    }
    set after [file mtime $file][read [set f [open $file]]][close $f]
    list [expr {$before eq $after}] [ketch::db all]
} -result {1 {marker 1}}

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
    # overlap per um falls with the finger count, so the four-finger table reads about 8% high at 42 fingers
    list [near $value(current) 4.0e-3 0.02] [near $value(gm) [dict get $point gm1] 0.02] \
        [near $cgg [dict get $point cgg1] 0.12] [expr {[dict get $point cgg1] >= $cgg}]
} -result {1 1 1 1}


# M2 of 44 fingers over M2R's 2 is 22, and 4 mA / 22 = 0.18182 mA. M2R's drain sits at M2's VGS of
# 0.7833 V where M2's sits at 1.2 - 0.6026 = 0.5974 V, and M2's gds / ID at its own point (0.4297 /V
# in the table) raises the reference by 0.4297 x 0.1859 = 7.99% to 0.19635 mA to first order
test core-sized-mirror {the mirror ratio and reference current against the sized cell} -body {
    lassign [sized] figures devices
    set point [dict get $figures mos_tt]
    set drop [expr {1.2 - [dict get $point vn1]}]
    set table [ketch::table lookup sg13_lv_pmos mos_tt -L [dict get $devices M2 l] -vds $drop -gmid [dict get $point gmid2]]
    set step [expr {[dict get $table gds_w] / [dict get $table id_w] * ([dict get $point vgs2] - $drop)}]
    set ratio [expr {[dict get $devices M2 ng] / [dict get $devices M2R ng]}]
    list [dict get $figures ratio] $ratio [expr {[dict get $devices M2 w] / [dict get $devices M2R w]}] \
        [expr {[dict get $devices M2 l] == [dict get $devices M2R l]}] [format %.4f $step] \
        [near [dict get $figures iref] [expr {4e-3 / $ratio * (1.0 + $step)}] 0.01]
} -result {22 22 22.0 1 0.0799 1}

# the drawn lengths read back through the table's own R within half a 0.01 um step
test core-sized-resistors {RF and RB lengths in the sized cell against hand figures} -body {
    lassign [sized] figures devices
    set back {}
    foreach name {RF RB} ohms {500.0 10e3} {
        set device [dict get $devices $name]
        set r [dict get [ketch::table rppd res_typ -temp 27 -w [dict get $device w] -l [dict get $device l]] r]
        set step [expr {260.0 * 0.005 / ([dict get $device w] + 0.012)}]
        lappend back [dict get $device l] [expr {abs($r - $ohms) <= $step}]
    }
    list [dict get $figures rf_length] [dict get $figures rb_length] {*}$back
} -result {1.67 19.42 1.67 1 19.42 1}

# eight times M2's gate load passes the kit's largest plate, so CC is the 30 um plate at cap_typ:
# 1.5 x 30^2 + 4 x 0.04 x 30 = 1350 + 4.8 = 1354.8 fF
test core-sized-cc {the CC plate is the least square side, in 0.01 um steps, that carries CC} -body {
    lassign [sized] figures devices
    set side [dict get $figures cc_side]
    set cc [dict get $figures cc]
    list $side [dict get $devices CC w] [dict get $devices CC l] [near $cc 1.3548e-12 1e-3] \
        [expr {[dict get [ketch::table cmim cap_typ -w $side -l $side] c] >= $cc}] \
        [expr {[dict get [ketch::table cmim cap_typ -w [expr {$side - 0.01}] -l [expr {$side - 0.01}]] c] < $cc}]
} -result {30.0 30.0 30.0 1 1 1}

# margin = VDS - 2 / (gm/ID), with VDS of M2 the supply less n1
test core-sized-margins {saturation margins of M1 and M2 at both corners from their own bias} -body {
    lassign [sized] figures devices
    set faults {}
    foreach corner {mos_tt mos_ss} {
        set point [dict get $figures $corner]
        set m1 [expr {[dict get $point vn1] - 2.0 / [dict get $point gmid1]}]
        set m2 [expr {[dict get $point vdd] - [dict get $point vn1] - 2.0 / [dict get $point gmid2]}]
        if {![near [dict get $point margin_m1] $m1 1e-9] || ![near [dict get $point margin_m2] $m2 1e-9]} {
            lappend faults $corner
        }
    }
    list $faults [dict get $figures mos_ss vdd]
} -result {{} 1.14}

unset env(KETCH_BUILD)

cleanupTests
