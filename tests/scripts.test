package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ketch

set work [ketch::rundir test-scripts]
file delete -force $work
file mkdir $work

# a script in its own tclsh with the environment changed as given; returns {status lines}
proc script {file arguments args} {
    lappend args KETCH_BUILD [file join $::work build]
    set saved {}
    foreach {name value} $args {
        lappend saved $name [array get ::env $name]
        set ::env($name) $value
    }
    try {
        set status [catch {exec [info nameofexecutable] [file join $::root $file] {*}$arguments 2>@1} output]
    } finally {
        foreach {name old} $saved {
            unset -nocomplain ::env($name)
            array set ::env $old
        }
    }
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [split $output \n]
}

# a PATH folder that holds every tool but the one left out
proc toolsbut {tool} {
    set dir [file join $::work no$tool]
    file delete -force $dir
    file mkdir $dir
    foreach name {ngspice xschem magic patch} {
        if {$name ne $tool} {
            file link -symbolic [file join $dir $name] [auto_execok $name]
        }
    }
    return $dir
}

set emptykit [file join $work emptykit]
file mkdir $emptykit
set partkit [file join $work partkit]
file mkdir [file join $partkit ihp-sg13g2 libs.tech ngspice]
close [open [file join $partkit ihp-sg13g2 libs.tech ngspice .spiceinit] w]

# the test runner; the argument names no test file, so a runner that passed its checks would not start this file again
test scripts-1.1 {the runner with no kit under PDK_ROOT prints one line and fails} -body {
    script tests/all.tcl none PDK_ROOT $emptykit
} -result [list 1 [list "make test cannot run: kit ihp-sg13g2 not found under PDK_ROOT ($emptykit)"]]

test scripts-1.2 {the runner with a kit that lacks its model library} -body {
    script tests/all.tcl none PDK_ROOT $partkit
} -result [list 1 [list "make test cannot run: kit ihp-sg13g2 under PDK_ROOT ($partkit) has no libs.tech/ngspice/models/cornerMOSlv.lib"]]

foreach tool {ngspice xschem magic patch} {
    test scripts-1.3-$tool "the runner without $tool prints one line and fails" -body {
        script tests/all.tcl none PATH [toolsbut $tool]
    } -result [list 1 [list "make test cannot run: $tool is not on PATH"]]
}

test scripts-1.4 {the runner's last line has the form that README quotes} -body {
    lassign [script tests/all.tcl cases/runner/one] status lines
    set f [open [file join $::root README.md]]
    set readme [read $f]
    close $f
    regexp {the last line reads `([^`]*)`} $readme -> quoted
    set form [string map {N {[0-9]+}} $quoted]
    list $status [lindex $lines end] [regexp "^$form\$" [lindex $lines end]]
} -result {0 {1 passed, 0 failed, 0 skipped} 1}

# design scripts
test scripts-2.1 {the sizing script without a kit prints the message alone} -body {
    script design/lna.tcl {} PDK_ROOT $emptykit
} -result [list 1 [list "design/lna.tcl: kit ihp-sg13g2 not found under PDK_ROOT ($emptykit)"]]

test scripts-2.2 {the traceback follows where KETCH_TRACE is set} -body {
    lassign [script design/lna.tcl {} PDK_ROOT $emptykit KETCH_TRACE 1] status lines
    list $status [lindex $lines 0] [expr {[llength $lines] > 2}] [string match "*while executing*" [join $lines \n]]
} -result [list 1 "design/lna.tcl: kit ihp-sg13g2 not found under PDK_ROOT ($emptykit)" 1 1]

test scripts-2.3 {the table script without ngspice} -body {
    script design/tables.tcl {} PATH [toolsbut ngspice]
} -result {1 {{design/tables.tcl: ngspice is not on PATH}}}

test scripts-2.4 {the sizing script without xschem writes no database} -body {
    set result [script design/lna.tcl {} PATH [toolsbut xschem]]
    lappend result [file exists [file join $work build design lna.dict]]
} -result {1 {{design/lna.tcl: xschem is not on PATH}} 0}

test scripts-2.5 {the wire script on a missing netlist prints one line} -body {
    script design/wires.tcl [list [file join $work none.spice]]
} -match glob -result [list 1 [list "design/wires.tcl: *none.spice*"]]

# the bench decks that the sign-off configuration names
proc benchdecks {toml} {
    if {![file readable $toml]} {
        error "no configuration at $toml"
    }
    set f [open $toml]
    set lines [split [read $f] \n]
    close $f
    set benches 0
    set decks {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq {[[bench]]}}]
            incr benches $inside
            continue
        }
        if {$inside && [regexp {^deck\s*=} $line]} {
            if {![regexp {^deck\s*=\s*"([^"]+)"\s*$} $line -> deck]} {
                error "$toml: unparsed deck line '$line'"
            }
            lappend decks $deck
        }
    }
    if {!$benches} {
        error "$toml names no \[\[bench\]\]"
    }
    if {[llength $decks] != $benches} {
        error "$toml: [expr {$benches - [llength $decks]}] of $benches \[\[bench\]\] entries name no deck"
    }
    return $decks
}

# each named deck in the committed benches/ and in the build's benches/
proc deckcheck {toml build} {
    set missing {}
    foreach deck [benchdecks $toml] {
        foreach file [list [file join $::root $deck] [file join $build benches [file tail $deck]]] {
            if {![file isfile $file]} {
                lappend missing $file
            }
        }
    }
    if {[llength $missing]} {
        error "decks named in $toml are missing: [join $missing {, }]"
    }
    llength [benchdecks $toml]
}

set toml [file join $root signoff lna.toml]
set tomltext ""
if {[file readable $toml]} {
    set f [open $toml]
    set tomltext [read $f]
    close $f
}

test scripts-3.1 {each deck that signoff/lna.toml names is in benches/ and in the build after the sizing script} -body {
    lassign [script design/lna.tcl {}] status lines
    if {$status} {
        error "design/lna.tcl failed: [join $lines \n]"
    }
    deckcheck $toml [file join $work build]
} -result 6

test scripts-3.2 {a copy of the configuration that names a deck the build lacks fails and names it} -body {
    set copy [file join $work named.toml]
    set f [open $copy w]
    puts $f "$tomltext\n\[\[bench\]\]\nname = \"ghost\"\ndeck = \"benches/ghost.sp\""
    close $f
    deckcheck $copy [file join $work build]
} -returnCodes error -match glob -result "decks named in * are missing: [file join $root benches ghost.sp], [file join $work build benches ghost.sp]"

test scripts-3.3 {a configuration with no bench fails} -body {
    set copy [file join $work nobench.toml]
    set f [open $copy w]
    puts $f [regsub -all {\[\[bench\]\]} $tomltext {[[stage]]}]
    close $f
    deckcheck $copy [file join $work build]
} -returnCodes error -match glob -result {* names no \[\[bench\]\]}

test scripts-3.4 {a bench whose deck line is garbled fails} -body {
    set copy [file join $work garbled.toml]
    set f [open $copy w]
    puts $f "$tomltext\n\[\[bench\]\]\nname = \"ghost\"\ndeck = benches/ghost.sp"
    close $f
    deckcheck $copy [file join $work build]
} -returnCodes error -match glob -result {*: unparsed deck line 'deck = benches/ghost.sp'}

test scripts-3.5 {a missing configuration fails} -body {
    deckcheck [file join $work none.toml] [file join $work build]
} -returnCodes error -match glob -result {no configuration at */none.toml}

cleanupTests
