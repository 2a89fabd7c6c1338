# ----------------------------------------------------------------------------
# design.tcl: design file loading, kit limit checks, file access
# ----------------------------------------------------------------------------
namespace eval ::nq::design {
    namespace export load
}

# ----------------------------------------------------------------------------
# File access
# ----------------------------------------------------------------------------
# Whole text of a file. A missing file is an error that names it by what it
# holds, so every reader of the sizer fails the same way.
proc ::nq::read_text {path what} {
    if {![file readable $path]} {
        error "$what $path: file not found"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Written under a temporary name and renamed, so a step that is stopped
# halfway leaves the old file whole.
proc ::nq::write_text {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].partial
    set handle [open $temporary w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $temporary $path
    return $path
}

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------
# A target of one block, with the design file named in the error
proc ::nq::target_of {design block key} {
    if {![dict exists $design target $block $key]} {
        error "size: [::nq::source_of $design]target[expr {$block eq "ccii" ? "" : " $block"}] $key is missing"
    }
    dict get $design target $block $key
}

proc ::nq::number_of {design block key} {
    set value [target_of $design $block $key]
    if {![string is double -strict $value] || $value <= 0} {
        error "size: [::nq::source_of $design]target[expr {$block eq "ccii" ? "" : " $block"}] $key = '$value' is not a positive number"
    }
    return $value
}

# Design file prefix of errors
proc ::nq::source_of {design} {
    expr {[dict exists $design file] ? "design [dict get $design file]: " : ""}
}

# ----------------------------------------------------------------------------
# Machine
# ----------------------------------------------------------------------------
# Worker count from NQ_WORKERS, else the machine's cores, never from timing
proc ::nq::workers {} {
    if {[info exists ::env(NQ_WORKERS)]} {
        set count $::env(NQ_WORKERS)
        if {![string is integer -strict $count] || $count < 1} {
            error "NQ_WORKERS = '$count' is not a whole number of 1 or more"
        }
        return $count
    }
    return [cores]
}

proc ::nq::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Every tool of a step is looked up before it starts.
proc ::nq::require_tools {user tools} {
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the PATH, and the $user needs it"
        }
    }
}

# Lines of a reStructuredText list table with one header row
proc ::nq::rst_table {heads rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $heads] {
        lappend lines "   * - [lindex $row 0]"
        foreach value [lrange $row 1 end] {
            lappend lines "     - $value"
        }
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Kit limits
# ----------------------------------------------------------------------------
# Smallest and largest sizes that the kit's model bins cover, in um.
set ::nq::design::limits {
    sky130_fd_pr__pfet_01v8_lvt      {wmin 0.42  wmax 100.0  lmin 0.35  lmax 20.0}
    sky130_fd_pr__nfet_01v8_lvt      {wmin 0.42  wmax 100.0  lmin 0.15  lmax 20.0}
    sky130_fd_pr__cap_mim_m3_1       {wmin 2.0   wmax 30.0   lmin 2.0   lmax 30.0}
    sky130_fd_pr__res_xhigh_po_0p69  {wmin 0.69  wmax 0.69   lmin 0.5   lmax 1000.0}
}

# Passive kinds that a unit may use, and the device kind of each MOS model.
set ::nq::design::kinds {
    sky130_fd_pr__pfet_01v8_lvt      pmos
    sky130_fd_pr__nfet_01v8_lvt      nmos
    sky130_fd_pr__cap_mim_m3_1       cap
    sky130_fd_pr__res_xhigh_po_0p69  res
}

proc ::nq::design::fail {path message} {
    error "design $path: $message"
}

proc ::nq::design::positive_integer {value} {
    expr {[string is integer -strict $value] && $value >= 1}
}

# ----------------------------------------------------------------------------
# Unit checks
# ----------------------------------------------------------------------------
proc ::nq::design::check_unit {path name unit} {
    if {[catch {dict size $unit}]} {
        fail $path "unit $name is not a list of keys and values"
    }
    variable limits
    foreach key {cell model w l} {
        if {![dict exists $unit $key]} {
            fail $path "unit $name has no $key"
        }
    }
    set model [dict get $unit model]
    if {![dict exists $limits $model]} {
        fail $path "unit $name uses $model, which is not a device of this design"
    }
    if {[dict exists $unit body] && [dict get $unit body] ni {gate rail}} {
        fail $path "unit $name has body = '[dict get $unit body]', not gate or rail"
    }
    foreach key {ad pd} {
        if {[dict exists $unit $key]} {
            set value [dict get $unit $key]
            if {![string is double -strict $value] || $value <= 0} {
                fail $path "unit $name has $key = '$value', not a positive number"
            }
        }
    }
    foreach key {w l} {
        set value [dict get $unit $key]
        if {![string is double -strict $value]} {
            fail $path "unit $name has $key = '$value', not a number"
        }
        set low  [dict get $limits $model ${key}min]
        set high [dict get $limits $model ${key}max]
        if {$value < $low - 1e-9 || $value > $high + 1e-9} {
            fail $path "unit $name has $key = $value um, outside $low to $high um of $model"
        }
    }
}

# ----------------------------------------------------------------------------
# Cell checks
# ----------------------------------------------------------------------------
proc ::nq::design::check_cell {path design name} {
    variable kinds
    set cell [dict get $design cell $name]
    if {![dict exists $cell ports] || [llength [dict get $cell ports]] == 0} {
        fail $path "cell $name has no ports"
    }
    set devices   [expr {[dict exists $cell device] ? [dict get $cell device] : {}}]
    set instances [expr {[dict exists $cell instance] ? [dict get $cell instance] : {}}]
    if {[catch {dict size $devices}] || [catch {dict size $instances}]} {
        fail $path "cell $name has a device or instance list that is not a dictionary"
    }
    if {[dict size $devices] == 0 && [dict size $instances] == 0} {
        fail $path "cell $name has no devices"
    }
    dict for {instance entry} $instances {
        if {[catch {dict size $entry}] || ![dict exists $entry cell] || ![dict exists $entry nets]} {
            fail $path "instance $instance of $name needs a cell and its nets"
        }
        if {[dict get $entry cell] eq $name} {
            fail $path "instance $instance of $name is the cell itself"
        }
    }
    dict for {device entry} $devices {
        if {[catch {dict size $entry}]} {
            fail $path "device $device of $name is not a list of keys and values"
        }
        foreach key {unit fingers d g s} {
            if {![dict exists $entry $key]} {
                fail $path "device $device of $name has no $key"
            }
        }
        set unit [dict get $entry unit]
        if {![dict exists $design unit $unit]} {
            fail $path "device $device of $name uses unknown unit $unit"
        }
        set model [dict get $design unit $unit model]
        if {[dict get $kinds $model] ni {pmos nmos}} {
            fail $path "device $device of $name uses $unit, which is not a transistor"
        }
        if {![positive_integer [dict get $entry fingers]]} {
            fail $path "device $device of $name has fingers = '[dict get $entry fingers]', not a whole number of 1 or more"
        }
    }
    if {[dict exists $cell passive]} {
        dict for {part entry} [dict get $cell passive] {
            if {[catch {dict size $entry}]} {
                fail $path "passive $part of $name is not a list of keys and values"
            }
            foreach key {unit units a b} {
                if {![dict exists $entry $key]} {
                    fail $path "passive $part of $name has no $key"
                }
            }
            set unit [dict get $entry unit]
            if {![dict exists $design unit $unit]} {
                fail $path "passive $part of $name uses unknown unit $unit"
            }
            if {[dict get $kinds [dict get $design unit $unit model]] ni {cap res}} {
                fail $path "passive $part of $name uses $unit, which is not a passive"
            }
            if {![positive_integer [dict get $entry units]]} {
                fail $path "passive $part of $name has units = '[dict get $entry units]', not a whole number of 1 or more"
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------
# With cells 0, a file of targets and units alone is accepted.
proc ::nq::design::load {path {cells 1}} {
    set text [::nq::read_text $path design]
    set interp [interp create -safe]
    $interp eval {set design [dict create]}
    if {[catch {$interp eval $text} message]} {
        interp delete $interp
        fail $path "not readable as a design file ($message)"
    }
    if {[catch {$interp eval {set design}} design] || [catch {dict size $design}]} {
        interp delete $interp
        fail $path "does not define a design dictionary"
    }
    interp delete $interp

    # A malformed entry (an odd list, say) fails inside dict; name the file.
    set code [catch {
        set sections [expr {$cells ? {unit cell} : {unit target}}]
        foreach key $sections {
            if {![dict exists $design $key]} {
                fail $path "has no $key section"
            }
        }
        dict for {name unit} [dict get $design unit] {
            check_unit $path $name $unit
        }
        if {[dict exists $design cell]} {
            dict for {name cell} [dict get $design cell] {
                check_cell $path $design $name
            }
        }
    } message]
    if {$code} {
        if {![string match "design $path:*" $message]} {
            set message "design $path: malformed entry ($message)"
        }
        error $message
    }
    dict set design file $path
    return $design
}

# Kind of a unit's model: pmos, nmos, cap or res.
proc ::nq::design::kind {design unit} {
    variable kinds
    dict get $kinds [dict get $design unit $unit model]
}
