package require tcltest
namespace import ::tcltest::*
configure {*}$argv
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ketch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# both parts of a complex value within tolerance times its magnitude
proc alike {value expected tolerance} {
    lassign $value a b
    lassign $expected c d
    set size [expr {hypot($c, $d)}]
    expr {abs($a - $c) <= $tolerance * $size && abs($b - $d) <= $tolerance * $size}
}

proc figure {result key} {
    dict get $result $key
}

set k 1.380649e-23

# at 1/(2 pi 1e-9) Hz a 1 pF capacitor is -j1000 ohm
set f1000 [expr {1.0 / (2.0 * 3.141592653589793 * 1e-9)}]

# RC divider

set divider {{g R in out 1e-3} {c C out 0 1e-12}}

test linear-rc-1 {1 A into an RC divider: V(in) = 1000 - j1000, V(out) = -j1000} -body {
    set v [ketch::linear::solve $divider $f1000 in]
    list [alike [dict get $v in] {1000 -1000} 1e-12] [alike [dict get $v out] {0 -1000} 1e-12]
} -result {1 1}

test linear-rc-2 {RC divider at its corner: gain 1/(1 + j), 0.7071 at -45 degrees} -body {
    set p [ketch::linear::port $divider $f1000 in out 50]
    list [alike [figure $p gain] {0.5 -0.5} 1e-12] \
        [near [ketch::linear::magnitude [figure $p gain]] 0.707107 1e-6] \
        [near [ketch::linear::phase [figure $p gain]] -45.0 1e-9] \
        [near [figure $p gain_db] -3.0103 1e-5]
} -result {1 1 1 1}

# match

test linear-s11-1 {100 ohm against 50 ohm: S11 = 1/3, -9.54 dB} -body {
    set p [ketch::linear::port {{g R in 0 0.01}} 1e9 in in 50]
    list [alike [figure $p s11] [list [expr {1.0 / 3}] 0] 1e-12] [near [figure $p s11_db] -9.54243 1e-5] \
        [alike [figure $p zin] {100 0} 1e-12]
} -result {1 1 1}

test linear-s11-2 {50 ohm against 50 ohm: S11 below -60 dB} -body {
    expr {[figure [ketch::linear::port {{g R in 0 0.02}} 1e9 in in 50] s11_db] < -60}
} -result 1

# s11 = (-50 - j1000) / (50 - j1000) = 0.995012 - j0.0997506
test linear-s11-3 {a capacitor to ground has negative imaginary zin and S11 turning clockwise} -body {
    set p [ketch::linear::port {{c C in 0 1e-12}} $f1000 in in 50]
    list [alike [figure $p zin] {0 -1000} 1e-12] [alike [figure $p s11] {0.995012 -0.0997506} 1e-6] \
        [near [ketch::linear::phase [figure $p s11]] -5.72481 1e-5]
} -result {1 1 1}

test linear-s11-4 {a 100 ohm input over a 50 ohm source of another value: S11 = 0 at RS = 100} -body {
    expr {[figure [ketch::linear::port {{g R in 0 0.01}} 1e9 in in 100] s11_db] < -60}
} -result 1

# matched T attenuator of 6.0206 dB (K = 2): arms 50/3, shunt 200/3, noiseless 50 ohm load;
# with every resistor at T, F = 1 + (L - 1) T / 290
proc attenuator {temp} {
    concat \
        [ketch::linear::resistor R1 in m [expr {50.0 / 3}] $temp] \
        [ketch::linear::resistor R2 m 0 [expr {200.0 / 3}] $temp] \
        [ketch::linear::resistor R3 m out [expr {50.0 / 3}] $temp] \
        {{g RL out 0 0.02}}
}

test linear-nf-1 {a matched attenuator at 290 K has NF equal to its loss, 6.0206 dB} -body {
    set p [ketch::linear::port [attenuator 290] 1e9 in out 50]
    list [near [figure $p nf_db] 6.0206 1e-5] [near [figure $p gain_db] -6.0206 1e-5] \
        [expr {[figure $p s11_db] < -60}]
} -result {1 1 1}

# 1 + 3 * 358.15 / 290 = 4.705, 6.72560 dB
test linear-nf-2 {the same attenuator at 85 C: NF = 10 log10(1 + (L - 1) 358.15 / 290)} -body {
    near [figure [ketch::linear::port [attenuator 358.15] 1e9 in out 50] nf_db] 6.72560 1e-5
} -result 1

# shares of F - 1: R1 1/3, R2 and R3 4/3 each
test linear-nf-3 {each noise source's share of F - 1} -body {
    set shares [figure [ketch::linear::port [attenuator 290] 1e9 in out 50] noise]
    list [dict keys $shares] [near [dict get $shares R1.n] 0.333333 1e-5] \
        [near [dict get $shares R2.n] 1.333333 1e-5] [near [dict get $shares R3.n] 1.333333 1e-5]
} -result {{R1.n R2.n R3.n} 1 1 1}

test linear-nf-4 {a network without noise sources has 0 dB} -body {
    figure [ketch::linear::port $divider $f1000 in out 50] nf_db
} -result 0.0

# a noise source written as B A, or split in two, gives the same figure
test linear-nf-5 {noise between the same nodes in either order and split in two} -body {
    set density [expr {4.0 * $k * 290 / (50.0 / 3)}]
    set base [lrange [attenuator 290] 0 end-1]
    set reversed [lreplace [attenuator 290] 1 1 [list noise R1.n m in $density]]
    set split [concat [attenuator 290] [list [list noise X.n m in $density]]]
    set p [ketch::linear::port $reversed 1e9 in out 50]
    set q [ketch::linear::port $split 1e9 in out 50]
    # the split network carries R1's noise twice: F = 4 + 1/3
    list [near [figure $p nf_db] 6.0206 1e-5] [near [figure $q nf_db] [expr {10 * log10(4 + 1.0 / 3)}] 1e-6]
} -result {1 1}

# common source

# gm 40 mS, gds 1 mS, RL 250 ohm: gain = -0.04 / 0.005 = -8;
# at 290 K, F = 1 + gamma / (gm RS) + GL / (gm^2 RS) = 1 + 0.65 + 0.05 = 1.7, 2.30449 dB
proc common_source {{cgg 0} {cgd 0}} {
    concat [ketch::linear::mos M1 d g 0 0.04 1e-3 $cgg $cgd 1.3 290] [ketch::linear::resistor RL d 0 250 290]
}

test linear-cs-1 {common-source gain -gm/(gds + GL) = -8, inverting} -body {
    set p [ketch::linear::port [common_source] 1e9 g d 50]
    list [alike [figure $p gain] {-8 0} 1e-12] [near [figure $p gain_db] 18.0618 1e-5]
} -result {1 1}

test linear-cs-2 {common-source NF from 4kT gamma gm and the load: 2.30449 dB} -body {
    set p [ketch::linear::port [common_source] 1e9 g d 50]
    list [near [figure $p nf_db] 2.30449 1e-5] [near [dict get [figure $p noise] M1.id] 0.65 1e-9] \
        [near [dict get [figure $p noise] RL.n] 0.05 1e-9]
} -result {1 1 1}

test linear-cs-3 {a bare gate is an open input} -body {
    figure [ketch::linear::port [common_source] 1e9 g d 50] zin
} -result {Inf 0.0}

# cgg 60 fF holding cgd 10 fF, G = 5 mS, 1 GHz:
# yin = jw 50f + jw 10f (G + gm) / (G + jw 10f) = 7.10499e-6 + j8.79557e-4 S,
# gain = (-gm + jw 10f) / (G + jw 10f) = -7.99858 + j0.113079
test linear-cs-4 {Miller input admittance and gain of a stage with cgd} -body {
    set p [ketch::linear::port [common_source 60e-15 10e-15] 1e9 g d 50]
    list [alike [figure $p yin] {7.10499e-6 8.79557e-4} 1e-5] [alike [figure $p gain] {-7.99858 0.113079} 1e-5]
} -result {1 1}

# shunt feedback: A from a VCCS of A/Ro into Ro = 150 ohm, RF = 500 ohm;
# Rin = (RF + Ro) / (1 + A), V(o)/V(in) = 1 - RF (1 + A) / (RF + Ro)
proc feedback {gain} {
    list [list gm A o 0 in 0 [expr {$gain / 150.0}]] [list g RO o 0 [expr {1.0 / 150}]] {g RF in o 2e-3}
}

test linear-feedback-1 {A = 12: Rin = 650 / 13 = 50 ohm, gain -9} -body {
    set p [ketch::linear::port [feedback 12] 1e9 in o 50]
    list [alike [figure $p zin] {50 0} 1e-12] [alike [figure $p gain] {-9 0} 1e-12] [expr {[figure $p s11_db] < -60}]
} -result {1 1 1}

test linear-feedback-2 {A = 10: Rin = 650 / 11 = 59.0909 ohm, gain -7.46154} -body {
    set p [ketch::linear::port [feedback 10] 1e9 in o 50]
    list [alike [figure $p zin] {59.0909 0} 1e-6] [alike [figure $p gain] {-7.46154 0} 1e-6]
} -result {1 1}

# transconductance sense

test linear-gm-1 {gm x 0 c 0 draws G V(c) out of x: V(x) = -G / GX} -body {
    set v [ketch::linear::solve {{g RC c 0 1} {gm G x 0 c 0 0.01} {g RX x 0 0.5}} 1e6 c]
    list [alike [dict get $v c] {1 0} 1e-12] [alike [dict get $v x] {-0.02 0} 1e-12]
} -result {1 1}

test linear-gm-2 {gm 0 x c 0 pushes G V(c) into x} -body {
    dict get [ketch::linear::solve {{g RC c 0 1} {gm G 0 x c 0 0.01} {g RX x 0 0.5}} 1e6 c] x
} -result {0.02 0.0}

# transcapacitance sense, at 1/(2 pi 1e-9) Hz where 1 pF is 1 mS

test linear-cm-1 {cm x 0 c 0 draws j omega C V(c) out of x: V(x) = -j 0.002} -body {
    set v [ketch::linear::solve {{g RC c 0 1} {cm C x 0 c 0 1e-12} {g RX x 0 0.5}} $f1000 c]
    list [alike [dict get $v c] {1 0} 1e-12] [alike [dict get $v x] {0 -0.002} 1e-12]
} -result {1 1}

test linear-cm-2 {a negative transcapacitance pushes the current into x} -body {
    alike [dict get [ketch::linear::solve {{g RC c 0 1} {cm C x 0 c 0 -1e-12} {g RX x 0 0.5}} $f1000 c] x] {0 0.002} 1e-12
} -result 1

test linear-cm-3 {a transcapacitance carries nothing at DC} -body {
    dict get [ketch::linear::solve {{g RC c 0 1} {cm C x 0 c 0 1e-12} {g RX x 0 0.5}} 0 c] x
} -result {0.0 0.0}

# 1e-16 / f A^2/Hz across the 50 ohm source: F - 1 = 1e-16 50 / (4 k 290 f), 0.312197 at 1 MHz
test linear-flicker-1 {flicker noise falls as 1/f: shares 0.312197 at 1 MHz and 0.0312197 at 10 MHz} -body {
    set network {{g R in 0 1} {flicker N in 0 1e-16}}
    set low [dict get [figure [ketch::linear::port $network 1e6 in in 50] noise] N]
    set high [dict get [figure [ketch::linear::port $network 1e7 in in 50] noise] N]
    list [near $low 0.312197 1e-5] [near $high 0.0312197 1e-5]
} -result {1 1}

test linear-flicker-2 {flicker noise has no finite density at 0 Hz} -body {
    ketch::linear::port {{g R in 0 1} {flicker N in 0 1e-16}} 0 in in 50
} -returnCodes error -result {ketch::linear: flicker noise N has no finite density at 0 Hz}

test linear-flicker-3 {a flicker density of zero is accepted at 0 Hz} -body {
    dict get [figure [ketch::linear::port {{g R in 0 1} {flicker N in 0 0}} 0 in in 50] noise] N
} -result 0.0

# pivoting: a gyrator (G = 10 mS) loaded with 50 ohm has an empty diagonal at its input,
# V(x) = 1/G = 100, V(in) = GL / G^2 = 200, whichever node comes first
test linear-pivot-1 {a gyrator, input node first} -body {
    set v [ketch::linear::solve {{gm A in 0 x 0 0.01} {gm B x 0 0 in 0.01} {g L x 0 0.02}} 1e9 in]
    list [alike [dict get $v in] {200 0} 1e-12] [alike [dict get $v x] {100 0} 1e-12]
} -result {1 1}

test linear-pivot-2 {a gyrator, load node first} -body {
    set v [ketch::linear::solve {{g L x 0 0.02} {gm B x 0 0 in 0.01} {gm A in 0 x 0 0.01}} 1e9 in]
    list [alike [dict get $v in] {200 0} 1e-12] [alike [dict get $v x] {100 0} 1e-12]
} -result {1 1}

# a diagonal of 1e-20 S beside 1 S off the diagonal, [[1e-20 1] [1 1]]: V(a) = -1, V(b) = 1
test linear-pivot-3 {a tiny diagonal beside large couplings is solved, tiny node first} -body {
    set v [ketch::linear::solve {{g E a 0 1e-20} {gm A a 0 b 0 1} {gm B b 0 a 0 1} {g C b 0 1}} 1e9 a]
    list [alike [dict get $v a] {-1 0} 1e-12] [alike [dict get $v b] {1 0} 1e-12]
} -result {1 1}

test linear-pivot-4 {a tiny diagonal beside large couplings is solved, tiny node last} -body {
    set v [ketch::linear::solve {{g C b 0 1} {gm B b 0 a 0 1} {gm A a 0 b 0 1} {g E a 0 1e-20}} 1e9 a]
    list [alike [dict get $v a] {-1 0} 1e-12] [alike [dict get $v b] {1 0} 1e-12]
} -result {1 1}

# a pivot of 1e-13 times the largest admittance or less counts as zero

test linear-singular-1 {a leak just above 1e-13 of the largest admittance is solved, leak first} -body {
    near [lindex [dict get [ketch::linear::solve {{g B b 0 1.1e-13} {g A a 0 1}} 0 b] b] 0] [expr {1 / 1.1e-13}] 1e-12
} -result 1

test linear-singular-2 {a leak just above 1e-13 of the largest admittance is solved, leak last} -body {
    near [lindex [dict get [ketch::linear::solve {{g A a 0 1} {g B b 0 1.1e-13}} 0 b] b] 0] [expr {1 / 1.1e-13}] 1e-12
} -result 1

test linear-singular-3 {a leak of exactly 1e-13 of the largest admittance is refused, leak first} -body {
    ketch::linear::solve {{g B b 0 1e-13} {g A a 0 1}} 0 b
} -returnCodes error -result {ketch::linear: singular network at 0 Hz, node b has no determined voltage (floating, or held only by current sources)}

test linear-singular-4 {a leak of exactly 1e-13 of the largest admittance is refused, leak last} -body {
    ketch::linear::solve {{g A a 0 1} {g B b 0 1e-13}} 0 b
} -returnCodes error -match glob -result {*singular network at 0 Hz, node b*}

test linear-singular-5 {a network of small admittances alone is solved} -body {
    dict get [ketch::linear::solve {{g A a 0 1e-15}} 0 a] a
} -result {1000000000000000.0 0.0}

test linear-singular-6 {a floating pair of nodes is refused, naming the frequency} -body {
    ketch::linear::solve {{g R in 0 0.01} {c C x y 1e-12}} 1e9 in
} -returnCodes error -match glob -result {ketch::linear: singular network at 1e+09 Hz, node *}

test linear-singular-7 {capacitors alone hold nothing at DC} -body {
    ketch::linear::solve $divider 0 in
} -returnCodes error -match glob -result {*singular network at 0 Hz, node *}

test linear-singular-8 {a node held only by a noise source is floating} -body {
    ketch::linear::port {{g R in 0 0.01} {noise N x 0 1e-20}} 1e9 in in 50
} -returnCodes error -match glob -result {*singular network at 1e+09 Hz, node x*}

# a three-stage loop against ngspice

# stage 1 with its Miller cgd and a noisy current source, stages 2 and 3 with loads and node
# capacitance, RF back from n3; a loop gain near 10 matches about 51 ohm at 0.3 GHz
proc loop {} {
    concat \
        [ketch::linear::mos M1 n1 in 0 60e-3 3e-3 400e-15 60e-15 1.3 300.15] \
        {{g M2.gds n1 0 2e-3} {noise M2.id n1 0 2.0e-22} {c C1 n1 0 50e-15}} \
        [ketch::linear::mos M3 n2 n1 0 10e-3 1e-3 100e-15 15e-15 1.3 300.15] \
        [ketch::linear::resistor R2 n2 0 100 300.15] {{c C2 n2 0 80e-15}} \
        [ketch::linear::mos M4 n3 n2 0 40e-3 2e-3 200e-15 30e-15 1.3 300.15] \
        [ketch::linear::resistor R3 n3 0 25 300.15] {{c C3 n3 0 150e-15}} \
        [ketch::linear::resistor RF n3 in 550 300.15]
}

# the network as an ngspice deck: g as a noiseless resistor, gm as a G element, and each noise
# source as a G element driven by a 1 ohm resistor of its own, whose 4kT at 290 K it scales
proc deck {network freqs} {
    set k 1.380649e-23
    set lines [list "* linear solver against ngspice" ".option threads=1" ".temp 16.85" \
        "vs src 0 dc 0 ac 1" "rs src in 50"]
    foreach element $network {
        set words [lassign $element kind name]
        set id [string map {. _} $name]
        switch -- $kind {
            g {
                lassign $words a b value
                lappend lines "r$id $a $b [expr {1.0 / $value}] noisy=0"
            }
            c {
                lassign $words a b value
                lappend lines "c$id $a $b $value"
            }
            gm {
                lappend lines "g$id [join $words]"
            }
            noise {
                lassign $words a b density
                lappend lines "r$id x$id 0 1" "g$id $a $b x$id 0 [expr {sqrt($density / (4.0 * $k * 290.0))}]"
            }
        }
    }
    lappend lines .control "set numdgt=10"
    set names {}
    foreach freq $freqs tag {a b c} {
        lappend lines "ac lin 1 $freq $freq"
        foreach node {in n3} {
            lappend lines "let re_${node}_$tag = real(v($node))" "let im_${node}_$tag = imag(v($node))"
            lappend names re_${node}_$tag im_${node}_$tag
        }
        lappend lines "print [join [lrange $names end-3 end]] > ac_$tag.txt"
        lappend lines "noise v(n3) vs lin 1 $freq $freq" "print onoise_spectrum > noise_$tag.txt"
    }
    lappend lines .endc .end
    list [join $lines \n] $names
}

test linear-spice-1 {zin, gain and NF of a three-stage loop at 0.3, 1 and 3 GHz against ngspice} -body {
    set freqs {0.3e9 1e9 3e9}
    lassign [deck [loop] $freqs] text names
    set outputs {}
    foreach tag {a b c} {
        lappend outputs ac_$tag.txt noise_$tag.txt
    }
    set folder [lindex [ketch::spice::batch test-linear [list [list loop $text $outputs]] -jobs 1] 0]
    set result {}
    foreach freq $freqs tag {a b c} {
        set v [ketch::spice::values [file join $folder ac_$tag.txt] [lsearch -all -inline $names *_$tag]]
        set vin [list [dict get $v re_in_$tag] [dict get $v im_in_$tag]]
        set vout [list [dict get $v re_n3_$tag] [dict get $v im_n3_$tag]]
        set onoise [dict get [ketch::spice::values [file join $folder noise_$tag.txt] onoise_spectrum] onoise_spectrum]
        set zin [ketch::linear::divide [ketch::linear::multiply {50 0} $vin] [ketch::linear::subtract {1 0} $vin]]
        set gain [ketch::linear::divide $vout $vin]
        set nf [expr {10 * log10($onoise ** 2 / (4 * $::k * 290 * 50 * [ketch::linear::magnitude $vout] ** 2))}]
        set p [ketch::linear::port [loop] $freq in n3 50]
        lappend result [alike [figure $p zin] $zin 1e-6] [alike [figure $p gain] $gain 1e-6] \
            [expr {abs([figure $p nf_db] - $nf) < 1e-4}]
    }
    return $result
} -result {1 1 1 1 1 1 1 1 1}

# one sg13_lv_nmos against ngspice

# W 8 um, L 0.13 um, ng 4 at mos_tt and 27 C, vgs = vds = 0.6 V, the source and bulk grounded.
# Copy a has its gate driven and copy b its drain, the other terminal AC-grounded by its own
# source, for the four Y-parameters. Copy c has its gate behind a noiseless 50 ohm and its
# drain held by a source whose current a CCVS of 1 ohm turns into the noise output.
proc devicedeck {freqs} {
    set device "sg13_lv_nmos w=8u l=0.13u ng=4"
    set lines [list "* transistor against ngspice" [ketch::spice::models mos_tt] ".temp 27" \
        "vga ga 0 dc 0.6 ac 1" "vda da 0 dc 0.6 ac 0" "xa da ga 0 0 $device" \
        "vgb gb 0 dc 0.6 ac 0" "vdb db 0 dc 0.6 ac 1" "xb db gb 0 0 $device" \
        "vgc sc 0 dc 0.6 ac 1" "rsc sc gc 50 noisy=0" "vdc dc 0 dc 0.6" "hc out 0 vdc 1" "xc dc gc 0 0 $device" \
        .control "set num_threads=1" "set numdgt=10" op]
    foreach quantity $::quantities {
        lappend lines "let $quantity = @n.xa.nsg13_lv_nmos\[$quantity\]"
    }
    lappend lines "print [join $::quantities] > op.txt"
    set outputs op.txt
    foreach freq $freqs {
        set tag [format %g $freq]
        lappend lines "ac lin 1 $freq $freq"
        foreach {y source} {y11 vga y21 vda y12 vgb y22 vdb} {
            lappend lines "let re_$y = -real(i($source))" "let im_$y = -imag(i($source))"
        }
        lappend lines "print re_y11 im_y11 re_y21 im_y21 re_y12 im_y12 re_y22 im_y22 > ac_$tag.txt" \
            "noise v(out) vgc lin 1 $freq $freq" "print onoise_spectrum > noise_$tag.txt"
        lappend outputs ac_$tag.txt noise_$tag.txt
    }
    lappend lines .endc .end
    list [join $lines \n] $outputs
}

set quantities {gm gds cgg cgd cdg cgsol cgdol rg sid sfl cjd}
set devicefreqs {1e6 1e9 3e9}

# the run folder, made once for both tests
proc devicerun {} {
    if {![info exists ::devicefolder]} {
        lassign [devicedeck $::devicefreqs] text outputs
        set ::devicefolder [lindex [ketch::spice::batch test-linear-device [list [list device $text $outputs]] -jobs 1] 0]
    }
    return $::devicefolder
}

# the device's own op figures as transistor takes them, the overlap added to cgg, cgd and cdg,
# with its drain junction as a capacitor of its own
proc devicenetwork {} {
    set op [ketch::spice::values [file join [devicerun] op.txt] $::quantities]
    dict with op {}
    set figures [dict create gm $gm gds $gds cgg [expr {$cgg + $cgsol + $cgdol}] cgd [expr {$cgd + $cgdol}] \
        cdg [expr {$cdg + $cgdol}] sid $sid sfl $sfl rg $rg t 300.15]
    concat [ketch::linear::transistor M1 d g 0 $figures] [list [list c M1.db d 0 $cjd]]
}

# Y from Z, whose columns are the node voltages for 1 A into g and into d
proc admittances {network freq} {
    set zg [ketch::linear::solve $network $freq g]
    set zd [ketch::linear::solve $network $freq d]
    set z11 [dict get $zg g]
    set z21 [dict get $zg d]
    set z12 [dict get $zd g]
    set z22 [dict get $zd d]
    set det [ketch::linear::subtract [ketch::linear::multiply $z11 $z22] [ketch::linear::multiply $z12 $z21]]
    dict create \
        y11 [ketch::linear::divide $z22 $det] y12 [ketch::linear::divide [ketch::linear::multiply {-1 0} $z12] $det] \
        y21 [ketch::linear::divide [ketch::linear::multiply {-1 0} $z21] $det] y22 [ketch::linear::divide $z11 $det]
}

# each part within tolerance of its own size, so that Re Y11 (rg) and the small Im Y12 count
proc parts {value expected tolerance} {
    lassign $value a b
    lassign $expected c d
    expr {abs($a - $c) <= $tolerance * abs($c) && abs($b - $d) <= $tolerance * abs($d)}
}

test linear-device-1 {Y-parameters of transistor from the op figures against ngspice ac at 1 and 3 GHz, each part within 1e-3} -body {
    set network [devicenetwork]
    set result {}
    foreach freq {1e9 3e9} {
        set names [concat {*}[lmap y {y11 y21 y12 y22} {list re_$y im_$y}]]
        set spice [ketch::spice::values [file join [devicerun] ac_[format %g $freq].txt] $names]
        set solved [admittances $network $freq]
        foreach y {y11 y21 y12 y22} {
            lappend result [parts [dict get $solved $y] [list [dict get $spice re_$y] [dict get $spice im_$y]] 1e-3]
        }
    }
    return $result
} -result {1 1 1 1 1 1 1 1}

# the short-circuit drain noise: a noiseless 1e4 S on the drain turns it into a voltage, and
# the shares of F - 1 times 4 k 290 RS |V(d)|^2 give it back
test linear-device-2 {drain noise of transistor against ngspice noise at 1 MHz and 1 GHz, within 1e-3} -body {
    set network [concat [devicenetwork] {{g short d 0 1e4}}]
    set result {}
    foreach freq {1e6 1e9} {
        set spice [dict get [ketch::spice::values [file join [devicerun] noise_[format %g $freq].txt] onoise_spectrum] onoise_spectrum]
        set p [ketch::linear::port $network $freq g d 50]
        set vout [expr {[ketch::linear::magnitude [figure $p gain]] * [ketch::linear::magnitude [ketch::linear::add {1 0} [figure $p s11]]] / 2}]
        set excess 0.0
        foreach share [dict values [figure $p noise]] {
            set excess [expr {$excess + $share}]
        }
        set current [expr {$excess * 4 * $k * 290 * 50 * $vout ** 2 * 1e8}]
        lappend result [near $current [expr {$spice ** 2}] 1e-3]
    }
    return $result
} -result {1 1}

# helpers

# 4 k 290 1.3 0.04 = 8.32807e-22 A^2/Hz
test linear-mos-1 {a MOS device: cgs = cgg - cgd, cgd gate to drain, gm, gds and 4kT gamma gm} -body {
    set elements [ketch::linear::mos M1 d g s 0.04 1e-3 60e-15 10e-15 1.3 290]
    list [lrange [lindex $elements 0] 0 3] [near [lindex $elements 0 4] 50e-15 1e-12] [lrange $elements 1 3] \
        [lrange [lindex $elements 4] 0 3] [near [lindex $elements 4 4] 8.32807e-22 1e-5]
} -result {{c M1.cgs g s} 1 {{c M1.cgd g d 1e-14} {gm M1.gm d s g s 0.04} {g M1.gds d s 0.001}} {noise M1.id d s} 1}

test linear-mos-2 {the helper's default temperature is 27 C} -body {
    near [lindex [ketch::linear::mos M1 d g s 0.04 1e-3 60e-15 10e-15 1.3] 4 4] [expr {4 * $k * 300.15 * 1.3 * 0.04}] 1e-12
} -result 1

test linear-mos-3 {cgg below cgd is refused} -body {
    ketch::linear::mos M1 d g s 0.04 1e-3 10e-15 11e-15
} -returnCodes error -result {ketch::linear: cgg of M1 (1e-14 F) is below its cgd (1.1e-14 F)}

test linear-mos-4 {cgg equal to cgd leaves no gate-source capacitor} -body {
    lindex [ketch::linear::mos M1 d g s 0.04 1e-3 10e-15 10e-15] 0
} -result {c M1.cgs g s 0.0}

# 1 / (gm + gds) = 1 / 41 mS = 24.3902 ohm
test linear-mos-5 {a diode-connected device is 1 / (gm + gds) and keeps its cgs} -body {
    set elements [ketch::linear::mos M1 d d 0 0.04 1e-3 60e-15 10e-15]
    list [lmap element $elements {lindex $element 1}] \
        [alike [dict get [ketch::linear::solve $elements 1e3 d] d] {24.3902 0} 1e-5]
} -result {{M1.cgs M1.gm M1.gds M1.id} 1}

# transistor

# common source on 10 ohm of degeneration, gm 40 mS, gds 1 mS, RL 250 ohm, all at 290 K:
# D = 1 + gm RD + gds (RL + RD) = 1.66, gain -gm RL / D = -6.02410; the noise at the drain over
# 4 k 290 RS gm^2 gives the shares sid: 0.624394, sfl / f: 0.780493 at 1 MHz,
# RD: RD (gm + gds)^2 / (RS gm^2) = 0.210125 and RL: (1 + (gm + gds) RD)^2 / (RL RS gm^2) = 0.099405
proc degenerated {figures} {
    concat [ketch::linear::transistor M1 d g s [dict merge {gm 0.04 gds 1e-3 cgg 0 cgd 0 t 290} $figures]] \
        [ketch::linear::resistor RD s 0 10 290] [ketch::linear::resistor RL d 0 250 290]
}

test linear-transistor-1 {gain of a degenerated stage, -gm RL / (1 + gm RD + gds (RL + RD))} -body {
    alike [figure [ketch::linear::port [degenerated {}] 1e6 g d 50] gain] {-6.024096 0} 1e-6
} -result 1

test linear-transistor-2 {noise of a degenerated stage, channel and flicker from drain to source, 4.33676 dB} -body {
    set p [ketch::linear::port [degenerated {sid 8e-22 sfl 1e-15}] 1e6 g d 50]
    set shares [figure $p noise]
    list [near [dict get $shares M1.id] 0.624394 1e-5] [near [dict get $shares M1.flicker] 0.780493 1e-5] \
        [near [dict get $shares RD.n] 0.210125 1e-5] [near [dict get $shares RL.n] 0.099405 1e-5] \
        [near [figure $p nf_db] 4.336765 1e-6]
} -result {1 1 1 1 1}

test linear-transistor-3 {flicker of the degenerated stage at 10 MHz is a tenth, 3.03622 dB} -body {
    set p [ketch::linear::port [degenerated {sid 8e-22 sfl 1e-15}] 1e7 g d 50]
    list [near [dict get [figure $p noise] M1.flicker] 0.0780493 1e-5] [near [figure $p nf_db] 3.036222 1e-6]
} -result {1 1}

# cdg 10 pF beside cgd 0 at omega = 1e9: the drain current is (gm - j omega cdg) vgs, so
# gain = -(gm - j 0.01) RL / (1 + (gm - j 0.01) RD + gds (RL + RD)) = -6.09271 + j1.13899
test linear-transistor-4 {transcapacitance from drain to source, driven by gate to source} -body {
    alike [figure [ketch::linear::port [degenerated {cdg 10e-12}] $f1000 g d 50] gain] {-6.092710 1.138993} 1e-6
} -result 1

# a drain junction of 4 pF to ground: RL becomes ZL = RL || 1/(j omega 4p),
# gain = -gm ZL / (1 + gm RD + gds (ZL + RD)) = -3.49938 + j2.97236
test linear-transistor-5 {a junction capacitor on the drain to ground} -body {
    set network [concat [degenerated {}] {{c M1.db d 0 4e-12}}]
    alike [figure [ketch::linear::port $network $f1000 g d 50] gain] {-3.499378 2.972363} 1e-6
} -result 1

# rg 20 ohm before cgs 5 pF and cgd 1 pF, G = gds + 1/RL = 5 mS, omega = 1e9:
# yi = j omega cgs + j omega cgd (G + gm) / (G + j omega cgd), zin = rg + 1/yi = 29.1371 - j72.0812,
# gain = (-gm + j omega cgd) / (G + j omega cgd) / (yi zin) = -6.50319 + j3.38932;
# rg in series with the source has the share rg / RS = 0.4 at every frequency
proc gated {} {
    concat [ketch::linear::transistor M1 d g 0 {gm 0.04 gds 1e-3 cgg 6e-12 cgd 1e-12 rg 20 t 290}] \
        [ketch::linear::resistor RL d 0 250 290]
}

test linear-transistor-6 {gate resistance before every gate element: input impedance and gain} -body {
    set p [ketch::linear::port [gated] $f1000 g d 50]
    list [alike [figure $p zin] {29.137056 -72.081218} 1e-6] [alike [figure $p gain] {-6.503191 3.389318} 1e-6]
} -result {1 1}

test linear-transistor-7 {gate resistance noise in series with the gate, rg / RS = 0.4} -body {
    list [near [dict get [figure [ketch::linear::port [gated] $f1000 g d 50] noise] M1.rg.n] 0.4 1e-9] \
        [near [dict get [figure [ketch::linear::port [gated] 1e6 g d 50] noise] M1.rg.n] 0.4 1e-9]
} -result {1 1}

test linear-transistor-8 {the elements of a transistor with every figure} -body {
    set elements [ketch::linear::transistor M1.a d g s {gm 0.04 gds 1e-3 cgg 60e-15 cgd 10e-15 cdg 25e-15 sid 1e-22 sfl 1e-16 rg 10 t 290}]
    list [lmap element $elements {lrange $element 0 end-1}] [near [lindex $elements 5 end] -15e-15 1e-12] \
        [near [lindex $elements 1 end] [expr {4 * $k * 290 / 10}] 1e-12]
} -result {{{g M1.a.rg g M1_a_gate} {noise M1.a.rg.n g M1_a_gate} {c M1.a.cgs M1_a_gate s} {c M1.a.cgd M1_a_gate d} {gm M1.a.gm d s M1_a_gate s} {cm M1.a.cm d s M1_a_gate s} {g M1.a.gds d s} {noise M1.a.id d s} {flicker M1.a.flicker d s}} 1 1}

test linear-transistor-9 {without cdg, sfl and rg a transistor is the mos helper, 4 k T gamma gm at 300.15 K and 1.3} -body {
    expr {[ketch::linear::transistor M1 d g s {gm 0.04 gds 1e-3 cgg 60e-15 cgd 10e-15}] eq [ketch::linear::mos M1 d g s 0.04 1e-3 60e-15 10e-15 1.3 300.15]}
} -result 1

test linear-transistor-10 {rg of zero leaves the gate elements on G, rg of 1 mohm moves them} -body {
    set none [ketch::linear::transistor M1 d g s {gm 0.04 gds 1e-3 cgg 60e-15 cgd 10e-15 rg 0}]
    set small [ketch::linear::transistor M1 d g s {gm 0.04 gds 1e-3 cgg 60e-15 cgd 10e-15 rg 1e-3}]
    list [lindex $none 0 2] [lindex $small 2 2]
} -result {g M1_gate}

test linear-transistor-11 {cdg equal to cgd adds no transcapacitance, a hair above it does} -body {
    set equal [ketch::linear::transistor M1 d g s {gm 0.04 gds 1e-3 cgg 60e-15 cgd 10e-15 cdg 10e-15}]
    set above [ketch::linear::transistor M1 d g s {gm 0.04 gds 1e-3 cgg 60e-15 cgd 10e-15 cdg 10.001e-15}]
    list [lsearch -index 0 $equal cm] [lsearch -index 0 $above cm]
} -result {-1 3}

test linear-transistor-12 {a diode-connected transistor with rg keeps cgd from the internal gate to the drain} -body {
    lmap element [ketch::linear::transistor M1 d d 0 {gm 0.04 gds 1e-3 cgg 60e-15 cgd 10e-15 rg 10}] {lrange $element 0 end-1}
} -result {{g M1.rg d M1_gate} {noise M1.rg.n d M1_gate} {c M1.cgs M1_gate 0} {c M1.cgd M1_gate d} {gm M1.gm d 0 M1_gate 0} {g M1.gds d 0} {noise M1.id d 0}}

set base {gm 0.04 gds 1e-3 cgg 60e-15 cgd 10e-15}
foreach {name figures message} [list \
    word      [dict merge $base {gm 40m}]       {ketch::linear: gm of M1 '40m' is not a finite number of zero or more} \
    infinite  [dict merge $base {gds Inf}]      {ketch::linear: gds of M1 'Inf' is not a finite number of zero or more} \
    cdg       [dict merge $base {cdg -Inf}]     {ketch::linear: cdg of M1 '-Inf' is not a finite number} \
    cdgword   [dict merge $base {cdg 1f}]       {ketch::linear: cdg of M1 '1f' is not a finite number} \
    sid       [dict merge $base {sid NaN}]      {ketch::linear: sid of M1 'NaN' is not a finite number of zero or more} \
    sfl       [dict merge $base {sfl -1e-16}]   {ketch::linear: sfl of M1 '-1e-16' is not a finite number of zero or more} \
    rg        [dict merge $base {rg ten}]       {ketch::linear: rg of M1 'ten' is not a finite number of zero or more} \
    t         [dict merge $base {t 0}]          {ketch::linear: temperature of M1 '0' is not a finite number above zero} \
    gamma     [dict merge $base {gamma {}}]     {ketch::linear: gamma of M1 '' is not a finite number of zero or more} \
    both      [dict merge $base {sid 1e-22 gamma 1}] {ketch::linear: figures of M1 give both sid and gamma} \
    missing   [dict remove $base cgd]           {ketch::linear: figures of M1 lack cgd} \
    unknown   [dict merge $base {cgs 50e-15}]   {ketch::linear: figures of M1 have unknown key 'cgs' (known: gm, gds, cgg, cgd, cdg, sid, sfl, rg, gamma, t)} \
    odd       {gm 0.04 gds}                     {ketch::linear: figures of M1 'gm 0.04 gds' are not a dict} \
    cgg       [dict merge $base {cgg 9e-15}]    {ketch::linear: cgg of M1 (9e-15 F) is below its cgd (1e-14 F)} \
] {
    test linear-refuse-transistor-$name "a transistor refuses garbled figures: $name" -body {
        ketch::linear::transistor M1 d g s $figures
    } -returnCodes error -result $message
}

test linear-refuse-transistor-gate {an internal gate node that is also a terminal is refused} -body {
    ketch::linear::transistor M1 M1_gate g s [dict merge $base {rg 10}]
} -returnCodes error -result {ketch::linear: internal gate node M1_gate of M1 is also one of its terminals}

test linear-resistor-1 {a resistor is a conductance and 4kT/R} -body {
    set elements [ketch::linear::resistor R1 a b 1000 290]
    list [lindex $elements 0] [lrange [lindex $elements 1] 0 3] [near [lindex $elements 1 4] [expr {4 * $k * 290 / 1000}] 1e-12]
} -result {{g R1 a b 0.001} {noise R1.n a b} 1}

test linear-complex-1 {complex helpers} -body {
    list [ketch::linear::add {1 2} {3 -5}] [ketch::linear::subtract {1 2} {3 -5}] \
        [ketch::linear::multiply {1 2} {3 -5}] [ketch::linear::divide {13 1} {3 -5}] \
        [ketch::linear::magnitude {3 -4}] [ketch::linear::phase {0 -2}] [ketch::linear::decibels {0 10}]
} -result {{4 -3} {-2 7} {13 1} {1.0 2.0} 5.0 -90.0 20.0}

test linear-complex-2 {division by zero is refused} -body {
    ketch::linear::divide {1 0} {0 0}
} -returnCodes error -result {ketch::linear: division by complex zero}

# refusals

foreach {name network pattern} {
    kind      {{r R1 in 0 50}}                 {*element 'r R1 in 0 50' has unknown kind 'r' (known: c, cm, flicker, g, gm, noise)}
    words     {{g R1 in 0}}                    {*element 'g R1 in 0' needs 3 words after its name (node node value)}
    gmwords   {{gm G1 in 0 in 0.01}}           {*element 'gm G1 in 0 in 0.01' needs 5 words*}
    name      {{g 1R in 0 0.01}}               {*element 'g 1R in 0 0.01' has no name*}
    twice     {{g R1 in 0 0.01} {g R1 in 0 0.02}} {*element name R1 is used twice}
    node      {{g R1 in-1 0 0.01}}             {*node of R1 'in-1' is not a node name*}
    spaced    {{g R1 {in x} 0 0.01}}           {*node of R1 'in x' is not a node name*}
    leading   {{g R1 in 00 0.01}}              {*node of R1 '00' is not a node name*}
    negative  {{g R1 in 0 -0.01}}              {*value of R1 '-0.01' is not a finite number of zero or more}
    suffix    {{c C1 in 0 1p}}                 {*value of C1 '1p' is not a finite number*}
    cmwords   {{g R1 in 0 0.01} {cm C1 in 0 in 1e-15}} {*element 'cm C1 in 0 in 1e-15' needs 5 words*}
    cminf     {{g R1 in 0 0.01} {cm C1 in 0 in 0 Inf}} {*value of C1 'Inf' is not a finite number}
    cmnan     {{g R1 in 0 0.01} {cm C1 in 0 in 0 NaN}} {*value of C1 'NaN' is not a finite number}
    cmword    {{g R1 in 0 0.01} {cm C1 in 0 in 0 1f}}  {*value of C1 '1f' is not a finite number}
    flicker   {{g R1 in 0 0.01} {flicker N1 in 0 -1e-16}} {*value of N1 '-1e-16' is not a finite number of zero or more}
    infinite  {{g R1 in 0 Inf}}                {*value of R1 'Inf' is not a finite number*}
    nan       {{g R1 in 0 NaN}}                {*value of R1 'NaN' is not a finite number*}
    gmneg     {{g R1 in 0 0.01} {gm G1 in 0 in 0 -0.01}} {*value of G1 '-0.01' is not a finite number*}
    noiseneg  {{g R1 in 0 0.01} {noise N1 in 0 -1e-20}} {*value of N1 '-1e-20' is not a finite number*}
    shorted   {{g R1 in 0 0.01} {c C1 in in 1e-12}} {*element 'c C1 in in 1e-12' has both ends on node in}
    empty     {}                               {ketch::linear: empty network}
} {
    test linear-refuse-$name "a network is refused: $name" -body {
        ketch::linear::solve $network 1e9 in
    } -returnCodes error -match glob -result $pattern
}

test linear-refuse-zero {a value of exactly zero is accepted} -body {
    dict get [ketch::linear::solve {{g R1 in 0 0.01} {c C1 in 0 0}} 1e9 in] in
} -result {100.0 0.0}

foreach {name arguments pattern} {
    freq      {1GHz in}         {*frequency '1GHz' is not a finite number*}
    negative  {-1e9 in}         {*frequency '-1e9' is not a finite number*}
    ground    {1e9 0}           {*injection node is ground}
    unknown   {1e9 x}           {*injection node x is not a node of the network}
    garbled   {1e9 {in x}}      {*injection node 'in x' is not a node name*}
} {
    test linear-refuse-solve-$name "solve refuses: $name" -body {
        ketch::linear::solve {{g R1 in 0 0.01}} {*}$arguments
    } -returnCodes error -match glob -result $pattern
}

foreach {name arguments pattern} {
    rszero    {1e9 in in 0}      {*source resistance '0' is not a finite number above zero}
    rsneg     {1e9 in in -50}    {*source resistance '-50' is not a finite number above zero}
    rsword    {1e9 in in fifty}  {*source resistance 'fifty' is not a finite number above zero}
    outground {1e9 in 0 50}      {*output node is ground}
    outnone   {1e9 in x 50}      {*output node x is not a node of the network}
    innone    {1e9 x in 50}      {*input node x is not a node of the network}
} {
    test linear-refuse-port-$name "port refuses: $name" -body {
        ketch::linear::port {{g R1 in 0 0.01}} {*}$arguments
    } -returnCodes error -match glob -result $pattern
}

test linear-refuse-port-nosignal {an output that the source cannot reach has no noise figure} -body {
    ketch::linear::port {{g R1 in 0 0.01} {g R2 out 0 0.01} {noise N out 0 1e-20}} 1e9 in out 50
} -returnCodes error -result {ketch::linear: no signal reaches output node out at 1e+09 Hz, so the noise figure is undefined}

test linear-refuse-mos {a helper refuses a garbled value} -body {
    ketch::linear::mos M1 d g s 40m 1e-3 60e-15 10e-15
} -returnCodes error -result {ketch::linear: gm of M1 '40m' is not a finite number of zero or more}

test linear-refuse-temperature {a helper refuses a temperature of zero} -body {
    ketch::linear::resistor R1 a b 50 0
} -returnCodes error -result {ketch::linear: temperature of R1 '0' is not a finite number above zero}

cleanupTests
