package require tcltest
namespace import tcltest::*
package require heimap

# FIXTURES
set default [file join [file dirname [file dirname [file normalize [info script]]]] specs cscg_5mhz.tcl]

proc spec_with {changes} {
    set text [heimap::read_file $::default]
    foreach {key value} $changes {
        regsub -line "^$key .*$" $text "$key $value" text
    }
    set path [makeFile $text changed_spec.tcl]
    return $path
}

# READING
test spec-1 {the default specification reads} -body {
    dict get [heimap::spec::read $default] swing
} -result 0.2
cleanupTests
