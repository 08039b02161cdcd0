namespace eval ketch::pex {}

# an extracted netlist as Magic writes it with wire resistance: wires (R), wire
# capacitances (C) and device instances (X) of one subcircuit
proc ketch::pex::read {file} {
    if {![file exists $file]} {
        error "ketch::pex: no extracted netlist at $file"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel

    set resistors {}
    set capacitors {}
    set devices {}
    set ports {}
    set number 0
    set inside 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .subckt {
                set inside 1
                lappend ports {*}[lrange $words 2 end]
            }
            .ends {
                set inside 0
            }
            r* - c* {
                lassign $words name a b value
                if {[llength $words] != 4 || ![string is double -strict $value] || $value < 0} {
                    error "ketch::pex: $file line $number is no two-node [string toupper [string index $first 0]] with a value: $line"
                }
                if {[string index $first 0] eq "r"} {
                    lappend resistors [list $a $b $value]
                } else {
                    lappend capacitors [list $a $b $value]
                }
            }
            x* {
                set model ""
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend nodes $word
                }
                set model [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
                if {$model eq "" || ![llength $nodes]} {
                    error "ketch::pex: $file line $number is no instance with nodes and a model: $line"
                }
                lappend devices [list [lindex $words 0] $model $nodes]
            }
            default {
                error "ketch::pex: $file line $number is not understood: $line"
            }
        }
        if {!$inside && $first ne ".ends"} {
            error "ketch::pex: $file line $number is outside a subcircuit: $line"
        }
    }
    dict create file $file ports $ports resistors $resistors capacitors $capacitors devices $devices
}

# the net of an extracted node: Magic names the pieces of net in as in__label0xt3
proc ketch::pex::netof {node} {
    set cut [string first __ $node]
    if {$cut < 0} {
        return $node
    }
    string range $node 0 [expr {$cut - 1}]
}

# {device node} of every terminal that a device of the model has on the net
proc ketch::pex::terminals {data net model} {
    set found {}
    foreach device [dict get $data devices] {
        lassign $device name kind nodes
        if {$kind ne $model} {
            continue
        }
        foreach node $nodes {
            if {[netof $node] eq $net} {
                lappend found [list $name $node]
            }
        }
    }
    return $found
}

# resistance from the port node of a net, or from the one terminal that a device of the
# reference model has on it, to every terminal that a device of the given model has on it;
# returns least, greatest, the count and the device farthest away
proc ketch::pex::resistance {data net model {reference ""}} {
    set file [dict get $data file]
    if {$reference eq ""} {
        if {$net ni [dict get $data ports]} {
            error "ketch::pex: net $net is no port of the subcircuit in $file; measure it from a device terminal"
        }
        set origin $net
        set from "port $net"
        set reach "its port"
    } else {
        set found [terminals $data $net $reference]
        if {[llength $found] != 1} {
            error "ketch::pex: net $net in $file has [llength $found] terminals of $reference, where the reference must be exactly one"
        }
        lassign [lindex $found 0] name origin
        set from "terminal $origin of $name"
        set reach $from
    }
    set index [dict create $origin 0]
    set wires {}
    foreach resistor [dict get $data resistors] {
        lassign $resistor a b value
        set innet [list [expr {[netof $a] eq $net}] [expr {[netof $b] eq $net}]]
        if {$innet eq {1 0} || $innet eq {0 1}} {
            error "ketch::pex: a resistor in $file joins $a to $b, out of net $net"
        }
        if {$innet eq {0 0}} {
            continue
        }
        if {$value <= 0} {
            error "ketch::pex: a resistor of $value ohm in $file joins $a to $b"
        }
        foreach node [list $a $b] {
            if {![dict exists $index $node]} {
                dict set index $node [dict size $index]
            }
        }
        lappend wires $resistor
    }
    if {![llength $wires]} {
        error "ketch::pex: net $net has no wire resistance in $file (extracted without parasitics = \"rc\"?)"
    }

    set terminals [terminals $data $net $model]
    foreach terminal $terminals {
        lassign $terminal name node
        if {![dict exists $index $node]} {
            error "ketch::pex: terminal $node of $name in $file has no wire to $from"
        }
    }
    if {![llength $terminals]} {
        error "ketch::pex: no $model in $file has a terminal on net $net"
    }

    # nodal conductances with the port grounded, then one solve for every terminal
    set size [expr {[dict size $index] - 1}]
    set rows {}
    for {set i 0} {$i < $size} {incr i} {
        lappend rows [lrepeat [expr {$size + [llength $terminals]}] 0.0]
    }
    foreach wire $wires {
        lassign $wire a b value
        set i [expr {[dict get $index $a] - 1}]
        set j [expr {[dict get $index $b] - 1}]
        set g [expr {1.0 / $value}]
        if {$i >= 0} {
            lset rows $i $i [expr {[lindex $rows $i $i] + $g}]
        }
        if {$j >= 0} {
            lset rows $j $j [expr {[lindex $rows $j $j] + $g}]
        }
        if {$i >= 0 && $j >= 0} {
            lset rows $i $j [expr {[lindex $rows $i $j] - $g}]
            lset rows $j $i [expr {[lindex $rows $j $i] - $g}]
        }
    }
    set column $size
    foreach terminal $terminals {
        set i [expr {[dict get $index [lindex $terminal 1]] - 1}]
        if {$i >= 0} {
            lset rows $i $column 1.0
        }
        incr column
    }
    set rows [solve $rows $size $file $net $reach]

    set least Inf
    set greatest -Inf
    set farthest {}
    set column $size
    foreach terminal $terminals {
        lassign $terminal name node
        set i [expr {[dict get $index $node] - 1}]
        set ohms [expr {$i < 0 ? 0.0 : [lindex $rows $i $column]}]
        set least [expr {min($least, $ohms)}]
        if {$ohms > $greatest} {
            set greatest $ohms
            set farthest $name
        }
        incr column
    }
    dict create least $least greatest $greatest terminals [llength $terminals] farthest $farthest
}

# Gauss-Jordan elimination with partial pivoting on rows of [G | B]
proc ketch::pex::solve {rows size file net reach} {
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $rows $i $k]) > abs([lindex $rows $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $rows $pivot $k]) < 1e-12} {
            error "ketch::pex: the wires of net $net in $file do not all reach $reach"
        }
        if {$pivot != $k} {
            set swap [lindex $rows $k]
            lset rows $k [lindex $rows $pivot]
            lset rows $pivot $swap
        }
        set top [lindex $rows $k]
        set scale [lindex $top $k]
        set top [lmap value $top {expr {$value / $scale}}]
        lset rows $k $top
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $k} {
                continue
            }
            set factor [lindex $rows $i $k]
            if {$factor == 0} {
                continue
            }
            lset rows $i [lmap value [lindex $rows $i] pivotvalue $top {expr {$value - $factor * $pivotvalue}}]
        }
    }
    return $rows
}

# wiring capacitance of a net in fF, by the net on the other side
proc ketch::pex::capacitance {data net} {
    set result {}
    foreach capacitor [dict get $data capacitors] {
        lassign $capacitor a b value
        set nets [list [netof $a] [netof $b]]
        if {$net ni $nets || [lindex $nets 0] eq [lindex $nets 1]} {
            continue
        }
        set other [lindex $nets [expr {[lindex $nets 0] eq $net}]]
        if {![dict exists $result $other]} {
            dict set result $other 0.0
        }
        dict set result $other [expr {[dict get $result $other] + $value * 1e15}]
    }
    if {![dict size $result]} {
        error "ketch::pex: net $net has no wiring capacitance in [dict get $data file]"
    }
    return $result
}
