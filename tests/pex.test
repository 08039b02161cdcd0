package require tcltest
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ketch

set cases [file join $root tests cases pex]

proc resistance {name net model {reference ""}} {
    set result [ketch::pex::resistance [ketch::pex::read [file join $::cases $name.spice]] $net $model {*}$reference]
    list [format %.4f [dict get $result least]] [format %.4f [dict get $result greatest]] \
        [dict get $result terminals] [dict get $result farthest]
}

proc failure {name net model {reference ""}} {
    catch {ketch::pex::resistance [ketch::pex::read [file join $::cases $name.spice]] $net $model {*}$reference} message
    string map [list $::cases CASES] $message
}

test pex-1.1 {a ladder of 1 and 2 ohm: the near gate at 1 ohm, the far one at 3 ohm} -body {
    resistance ladder in sg13_lv_nmos
} -result {1.0000 3.0000 2 X2}

test pex-1.2 {the same ladder with the gates listed the other way round picks the other device} -body {
    resistance swapped in sg13_lv_nmos
} -result {1.0000 3.0000 2 X1}

test pex-1.3 {two 2 ohm wires in parallel and 1 ohm in series make 2 ohm; a resistor head sits at 1 ohm} -body {
    list [resistance parallel in sg13_lv_nmos] [resistance parallel in rppd]
} -result {{2.0000 2.0000 1 X1} {1.0000 1.0000 1 X2}}

test pex-1.4 {wiring capacitance is summed by the net on the other side, in fF} -body {
    set result [ketch::pex::capacitance [ketch::pex::read [file join $cases ladder.spice]] in]
    lsort -stride 2 [dict map {net value} $result {format %.3f $value}]
} -result {out 2.000 vss 1.500}

test pex-2.1 {a netlist without wire resistance fails rather than giving zero} -body {
    failure nowires in sg13_lv_nmos
} -result {ketch::pex: net in has no wire resistance in CASES/nowires.spice (extracted without parasitics = "rc"?)}

test pex-2.2 {a gate on a piece of the net that no wire reaches fails} -body {
    failure island in sg13_lv_nmos
} -result {ketch::pex: the wires of net in in CASES/island.spice do not all reach its port}

test pex-2.3 {a wire resistor between two nets fails} -body {
    failure crossed in sg13_lv_nmos
} -result {ketch::pex: a resistor in CASES/crossed.spice joins in__a to out, out of net in}

test pex-2.4 {a wire with no value fails and names its line} -body {
    failure garbled in sg13_lv_nmos
} -result {ketch::pex: CASES/garbled.spice line 4 is no two-node R with a value: Rw1 in__a in__b}

test pex-2.5 {a missing netlist fails} -body {
    failure nosuch in sg13_lv_nmos
} -result {ketch::pex: no extracted netlist at CASES/nosuch.spice}

test pex-2.6 {a model with no terminal on the net fails} -body {
    failure ladder in cap_cmim
} -result {ketch::pex: no cap_cmim in CASES/ladder.spice has a terminal on net in}

test pex-3.1 {a net without a port is measured from the one plate on it: 0.5 ohm to the near gate, 0.5 + 1 || 1 + 2 = 3 ohm to the far one} -body {
    resistance plate g2 sg13_lv_pmos cap_cmim
} -result {0.5000 3.0000 2 X3}

test pex-3.2 {the plate case with the gates listed the other way round picks the other device} -body {
    resistance plateswapped g2 sg13_lv_pmos cap_cmim
} -result {0.5000 3.0000 2 X2}

test pex-3.3 {a net without a port fails when no reference is given, rather than measuring from the node Magic named after it} -body {
    failure plate g2 sg13_lv_pmos
} -result {ketch::pex: net g2 is no port of the subcircuit in CASES/plate.spice; measure it from a device terminal}

test pex-3.4 {a reference model with no terminal on the net fails} -body {
    failure plate g2 sg13_lv_pmos rppd
} -result {ketch::pex: net g2 in CASES/plate.spice has 0 terminals of rppd, where the reference must be exactly one}

test pex-3.5 {a reference model with two terminals on the net fails} -body {
    failure twoplates g2 sg13_lv_pmos cap_cmim
} -result {ketch::pex: net g2 in CASES/twoplates.spice has 2 terminals of cap_cmim, where the reference must be exactly one}

test pex-3.6 {a reference terminal on a piece of the net that no wire joins to the gates fails} -body {
    failure plateisland g2 sg13_lv_pmos cap_cmim
} -result {ketch::pex: the wires of net g2 in CASES/plateisland.spice do not all reach terminal g2__p of X1}

cleanupTests
