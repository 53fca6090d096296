namespace eval heimap::corners {
    # The signed-off corners come first. The last two are crossings of the
    # operating range: slow devices cold at the highest supply, where the
    # source is weakest against the shortest window, and fast devices hot at
    # the lowest supply, where the current is largest against the least headroom.
    variable all {
        tt      {process tt vdd 1.20 temp 27  cap typ signed 1}
        ss      {process ss vdd 1.08 temp 125 cap wcs signed 1}
        ff      {process ff vdd 1.32 temp -40 cap bcs signed 1}
        ss_cold {process ss vdd 1.32 temp -40 cap wcs signed 0}
        ff_hot  {process ff vdd 1.08 temp 125 cap bcs signed 0}
    }
    variable nominal_vdd 1.2
}

proc heimap::corners::names {} {
    variable all
    dict keys $all
}

proc heimap::corners::signed {} {
    variable all
    set found {}
    dict for {name corner} $all {
        if {[dict get $corner signed]} { lappend found $name }
    }
    return $found
}

proc heimap::corners::get {name {key {}}} {
    variable all
    if {![dict exists $all $name]} {
        heimap::fail "unknown corner $name; the corners are [names]"
    }
    if {$key eq {}} { return [dict get $all $name] }
    dict get $all $name $key
}

proc heimap::corners::kelvin {name} {
    expr {[get $name temp] + 273.15}
}
