# ----------------------------------------------------------------------------
# common.tcl: shared set-up for the own tests
# ----------------------------------------------------------------------------
package require tcltest 2
namespace import -force ::tcltest::*

set ::root  [file dirname [file dirname [file normalize [info script]]]]
set ::cases [file join $::root tests cases]
foreach part {design netlist tile ngspice gmid ccii feasibility} {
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

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}
