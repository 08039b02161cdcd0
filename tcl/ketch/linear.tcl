namespace eval ketch::linear {
    variable boltzmann 1.380649e-23
    variable pi 3.141592653589793

    # noise figure reference, the source at 290 K
    variable t0 290.0

    # helpers' defaults where a device is given no temperature or noise factor
    variable temp 300.15
    variable gamma 1.3

    # what follows the name in each kind of element
    variable kinds {
        g       {node node value}
        c       {node node value}
        gm      {node node node node value}
        cm      {node node node node signed}
        noise   {node node value}
        flicker {node node value}
    }

    # figures of a transistor, those it must have and those it may have
    variable required {gm gds cgg cgd}
    variable optional {cdg sid sfl rg gamma t}

    # a pivot this far below the largest admittance counts as zero
    variable tiny 1e-13
}

# complex numbers, {re im}

proc ketch::linear::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc ketch::linear::subtract {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc ketch::linear::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ketch::linear::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {double($br) * $br + double($bi) * $bi}]
    if {$d == 0} {
        error "ketch::linear: division by complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc ketch::linear::magnitude {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

# degrees, from -180 to 180
proc ketch::linear::phase {a} {
    variable pi
    lassign $a re im
    expr {atan2($im, $re) * 180.0 / $pi}
}

proc ketch::linear::decibels {a} {
    expr {20.0 * log10([magnitude $a])}
}

# checks

proc ketch::linear::number {what value {above 0}} {
    if {![string is double -strict $value] || !($value >= 0 && $value < Inf) || ($above && $value == 0)} {
        error "ketch::linear: $what '$value' is not a finite number [expr {$above ? {above zero} : {of zero or more}}]"
    }
    expr {double($value)}
}

# a transcapacitance may be negative
proc ketch::linear::signed {what value} {
    if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
        error "ketch::linear: $what '$value' is not a finite number"
    }
    expr {double($value)}
}

proc ketch::linear::node {what name} {
    if {![regexp {^(0|[1-9][0-9]*|[A-Za-z_][A-Za-z0-9_]*)$} $name]} {
        error "ketch::linear: $what '$name' is not a node name (0 for ground, a positive integer, or a letter or _ followed by letters, digits or _)"
    }
    return $name
}

# the nodes of a network other than ground, in order of first use;
# every element is checked on the way
proc ketch::linear::nodes {network} {
    variable kinds
    if {![llength $network]} {
        error "ketch::linear: empty network"
    }
    set names {}
    set nodes {}
    foreach element $network {
        set words [lassign $element kind name]
        if {![dict exists $kinds $kind]} {
            error "ketch::linear: element '$element' has unknown kind '$kind' (known: [join [lsort [dict keys $kinds]] {, }])"
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_.]*$} $name]} {
            error "ketch::linear: element '$element' has no name of letters, digits, _ and . starting with a letter"
        }
        if {$name in $names} {
            error "ketch::linear: element name $name is used twice"
        }
        lappend names $name
        set form [dict get $kinds $kind]
        if {[llength $words] != [llength $form]} {
            error "ketch::linear: element '$element' needs [llength $form] words after its name ([join $form { }])"
        }

        set ends {}
        foreach word $words role $form {
            switch -- $role {
                node {
                    lappend ends [node "node of $name" $word]
                }
                signed {
                    signed "value of $name" $word
                }
                default {
                    number "value of $name" $word
                }
            }
        }
        foreach {plus minus} $ends {
            if {$plus eq $minus} {
                error "ketch::linear: element '$element' has both ends on node $plus"
            }
        }
        foreach end $ends {
            if {$end ne "0" && $end ni $nodes} {
                lappend nodes $end
            }
        }
    }
    return $nodes
}

# nodal admittance

# rows of real and imaginary parts, one row and one column for each node
proc ketch::linear::admittance {network nodes freq} {
    variable pi
    set n [llength $nodes]
    set index [dict create 0 -1]
    set i 0
    foreach name $nodes {
        dict set index $name $i
        incr i
    }
    set row [lrepeat $n 0.0]
    set re [lrepeat $n $row]
    set im [lrepeat $n $row]
    set omega [expr {2.0 * $pi * $freq}]

    foreach element $network {
        set words [lassign $element kind name]
        switch -- $kind {
            g - c {
                lassign $words a b value
                set a [dict get $index $a]
                set b [dict get $index $b]
                set part [expr {$kind eq "g" ? "re" : "im"}]
                set y [expr {$kind eq "g" ? double($value) : $omega * $value}]
                foreach {r k sign} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
                    if {$r >= 0 && $k >= 0} {
                        lset $part $r $k [expr {[lindex [set $part] $r $k] + $sign * $y}]
                    }
                }
            }
            gm - cm {
                # current leaves OUTP into the element and enters OUTN
                lassign $words p n cp cn value
                set part [expr {$kind eq "gm" ? "re" : "im"}]
                set y [expr {$kind eq "gm" ? double($value) : $omega * $value}]
                foreach {r k sign} [list $p $cp 1 $p $cn -1 $n $cp -1 $n $cn 1] {
                    set r [dict get $index $r]
                    set k [dict get $index $k]
                    if {$r >= 0 && $k >= 0} {
                        lset $part $r $k [expr {[lindex [set $part] $r $k] + $sign * $y}]
                    }
                }
            }
        }
    }
    list $re $im
}

# Gaussian elimination with partial pivoting; columns holds the right-hand sides,
# each a list of {re im} over the nodes, and the solutions come back in the same order
proc ketch::linear::gauss {matrix columns nodes freq} {
    variable tiny
    lassign $matrix re im
    set n [llength $nodes]
    set m [llength $columns]

    # right-hand sides beside the matrix
    for {set r 0} {$r < $n} {incr r} {
        set rowre [lindex $re $r]
        set rowim [lindex $im $r]
        foreach column $columns {
            lassign [lindex $column $r] a b
            lappend rowre [expr {double($a)}]
            lappend rowim [expr {double($b)}]
        }
        lset re $r $rowre
        lset im $r $rowim
    }

    set scale 0.0
    for {set r 0} {$r < $n} {incr r} {
        for {set k 0} {$k < $n} {incr k} {
            set scale [expr {max($scale, hypot([lindex $re $r $k], [lindex $im $r $k]))}]
        }
    }

    set width [expr {$n + $m}]
    for {set k 0} {$k < $n} {incr k} {
        set best $k
        set size -1.0
        for {set r $k} {$r < $n} {incr r} {
            set here [expr {hypot([lindex $re $r $k], [lindex $im $r $k])}]
            if {$here > $size} {
                set size $here
                set best $r
            }
        }
        if {$size <= $tiny * $scale} {
            error "ketch::linear: singular network at [format %g $freq] Hz, node [lindex $nodes $k] has no determined voltage (floating, or held only by current sources)"
        }
        if {$best != $k} {
            foreach part {re im} {
                set swap [lindex [set $part] $k]
                lset $part $k [lindex [set $part] $best]
                lset $part $best $swap
            }
        }

        set pr [lindex $re $k $k]
        set pj [lindex $im $k $k]
        set d [expr {$pr * $pr + $pj * $pj}]
        for {set r [expr {$k + 1}]} {$r < $n} {incr r} {
            set ar [lindex $re $r $k]
            set ai [lindex $im $r $k]
            if {$ar == 0 && $ai == 0} {
                continue
            }
            set fr [expr {($ar * $pr + $ai * $pj) / $d}]
            set fi [expr {($ai * $pr - $ar * $pj) / $d}]
            set rowre [lindex $re $r]
            set rowim [lindex $im $r]
            for {set c $k} {$c < $width} {incr c} {
                set br [lindex $re $k $c]
                set bi [lindex $im $k $c]
                lset rowre $c [expr {[lindex $rowre $c] - ($fr * $br - $fi * $bi)}]
                lset rowim $c [expr {[lindex $rowim $c] - ($fr * $bi + $fi * $br)}]
            }
            lset re $r $rowre
            lset im $r $rowim
        }
    }

    # back substitution, each right-hand side in turn
    set solutions {}
    for {set j 0} {$j < $m} {incr j} {
        set c [expr {$n + $j}]
        set x [lrepeat $n {0.0 0.0}]
        for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
            set sr [lindex $re $r $c]
            set si [lindex $im $r $c]
            for {set k [expr {$r + 1}]} {$k < $n} {incr k} {
                lassign [lindex $x $k] xr xi
                set ar [lindex $re $r $k]
                set ai [lindex $im $r $k]
                set sr [expr {$sr - ($ar * $xr - $ai * $xi)}]
                set si [expr {$si - ($ar * $xi + $ai * $xr)}]
            }
            lset x $r [divide [list $sr $si] [list [lindex $re $r $r] [lindex $im $r $r]]]
        }
        lappend solutions $x
    }
    return $solutions
}

# a right-hand side driving amount into node plus and out of node minus
proc ketch::linear::injection {nodes plus {minus 0} {amount 1.0}} {
    lmap name $nodes {
        expr {$name eq $plus ? [list $amount 0.0] : $name eq $minus ? [list [expr {-$amount}] 0.0] : {0.0 0.0}}
    }
}

proc ketch::linear::member {what name nodes} {
    node $what $name
    if {$name eq "0"} {
        error "ketch::linear: $what is ground"
    }
    if {$name ni $nodes} {
        error "ketch::linear: $what $name is not a node of the network"
    }
    return $name
}

# solvers

# node voltages for 1 A into INJECT from ground
proc ketch::linear::solve {network freq inject} {
    set nodes [nodes $network]
    set freq [number frequency $freq]
    member "injection node" $inject $nodes
    set x [lindex [gauss [admittance $network $nodes $freq] [list [injection $nodes $inject]] $nodes $freq] 0]
    set result [dict create]
    foreach name $nodes value $x {
        dict set result $name $value
    }
    return $result
}

# a 1 V source behind RS drives IN; gain is V(OUT)/V(IN), and the noise figure
# refers every noise source to the source resistance at 290 K
proc ketch::linear::port {network freq in out rs} {
    variable boltzmann
    variable t0
    set nodes [nodes $network]
    set freq [number frequency $freq]
    set rs [number "source resistance" $rs 1]
    member "input node" $in $nodes
    member "output node" $out $nodes

    # source as its Norton equivalent
    lassign [admittance $network $nodes $freq] re im
    set i [lsearch -exact $nodes $in]
    lset re $i $i [expr {[lindex $re $i $i] + 1.0 / $rs}]

    # one right-hand side for the source, one for each pair of nodes that holds noise
    set columns [list [injection $nodes $in 0 [expr {1.0 / $rs}]]]
    set pairs {}
    foreach element $network {
        lassign $element kind name a b density
        if {$kind ni {noise flicker}} {
            continue
        }
        if {$kind eq "flicker" && $freq == 0 && $density > 0} {
            error "ketch::linear: flicker noise $name has no finite density at 0 Hz"
        }
        if {![dict exists $pairs [list $a $b]] && ![dict exists $pairs [list $b $a]]} {
            dict set pairs [list $a $b] [llength $columns]
            lappend columns [injection $nodes $a $b]
        }
    }
    set solutions [gauss [list $re $im] $columns $nodes $freq]

    set o [lsearch -exact $nodes $out]
    set signal [lindex $solutions 0]
    set vin [lindex $signal $i]
    set vout [lindex $signal $o]
    if {[magnitude $vin] == 0} {
        error "ketch::linear: no signal at input node $in at [format %g $freq] Hz"
    }
    set power [expr {[magnitude $vout] ** 2}]
    if {$power == 0} {
        error "ketch::linear: no signal reaches output node $out at [format %g $freq] Hz, so the noise figure is undefined"
    }

    # match
    set s11 [subtract [multiply {2.0 0.0} $vin] {1.0 0.0}]
    set yin [divide [subtract {1.0 0.0} $vin] [multiply [list $rs 0.0] $vin]]
    if {[magnitude $yin] == 0} {
        set zin {Inf 0.0}
    } else {
        set zin [divide {1.0 0.0} $yin]
    }
    set gain [divide $vout $vin]

    # noise, each source's share of F - 1
    set reference [expr {4.0 * $boltzmann * $t0 * $rs * $power}]
    set shares [dict create]
    set excess 0.0
    foreach element $network {
        lassign $element kind name a b density
        if {$kind ni {noise flicker}} {
            continue
        }
        if {$kind eq "flicker"} {
            set density [expr {$density == 0 ? 0.0 : $density / $freq}]
        }
        if {[dict exists $pairs [list $a $b]]} {
            set column [dict get $pairs [list $a $b]]
        } else {
            set column [dict get $pairs [list $b $a]]
        }
        set transfer [lindex $solutions $column $o]
        set share [expr {[magnitude $transfer] ** 2 * $density / $reference}]
        dict set shares $name $share
        set excess [expr {$excess + $share}]
    }

    dict create \
        zin $zin yin $yin s11 $s11 s11_db [decibels $s11] \
        gain $gain gain_db [decibels $gain] \
        nf_db [expr {10.0 * log10(1.0 + $excess)}] noise $shares
}

# elements

# cgg holds cgd once, so the gate-source capacitor is cgg - cgd. The capacitance matrix is
# not reciprocal: the drain takes -j omega cdg from the gate where the gate takes -j omega cgd
# from the drain, so a transcapacitance of cgd - cdg from drain to source makes up the difference.
proc ketch::linear::transistor {name d g s figures} {
    variable boltzmann
    variable required
    variable optional
    if {[catch {dict size $figures}]} {
        error "ketch::linear: figures of $name '$figures' are not a dict"
    }
    foreach key [dict keys $figures] {
        if {$key ni [concat $required $optional]} {
            error "ketch::linear: figures of $name have unknown key '$key' (known: [join [concat $required $optional] {, }])"
        }
    }
    foreach key $required {
        if {![dict exists $figures $key]} {
            error "ketch::linear: figures of $name lack $key"
        }
        set $key [number "$key of $name" [dict get $figures $key]]
    }
    if {$cgg < $cgd} {
        error "ketch::linear: cgg of $name ($cgg F) is below its cgd ($cgd F)"
    }
    set cdg $cgd
    if {[dict exists $figures cdg]} {
        set cdg [signed "cdg of $name" [dict get $figures cdg]]
    }
    set t $ketch::linear::temp
    if {[dict exists $figures t]} {
        set t [number "temperature of $name" [dict get $figures t] 1]
    }
    if {[dict exists $figures sid] && [dict exists $figures gamma]} {
        error "ketch::linear: figures of $name give both sid and gamma"
    }
    if {[dict exists $figures sid]} {
        set sid [number "sid of $name" [dict get $figures sid]]
    } else {
        set gamma $ketch::linear::gamma
        if {[dict exists $figures gamma]} {
            set gamma [number "gamma of $name" [dict get $figures gamma]]
        }
        set sid [expr {4.0 * $boltzmann * $t * $gamma * $gm}]
    }

    # every gate element hangs on the far side of rg
    set elements {}
    set gate $g
    if {[dict exists $figures rg] && [number "rg of $name" [dict get $figures rg]] > 0} {
        set gate [node "internal gate of $name" [string map {. _} $name]_gate]
        if {$gate in [list $d $g $s]} {
            error "ketch::linear: internal gate node $gate of $name is also one of its terminals"
        }
        lappend elements {*}[resistor $name.rg $g $gate [dict get $figures rg] $t]
    }

    # a diode-connected device has its cgd shorted, so it is left out
    foreach {part a b value} [list cgs $gate $s [expr {$cgg - $cgd}] cgd $gate $d $cgd] {
        if {$a ne $b} {
            lappend elements [list c $name.$part $a $b $value]
        }
    }
    lappend elements [list gm $name.gm $d $s $gate $s $gm]
    if {$cdg != $cgd} {
        lappend elements [list cm $name.cm $d $s $gate $s [expr {$cgd - $cdg}]]
    }
    lappend elements \
        [list g $name.gds $d $s $gds] \
        [list noise $name.id $d $s $sid]
    if {[dict exists $figures sfl]} {
        lappend elements [list flicker $name.flicker $d $s [number "sfl of $name" [dict get $figures sfl]]]
    }
    return $elements
}

proc ketch::linear::mos {name d g s gm gds cgg cgd {gamma {}} {t {}}} {
    set figures [dict create gm $gm gds $gds cgg $cgg cgd $cgd]
    if {$gamma ne ""} {
        dict set figures gamma $gamma
    }
    if {$t ne ""} {
        dict set figures t $t
    }
    transistor $name $d $g $s $figures
}

proc ketch::linear::resistor {name a b ohms {t {}}} {
    variable boltzmann
    if {$t eq ""} {
        set t $ketch::linear::temp
    }
    set ohms [number "resistance of $name" $ohms 1]
    set t [number "temperature of $name" $t 1]
    list \
        [list g $name $a $b [expr {1.0 / $ohms}]] \
        [list noise $name.n $a $b [expr {4.0 * $boltzmann * $t / $ohms}]]
}
