package require tcltest
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ketch

set planted [file join $root tests cases planted]
set scratch [ketch::rundir test-planted]
file delete -force $scratch
file mkdir $scratch

proc readfile {file} {
    set f [open $file r]
    set text [read $f]
    close $f
    return $text
}

proc writefile {file text} {
    set f [open $file w]
    puts -nonewline $f $text
    close $f
    return $file
}

# the test file and the tests that a planted patch must fail, from the lines above its diff
proc expected {patch} {
    if {![file exists $patch]} {
        error "no planted patch at $patch"
    }
    set lines [split [readfile $patch] \n]
    if {![string match -nocase "deliberate test bug*" [lindex $lines 0]]} {
        error "$patch: the first line does not say that it is a deliberate test bug"
    }
    set expect {}
    set diff 0
    foreach line $lines {
        if {[string match "--- *" $line]} {
            set diff 1
            break
        }
        if {[string match expect:* $line]} {
            if {[llength $expect] || ![regexp {^expect: (\S+\.test)((?:\s+[-\w.*]+)+)\s*$} $line -> file names]} {
                error "$patch: garbled or second expect line '$line'"
            }
            set expect [list $file {*}$names]
        }
    }
    if {!$diff} {
        error "$patch: no diff"
    }
    if {![llength $expect]} {
        error "$patch: no expect line above the diff"
    }
    return $expect
}

# the expected tests that passed in a copy of the package with the patch applied
proc survivors {patch} {
    set names [lassign [expected $patch] file]
    set copy [file join $::scratch [file rootname [file tail $patch]]]
    file delete -force $copy
    file mkdir $copy
    foreach part {tcl tests tables design layout} {
        file copy [file join $::root $part] $copy
    }
    exec patch --batch --forward --fuzz=0 --no-backup-if-mismatch --reject-file=- -p1 -d $copy -i $patch

    set saved [array get ::env KETCH_BUILD]
    unset -nocomplain ::env(KETCH_BUILD)
    try {
        catch {exec [info nameofexecutable] [file join $copy tests $file] -match $names 2>@1} output
    } finally {
        array set ::env $saved
    }
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failed]} {
        error "$file in the copy for [file tail $patch] gave no tcltest summary:\n$output"
    }
    set failures [regexp -all -inline -line {^==== (\S+) .*FAILED$} $output]
    set survivors {}
    foreach name $names {
        if {[lsearch -exact $failures $name] < 0} {
            lappend survivors $name
        }
    }
    return $survivors
}

# every patch must fail each test it names
foreach patch [lsort [glob -nocomplain -directory $planted *.patch]] {
    set name [file rootname [file tail $patch]]
    test planted-$name "the tests named in $name.patch fail on a copy with it applied" -body {
        survivors $patch
    } -result {}
}

test planted-none {the planted folder holds patches} -body {
    expr {[llength [glob -nocomplain -directory $planted *.patch]] > 0}
} -result 1

# the harness on bad patches
set body "--- a/tcl/ketch/core.tcl\n+++ b/tcl/ketch/core.tcl\n@@ -1,1 +1,1 @@\n-namespace eval ketch::core \{\n+namespace eval ketch::core \{ \n"
foreach {name text pattern} [list \
    unmarked "expect: core.test core-rf-1\n$body" {*: the first line does not say that it is a deliberate test bug} \
    noexpect "Deliberate test bug for the harness.\n$body" {*: no expect line above the diff} \
    garbled "Deliberate test bug for the harness.\nexpect: core core-rf-1\n$body" {*: garbled or second expect line 'expect: core core-rf-1'} \
    twice "Deliberate test bug for the harness.\nexpect: core.test core-rf-1\nexpect: core.test core-rf-2\n$body" {*: garbled or second expect line 'expect: core.test core-rf-2'} \
    nodiff "Deliberate test bug for the harness.\nexpect: core.test core-rf-1\n" {*: no diff} \
] {
    test planted-bad-$name "a planted patch is refused: $name" -body {
        expected [writefile [file join $scratch $name.patch] $text]
    } -returnCodes error -match glob -result $pattern
}

test planted-bad-missing {a missing patch fails} -body {
    expected [file join $scratch nosuch.patch]
} -returnCodes error -match glob -result {no planted patch at */nosuch.patch}

test planted-bad-stale {a patch that no longer applies fails rather than passing} -body {
    survivors [writefile [file join $scratch stale.patch] \
        "Deliberate test bug for the harness.\nexpect: core.test core-rf-1\n--- a/tcl/ketch/core.tcl\n+++ b/tcl/ketch/core.tcl\n@@ -1,1 +1,1 @@\n-namespace eval ketch::nosuch \{\n+namespace eval ketch::other \{\n"]
} -returnCodes error -match glob -result {*FAILED*}

test planted-harmless {a patch that changes no figure leaves its test passing, so the test is listed} -body {
    survivors [writefile [file join $scratch harmless.patch] \
        "Deliberate test bug for the harness: a blank added after the opening brace changes nothing.\nexpect: core.test core-rf-1\n$body"]
} -result core-rf-1

cleanupTests
