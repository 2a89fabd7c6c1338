# ----------------------------------------------------------------------------
# gmid.tcl: gm/ID table sweeps and lookup
# ----------------------------------------------------------------------------
namespace eval ::nq::gmid {
    variable corners  {tt ss ff sf fs}
    variable temps    {-40 27 85}
    variable vds      {0.1 0.2 0.3}
    variable lengths  {pfet {0.35 0.5 1 2 4} nfet {0.15 0.5 1 2 4}}
    variable bodies   {dtmos rail}
    variable vgs_min  0.0
    variable vgs_max  0.6
    variable vgs_step 0.005
    variable width    4
    variable columns  {device body l vds vgs id_w gm_id gds_id cgg_w cdd_w}
    variable tables   [dict create]
    variable models   {pfet sky130_fd_pr__pfet_01v8_lvt nfet sky130_fd_pr__nfet_01v8_lvt}
}

# ----------------------------------------------------------------------------
# Thermal voltage
# ----------------------------------------------------------------------------
proc ::nq::gmid::inverse_ut {temp} {
    set boltzmann 1.380649e-23
    set charge    1.602176634e-19
    expr {$charge / ($boltzmann * ($temp + 273.15))}
}

# ----------------------------------------------------------------------------
# File names
# ----------------------------------------------------------------------------
proc ::nq::gmid::temp_label {temp} {
    expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}
}

proc ::nq::gmid::table_name {corner temp} {
    return ${corner}_[temp_label $temp].tsv
}

proc ::nq::gmid::curve_file {index temp} {
    return curve${index}_[temp_label $temp].txt
}

proc ::nq::gmid::points {} {
    variable vgs_min
    variable vgs_max
    variable vgs_step
    expr {int(round(($vgs_max - $vgs_min) / $vgs_step)) + 1}
}

# ----------------------------------------------------------------------------
# Sweep deck
# ----------------------------------------------------------------------------
# One deck a process corner, so the model library loads once for its three
# temperatures
proc ::nq::gmid::deck {corner} {
    variable vds
    variable lengths
    variable bodies
    variable temps
    variable vgs_min
    variable vgs_max
    variable vgs_step
    variable width
    variable models

    set lines [list "* gm/ID sweep, $corner, [join $temps {, }] C"]
    lappend lines [::nq::ngspice::library_lines $corner]
    lappend lines "Vgs   gn   0    0"
    lappend lines "Egp   gp   0    gn   0   -1"
    set saves {}
    set prints {}
    set index 0
    foreach device {pfet nfet} {
        set model [dict get $models $device]
        set gate  [expr {$device eq "pfet" ? "gp" : "gn"}]
        set sign  [expr {$device eq "pfet" ? -1 : 1}]
        foreach body $bodies {
            set bulk [expr {$body eq "dtmos" ? $gate : 0}]
            foreach l [dict get $lengths $device] {
                foreach v $vds {
                    set name d$index
                    set drain [expr {$sign * $v}]
                    lappend lines "Vd$index  $name  0  $drain"
                    lappend lines "X$index  $name  $gate  0  $bulk  $model W=$width L=$l"
                    set m "@m.x$index.m$model"
                    foreach parameter {id gm gmbs gds cgg cdd capbd} {
                        lappend saves "$m\[$parameter\]"
                    }
                    lappend prints [list $device $body $l $v $index $m]
                    incr index
                }
            }
        }
    }
    lappend lines ".save [join $saves]"
    lappend lines ".control"
    lappend lines "set num_threads=1"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "option numdgt=7"
    foreach temp $temps {
        lappend lines "set temp = $temp"
        lappend lines "dc Vgs $vgs_min $vgs_max $vgs_step"
        foreach entry $prints {
            lassign $entry device body l v index m
            # Channel current only: at the top of a DTMOS sweep the drain-body
            # junction conducts, and the drain terminal current turns over.
            lappend lines "wrdata [curve_file $index $temp] $m\[id\] $m\[gm\] $m\[gmbs\] $m\[gds\] $m\[cgg\] $m\[cdd\] $m\[capbd\]"
        }
    }
    lappend lines "echo sweep_done = 1"
    lappend lines ".endc"
    lappend lines ".end"
    list [join $lines \n] $prints
}

# ----------------------------------------------------------------------------
# Table writing
# ----------------------------------------------------------------------------
proc ::nq::gmid::number {value} {
    format %.5g $value
}

proc ::nq::gmid::read_curve {path} {
    set lines [split [string trim [::nq::read_text $path "sweep output"]] \n]
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 8} {
            error "sweep output $path: line '$line' has [llength $line] fields, not 8"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "sweep output $path: '$value' is not a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] != [points]} {
        error "sweep output $path: [llength $rows] points, expected [points]"
    }
    return $rows
}

proc ::nq::gmid::write_table {folder corner temp prints path} {
    variable width
    variable vds
    variable lengths
    variable vgs_min
    variable vgs_max
    variable vgs_step
    variable columns
    set name [file tail $path]
    set lines {}
    lappend lines "# [string repeat - 76]"
    lappend lines "# $name: gm/ID table, generated by sizer/gmid.tcl"
    lappend lines "# [string repeat - 76]"
    lappend lines "# kit      sky130A combined library, section $corner"
    lappend lines "# corner   $corner"
    lappend lines "# temp     $temp"
    lappend lines "# vgs      $vgs_min to $vgs_max step $vgs_step, [points] points"
    lappend lines "# vds      $vds"
    lappend lines "# l        pfet [dict get $lengths pfet], nfet [dict get $lengths nfet]"
    lappend lines "# w        $width um, one finger"
    lappend lines "# units    id_w A/um, gm_id and gds_id 1/V, cgg_w and cdd_w F/um"
    lappend lines "# note     id_w is the channel current; gm_id holds gm + gmbs for dtmos; cdd_w holds cdd + capbd"
    lappend lines [join $columns \t]
    foreach entry $prints {
        lassign $entry device body l v index m
        # Junction leakage can reverse the drain current at the bottom of
        # a cold sweep, so a curve starts above its last non-positive point.
        set curve [file join $folder [curve_file $index $temp]]
        set rows [read_curve $curve]
        set first 0
        for {set position 0} {$position < [llength $rows]} {incr position} {
            if {[lindex $rows $position 1] <= 0} {
                set first [expr {$position + 1}]
            }
        }
        if {[llength $rows] - $first < 20} {
            error "sweep output $curve: fewer than 20 points with a positive drain current"
        }
        foreach row [lrange $rows $first end] {
            lassign $row vgs id gm gmbs gds cgg cdd capbd
            set transconductance [expr {$body eq "dtmos" ? $gm + $gmbs : $gm}]
            lappend lines [join [list $device $body $l $v [format %.3f $vgs] \
                [number [expr {$id / $width}]] \
                [number [expr {$transconductance / $id}]] \
                [number [expr {$gds / $id}]] \
                [number [expr {abs($cgg) / $width}]] \
                [number [expr {(abs($cdd) + abs($capbd)) / $width}]]] \t]
        }
    }
    ::nq::write_text $path "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Table step
# ----------------------------------------------------------------------------
# Table step, one ngspice process a process corner
proc ::nq::gmid::build {runs out workers} {
    variable corners
    variable temps
    variable models
    variable width
    set folders {}
    set plan [dict create]
    foreach corner $corners {
        set folder [file join $runs tables $corner]
        file delete -force $folder
        lassign [deck $corner] text prints
        ::nq::write_text [file join $folder deck.sp] "$text\n"
        lappend folders $folder
        dict set plan $folder [list $corner $prints]
    }

    # Model load floor, one device of each model, because ngspice loads a
    # model only where an instance uses it
    set floor [file join $runs tables load_only]
    file delete -force $floor
    set lines [list "* model load alone" [::nq::ngspice::library_lines tt] "Vload a 0 0.2"]
    foreach device {pfet nfet} {
        lappend lines "X$device a a 0 0 [dict get $models $device] W=$width L=1"
    }
    lappend lines .control "set num_threads=1" op "echo load_done = 1" .endc .end
    ::nq::write_text [file join $floor deck.sp] "[join $lines \n]\n"

    # The floor runs alone first, so the machine's other load is not in it
    set load [dict get [::nq::ngspice::pool [list $floor] 1 "tables, model load"] $floor]
    set start [clock milliseconds]
    set cpu [::nq::ngspice::pool $folders $workers tables]
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]

    file mkdir [file join $out tables]
    set written {}
    dict for {folder entry} $plan {
        lassign $entry corner prints
        foreach temp $temps {
            set path [file join $out tables [table_name $corner $temp]]
            write_table $folder $corner $temp $prints $path
            lappend written $path
        }
    }

    set total 0.0
    foreach folder $folders {
        set total [expr {$total + [dict get $cpu $folder]}]
    }
    set count [llength $folders]
    puts [format "tables: %d processes, CPU %.1f s, floor %d x %.1f s = %.1f s (ratio %.2f), wall %.1f s on %d workers" \
        $count $total $count $load [expr {$count * $load}] [expr {$total / max($count * $load, 1e-9)}] $wall $workers]
    return $written
}

# ----------------------------------------------------------------------------
# Table reading
# ----------------------------------------------------------------------------
proc ::nq::gmid::fail {path message} {
    error "table $path: $message"
}

# Curves keyed by {device body l vds}
proc ::nq::gmid::read_table {path} {
    variable columns
    set text [::nq::read_text $path table]
    set expected ""
    set curves [dict create]
    set keys {}
    set header 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^# vgs\s+\S+ to (\S+) step (\S+), (\d+) points$} $line -> top step count]} {
            set expected $count
        }
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {!$header} {
            if {$fields ne $columns} {
                fail $path "line $number: columns are not [join $columns]"
            }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            fail $path "line $number: [llength $fields] fields, expected [llength $columns]"
        }
        lassign $fields device body l vds
        foreach value [lrange $fields 2 end] {
            if {![string is double -strict $value]} {
                fail $path "line $number: '$value' is not a number"
            }
        }
        set key [list $device $body [expr {double($l)}] [expr {double($vds)}]]
        if {![info exists seen($key)]} {
            set seen($key) 1
            lappend keys $key
        }
        foreach name [lrange $columns 4 end] value [lrange $fields 4 end] {
            lappend data($key,$name) $value
        }
    }
    foreach key $keys {
        foreach name [lrange $columns 4 end] {
            dict set curves $key $name $data($key,$name)
        }
    }
    if {!$header} {
        fail $path "no column line"
    }
    if {$expected eq ""} {
        fail $path "no vgs grid line in the header"
    }
    # Whole steps up to the grid top
    dict for {key curve} $curves {
        set vgs [dict get $curve vgs]
        if {[llength $vgs] > $expected || [llength $vgs] < 20} {
            fail $path "curve $key has [llength $vgs] points, expected 20 to $expected"
        }
        if {abs([lindex $vgs end] - $top) > 1e-9} {
            fail $path "curve $key ends at VGS [lindex $vgs end], not at $top"
        }
        for {set index 1} {$index < [llength $vgs]} {incr index} {
            if {abs([lindex $vgs $index] - [lindex $vgs [expr {$index - 1}]] - $step) > 1e-9} {
                fail $path "curve $key skips a step after VGS [lindex $vgs [expr {$index - 1}]]"
            }
        }
    }
    return $curves
}

proc ::nq::gmid::load {folder corner temp} {
    variable tables
    set path [file join $folder [table_name $corner $temp]]
    if {![dict exists $tables $path]} {
        dict set tables $path [read_table $path]
    }
    dict get $tables $path
}

# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------
# Interpolated point by vgs, id_w (in its log) or gm_id, never extrapolated.
# A query outside the curve raises the code NQ GMID OUTSIDE, which a study
# tells apart from a broken table.
proc ::nq::gmid::lookup {folder corner temp device body l vds key value} {
    set curves [load $folder $corner $temp]
    set id [list $device $body [expr {double($l)}] [expr {double($vds)}]]
    if {![dict exists $curves $id]} {
        error "table [table_name $corner $temp]: no curve for $device $body L=$l VDS=$vds"
    }
    set curve [dict get $curves $id]
    set vgs   [dict get $curve vgs]
    switch -- $key {
        vgs {
            set axis $vgs
        }
        id_w {
            set axis [lmap x [dict get $curve id_w] {expr {log($x)}}]
            set value [expr {$value > 0 ? log($value) : "none"}]
            if {$value eq "none"} {
                error "lookup of id_w needs a positive value"
            }
        }
        gm_id {
            set axis [dict get $curve gm_id]
        }
        default {
            error "lookup by $key: use vgs, id_w or gm_id"
        }
    }
    set bracket [bracket $axis $value [expr {$key eq "gm_id" ? -1 : 1}]]
    if {$bracket eq ""} {
        throw {NQ GMID OUTSIDE} "lookup of $key = [expr {$key eq "id_w" ? exp($value) : $value}] outside the table for $device $body L=$l VDS=$vds at $corner $temp C"
    }
    lassign $bracket index fraction
    set result [dict create]
    dict for {name column} $curve {
        set a [lindex $column $index]
        set b [lindex $column [expr {$index + 1}]]
        if {$name eq "id_w"} {
            dict set result $name [expr {exp(log($a) + $fraction * (log($b) - log($a)))}]
        } else {
            dict set result $name [expr {$a + $fraction * ($b - $a)}]
        }
    }
    return $result
}

# The walk goes down from the top of the curve and stops where the axis
# turns, so junction leakage at the bottom of a curve is never read. Sense
# is 1 for an axis that rises with VGS, -1 for gm/ID.
proc ::nq::gmid::bracket {axis value sense} {
    set count [llength $axis]
    for {set index [expr {$count - 2}]} {$index >= 0} {incr index -1} {
        set a [lindex $axis $index]
        set b [lindex $axis [expr {$index + 1}]]
        if {$sense * ($b - $a) < 0} {
            return ""
        }
        if {($value - $a) * ($value - $b) <= 0} {
            return [list $index [expr {$a == $b ? 0.0 : double($value - $a) / ($b - $a)}]]
        }
    }
    return ""
}

# Peak gm/ID
proc ::nq::gmid::peak {values} {
    set best [lindex $values 0]
    foreach value $values {
        if {$value > $best} {
            set best $value
        }
    }
    return $best
}
