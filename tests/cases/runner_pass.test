package require tcltest
namespace import tcltest::*

test runner-pass-1 {a test that passes} -body {
    expr {6 * 7}
} -result 42

test runner-pass-2 {the file runs in its own folder} -body {
    file tail [file dirname [configure -tmpdir]]
} -result runner_pass

cleanupTests
