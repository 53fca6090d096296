package require tcltest
namespace import tcltest::*

test runner-crash-1 {a test that passes before the file stops} -body {
    expr {1 + 1}
} -result 2

error "the fixture stops before its counts"

cleanupTests
