package require tcltest
namespace import tcltest::*

test runner-miss-1 {a test that passes} -body {
    string length heimap
} -result 6

test runner-miss-2 {a listed test that fails} -body {
    expr {1 + 1}
} -result 3

cleanupTests
