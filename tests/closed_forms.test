# ----------------------------------------------------------------------------
# closed_forms.test: biquad model against the sympy closed forms
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set closed_forms_script [file join $::root checks closed_forms.py]
set python3             [lindex [auto_execok python3] 0]

# Tolerances of the comparison
set magnitude_tolerance 1e-6
set phase_tolerance     1e-4
set magnitude_floor     1e-9

# ----------------------------------------------------------------------------
# Script runs
# ----------------------------------------------------------------------------
proc json_object {values} {
    set fields {}
    dict for {key value} $values {
        if {$key eq "frequencies"} {
            set value "\[[join $value {, }]\]"
        }
        lappend fields "\"$key\": $value"
    }
    return "{[join $fields {, }]}"
}

# Runs the script on the given input text and returns {exit-code output},
# with stderr folded into the output.
proc closed_forms_run {text} {
    if {$::python3 eq ""} {
        error "python3 is not on the PATH"
    }
    set code [catch {exec $::python3 $::closed_forms_script << $text 2>@1} output]
    list $code [string map {"\nchild process exited abnormally" ""} $output]
}

# Runs the script on a parameter dict and returns its parsed result. Any
# output on stderr is an error.
proc closed_forms {values} {
    if {$::python3 eq ""} {
        error "python3 is not on the PATH"
    }
    json_parse [exec $::python3 $::closed_forms_script << [json_object $values]]
}

# ----------------------------------------------------------------------------
# JSON reader
# ----------------------------------------------------------------------------
# Objects become dicts, arrays lists, and literals their text.
proc json_parse {text} {
    set index 0
    set value [json_value $text index]
    json_space $text index
    if {$index != [string length $text]} {
        error "json: text after the value at character $index"
    }
    return $value
}

proc json_space {text name} {
    upvar 1 $name index
    regexp -start $index {\A\s*} $text blank
    incr index [string length $blank]
}

proc json_take {text name expected} {
    upvar 1 $name index
    json_space $text index
    set char [string index $text $index]
    if {$char ni $expected} {
        error "json: '$char' at character $index, expected one of $expected"
    }
    incr index
    return $char
}

proc json_value {text name} {
    upvar 1 $name index
    json_space $text index
    switch -- [string index $text $index] {
        "\{" {
            incr index
            set value [dict create]
            json_space $text index
            if {[string index $text $index] eq "\}"} {
                incr index
                return $value
            }
            while 1 {
                set key [json_value $text index]
                json_take $text index :
                dict set value $key [json_value $text index]
                if {[json_take $text index [list , "\}"]] eq "\}"} {
                    return $value
                }
            }
        }
        "\[" {
            incr index
            set value {}
            json_space $text index
            if {[string index $text $index] eq "\]"} {
                incr index
                return $value
            }
            while 1 {
                lappend value [json_value $text index]
                if {[json_take $text index [list , "\]"]] eq "\]"} {
                    return $value
                }
            }
        }
        "\"" {
            if {![regexp -start $index {\A"((?:[^"\\]|\\.)*)"} $text match body]} {
                error "json: open string at character $index"
            }
            incr index [string length $match]
            return [subst -nocommands -novariables $body]
        }
        default {
            if {![regexp -start $index {\A(?:-?[0-9][0-9.eE+-]*|true|false|null)} $text match]} {
                error "json: no value at character $index"
            }
            incr index [string length $match]
            return $match
        }
    }
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
proc relative_gap {value expected} {
    expr {abs($value - $expected) / max(abs($value), abs($expected))}
}

proc phase_gap {first second} {
    set gap [expr {fmod($first - $second, 360.0)}]
    if {$gap > 180.0} {
        set gap [expr {$gap - 360.0}]
    } elseif {$gap < -180.0} {
        set gap [expr {$gap + 360.0}]
    }
    expr {abs($gap)}
}

# f0 and Q of the sizer against the script
proc near_relative {sizer script} {
    lassign $sizer f0 q
    expr {[relative_gap $f0 [dict get $script f0_hz]] <= $::magnitude_tolerance
        && [relative_gap $q [dict get $script q]] <= $::magnitude_tolerance}
}

# Empty when two responses agree, else the reason. Below the floor both
# sides hold only round-off (the ideal notch lands on f0), so there the
# phase is not compared.
proc response_gap {magnitude phase expected_magnitude expected_phase} {
    if {$magnitude < $::magnitude_floor && $expected_magnitude < $::magnitude_floor} {
        return ""
    }
    set wrong {}
    set gap [relative_gap $magnitude $expected_magnitude]
    if {!($gap <= $::magnitude_tolerance)} {
        lappend wrong "|H| $magnitude against $expected_magnitude (relative [format %.2e $gap])"
    }
    set gap [phase_gap $phase $expected_phase]
    if {!($gap <= $::phase_tolerance)} {
        lappend wrong "phase $phase against $expected_phase deg (gap [format %.2e $gap])"
    }
    join $wrong {, }
}

# Mismatches between the sizer and the script for one parameter set, at
# f0/4, f0 and 4 f0 of both mode ii and mode v
proc compare_set {values} {
    set wrong {}
    set frequencies {}
    foreach mode {ii v} {
        lassign [::nq::biquad::f0_q $values $mode] f0 q
        dict set sizer $mode [list $f0 $q]
        lappend frequencies [expr {$f0 / 4.0}] $f0 [expr {4.0 * $f0}]
    }
    set result [closed_forms [dict replace $values frequencies $frequencies]]

    # f0 and Q
    foreach mode {ii v} {
        lassign [dict get $sizer $mode] f0 q
        set script [dict get $result f0_q $mode]
        if {[dict get $script stable] ne "true"} {
            lappend wrong "mode $mode: script finds no stable pole pair"
            continue
        }
        foreach key {f0_hz q} value [list $f0 $q] {
            set gap [relative_gap $value [dict get $script $key]]
            if {!($gap <= $::magnitude_tolerance)} {
                lappend wrong "mode $mode $key: sizer $value script [dict get $script $key]"
            }
        }
    }

    # Transfer of every mode and output
    foreach mode {i ii iii iv v vi} {
        foreach output {vo1 vo2} {
            set points [dict get $result transfer $mode $output]
            if {[llength $points] != [llength $frequencies]} {
                lappend wrong "mode $mode $output: [llength $points] points"
                continue
            }
            foreach point $points frequency $frequencies {
                lassign [::nq::biquad::transfer $values $mode $output $frequency] re im
                set magnitude [expr {hypot($re, $im)}]
                set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
                set gap [response_gap $magnitude $phase \
                    [dict get $point magnitude] [dict get $point phase_deg]]
                if {$gap ne ""} {
                    lappend wrong "mode $mode $output at [format %.6g $frequency] Hz: sizer $gap"
                }
            }
        }
    }
    return $wrong
}

proc parameters {args} {
    dict replace {r1 0 r2 0 c1 0 c2 0 rx 0 gz 0 alpha 1 cp1 0 cp2 0} {*}$args
}

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------
test closed_forms-1.1 {python3 is on the PATH and imports sympy} -body {
    if {$python3 eq ""} {
        error "python3 is not on the PATH"
    }
    exec $python3 -c {import sympy} 2>@1
} -result {}

# ----------------------------------------------------------------------------
# Comparison limits
# ----------------------------------------------------------------------------
test closed_forms-2.1 {magnitude gap just inside and just past 1e-6} -body {
    list [response_gap 1.0000005 30.0 1.0 30.0] \
        [expr {[response_gap 1.000002 30.0 1.0 30.0] ne ""}] \
        [expr {[response_gap 1.0 30.0 1.000002 30.0] ne ""}]
} -result {{} 1 1}

test closed_forms-2.2 {phase gap just inside and just past 1e-4 deg, across 180 deg} -body {
    list [response_gap 1.0 30.00005 1.0 30.0] \
        [expr {[response_gap 1.0 30.0002 1.0 30.0] ne ""}] \
        [expr {[response_gap 1.0 30.0 1.0 30.0002] ne ""}] \
        [response_gap 1.0 179.99998 1.0 -179.99998] \
        [expr {[response_gap 1.0 179.9998 1.0 -179.9998] ne ""}]
} -result {{} 1 1 {} 1}

test closed_forms-2.3 {round-off floor holds only when both sides are below it} -body {
    list [response_gap 1e-16 90.0 5e-10 -45.0] \
        [expr {[response_gap 1e-16 90.0 2e-9 -45.0] ne ""}] \
        [expr {[response_gap 2e-9 90.0 1e-16 -45.0] ne ""}]
} -result {{} 1 1}

test closed_forms-2.4 {JSON reader takes nesting and refuses trailing text} -body {
    list [json_parse {{"a": [1, {"b": -2.5e-07}], "c": true, "d": []}}] \
        [catch {json_parse {{"a": 1} x}}] [catch {json_parse {{"a" 1}}}]
} -result {{a {1 {b -2.5e-07}} c true d {}} 1 1}

# ----------------------------------------------------------------------------
# Script input
# ----------------------------------------------------------------------------
set valid [parameters r1 380e3 r2 380e3 c1 46e-12 c2 46e-12 frequencies {1e4}]

test closed_forms-3.1 {a missing key fails and is named} -body {
    set wrong {}
    foreach key {r1 c2 alpha cp2 frequencies} {
        lassign [closed_forms_run [json_object [dict remove $valid $key]]] code output
        if {$code == 0 || ![string match "*'$key' is missing*" $output]} {
            lappend wrong "$key: $code $output"
        }
    }
    set wrong
} -result {}

test closed_forms-3.2 {a garbled number fails and names its key} -body {
    set wrong {}
    foreach {key value} {r1 {"380k"} c1 true gz null r2 NaN rx {[5e3]}} {
        lassign [closed_forms_run [json_object [dict replace $valid $key $value]]] code output
        if {$code == 0 || ![string match "*'$key' is not a number*" $output]} {
            lappend wrong "$key $value: $code $output"
        }
    }
    lassign [closed_forms_run [string map {380000.0 38O000} [json_object [dict replace $valid r1 380000.0]]]] code output
    if {$code == 0 || ![string match "*not JSON*" $output]} {
        lappend wrong "bare 38O000: $code $output"
    }
    set wrong
} -result {}

test closed_forms-3.3 {a zero or negative resistor or capacitor fails} -body {
    set wrong {}
    foreach {key value} {r1 0 r2 0 r2 -1 c1 0 c2 -1e-15} {
        lassign [closed_forms_run [json_object [dict replace $valid $key $value]]] code output
        if {$code == 0 || ![string match "*'$key' must be above 0*" $output]} {
            lappend wrong "$key $value: $code $output"
        }
    }
    set wrong
} -result {}

test closed_forms-3.4 {negative rx, gz or parasitic, zero alpha and bad frequencies fail} -body {
    set wrong {}
    foreach {key value pattern} {
        rx          -1e-9    {*'rx' must be at least 0*}
        gz          -1e-12   {*'gz' must be at least 0*}
        cp1         -1e-18   {*'cp1' must be at least 0*}
        cp2         -1e-18   {*'cp2' must be at least 0*}
        alpha       0        {*'alpha' must be above 0*}
        frequencies {}       {*'frequencies' must be a non-empty list*}
        frequencies {1e4 0}  {*'frequencies' item 1 *}
        cp3         1e-12    {*'cp3' is not known*}
    } {
        lassign [closed_forms_run [json_object [dict replace $valid $key $value]]] code output
        if {$code == 0 || ![string match $pattern $output]} {
            lappend wrong "$key $value: $code $output"
        }
    }
    set wrong
} -result {}

# ----------------------------------------------------------------------------
# Sizer against the closed forms
# ----------------------------------------------------------------------------
test closed_forms-4.1 {ideal, 159.155 kohm and 100 pF} -body {
    compare_set [parameters r1 159.155e3 r2 159.155e3 c1 100e-12 c2 100e-12]
} -result {}

test closed_forms-4.2 {realistic, 380 kohm and 46 pF with rx, gz, alpha and parasitics} -body {
    compare_set [parameters r1 380e3 r2 380e3 c1 46e-12 c2 46e-12 \
        rx 5e3 gz 0.6e-6 alpha 0.98 cp1 0.4e-12 cp2 1.5e-12]
} -result {}

test closed_forms-4.3 {unequal, R1 and C1 below R2 and C2} -body {
    compare_set [parameters r1 300e3 r2 450e3 c1 40e-12 c2 60e-12 \
        rx 3e3 gz 0.3e-6 alpha 1.02 cp1 0.2e-12 cp2 0.7e-12]
} -result {}

test closed_forms-4.4 {unequal, R1 and C1 above R2 and C2} -body {
    compare_set [parameters r1 450e3 r2 300e3 c1 60e-12 c2 40e-12 \
        rx 3e3 gz 0.3e-6 alpha 1.02 cp1 0.7e-12 cp2 0.2e-12]
} -result {}

test closed_forms-4.5 {unequal, R1 below R2 and C1 above C2} -body {
    compare_set [parameters r1 300e3 r2 450e3 c1 60e-12 c2 40e-12 \
        rx 3e3 gz 0.3e-6 alpha 0.97 cp1 0.7e-12 cp2 0.2e-12]
} -result {}

test closed_forms-4.6 {unequal, R1 above R2 and C1 below C2} -body {
    compare_set [parameters r1 450e3 r2 300e3 c1 40e-12 c2 60e-12 \
        rx 3e3 gz 0.3e-6 alpha 0.97 cp1 0.2e-12 cp2 0.7e-12]
} -result {}

# With r1 = 100 kohm, r2 = 200 kohm and c2 = 50 pF the s term of mode ii,
# c2 G1 - c1 (G1 - G2), vanishes at c1 = 100 pF. Mode v has no stable pair
# on either side.
test closed_forms-4.7 {stability edge of mode ii just inside and just past} -body {
    set found {}
    foreach c1 {99.9e-12 100.1e-12} {
        set values [parameters r1 100e3 r2 200e3 c1 $c1 c2 50e-12]
        set result [closed_forms [dict replace $values frequencies {1e4}]]
        foreach mode {ii v} {
            set refused [catch {::nq::biquad::f0_q $values $mode} sizer]
            set script [dict get $result f0_q $mode]
            lappend found $mode [dict get $script stable] $refused
            if {!$refused && ![near_relative $sizer $script]} {
                lappend found "sizer $sizer script $script"
            }
        }
    }
    set found
} -result {ii true 0 v false 1 ii false 1 v false 1}

# ----------------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------------
# G = 1 / 380 kohm = 2.6316 uS and 2 pi C = 2 pi x 46 pF = 2.8903e-10 F, so
# f0 = G / (2 pi C) = 2.6316e-6 / 2.8903e-10 = 9105.0 Hz, with Q = 1.
test closed_forms-5.1 {ideal f0 = G / (2 pi C) for 380 kohm and 46 pF} -body {
    lassign [::nq::biquad::f0_q [parameters r1 380e3 r2 380e3 c1 46e-12 c2 46e-12]] f0 q
    list [expr {abs($f0 - 9105.0) <= 0.01 * 9105.0}] [expr {abs($q - 1.0) <= 0.01}]
} -result {1 1}

# With gz = 0.6 uS, G + gz = 3.2316 uS and G (G + gz) = 8.5042e-12 S2, so
# f0 = sqrt(8.5042e-12) / 2.8903e-10 = 2.9162e-6 / 2.8903e-10 = 10089.7 Hz
# and Q = sqrt(2.6316 / 3.2316) = sqrt(0.81433) = 0.90240.
test closed_forms-5.2 {f0 and Q with gz for 380 kohm and 46 pF} -body {
    lassign [::nq::biquad::f0_q [parameters r1 380e3 r2 380e3 c1 46e-12 c2 46e-12 gz 0.6e-6]] f0 q
    list [expr {abs($f0 - 10089.7) <= 0.01 * 10089.7}] [expr {abs($q - 0.90240) <= 0.01 * 0.90240}]
} -result {1 1}

cleanupTests
