# ----------------------------------------------------------------------------
# common.tcl: shared set-up for the own tests
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import -force ::tcltest::*

set ::root  [file dirname [file dirname [file normalize [info script]]]]
set ::cases [file join $::root tests cases]
foreach part {design lock netlist tile ngspice gmid ccii passive biquad bias} {
    source [file join $::root sizer $part.tcl]
}

# Fresh scratch folder under build/test
proc scratch {name} {
    set folder [file join $::root build test $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Runs the command line and returns {exit-code output}.
proc nq {args} {
    set code [catch {exec tclsh [file join $::root sizer nq.tcl] {*}$args 2>@1} output]
    list $code $output
}

# Limit of a row in signoff/nervequad.toml, by row name and key (min or max)
proc row_limit {row key} {
    set path [file join $::root signoff nervequad.toml]
    set text [read_file $path]
    foreach block [split [string map [list {[[spec]]} \x01] $text] \x01] {
        # A row ends at the next table header
        regexp {^(.*?)(\n\[|$)} $block -> block
        if {[regexp -line "^name\\s*=\\s*\"$row\"\\s*$" $block]
                && [regexp -line "^$key\\s*=\\s*(\\S+)\\s*$" $block -> value]} {
            return $value
        }
    }
    error "row $row has no $key in $path"
}

# Header of a stub bench at tt, 0.5 V and 27 C. Stub CCIIs use no device
# model, so the kit library is left out and VAG comes from an ideal source.
proc stub_header {stub {params {}}} {
    set lines [list ".temp 27" ".param vdd=0.5"]
    dict for {name value} $params {
        lappend lines ".param $name=$value"
    }
    lappend lines ".include [file join $::cases bias_ideal.spice]" ".include [file normalize $stub]"
    join $lines \n
}

# Header of a bench on a netlist of kit devices at tt, 0.5 V and 27 C, with
# the law replica for VAG
proc kit_header {netlist {params {}}} {
    ::nq::ngspice::header tt 27 0.5 [list [file join $::cases bias_standin.spice] $netlist] $params
}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}
