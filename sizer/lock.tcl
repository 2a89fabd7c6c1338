# ----------------------------------------------------------------------------
# lock.tcl: corners and rows of the specification file
# ----------------------------------------------------------------------------
namespace eval ::nq::lock {}

proc ::nq::lock::fail {path message} {
    error "lock $path: $message"
}

# Entries of every [[kind]] table, as dicts with their line number. Only
# flat key = value lines are read; the specification holds nothing else.
proc ::nq::lock::tables {path kind} {
    set text [::nq::read_text $path lock]
    set entries {}
    set entry ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$entry ne ""} {
                lappend entries $entry
            }
            set entry [expr {$line eq "\[\[$kind\]\]" ? [dict create line $number] : ""}]
            continue
        }
        if {$entry eq ""} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*("[^"]*"|[^\s"#]+)\s*(#.*)?$} $line -> key value]} {
            fail $path "line $number: '$line' does not read as key = value"
        }
        if {[dict exists $entry $key]} {
            fail $path "line $number: $key given twice"
        }
        dict set entry $key [string trim $value \"]
    }
    if {$entry ne ""} {
        lappend entries $entry
    }
    if {[llength $entries] == 0} {
        fail $path "no \[\[$kind\]\] table"
    }
    return $entries
}

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Corner name to {process vdd temp res cap}, res and cap "" where typical
proc ::nq::lock::corners {path} {
    set result [dict create]
    foreach entry [tables $path corner] {
        set line [dict get $entry line]
        foreach key {name process vdd temp} {
            if {![dict exists $entry $key]} {
                fail $path "corner at line $line has no $key"
            }
        }
        set name [dict get $entry name]
        if {![string is double -strict [dict get $entry vdd]]} {
            fail $path "corner $name: vdd = '[dict get $entry vdd]' is not a number"
        }
        if {![string is integer -strict [dict get $entry temp]]} {
            fail $path "corner $name: temp = '[dict get $entry temp]' is not a whole number"
        }
        set passives {}
        foreach key {res cap} {
            set value [expr {[dict exists $entry $key] ? [dict get $entry $key] : ""}]
            if {$value ni {"" high low}} {
                fail $path "corner $name: $key = '$value' is not high or low"
            }
            lappend passives $value
        }
        dict set result $name [dict create process [dict get $entry process] \
            vdd [dict get $entry vdd] temp [dict get $entry temp] \
            res [lindex $passives 0] cap [lindex $passives 1]]
    }
    return $result
}

# Corners with typical passives, as name to {process vdd temp}
proc ::nq::lock::device_corners {path} {
    set result [dict create]
    dict for {name entry} [corners $path] {
        if {[dict get $entry res] eq "" && [dict get $entry cap] eq ""} {
            dict set result $name [list [dict get $entry process] [dict get $entry vdd] [dict get $entry temp]]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Limit of a row by name and key (min or max)
proc ::nq::lock::limit {path row key} {
    foreach entry [tables $path spec] {
        if {[dict exists $entry name] && [dict get $entry name] eq $row} {
            if {![dict exists $entry $key]} {
                fail $path "row $row has no $key"
            }
            set value [dict get $entry $key]
            if {![string is double -strict $value]} {
                fail $path "row $row: $key = '$value' is not a number"
            }
            return $value
        }
    }
    fail $path "no row $row"
}
