package require tcltest
namespace import tcltest::*

test runner-unlisted-1 {a test that passes} -body {
    string toupper sg13g2
} -result SG13G2

test runner-unlisted-2 {a test that fails and is not listed} -body {
    expr {2 + 2}
} -result 5

cleanupTests
