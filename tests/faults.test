# ----------------------------------------------------------------------------
# faults.test: planted-fault patches still apply to the design
# ----------------------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] common.tcl]

set faults [file join $::root tests faults]

# Text of a file that the patch creates, from its added lines
proc added_file {patch path} {
    set text ""
    set inside 0
    foreach line [split [read_file $patch] \n] {
        if {[string match "diff *" $line]} {
            set inside 0
        } elseif {$line eq "+++ b/$path"} {
            set inside 1
        } elseif {$inside && [string index $line 0] eq "+"} {
            append text [string range $line 1 end] \n
        }
    }
    return $text
}

# ----------------------------------------------------------------------------
# Patches
# ----------------------------------------------------------------------------
# A patch that no longer applies would make its fault crash, which catches
# nothing, so each is tried against the tree as it is built now, without
# fuzz, so that stale context shows before it drifts.
foreach patch [lsort [glob -directory $faults *.patch]] {
    set name [file rootname [file tail $patch]]
    test faults-$name "$name applies to the current tree" -body {
        set code [catch {exec patch -p1 --dry-run --fuzz=0 -d $::root -i $patch} output]
        regexp {^(.*?)\n(diff |--- )} [read_file $patch] -> header
        list $code [string match "*deliberate test bug*" [string tolower $header]]
    } -result {0 1}
}

test faults-entries "every patch has a fault entry, and every entry a patch" -body {
    set text [read_file [file join $::root signoff nervequad.toml]]
    set named [lsort [lmap {line path} [regexp -all -inline -line {^patch\s*=\s*"([^"]+)"} $text] {set path}]]
    set found [lsort [lmap patch [glob -directory $faults *.patch] {
        string range $patch [string length $::root/] end
    }]]
    expr {$named eq $found}
} -result 1

# ----------------------------------------------------------------------------
# Open-tap leaves
# ----------------------------------------------------------------------------
# The patch carries whole copies of the leaves, so a later edit of a leaf
# would leave the fault testing an old drawing.
foreach {copy leaf} {dtmos_open_unit dtmos_unit dummy_p_open dummy_p} {
    test faults-m2_well_untied-$copy "$copy is $leaf without its tap contact" -body {
        set drawn [read_file [file join $::root cells $leaf.mag]]
        set open [string map [list "<< viali >>\nrect 343 1064 377 1098\n" "<< viali >>\n"] $drawn]
        list [expr {$open ne $drawn}] [expr {[added_file [file join $faults m2_well_untied.patch] cells/$copy.mag] eq $open}]
    } -result {1 1}
}

cleanupTests
