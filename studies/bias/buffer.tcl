#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# buffer.tcl: VAG buffer corner runs and hand calculation
# ----------------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
foreach part {design lock ngspice passive tile} {
    source [file join $root sizer $part.tcl]
}

# Current drawn out of the IB pin by the reference stand-in
set bias_current 25e-9

set crossings {
    ss_cold_lo  {ss 0.4 -40}
    ff_hot_lo   {ff 0.4 85}
    ff_hot_hi   {ff 0.6 85}
}

# Load on VAG besides the buffer's own MiM. Rload returns to VAGR + dvload.
set loads {
    light    {cext 2e-12  rload 1e12  dvload 0}
    heavy    {cext 70e-12 rload 250e3 dvload 0.05}
    reverse  {cext 70e-12 rload 250e3 dvload -0.05}
}
set benches {
    light    {zout loop kick startup}
    heavy    {zout loop kick startup}
    reverse  {zout loop}
}

# Limits of the record
set offset_limit_mv  5.0
set margin_limit_deg 30.0
set late_limit_uv    10.0
set startup_pct      5.0
set startup_mv       5.0

# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------
# Instance groups of the core subcircuit: name to count, nodes, model and
# parameters. Instances are named X<group>_<index>.
proc read_groups {path} {
    set groups [dict create]
    set inside 0
    foreach line [split [::nq::read_text $path "buffer netlist"] \n] {
        if {[regexp -nocase {^\.subckt\s+vag_buffer_core\s} $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        }
        if {!$inside || ![regexp {^X([A-Z]+)_(\d+)\s+(.*)$} $line -> group index rest]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $rest]
        set position [lsearch -glob $fields sky130_fd_pr__*]
        set nodes [lrange $fields 0 [expr {$position - 1}]]
        set model [lindex $fields $position]
        set parameters [dict create]
        foreach pair [lrange $fields [expr {$position + 1}] end] {
            lassign [split $pair =] key value
            dict set parameters $key $value
        }
        if {[dict exists $groups $group]} {
            dict set groups $group count [expr {[dict get $groups $group count] + 1}]
            dict set groups $group chain [linsert [dict get $groups $group chain] end $nodes]
        } else {
            dict set groups $group [dict create count 1 nodes $nodes model $model parameters $parameters chain [list $nodes]]
        }
    }
    if {[dict size $groups] == 0} {
        error "buffer netlist $path: no instances in vag_buffer_core"
    }
    return $groups
}

proc kind_of {model} {
    switch -glob -- $model {
        *pfet* {return pmos}
        *nfet* {return nmos}
        *res*  {return res}
        *cap*  {return cap}
    }
    error "unknown model $model"
}

# Netlist text without the instances of one group
proc without {text group} {
    set lines {}
    foreach line [split $text \n] {
        if {![string match "X${group}_*" $line]} {
            lappend lines $line
        }
    }
    join $lines \n
}

# The pair as 32 fingers a side of the dtmos_l1 unit
proc pair_l1 {text} {
    set lines {}
    foreach line [split [without [without $text MA] MB] \n] {
        lappend lines $line
        if {[string match ".subckt vag_buffer_core*" $line]} {
            foreach {group drain gate} {MA DA VAGR MB DB SENSE} {
                for {set index 0} {$index < 32} {incr index} {
                    lappend lines "X${group}_$index $drain $gate S $gate sky130_fd_pr__pfet_01v8_lvt W=8 L=1 AD=4 AS=4 PD=17 PS=17"
                }
            }
        }
    }
    join $lines \n
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
proc header {setting load} {
    global bias_current
    lassign $setting process vdd temp
    set params [dict merge [dict create ib $bias_current] $load]
    ::nq::ngspice::header $process $temp $vdd {} $params
}

# Operating point of the first finger of every transistor group, printed
# after the op of the zout bench for the hand calculation
proc op_lines {groups} {
    set lines {}
    dict for {group entry} $groups {
        set kind [kind_of [dict get $entry model]]
        if {$kind ni {pmos nmos}} {
            continue
        }
        set name [string tolower $group]
        set vector "@m.xbuf.x0.x${name}_0.m[dict get $entry model]"
        foreach parameter {id gm gmbs gds cgg cbb cgb capbs capbd} {
            lappend lines "let ${name}_$parameter = $vector\[$parameter\]"
            lappend lines "echo \"${name}_$parameter = \$&${name}_$parameter\""
        }
    }
    return $lines
}

proc op_deck {folder deck header groups {overrides {}}} {
    set text {}
    foreach line [split [::nq::read_text $deck "bench deck"] \n] {
        lappend text $line
        if {[string trim $line] eq "op"} {
            lappend text {*}[op_lines $groups]
        }
    }
    ::nq::ngspice::place_deck $folder [join $text \n] $header [file dirname $deck] $overrides
}

# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------
# Complex numbers as {re im}
proc cadd {a b} {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}
proc csub {a b} {list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]}
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc cabs {a} {expr {hypot([lindex $a 0], [lindex $a 1])}}

# Gaussian elimination with partial pivoting; matrix as a list of rows
proc csolve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {[cabs [lindex $matrix $row $column]] > [cabs [lindex $matrix $pivot $column]]} {
                set pivot $row
            }
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set swap [lindex $vector $column]
        lset vector $column [lindex $vector $pivot]
        lset vector $pivot $swap
        set head [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [cdiv [lindex $matrix $row $column] $head]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [csub [lindex $matrix $row $k] [cmul $factor [lindex $matrix $column $k]]]
            }
            lset vector $row [csub [lindex $vector $row] [cmul $factor [lindex $vector $column]]]
        }
    }
    set result [lrepeat $size {0.0 0.0}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [csub $sum [cmul [lindex $matrix $row $k] [lindex $result $k]]]
        }
        lset result $row [cdiv $sum [lindex $matrix $row $row]]
    }
    return $result
}

# Stamps into the admittance matrix of the caller
proc stamp {matrixVar index row column value} {
    upvar 1 $matrixVar matrix
    if {![dict exists $index $row] || ![dict exists $index $column]} {
        return
    }
    set r [dict get $index $row]
    set c [dict get $index $column]
    lset matrix $r $c [cadd [lindex $matrix $r $c] $value]
}
proc admittance {matrixVar index a b value} {
    upvar 1 $matrixVar matrix
    stamp matrix $index $a $a $value
    stamp matrix $index $b $b $value
    stamp matrix $index $a $b [list [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}]]
    stamp matrix $index $b $a [list [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}]]
}
# Current g (v(plus) - v(minus)) from drain to source inside the device
proc transconductance {matrixVar index drain source plus minus g} {
    upvar 1 $matrixVar matrix
    foreach {node sign} [list $drain 1 $source -1] {
        stamp matrix $index $node $plus [list [expr {$sign * $g}] 0.0]
        stamp matrix $index $node $minus [list [expr {-$sign * $g}] 0.0]
    }
}

# Small-signal model of the buffer at 10 kHz from the printed gm, gds and
# capacitances, every transistor as gm (vg - vs) + gmbs (vb - vs) +
# gds (vd - vs) with its gate-and-well capacitance to ground and its drain
# junction to the well. VDD, VSS, IB and VAGR are AC ground. 1 A is
# injected into VAG with the given load capacitance; returns |Z| and the
# sums that the record quotes.
proc hand_zout {groups figures unit cext} {
    set ground {VDD VSS IB VAGR}
    set omega [expr {2 * acos(-1) * 1e4}]
    set nodes {VAG}
    dict for {group entry} $groups {
        foreach instance [dict get $entry chain] {
            foreach node [lrange $instance 0 [expr {[kind_of [dict get $entry model]] in {pmos nmos} ? 3 : 1}]] {
                if {$node eq "SENSE"} {
                    set node VAG
                }
                if {$node ni $ground && $node ni $nodes} {
                    lappend nodes $node
                }
            }
        }
    }
    set size [llength $nodes]
    set matrix [lrepeat $size [lrepeat $size {0.0 0.0}]]
    set index [dict create]
    foreach node $nodes {
        dict set index $node [dict size $index]
    }

    set sums [dict create]
    dict for {group entry} $groups {
        set kind [kind_of [dict get $entry model]]
        set count [dict get $entry count]
        if {$kind in {pmos nmos}} {
            set name [string tolower $group]
            foreach parameter {gm gmbs gds cgg cbb cgb capbs capbd} {
                set $parameter [expr {$count * [dict get $figures ${name}_$parameter]}]
            }
            dict set sums $group [dict create gm [expr {$gm + $gmbs}] gds $gds]
            set gate_cap [expr {$cgg + $cbb + 2 * $cgb}]
            foreach instance [lrange [dict get $entry chain] 0 0] {
                lassign [string map {SENSE VAG} $instance] drain gate source body
                transconductance matrix $index $drain $source $gate $source $gm
                transconductance matrix $index $drain $source $body $source $gmbs
                transconductance matrix $index $drain $source $drain $source $gds
                admittance matrix $index $gate VSS [list 0.0 [expr {$omega * $gate_cap}]]
                admittance matrix $index $body $source [list 0.0 [expr {$omega * $capbs}]]
                admittance matrix $index $drain $body [list 0.0 [expr {$omega * $capbd}]]
            }
        } elseif {$kind eq "res"} {
            foreach instance [dict get $entry chain] {
                admittance matrix $index [lindex $instance 0] [lindex $instance 1] [list [expr {1.0 / [dict get $unit r]}] 0.0]
            }
        } else {
            foreach instance [dict get $entry chain] {
                lassign [string map {SENSE VAG} $instance] top bottom
                admittance matrix $index $top $bottom [list 0.0 [expr {$omega * [dict get $unit c]}]]
            }
        }
    }
    admittance matrix $index VAG VSS [list 0.0 [expr {$omega * $cext}]]
    set current [lrepeat $size {0.0 0.0}]
    lset current 0 {1.0 0.0}
    set voltages [csolve $matrix $current]
    dict create z [cabs [lindex $voltages 0]] sums $sums \
        n_gain [cabs [cdiv [lindex $voltages [dict get $index N]] [lindex $voltages 0]]] \
        s_gain [cabs [cdiv [lindex $voltages [dict get $index S]] [lindex $voltages 0]]]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
proc main {argv} {
    global root here crossings loads benches bias_current
    if {[llength $argv] != 0} {
        puts stderr "usage: tclsh studies/bias/buffer.tcl"
        exit 2
    }
    ::nq::require_tools "vag buffer study" {ngspice bash setpriv git}
    set netlist [file join $here buffer.sp]
    set groups [read_groups $netlist]
    set corners [::nq::lock::device_corners [file join $root signoff nervequad.limits.toml]]
    set corners [dict merge $corners $crossings]

    set runs [file join $root build runs vag_buffer]
    file delete -force $runs
    set folders {}
    dict for {corner setting} $corners {
        dict for {load values} $loads {
            foreach bench [dict get $benches $load] {
                set folder [file join $runs $corner $load $bench]
                set header [header $setting $values]
                if {$bench eq "zout"} {
                    op_deck $folder [file join $here zout.sp] $header $groups
                } else {
                    ::nq::ngspice::write_deck $folder [file join $here $bench.sp] $header
                }
                lappend folders $folder
            }
        }
    }

    # Variants that back the choices of the design text
    set text [::nq::read_text $netlist "buffer netlist"]
    set variants [dict create \
        no_leak [dict create text [without $text MLEAK] corners {hot_lo hot_hi}] \
        pair_l1 [dict create text [pair_l1 $text] corners {cold_lo tt}]]
    dict for {variant entry} $variants {
        set path [::nq::write_text [file join $runs variants $variant buffer.sp] [dict get $entry text]]
        set changed [read_groups $path]
        foreach corner [dict get $entry corners] {
            set folder [file join $runs variants $variant $corner]
            op_deck $folder [file join $here zout.sp] [header [dict get $corners $corner] [dict get $loads light]] \
                $changed [dict create buffer.sp $path]
            lappend folders $folder
        }
    }
    ::nq::ngspice::pool $folders [::nq::workers] "vag buffer"

    set results [dict create]
    dict for {corner setting} $corners {
        dict for {load values} $loads {
            foreach bench [dict get $benches $load] {
                dict set results $corner $load $bench [::nq::ngspice::figures [file join $runs $corner $load $bench]]
            }
        }
    }
    dict for {variant entry} $variants {
        foreach corner [dict get $entry corners] {
            dict set results variants $variant $corner [::nq::ngspice::figures [file join $runs variants $variant $corner]]
        }
    }

    # Filter R from the biquad sizing, units from the passive table
    set tables [file join $root tables]
    set unit [::nq::passive::unit $tables tt 27]
    set biquad [::nq::design::load [file join $root build size biquad.tcl]]
    set filter_r [expr {[dict get $biquad cell biquad passive R2 units] * [dict get $unit r]}]
    set model [hand_zout $groups [dict get $results tt light zout] $unit [dict get $loads light cext]]

    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set path [file join $root doc vag_buffer_runs.rst]
    write_record $path $commit $groups $corners $results $filter_r $unit $model
    puts "vag buffer: wrote $path"
}

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
proc fixed {value digits} {
    format %.${digits}f $value
}

proc title {lines text mark} {
    upvar 1 $lines out
    lappend out $text [string repeat $mark [string length $text]] ""
}

# Current of a whole group from the printed current of its first finger
proc group_current {groups figures group} {
    expr {[dict get $groups $group count] * abs([dict get $figures [string tolower $group]_id])}
}

proc da_leak {groups figures} {
    expr {[group_current $groups $figures MA] - [group_current $groups $figures MLA]}
}

proc leaf_area {groups} {
    global root
    set cells {
        sky130_fd_pr__pfet_01v8_lvt,2     dtmos_unit
        sky130_fd_pr__pfet_01v8_lvt,1     dtmos_l1_unit
        sky130_fd_pr__pfet_01v8_lvt,0.35  dtmos_l1_unit
        sky130_fd_pr__nfet_01v8_lvt,0.5   nfet_dnw_unit
        sky130_fd_pr__res_xhigh_po_0p69,  res_unit
        sky130_fd_pr__cap_mim_m3_1,       mim_unit
    }
    set total 0.0
    dict for {group entry} $groups {
        set length [expr {[kind_of [dict get $entry model]] in {pmos nmos} ? [dict get $entry parameters L] : ""}]
        set cell [dict get $cells [dict get $entry model],$length]
        lassign [dict get [::nq::tile::leaf [file join $root cells $cell.mag]] box] x1 y1 x2 y2
        set total [expr {$total + [dict get $entry count] * ($x2 - $x1) * ($y2 - $y1)}]
    }
    return $total
}

proc write_record {path commit groups corners results filter_r unit model} {
    global bias_current loads offset_limit_mv margin_limit_deg late_limit_uv startup_pct startup_mv
    set z_limit [expr {0.02 * $filter_r}]
    set misses {}
    set out {}
    set head "nervequad sizer: VAG buffer runs"
    lappend out [string repeat = [string length $head]] $head [string repeat = [string length $head]] ""
    lappend out "This record was written by ``tclsh studies/bias/buffer.tcl`` on commit $commit and is not edited by hand. The runs are on the schematic in ``studies/bias/buffer.sp`` and stay outside CI. Every figure below is from the run folders ``build/runs/vag_buffer/CORNER/LOAD/BENCH`` of that command, those of section 3.4 from ``build/runs/vag_buffer/variants``." ""

    # Design
    title out "1 Design" =
    lappend out "The buffer drives VAG from the replica node VAGR, whose output resistance is in the Mohm range. It is a two-stage amplifier in unity feedback that runs on its own current. A DTMOS pfet pair (MA at VAGR, MB at VAG) shares a tail MTAIL, mirrored from MBIAS, which carries the current IB that the reference draws out of the IB pin. The pair works into the nfet diodes MLA and MLB. The A current reaches the high-gain node N through MCA and the pfet mirror MPD and MPN, and the B current through MCB, so N rises as VAG rises above VAGR. N drives the output pfet MOUT. The output sink MSINK mirrors MLA, so the sink current also rises with VAG and the output pushes and pulls with the gm of both devices from one quiescent current. RZ and CC from N to VAG set the dominant pole (Miller compensation with a zero), and CVAG decouples VAG for noise." ""
    lappend out "The groups of ``vag_buffer_core`` are listed below. Every finger is its own instance, and every transistor has its body tied to its gate (DTMOS pfets in their own n-well, nfets in their own deep n-well)." ""
    set rows {}
    set roles {
        MBIAS "bias diode, IB out of the pin"
        MTAIL "tail of the pair"
        MA    "input, VAGR side"
        MB    "input, VAG side (SENSE)"
        MLA   "diode load of MA"
        MLB   "diode load of MB"
        MCA   "copy of the A current to PA"
        MPD   "pfet diode at PA"
        MPN   "copy of the A current into N"
        MCB   "copy of the B current out of N"
        MOUT  "output pfet, gate at N"
        MSINK "output sink, copy of MLA"
        MLEAK "leak dummies on DB, drain and source at VSS"
        RZ    "compensation resistor, N to CM"
        CC    "compensation capacitor, CM to VAG"
        CVAG  "VAG decoupling to VSS"
    }
    dict for {group entry} $groups {
        set parameters [dict get $entry parameters]
        switch [kind_of [dict get $entry model]] {
            pmos {set device "pfet_01v8_lvt, W [dict get $parameters W] L [dict get $parameters L], DTMOS"}
            nmos {set device "nfet_01v8_lvt, W [dict get $parameters W] L [dict get $parameters L], body at gate"}
            res  {set device "res_unit"}
            cap  {set device "mim_unit"}
        }
        lappend rows [list $group $device [dict get $entry count] [dict get $roles $group]]
    }
    lappend out {*}[::nq::rst_table {Group Device Fingers Role} $rows] ""
    lappend out "The pair uses a DTMOS finger of W 8 um and L 0.35 um, which no leaf cell holds yet, because with the dtmos_l1 unit the pair runs so close to the replica's VSG that the tail loses its headroom at cold_lo (section 3.4). The nfet fingers are the nfet_dt unit, whose forward-biased body junctions leak at 85 C. MSINK therefore draws current out of DA (section 3.1), and the dummies of MLEAK, with two junctions a finger, draw the same out of DB so that the offset at hot stays small (section 3.4). The boxes of the leaf cells in ``cells/`` add up to [format %.0f [leaf_area $groups]] um2 for all groups, with the pair counted as dtmos_l1_unit, before wells, spacing and routing." ""
    lappend out "The ports are listed below." ""
    lappend out {*}[::nq::rst_table {Port Use} {
        {VDD "supply, 0.4 to 0.6 V"}
        {VSS "ground and substrate"}
        {VAGR "replica node, gate and well of MA"}
        {VAG "analog ground output, gate and well of MB"}
        {IB "bias current drawn out of the pin by the reference (25 nA)"}
    }] ""
    lappend out "``vag_buffer`` ties SENSE of ``vag_buffer_core`` to VAG; the loop bench opens the loop there." ""

    # Testbenches
    title out "2 Testbenches" =
    lappend out "Each bench runs the buffer with a replica of 12 DTMOS fingers of the M1 unit fed by 35.7 nA exp(0.01109 (T - 27 C)), as in the VAG stand-in of the other benches, and an ideal sink of [format %.0f [expr {$bias_current * 1e9}]] nA from the IB pin that stands in for the reference. Both sinks are ideal current sources that turn off below a few tens of mV, so that a supply ramp from 0 is meaningful. The supply current counts the buffer alone, IB included." ""
    lappend out "The loads on VAG besides the buffer's own MiM are listed below. The heavy load stands for the inputs tied to VAG in the biquad (C1 and C2 of 33.29 pF each, and R2 to VO2, which sits within 30 mV of VAG), with margin on both. The reverse load draws the same current out of VAG." ""
    lappend out {*}[::nq::rst_table {Load Capacitance Resistance Return} {
        {light "2 pF" none ""}
        {heavy "70 pF" "250 kohm" "VAGR + 50 mV"}
        {reverse "70 pF" "250 kohm" "VAGR - 50 mV"}
    }] ""
    lappend out "The benches are listed below. Light and heavy loads run on all four and the reverse load on zout and loop." ""
    lappend out {*}[::nq::rst_table {Bench Stimulus Figures} {
        {zout "1 A AC into VAG" "operating point, offset VAG - VAGR, supply current, abs(Z) at 100 Hz and 10 kHz and its peak"}
        {loop "loop opened at the gate of MB by 1 GH and 1 F" "loop gain at 1 Hz and 10 kHz, crossover, phase margin"}
        {kick "0.2 uA for 1 us into VAG at 100 us" "peak deviation, settling to 10 % of the peak, peak-to-peak from 1 to 1.5 ms"}
        {startup "VDD ramp from 0 in 100 us" "VAG, VAGR and supply current at 3 ms, time of the last excursion of more than 5 % from the final VAG"}
    }] ""
    lappend out "The limits are listed below." ""
    lappend out {*}[::nq::rst_table {Figure Limit} [list \
        [list "abs(Z) of VAG at 10 kHz" "below [fixed [expr {$z_limit / 1e3}] 2] kohm, 2 % of the filter's R ([fixed [expr {$filter_r / 1e3}] 1] kohm)"] \
        [list "offset VAG - VAGR" "within $offset_limit_mv mV"] \
        [list "phase margin" "at least $margin_limit_deg deg"] \
        [list "kick, late peak-to-peak" "below $late_limit_uv uV"] \
        [list "start-up, final VAG" "within $startup_pct % and $startup_mv mV of the zout operating point"] \
        [list "supply current" "about 1 uA (target)"]]] ""

    # Results
    title out "3 Results" =
    title out "3.1 Operating point and output impedance" -
    lappend out "The operating point and abs(Z) of VAG at 10 kHz at every corner are listed below, for the light, heavy and reverse loads (L, H and R). Corners after ff are crossings outside the specification's corners." ""
    set rows {}
    dict for {corner setting} $corners {
        lassign $setting process vdd temp
        set light   [dict get $results $corner light zout]
        set heavy   [dict get $results $corner heavy zout]
        set reverse [dict get $results $corner reverse zout]
        set row [list $corner $process $vdd $temp [fixed [dict get $light vagr_mv] 1]]
        foreach figures [list $light $heavy $reverse] {
            lappend row [fixed [dict get $figures offset_mv] 2]
        }
        foreach figures [list $light $heavy] {
            lappend row [fixed [dict get $figures supply_ua] 3]
        }
        foreach figures [list $light $heavy $reverse] {
            lappend row [fixed [expr {[dict get $figures z10k] / 1e3}] 2]
        }
        lappend rows $row
        foreach {load figures} [list light $light heavy $heavy reverse $reverse] {
            if {[dict get $figures z10k] >= $z_limit} {
                lappend misses "abs(Z) at 10 kHz is [fixed [expr {[dict get $figures z10k] / 1e3}] 2] kohm at $corner with the $load load"
            }
            if {abs([dict get $figures offset_mv]) > $offset_limit_mv} {
                lappend misses "offset is [fixed [dict get $figures offset_mv] 2] mV at $corner with the $load load"
            }
        }
    }
    lappend out {*}[::nq::rst_table {Corner Process "VDD (V)" "T (C)" "VAGR (mV)" "Offset L (mV)" "Offset H (mV)" "Offset R (mV)" "Supply L (uA)" "Supply H (uA)" "abs(Z) L (kohm)" "abs(Z) H (kohm)" "abs(Z) R (kohm)"} $rows] ""
    lappend out "The supply current with the reverse load includes the 0.2 uA that the load draws through MOUT. The internal operating point with the light load is listed below. The headroom of the tail is VDD - S, and the leak out of DA is the current of MA that the channel of MLA does not carry, most of it into the body junctions of MSINK." ""
    set rows {}
    dict for {corner setting} $corners {
        set figures [dict get $results $corner light zout]
        set vdd_mv [expr {1000.0 * [lindex $setting 1]}]
        lappend rows [list $corner [fixed [expr {1e9 * [group_current $groups $figures MTAIL]}] 1] \
            [fixed [expr {1e6 * [group_current $groups $figures MSINK]}] 3] [fixed [expr {$vdd_mv - [dict get $figures s_mv]}] 0] \
            [fixed [dict get $figures n_mv] 0] [fixed [dict get $figures ib_mv] 0] [fixed [expr {1e9 * [da_leak $groups $figures]}] 1]]
    }
    lappend out {*}[::nq::rst_table {Corner "Tail (nA)" "MSINK (uA)" "VDD - S (mV)" "N (mV)" "IB pin (mV)" "Leak out of DA (nA)"} $rows] ""
    lappend out "The low-frequency impedance and the peak of abs(Z), which lies near the crossover, are listed below for the light and heavy loads." ""
    set rows {}
    dict for {corner setting} $corners {
        set row [list $corner]
        foreach load {light heavy} {
            set figures [dict get $results $corner $load zout]
            lappend row [fixed [expr {[dict get $figures z100] / 1e3}] 2] [fixed [expr {[dict get $figures zpeak] / 1e3}] 1]
        }
        lappend rows $row
    }
    lappend out {*}[::nq::rst_table {Corner "abs(Z) at 100 Hz, L (kohm)" "Peak, L (kohm)" "abs(Z) at 100 Hz, H (kohm)" "Peak, H (kohm)"} $rows] ""

    title out "3.2 Stability" -
    lappend out "The loop bench and the kick bench give the figures below. The loop gain at 10 kHz is what lowers abs(Z) there." ""
    set rows {}
    dict for {corner setting} $corners {
        foreach load {light heavy reverse} {
            set loop [dict get $results $corner $load loop]
            set row [list $corner $load [fixed [dict get $loop gain_dc_db] 1] [fixed [dict get $loop gain_10k_db] 1] \
                [fixed [expr {[dict get $loop crossover] / 1e3}] 1] [fixed [dict get $loop margin_deg] 1]]
            if {[dict exists $results $corner $load kick]} {
                set kick [dict get $results $corner $load kick]
                lappend row [fixed [dict get $kick kick_mv] 2] [fixed [dict get $kick settle_us] 1] [format %.2g [dict get $kick late_uv]]
                if {[dict get $kick late_uv] >= $late_limit_uv} {
                    lappend misses "the kick leaves [format %.2g [dict get $kick late_uv]] uV peak-to-peak late at $corner with the $load load"
                }
            } else {
                lappend row "not run" "" ""
            }
            if {[dict get $loop margin_deg] < $margin_limit_deg} {
                lappend misses "phase margin is [fixed [dict get $loop margin_deg] 1] deg at $corner with the $load load"
            }
            lappend rows $row
        }
    }
    lappend out {*}[::nq::rst_table {Corner Load "Gain at 1 Hz (dB)" "Gain at 10 kHz (dB)" "Crossover (kHz)" "Margin (deg)" "Kick peak (mV)" "Settling (us)" "Late p-p (uV)"} $rows] ""

    title out "3.3 Start-up" -
    lappend out "The start-up bench ramps VDD from 0 to the corner's supply in 100 us with the light and heavy loads. The running point is the operating point of the zout bench with the same load." ""
    set rows {}
    dict for {corner setting} $corners {
        foreach load {light heavy} {
            set start [dict get $results $corner $load startup]
            set running [dict get $results $corner $load zout vag_mv]
            set difference [expr {[dict get $start vag_end_mv] - $running}]
            set percent [expr {100.0 * $difference / $running}]
            lappend rows [list $corner $load [fixed [dict get $start vag_end_mv] 1] [fixed $running 1] [fixed $difference 2] \
                [fixed $percent 2] [fixed [dict get $start settle_us] 0] [format %.2g [dict get $start tail_uv]] \
                [fixed [dict get $start supply_end_ua] 3]]
            if {abs($percent) > $startup_pct || abs($difference) > $startup_mv} {
                lappend misses "start-up ends [fixed $difference 2] mV from the running point at $corner with the $load load"
            }
        }
    }
    lappend out {*}[::nq::rst_table {Corner Load "VAG at 3 ms (mV)" "Running point (mV)" "Difference (mV)" "Difference (%)" "Settled at (us)" "P-p 2.5 to 3 ms (uV)" "Supply at 3 ms (uA)"} $rows] ""

    title out "3.4 Variants" -
    lappend out "Two variants of the netlist run on the zout bench with the light load. no_leak drops MLEAK, and pair_l1 replaces the pair by 32 fingers a side of the dtmos_l1 unit. Their figures are listed below beside those of the design." ""
    set rows {}
    foreach {variant corner} {no_leak hot_lo no_leak hot_hi pair_l1 cold_lo pair_l1 tt} {
        set changed [dict get $results variants $variant $corner]
        set design [dict get $results $corner light zout]
        set vdd_mv [expr {1000.0 * [lindex [dict get $corners $corner] 1]}]
        set row [list $variant $corner]
        foreach figures [list $design $changed] {
            lappend row [fixed [dict get $figures offset_mv] 2] [fixed [expr {$vdd_mv - [dict get $figures s_mv]}] 0] \
                [fixed [dict get $figures supply_ua] 3] [fixed [expr {[dict get $figures z10k] / 1e3}] 2]
        }
        lappend rows $row
    }
    lappend out {*}[::nq::rst_table {Variant Corner "Offset (mV)" "VDD - S (mV)" "Supply (uA)" "abs(Z) (kohm)" "Variant offset (mV)" "Variant VDD - S (mV)" "Variant supply (uA)" "Variant abs(Z) (kohm)"} $rows] ""

    # Hand calculation
    title out "4 Hand calculation" =
    set simulated [dict get $results tt light zout z10k]
    set z [dict get $model z]
    set sums [dict get $model sums]
    lappend out "At tt with the light load, abs(Z) of VAG at 10 kHz is worked out by hand from the operating point that ngspice prints for one finger of each group (gm, gmbs, gds, cgg, cbb, cgb, capbs and capbd), times the finger count. Each transistor is taken as gm (vg - vs) + gmbs (vb - vs) + gds (vd - vs), with cgg + cbb + 2 cgb from its gate and well to ground, capbs from its well to its source and capbd from its drain to its well. RZ and CC take the passive table's units ([fixed [expr {[dict get $unit r] / 1e3}] 3] kohm and [fixed [expr {[dict get $unit c] * 1e15}] 3] fF), CVAG the same MiM unit, and VDD, VSS, IB and VAGR are AC ground. The nodal equations of that model are solved for 1 A into VAG." ""
    lappend out "The sums that set the result are listed below." ""
    set rows {}
    foreach {group label} {MB "pair, VAG side (gm + gmbs)" MLA "diode load of MA (gm + gmbs)" MSINK "output sink (gm + gmbs)" MOUT "output pfet (gm + gmbs)" MPN "into N, gds" MCB "out of N, gds" MTAIL "tail, gds"} {
        set key [expr {$group in {MPN MCB MTAIL} ? "gds" : "gm"}]
        lappend rows [list $group $label [format %.3g [expr {[dict get $sums $group $key] * 1e6}]]]
    }
    lappend out {*}[::nq::rst_table {Group Quantity "Value (uS)"} $rows] ""
    lappend out "In the model, S follows VAG by [fixed [dict get $model s_gain] 3] rather than one half, because the pair's own gds and the tail's gds load S, and N moves [fixed [dict get $model n_gain] 2] times VAG. The output admittance is then the sink's gm times the A share of the pair current, plus the output pfet's gm times the gain to N, less what the Miller branch returns." ""
    lappend out "The hand calculation gives [fixed [expr {$z / 1e3}] 3] kohm against [fixed [expr {$simulated / 1e3}] 3] kohm from the AC run, [format %+.1f [expr {100.0 * ($z - $simulated) / $simulated}]] %." ""

    # Open points
    title out "5 Open points" =
    if {[llength $misses] == 0} {
        lappend out "Every corner and load of section 3 meets the limits of section 2." ""
    } else {
        lappend out "The figures below miss the limits of section 2." ""
        foreach miss $misses {
            lappend out "- $miss"
        }
        lappend out ""
    }
    set high {}
    set most 0.0
    dict for {corner setting} $corners {
        set supply [dict get $results $corner light zout supply_ua]
        if {$supply > 1.0} {
            lappend high $corner
        }
        if {$supply > $most} {
            set most $supply
            set worst $corner
        }
    }
    lappend out "The supply current with the light load exceeds 1 uA at [join $high {, }], with the most at $worst ([fixed $most 3] uA). It follows IB through the mirror ratios and the DIBL of the mirrors, and it falls at 85 C, where the body leak of MSINK takes part of the current of MA. A lower IB trades it against abs(Z) at hot_lo with the heavy load, the binding case." ""
    lappend out "The IB pin sits at VDD less the VSG of MBIAS, [fixed [dict get $results cold_lo light zout ib_mv] 0] mV at cold_lo and [fixed [dict get $results ss_cold_lo light zout ib_mv] 0] mV at ss_cold_lo, where the stand-in sink no longer carries its current (section 3.1). The reference's output device needs that headroom, or MBIAS needs more fingers. VAGR carries only the gates and wells of MA." ""
    lappend out "Not run: the passive corners rc_high and rc_low, mismatch (the pair of 6 fingers at L = 0.35 um is the offset risk), extraction, the well and deep n-well junctions that the schematic does not model, the reference itself and the buffer inside the biquad. The pair's unit needs a leaf cell. The leaf area of section 1 alone fills the 20,000 um2 that \"nervequad sizer: architecture\" (section 7) gives the whole bias block, and the 216 nfet fingers of MSINK and MLEAK take half of it." ""
    ::nq::write_text $path "[join $out \n]\n"
}

if {[catch {main $argv} message]} {
    puts stderr "vag buffer: $message"
    exit 1
}
