# runs every tests/*.test in its own tclsh and sums tcltest's counts
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

# one line, and no test file started, where a tool or the kit is missing
lappend auto_path [file join $root tcl]
if {[catch {
    package require ketch
    ketch::ready {ngspice xschem magic patch} {tcltest md5}
} message]} {
    puts "make test cannot run: $message"
    exit 1
}

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv]} {
    set files [lmap name $argv {file join $here $name.test}]
}
if {![llength $files]} {
    puts stderr "no test files in $here"
    exit 1
}

set passed 0
set failed 0
set skipped 0
set broken {}
foreach file $files {
    set name [file rootname [file tail $file]]
    set start [clock milliseconds]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts $output
        puts "$name: no tcltest summary (exit status $status), counted as one failure"
        incr failed
        lappend broken $name
        continue
    }
    if {$fail > 0 || ($status && $fail == 0)} {
        puts $output
    }
    if {$status && $fail == 0} {
        incr fail
    }
    puts "$name: $pass passed, $fail failed, $skip skipped ($seconds s)"
    incr passed $pass
    incr failed $fail
    incr skipped $skip
    if {$fail} {
        lappend broken $name
    }
}

if {[llength $broken]} {
    puts "failing files: [join $broken {, }]"
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
