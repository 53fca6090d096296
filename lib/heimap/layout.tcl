namespace eval heimap::layout {}

proc heimap::command_layout {arguments} {
    heimap::fail "layout is not written yet"
}
