package require tcltest
namespace import ::tcltest::*

test one {a test that passes} -body {
    expr {1 + 1}
} -result 2

cleanupTests
