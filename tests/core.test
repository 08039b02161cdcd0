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
    near [ketch::core::noise_factor 50 500 1.3 0.046382 0 0 1e6] 1.77828 1e-4
} -result 1

test core-gm-3 {a target below what RF alone gives is refused} -body {
    ketch::core::gm_for_noise 50 500 1.3 1.05
} -returnCodes error -match glob -result {noise factor 1.05 is out of reach*}

test core-nf-1 {input capacitance raises the noise factor at 3 GHz} -body {
    near [ketch::core::noise_factor 50 500 1.3 0.046382 0 0.5e-12 3e9] 1.90276 1e-4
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

cleanupTests
