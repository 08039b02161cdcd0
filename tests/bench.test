package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ketch

set cases [file join $root tests cases bench]
set env(KETCH_BUILD) [ketch::rundir test-bench]
file delete -force $env(KETCH_BUILD)
file mkdir $env(KETCH_BUILD)
set decks [file join $env(KETCH_BUILD) decks]
file mkdir $decks

proc writedeck {name definition} {
    set file [file join $::decks $name.sp]
    set f [open $file w]
    puts $f [ketch::bench::deck $definition]
    close $f
    return $file
}

# a bench on a hand circuit of tests/cases/bench, its figures as a dict
proc hand {name bench cell options {run {}}} {
    set deck [writedeck $name [ketch::bench::define $bench {*}$options]]
    ketch::bench::run $deck -dut [file join $::cases $cell.spice] -dir [file join $::env(KETCH_BUILD) runs $name] {*}$run
}

proc near {label value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return {}
    }
    format "%s %.6g, hand figure %.6g (tolerance %.3g)" $label $value $expected $tolerance
}

# complex numbers as {re im}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc cabs {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

set pi [expr {acos(-1)}]
set kelvin 273.15

# |H| of series r into l parallel to c at out
proc tank {f r l c} {
    set x [expr {2 * $::pi * $f * $l / (1 - (2 * $::pi * $f) ** 2 * $l * $c)}]
    cabs [cdiv [list 0 $x] [list $r $x]]
}

set low 0.3e9
set high 3e9
set cubic {a1 1.0 a3 -133.3333333}
set amplitude 0.01
set pin -30

# nf

test bench-nf-290 {NF of a matched 6.02 dB pad at 290 K is its loss} -body {
    set nf [dict get [hand nf-290 noise pad {} {-temp 16.85}] nf_max_db]
    near nf_max_db $nf [expr {10 * log10(4)}] 0.005
} -result {}

test bench-nf-85 {NF of the pad at 85 C, its own noise hotter than the 290 K source} -body {
    set nf [dict get [hand nf-85 noise pad {} {-temp 85}] nf_max_db]
    near nf_max_db $nf [expr {10 * log10(1 + 3 * (85 + $kelvin) / 290.0)}] 0.005
} -result {}

# F = 1 + R2 Rs / |Zb|^2 at 290 K for a shunt branch Zb of R2 in series with a reactance
proc shuntnf {f reactance} {
    set x [expr {$reactance eq "c" ? 1 / (2 * $::pi * $f * 1e-12) : 2 * $::pi * $f * 3e-9}]
    expr {10 * log10(1 + 50.0 * 50 / (50.0 ** 2 + $x ** 2))}
}

test bench-nf-top {greatest NF at the top band edge, which is not a point of the decade sweep} -body {
    set nf [dict get [hand nf-top noise nf-rising {-band {0.3e9 2.5e9}} {-temp 16.85}] nf_max_db]
    near nf_max_db $nf [shuntnf 2.5e9 c] 0.005
} -result {}

test bench-nf-bottom {greatest NF at the bottom band edge} -body {
    set nf [dict get [hand nf-bottom noise nf-falling {-band {0.3e9 2.5e9}} {-temp 16.85}] nf_max_db]
    near nf_max_db $nf [shuntnf 0.3e9 l] 0.005
} -result {}

# sp

test bench-s11-100 {S11 of 100 ohm to ground at in is -9.54 dB} -body {
    set s11 [dict get [hand s11-100 sp load100 {-settings {{cf0 0 cf1 0 cf2 0}}}] s11_max_db]
    near s11_max_db $s11 [expr {20 * log10(1 / 3.0)}] 0.005
} -result {}

set worse {cf0 0 cf1 0 cf2 0}
set better {cf0 vdd cf1 0 cf2 0}

test bench-s11-worse-first {greatest S11 over settings, the worse setting first} -body {
    set s11 [dict get [hand s11-first sp switched [list -settings [list $worse $better]]] s11_max_db]
    near s11_max_db $s11 [expr {20 * log10(1 / 3.0)}] 0.005
} -result {}

test bench-s11-worse-last {greatest S11 over settings, the worse setting last} -body {
    set s11 [dict get [hand s11-last sp switched [list -settings [list $better $worse]]] s11_max_db]
    near s11_max_db $s11 [expr {20 * log10(1 / 3.0)}] 0.005
} -result {}

# Zin = 50 ohm in series with the 1 Mohm port, 2 pF and the 200 fF load, over the ten points of the band
proc handseries {} {
    set greatest -Inf
    for {set point 0} {$point < 10} {incr point} {
        set f [expr {$::low + $point * ($::high - $::low) / 9}]
        lassign [cdiv {1 0} [list 1e-6 [expr {2 * $::pi * $f * 2.2e-12}]]] re im
        set s11 [cabs [cdiv [list [expr {$re + 50 - 50}] $im] [list [expr {$re + 50 + 50}] $im]]]
        set greatest [expr {max($greatest, 20 * log10($s11))}]
    }
    return $greatest
}

test bench-s11-open {S11 through a series resistor sees the 1 Mohm port at out} -body {
    set s11 [dict get [hand s11-open sp series {-settings {{cf0 0 cf1 0 cf2 0}}}] s11_max_db]
    near s11_max_db $s11 [handseries] 0.005
} -result {}

# with S12 = 0, mu = 1 / |S22|, S22 of rout parallel to the 200 fF load in a 50 ohm port
proc handmu {{rout 150}} {
    set least Inf
    foreach f [list 10e6 20e9 {*}[lmap step [lrange [lsearch -all [lrepeat 2000 x] x] 1 end] {
        expr {10e6 * 2000 ** ($step / 2000.0)}
    }]] {
        set z [cdiv [list $rout 0] [list 1 [expr {2 * $::pi * $f * $rout * 200e-15}]]]
        lassign $z re im
        set mu [expr {1 / [cabs [cdiv [list [expr {$re - 50}] $im] [list [expr {$re + 50}] $im]]]}]
        set least [expr {min($least, $mu)}]
    }
    return $least
}

test bench-mu {least mu of a unilateral two-port over 10 MHz to 20 GHz, 50 ohm ports} -body {
    set mu [dict get [hand mu sp mu {-settings {{cf0 0 cf1 0 cf2 0}}}] mu_min]
    near mu_min $mu [handmu] 1e-3
} -result {}

set open {cf0 0 cf1 0 cf2 0}
set shunted {cf0 vdd cf1 0 cf2 0}

test bench-mu-worse-first {least mu over settings, the worse setting first} -body {
    set mu [dict get [hand mu-first sp mu-switched [list -settings [list $open] -stability [list $open $shunted]]] mu_min]
    near mu_min $mu [expr {min([handmu 150], [handmu 75])}] 1e-3
} -result {}

test bench-mu-worse-last {least mu over settings, the worse setting last} -body {
    set mu [dict get [hand mu-last sp mu-switched [list -settings [list $open] -stability [list $shunted $open]]] mu_min]
    near mu_min $mu [expr {min([handmu 150], [handmu 75])}] 1e-3
} -result {}

proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

# Edwards-Sinsky mu of mu-feedback.spice with the 200 fF load, at the points of both stability sweeps:
# S from the admittance matrix in 50 ohm, mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|), D = S11 S22 - S12 S21
proc handfeedback {} {
    set frequencies [list 10e6 10.005e9 20e9]
    for {set k 0} {10e6 * 10 ** ($k / 20.0) <= 20e9} {incr k} {
        lappend frequencies [expr {10e6 * 10 ** ($k / 20.0)}]
    }
    set least Inf
    foreach f $frequencies {
        set y11 [list [expr {50 * (1 / 300.0 + 1 / 500.0)}] 0]
        set y12 [list [expr {-50 / 500.0}] 0]
        set y21 [list [expr {50 * (0.04 - 1 / 500.0)}] 0]
        set y22 [list [expr {50 * (1 / 200.0 + 1 / 500.0)}] [expr {50 * 2 * $::pi * $f * 200e-15}]]
        set cross [cmul $y12 $y21]
        set d [csub [cmul [cadd {1 0} $y11] [cadd {1 0} $y22]] $cross]
        set s11 [cdiv [cadd [cmul [csub {1 0} $y11] [cadd {1 0} $y22]] $cross] $d]
        set s22 [cdiv [cadd [cmul [cadd {1 0} $y11] [csub {1 0} $y22]] $cross] $d]
        set s12 [cdiv [cmul {-2 0} $y12] $d]
        set s21 [cdiv [cmul {-2 0} $y21] $d]
        set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
        lassign $s11 re im
        set mu [expr {(1 - [cabs $s11] ** 2) / ([cabs [csub $s22 [cmul $delta [list $re [expr {-$im}]]]]] + [cabs [cmul $s12 $s21]])}]
        set least [expr {min($least, $mu)}]
    }
    return $least
}

test bench-mu-feedback {least mu of a two-port that passes signal backwards, within 1% of its S-parameters} -body {
    set mu [dict get [hand mu-feedback sp mu-feedback {-settings {{cf0 0 cf1 0 cf2 0}}}] mu_min]
    near mu_min $mu [handfeedback] [expr {0.01 * [handfeedback]}]
} -result {}

# op

test bench-op-greater-first {greatest supply current over settings, the greater first} -body {
    set idd [dict get [hand op-first op switched [list -settings [list $better $worse]]] idd_ma]
    near idd_ma $idd 1.8 1e-4
} -result {}

test bench-op-greater-last {greatest supply current over settings, the greater last} -body {
    set idd [dict get [hand op-last op switched [list -settings [list $worse $better]]] idd_ma]
    near idd_ma $idd 1.8 1e-4
} -result {}

# ac

proc handgain {c} {
    set least Inf
    foreach f [list $::low $::high] {
        set least [expr {min($least, 20 * log10([tank $f 100 5e-9 [expr {$c + 200e-15}]]))}]
    }
    return $least
}

test bench-gain-low-edge {least gain over the band, the low edge lower} -body {
    set gain [dict get [hand gain-low ac tank-low {}] gain_min_db]
    near gain_min_db $gain [handgain 3.318e-12] 0.01
} -result {}

test bench-gain-high-edge {least gain over the band, the high edge lower} -body {
    set gain [dict get [hand gain-high ac tank-high {}] gain_min_db]
    near gain_min_db $gain [handgain 8.806e-12] 0.01
} -result {}

# the ac sweep's own points, 20 a decade from 10 MHz, inside the band, and the two band edges
proc handnotches {} {
    set frequencies [list $::low $::high]
    for {set k 0} {$k <= 60} {incr k} {
        set f [expr {10e6 * 10 ** ($k / 20.0)}]
        if {$f >= $::low && $f <= $::high} {
            lappend frequencies $f
        }
    }
    set least Inf
    foreach f $frequencies {
        set w [expr {2 * $::pi * $f}]
        set admittance [list 0 [expr {$w * 200e-15}]]
        foreach {r l c} {10 10e-9 2.533e-12 1 1e-9 0.6366e-12} {
            lassign [cdiv {1 0} [list $r [expr {$w * $l - 1 / ($w * $c)}]]] re im
            lassign $admittance yre yim
            set admittance [list [expr {$yre + $re}] [expr {$yim + $im}]]
        }
        lassign [cdiv {1 0} $admittance] zre zim
        set gain [cabs [cdiv [list $zre $zim] [list [expr {$zre + 100}] $zim]]]
        set least [expr {min($least, 20 * log10($gain))}]
    }
    return $least
}

test bench-gain-inside {least gain at a notch inside the band, a deeper notch outside it left out} -body {
    set gain [dict get [hand gain-inside ac notches {}] gain_min_db]
    near gain_min_db $gain [handnotches] 0.01
} -result {}

# tran

# Pin + (P_fund - P_im3) / 2 on each side through the tank's |H|, the worse side
proc handiip3 {{c ""}} {
    dict with ::cubic {}
    set fundamental [expr {$a1 * $::amplitude + 9.0 / 4 * $a3 * $::amplitude ** 3}]
    set product [expr {3.0 / 4 * abs($a3) * $::amplitude ** 3}]
    set least Inf
    foreach {tone im3} {1e9 0.99e9 1.01e9 1.02e9} {
        set gain 1.0
        if {$c ne ""} {
            set gain [expr {[tank $tone 500 10e-9 [expr {$c + 200e-15}]] / [tank $im3 500 10e-9 [expr {$c + 200e-15}]]}]
        }
        set least [expr {min($least, $::pin + 10 * log10($gain * $fundamental / $product))}]
    }
    return $least
}

test bench-iip3 {IIP3 of a cubic source behind a matched input} -body {
    set iip3 [dict get [hand iip3 tran cubic {}] iip3_dbm]
    near iip3_dbm $iip3 [handiip3] 0.03
} -result {}

test bench-iip3-low-worse {IIP3 through a tank that favours the upper products, the lower side worse} -body {
    set iip3 [dict get [hand iip3-low tran cubic-high {}] iip3_dbm]
    near iip3_dbm $iip3 [handiip3 2.6067e-12] 0.03
} -result {}

test bench-iip3-high-worse {IIP3 through a tank that favours the lower products, the upper side worse} -body {
    set iip3 [dict get [hand iip3-high tran cubic-low {}] iip3_dbm]
    near iip3_dbm $iip3 [handiip3 2.0544e-12] 0.03
} -result {}

# startup

proc settled {name cell {floor 0.3}} {
    set figures [hand startup-$name startup $cell [list -probes [list [list bias v(xdut.p) $floor]]]]
    list [dict get $figures settled] [dict get $figures idd_ma]
}

test bench-startup-starts {a resistive cell settles} -body {
    settled starts start
} -result {1.000000e+00 1.860000e+00}

test bench-startup-dead {a probe that stays at zero prints 0} -body {
    lindex [settled dead dead] 0
} -result 0.000000e+00

test bench-startup-slow {a probe that is up in .op but not at 5 us prints 0} -body {
    lindex [settled slow slow] 0
} -result 0.000000e+00

foreach {name cell result} {
    ripple-over ripple-over 0.000000e+00
    ripple-under ripple-under 1.000000e+00
    supply-over supply-over 0.000000e+00
    supply-under supply-under 1.000000e+00
    probe-over probe-over 0.000000e+00
    probe-under probe-under 1.000000e+00
} {
    test bench-startup-$name "settled on the hand cell $cell, just either side of its limit" -body {
        lindex [settled $name $cell] 0
    } -result $result
}

test bench-startup-floor-over {a probe whose .op value is just under its floor prints 0} -body {
    lindex [settled floor-over start 0.61] 0
} -result 0.000000e+00

test bench-startup-floor-under {a probe whose .op value is just over its floor prints 1} -body {
    lindex [settled floor-under start 0.59] 0
} -result 1.000000e+00

# runner

proc broken {name code} {
    set definition [ketch::bench::define ac]
    dict set definition code [string map [list .endc "$code\n.endc"] [dict get $definition code]]
    ketch::bench::run [writedeck $name $definition] -dut [file join $::cases pad.spice] -dir [file join $::env(KETCH_BUILD) runs $name]
}

test bench-run-measure {a failed measure fails the run} -body {
    broken measure "meas ac beyond find vdb(out) at=20g"
} -returnCodes error -match glob -result {bench deck */measure.sp (run */measure.sp, log */measure.log): ngspice reported '*beyond*'}

test bench-run-garbled {a garbled figure line fails the run} -body {
    broken garbled "echo gain_max_db = 1.2.3"
} -returnCodes error -match glob -result {bench deck */garbled.sp *: unparsed figure line 'gain_max_db = 1.2.3'}

test bench-run-inf {a figure printed as inf fails the run} -body {
    broken inf "let gain_max_db = log10(0)\nprint gain_max_db"
} -returnCodes error -match glob -result {bench deck */inf.sp *: gain_max_db printed as -inf}

test bench-run-vector {a deck that reads a vector it does not have fails the run} -body {
    broken vector "print nosuch"
} -returnCodes error -match glob -result {bench deck */vector.sp *: ngspice reported 'Warning from checkvalid: vector nosuch is not available or has zero length.'}

test bench-run-twice {a figure printed twice fails the run} -body {
    broken twice "print gain_min_db"
} -returnCodes error -match glob -result {bench deck */twice.sp *: gain_min_db printed twice}

test bench-run-none {a deck that prints no figure fails the run} -body {
    set definition [ketch::bench::define ac]
    dict set definition code [string map {{print gain_min_db} {}} [dict get $definition code]]
    ketch::bench::run [writedeck none $definition] -dut [file join $cases pad.spice]
} -returnCodes error -match glob -result {bench deck */none.sp *: no figure printed}

test bench-run-error {an ngspice error fails the run: the deck without the cell} -body {
    ketch::bench::run [writedeck nocell [ketch::bench::define op]]
} -returnCodes error -match glob -result {bench deck */nocell.sp (run *, log *): ngspice failed*}

test bench-run-missing {a missing deck fails the run} -body {
    ketch::bench::run [file join $decks nosuch.sp]
} -returnCodes error -match glob -result {bench deck */nosuch.sp not found}

test bench-run-folder {the run folder holds the deck with the corner, temperature, supply and cell added after the title} -body {
    set deck [writedeck folder [ketch::bench::define op -settings {{cf0 0 cf1 0 cf2 0}}]]
    set dut [file join $cases start.spice]
    ketch::bench::run $deck -corner {mos_ss res_wcs cap_wcs} -temp 85 -vdd 1.14 -dut $dut
    set f [open [ketch::build runs bench folder folder.sp] r]
    set lines [lrange [split [read $f] \n] 0 6]
    close $f
    list [lindex $lines 0] [regexp -all {^\.lib \S+ (mos_ss|res_wcs|cap_wcs)$} [join [lrange $lines 1 3] \n]] \
        {*}[lrange $lines 4 6] [file exists [ketch::build runs bench folder .spiceinit]]
} -match glob -result [list {lna_top op bench:*} 0 .temp\ 85 .param\ vdd=1.14 ".include $root/tests/cases/bench/start.spice" 1]

# definitions

test bench-define-deck {the deck instantiates lna_top with the ports in order, vss on ground, and holds no models} -body {
    set text [ketch::bench::deck [ketch::bench::define ac]]
    set lines [split $text \n]
    list [lindex $lines 1] [lindex $lines end] [regexp -nocase -line {^\s*\.(lib|temp|param|subckt|include)\M} $text] \
        [ketch::spice::onethread $text]
} -result {{xdut in out cf0 cf1 cf2 vdd 0 lna_top} .end 0 1}

test bench-define-ports {control ports and settings come from the arguments} -body {
    set definition [ketch::bench::define op -ports {in out en_a1 cf0 vdd vss} -controls {en_a1 cf0} \
        -settings {{en_a1 vdd cf0 0} {en_a1 vdd cf0 vdd}}]
    list [dict get $definition dut] [lrange [dict get $definition elements] 0 2] \
        [regexp -all -line {^alter ven_a1 dc = \$&supply$} [dict get $definition code]]
} -result {{cell lna_top nets {in in out out en_a1 en_a1 cf0 cf0 vdd vdd vss 0}} {{vsupply vsource {vdd 0} {{vdd}}} {ven_a1 vsource {en_a1 0} {{vdd}}} {vcf0 vsource {cf0 0} 0}} 2}

test bench-define-codes {the op bench's default settings are every code of the controls} -body {
    regexp -all -line {^op$} [dict get [ketch::bench::define op] code]
} -result 8

test bench-define-unknown {an unknown bench fails} -body {
    ketch::bench::define dc
} -returnCodes error -result {ketch::bench::define: unknown bench dc (known: op, ac, sp, noise, startup, tran)}

test bench-define-setting {a setting that misses a control fails} -body {
    ketch::bench::define op -settings {{cf0 0 cf1 0}}
} -returnCodes error -result {ketch::bench::define: setting 'cf0 0 cf1 0' does not give exactly the controls cf0 cf1 cf2}

test bench-define-probe {a garbled probe fails} -body {
    ketch::bench::define startup -probes {{bias v(xdut.p)}}
} -returnCodes error -result {ketch::bench::define: probe 'bias v(xdut.p)' is not {NAME EXPRESSION FLOOR}}

test bench-define-taken {a probe named like one of the bench's own vectors fails} -body {
    ketch::bench::define startup -probes {{ripple v(xdut.p) 0.3}}
} -returnCodes error -result {ketch::bench::define: probe name ripple is taken by the bench itself}

test bench-define-number {a garbled number fails} -body {
    ketch::bench::define tran -pin -30dBm
} -returnCodes error -result {ketch::bench::define: -pin must be a number, not '-30dBm'}

test bench-define-window {a tran step that does not divide the window fails} -body {
    ketch::bench::define tran -step 30e-12
} -returnCodes error -result {ketch::bench::define tran: -step 30e-12 does not divide the period of -spacing 10e6}

# the input sits at the loop's DC level, so a port or source may reach it only through a capacitor
proc touching {definition net} {
    set found {}
    foreach element [dict get $definition elements] {
        lassign $element name kind nets
        if {$net in $nets} {
            lappend found $kind
        }
    }
    return $found
}

test bench-dcblock-1 {every element on in is a capacitor, in every bench that drives in} -body {
    lmap bench {ac sp noise startup tran} {touching [ketch::bench::define $bench] in}
} -result {capa capa capa capa capa}

test bench-dcblock-2 {the output port of the sp bench reaches out through a capacitor too} -body {
    lsort [touching [ketch::bench::define sp] out]
} -result {capa capa}

cleanupTests
