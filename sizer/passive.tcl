# ----------------------------------------------------------------------------
# passive.tcl: kit passive units per corner, table and lookup
# ----------------------------------------------------------------------------
namespace eval ::nq::passive {
    variable sections  {tt {"" ""} hh {high high} ll {low low}}
    variable temps     {-40 27 85}
    variable probe_v   0.1
    variable frequency 1e6
    variable columns   {section temp unit_r_ohm unit_c_f tc1_per_k tc2_per_k2 tnom_c}
    variable tables    [dict create]
    variable committed [file join [file dirname [file dirname [file normalize [info script]]]] tables]
}

proc ::nq::passive::table_name {} {
    return passives.tsv
}

proc ::nq::passive::label {temp} {
    if {$temp < 0} {
        return m[expr {-$temp}]
    }
    return $temp
}

# ----------------------------------------------------------------------------
# Kit model text
# ----------------------------------------------------------------------------
# Files that a section of the combined library reads, nested includes too
proc ::nq::passive::section_files {library section} {
    set files {}
    foreach card [::nq::ngspice::section_cards $library $section] {
        if {[regexp {^\.include (.+)$} $card -> path]} {
            lappend files {*}[included $path]
        }
    }
    return $files
}

proc ::nq::passive::included {path} {
    set files [list $path]
    foreach line [split [::nq::read_text $path "kit model file"] \n] {
        if {[regexp -nocase {^\s*\.inc(?:lude)?\s+(\S+)} $line -> child]} {
            lappend files {*}[included [file join [file dirname $path] [string trim $child {"'}]]]
        }
    }
    return $files
}

# Subcircuit name to its logical lines, continuations joined and comments cut
proc ::nq::passive::subcircuits {files} {
    set result [dict create]
    foreach path $files {
        set logical {}
        foreach line [split [::nq::read_text $path "kit model file"] \n] {
            regsub {;.*$} $line "" line
            if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} {
                continue
            }
            if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $logical] > 0} {
                lset logical end "[lindex $logical end] $rest"
            } else {
                lappend logical [string trim $line]
            }
        }
        set name ""
        foreach line $logical {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> start]} {
                set name [string tolower $start]
                dict set result $name {}
            } elseif {[regexp -nocase {^\.ends\M} $line]} {
                set name ""
            } elseif {$name ne ""} {
                dict lappend result $name $line
            }
        }
    }
    return $result
}

# Name to value of key = value pairs, a value bare or in braces
proc ::nq::passive::assignments {text} {
    set result [dict create]
    foreach {all key value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^\}]*\}|[^\s\{\}]+)} $text] {
        dict set result [string tolower $key] $value
    }
    return $result
}

# ngspice does not apply the temperature coefficients of a resistor whose
# value is an expression of node voltages. Those of the kit's xhigh_po body
# are such, so they are read here and applied by silicon_r.
proc ::nq::passive::dropped_coefficients {library section model} {
    set circuits [subcircuits [section_files $library $section]]
    set pending [list [string tolower $model]]
    set visited {}
    set dropped {}
    while {[llength $pending] > 0} {
        set pending [lassign $pending name]
        if {$name in $visited} {
            continue
        }
        lappend visited $name
        if {![dict exists $circuits $name]} {
            error "kit library $library, section $section: no subcircuit $name"
        }
        set lines [dict get $circuits $name]
        foreach line $lines {
            set tokens [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
            set first [string tolower [string index $line 0]]
            if {$first eq "x"} {
                set nodes {}
                foreach token [lrange $tokens 1 end] {
                    if {[string first = $token] >= 0} {
                        break
                    }
                    lappend nodes $token
                }
                lappend pending [string tolower [lindex $nodes end]]
            } elseif {$first eq "r" && [regexp -nocase {\mv\(} $line]} {
                set body [lindex $tokens 3]
                set found 0
                foreach candidate $lines {
                    if {[regexp -nocase "^\\.model\\s+$body\\s+r\\M(.*)$" $candidate -> rest]} {
                        set found 1
                        set values [assignments $rest]
                        foreach key {tc1 tc2 tnom} {
                            if {![dict exists $values $key]} {
                                error "kit library $library, section $section: model $body of $name has no $key"
                            }
                        }
                        lappend dropped [list $name $body [dict get $values tc1] [dict get $values tc2] [dict get $values tnom]]
                    }
                }
                if {!$found} {
                    error "kit library $library, section $section: no model $body in $name"
                }
            }
        }
    }
    if {[llength $dropped] != 1} {
        error "kit library $library, section $section: $model has [llength $dropped] resistors with a voltage-dependent value, expected 1"
    }
    lindex $dropped 0
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# One deck a kit section. The units are instanced as in cells/res_unit.spice
# and cells/mim_unit.spice, with the resistor's SUB at 0.
proc ::nq::passive::deck {design section kit} {
    variable temps
    variable probe_v
    variable frequency
    set res [dict get $design unit res]
    set mim [dict get $design unit mim]
    lassign $kit owner body tc1 tc2 tnom

    set lines [list "* passive units, section $section"]
    lappend lines [::nq::ngspice::library_lines $section]
    foreach {name value} [list tc1 $tc1 tc2 $tc2 tnom $tnom] {
        if {[string index $value 0] ne "\{"} {
            set value "{$value}"
        }
        lappend lines ".param kit_$name = $value"
        lappend lines "V$name  n$name  0  {kit_$name}"
    }
    lappend lines "Vres  rtop  0  $probe_v"
    lappend lines "Xres  rtop  0  0  [dict get $res model] L=[number [dict get $res l]]"
    lappend lines "Vcap  ctop  0  0  AC 1"
    lappend lines "Xcap  ctop  0  [dict get $mim model] W=[number [dict get $mim w]] L=[number [dict get $mim l]]"
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set numdgt=8"
    foreach temp $temps {
        set tag [label $temp]
        lappend lines "option temp=$temp"
        lappend lines "op"
        lappend lines "let r_$tag = -v(rtop) / i(vres)"
        lappend lines "print r_$tag"
        if {$temp == [lindex $temps 0]} {
            foreach name {tc1 tc2 tnom} {
                lappend lines "let $name = v(n$name)"
                lappend lines "print $name"
            }
        }
        lappend lines "ac lin 1 $frequency $frequency"
        lappend lines "let c_$tag = -imag(i(vcap)) / (2 * pi * $frequency)"
        lappend lines "print c_$tag"
    }
    lappend lines ".endc"
    lappend lines ".end"
    join $lines \n
}

# ----------------------------------------------------------------------------
# Table step
# ----------------------------------------------------------------------------
proc ::nq::passive::number {value} {
    format %.6g $value
}

proc ::nq::passive::build {runs out workers design} {
    variable sections
    variable temps
    variable probe_v
    variable frequency
    variable columns
    set library [::nq::ngspice::library_path]
    set res [dict get $design unit res]
    set mim [dict get $design unit mim]

    # Decks
    set folders {}
    set kits [dict create]
    foreach section [dict keys $sections] {
        set kit [dropped_coefficients $library $section [dict get $res model]]
        dict set kits $section $kit
        set folder [file join $runs passives $section]
        file delete -force $folder
        ::nq::write_text [file join $folder deck.sp] "[deck $design $section $kit]\n"
        lappend folders $folder
    }
    ::nq::ngspice::pool $folders $workers passives

    # Rows
    set rows {}
    foreach section [dict keys $sections] folder $folders {
        set figures [::nq::ngspice::figures $folder]
        foreach temp $temps {
            set tag [label $temp]
            foreach name [list r_$tag c_$tag tc1 tc2 tnom] {
                if {![dict exists $figures $name]} {
                    error "ngspice run in $folder: no $name printed"
                }
            }
            set r [dict get $figures r_$tag]
            set c [dict get $figures c_$tag]
            if {$r <= 0 || $c <= 0} {
                error "ngspice run in $folder: unit R $r ohm and C $c F at $temp C, both must be positive"
            }
            lappend rows [join [list $section $temp [number $r] [number $c] \
                [number [dict get $figures tc1]] [number [dict get $figures tc2]] [number [dict get $figures tnom]]] \t]
        }
    }

    # Table
    set path [file join $out tables [table_name]]
    lassign [dict get $kits tt] owner body tc1 tc2 tnom
    set rule "# [string repeat - 76]"
    set lines [list $rule "# [table_name]: passive unit table, generated by sizer/passive.tcl" $rule]
    lappend lines "# kit       sky130A combined library, sections [join [dict keys $sections] {, }]"
    lappend lines "# res_unit  [dict get $res model] L=[number [dict get $res l]], SUB at 0, R = V/I at $probe_v V DC"
    lappend lines "# mim_unit  [dict get $mim model] W=[number [dict get $mim w]] L=[number [dict get $mim l]], C from the AC current at $frequency Hz"
    lappend lines "# tc        .model $body of $owner: tc1 = $tc1, tc2 = $tc2, tnom = $tnom"
    lappend lines "# units     ohm, F, 1/K, 1/K2, C"
    lappend lines "# note      unit_r_ohm is as ngspice gives it, without tc1 and tc2 of the body, which apply about tnom_c in silicon"
    lappend lines [join $columns \t]
    lappend lines {*}$rows
    ::nq::write_text $path "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Table reading
# ----------------------------------------------------------------------------
proc ::nq::passive::read_table {path} {
    variable sections
    variable temps
    variable columns
    if {![file readable $path]} {
        error "$path: file not found"
    }
    set units [dict create]
    set coefficients [dict create]
    set header 0
    set number 0
    foreach line [split [::nq::read_text $path "passive table"] \n] {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {!$header} {
            if {$fields ne $columns} {
                error "$path: line $number: columns are not [join $columns]"
            }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "$path: line $number: [llength $fields] fields, expected [llength $columns]"
        }
        set values [lassign $fields section]
        foreach name [lrange $columns 1 end] value $values {
            if {![string is double -strict $value]} {
                error "$path: line $number: $name '$value' is not a number"
            }
        }
        lassign $values temp r c tc1 tc2 tnom
        if {![dict exists $sections $section]} {
            error "$path: line $number: section '$section' is not one of [join [dict keys $sections] {, }]"
        }
        if {$r <= 0 || $c <= 0} {
            error "$path: line $number: unit R and C must be positive"
        }
        set key [expr {double($temp)}]
        if {[dict exists $units $section $key]} {
            error "$path: line $number: a second row for section $section at $temp C"
        }
        dict set units $section $key [dict create r $r c $c]
        set kit [dict create tc1 $tc1 tc2 $tc2 tnom $tnom]
        if {[dict exists $coefficients $section] && [dict get $coefficients $section] ne $kit} {
            error "$path: line $number: temperature coefficients differ between rows of section $section"
        }
        dict set coefficients $section $kit
    }
    if {!$header} {
        error "$path: no column line"
    }
    foreach section [dict keys $sections] {
        if {![dict exists $units $section]} {
            error "$path: no rows for section $section"
        }
        foreach temp $temps {
            if {![dict exists $units $section [expr {double($temp)}]]} {
                error "$path: no row for section $section at $temp C"
            }
        }
    }
    dict create units $units coefficients $coefficients
}

proc ::nq::passive::load {folder} {
    variable tables
    set path [file normalize [file join $folder [table_name]]]
    if {![dict exists $tables $path]} {
        dict set tables $path [read_table $path]
    }
    dict get $tables $path
}

# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------
# Unit R and C of a kit section at a table temperature, never interpolated
proc ::nq::passive::unit {folder section temp} {
    variable temps
    set units [dict get [load $folder] units]
    set path [file join $folder [table_name]]
    if {![dict exists $units $section]} {
        error "$path: no section $section"
    }
    if {![string is double -strict $temp] || ![dict exists $units $section [expr {double($temp)}]]} {
        error "$path: no row for section $section at $temp C (rows at [join $temps {, }] C)"
    }
    dict get $units $section [expr {double($temp)}]
}

# Kit section of a corner's res and cap, each high, low or "" for typical
proc ::nq::passive::section {res cap} {
    variable sections
    foreach {name value} [list res $res cap $cap] {
        if {$value ni {high low ""}} {
            error "$name = '$value' is not high, low or empty"
        }
    }
    dict for {section pair} $sections {
        if {[lindex $pair 0] eq $res && [lindex $pair 1] eq $cap} {
            return $section
        }
    }
    error "res = '$res' with cap = '$cap' is a mixed pair, and the table holds only [join [dict keys $sections] {, }]"
}

# Silicon estimate of a simulated resistance, with the body's tc1 and tc2
# about their tnom. The head resistors are 0.15 % of a unit, so their own
# coefficients are left to the simulation.
proc ::nq::passive::silicon_r {r temp {section tt} {folder ""}} {
    variable committed
    if {$folder eq ""} {
        set folder $committed
    }
    set coefficients [dict get [load $folder] coefficients]
    if {![dict exists $coefficients $section]} {
        error "[file join $folder [table_name]]: no section $section"
    }
    dict with coefficients $section {}
    set delta [expr {$temp - $tnom}]
    expr {$r * (1.0 + $tc1 * $delta + $tc2 * $delta * $delta)}
}
