package require tcltest
namespace import tcltest::*

# The file ends without cleanupTests, so it prints no counts.
test runner-silent-1 {a test that passes} -body {
    expr {1 + 1}
} -result 2
