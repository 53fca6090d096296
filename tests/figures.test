source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project bench figures.tcl]

proc figure_case {args} {
    file join $::project tests cases {*}$args
}

# RUN FOLDERS
# Two signoff spec folders are laid out from the hand-written logs, as
# signoff lays them out, one command.log per bench and point. The stopped
# run stands in both.
set runs [fresh_folder figure_runs]
foreach {side bench point log} {
    before supply tt figures_before_supply_tt.txt
    after supply tt figures_after_supply_tt.txt
    before whole_release ff figures_whole_release_ff.txt
    after whole_release ff figures_whole_release_ff.txt
} {
    file mkdir [file join $runs $side $bench $point]
    file copy [figure_case $log] [file join $runs $side $bench $point command.log]
}
file mkdir [file join $runs empty]

proc run_case {args} {
    file join $::runs {*}$args
}

proc changes {rows} {
    lmap row $rows {
        lassign $row bench point name from to change
        if {[heimap::is_number $change]} { set change [format %.4f [expr {$change * 100}]] }
        list $bench $point $name $change [figures::finding $row]
    }
}

# READING
test figures-1.1 {a log's figures are read and its prose is passed over} -body {
    figures::read_log [run_case before supply tt command.log]
} -result {idd_ua 40.0 idd_error_pct 3.0 valid_cycles 16 cpu_seconds 170.0}

test figures-1.2 {a figure with its unit glued on fails} -body {
    figures::read_log [figure_case figures_garbled.txt]
} -returnCodes error -result {tests/cases/figures_garbled.txt prints idd_ua = 40.5uA, not a number}

test figures-1.3 {a log of prose alone fails} -body {
    figures::read_log [figure_case figures_prose.txt]
} -returnCodes error -result {tests/cases/figures_prose.txt prints no figure and no error}

test figures-1.4 {a missing log fails} -body {
    figures::read_log [run_case absent command.log]
} -returnCodes error -result "no bench log [heimap::relative [run_case absent command.log]]"

test figures-1.5 {a run that stopped gives its error line} -body {
    figures::read_log [run_case before whole_release ff command.log]
} -result {stopped {the drift before the s2 release bends -0.241 LSB away from its line at the edge, so its step is not settled}}

test figures-1.6 {a folder without bench runs fails} -body {
    figures::read_run [run_case empty]
} -returnCodes error -result "[heimap::relative [run_case empty]] holds no bench run"

# COMPARISON
test figures-2.1 {changes are worked out by hand, and a figure of one run only is kept} -body {
    changes [figures::compare [figures::read_run [run_case before]] [figures::read_run [run_case after]]]
} -result {{supply tt cpu_per_cycle_s none 1} {supply tt cpu_seconds -70.5882 1} {supply tt idd_error_pct -0.3333 1} {supply tt idd_ua 0.1000 0} {supply tt valid_cycles 0.0000 0} {whole_release ff stopped same 0}}

test figures-2.2 {a change just past a tenth of a percent is a finding, upward} -body {
    figures::finding [list supply tt idd_ua 40.0 40.041 [figures::change 40.0 40.041]]
} -result 1

test figures-2.3 {a change just past a tenth of a percent is a finding, downward} -body {
    figures::finding [list supply tt idd_ua 40.041 40.0 [figures::change 40.041 40.0]]
} -result 1

test figures-2.4 {a change just inside a tenth of a percent is not} -body {
    list [figures::finding [list s p f 40.0 40.039 [figures::change 40.0 40.039]]] [figures::finding [list s p f 40.039 40.0 [figures::change 40.039 40.0]]]
} -result {0 0}

test figures-2.5 {a figure that leaves zero has no relative change and is a finding} -body {
    list [figures::change 0 0.2] [figures::change 0 0] [figures::finding {s p f 0 0.2 none}]
} -result {none 0.0 1}

test figures-2.6 {two stops in other words are a finding} -body {
    set change [figures::change "bends -0.241 LSB" "bends -0.239 LSB"]
    list $change [figures::finding [list s p stopped a b $change]]
} -result {none 1}

# COMMAND
test figures-3.1 {the command refuses one folder in one line} -body {
    set status [catch {exec tclsh [file join $project bench figures.tcl] [run_case before] 2>@1} output]
    list $status [regsub {\nchild process exited abnormally$} $output {}]
} -result {1 {error: figures.tcl takes two signoff spec folders, the run before and the run after}}

test figures-3.2 {the command prints both tables and the count of findings} -body {
    set output [exec tclsh [file join $project bench figures.tcl] [run_case before] [run_case after]]
    list [regexp -line {^3 of 6 figures moved} $output] [regexp {\| supply \| tt \| idd_ua \| 40.0 \| 40.04 \| \+0.100 \|} $output]
} -result {1 1}

cleanupTests
