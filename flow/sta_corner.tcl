# Timing at one Liberty corner alone, as the flow bench and make flow-top read it: that corner's
# Liberty only, parasitics extracted afresh with the kit's rules for that corner (slow: max RC,
# fast: min RC), the SDC (derate included) read with the tree built, clocks propagated. Two ways in:
#   a routed block (rx_lane, rx_ctrl) in openroad: RX_ODB (6_final.odb), RX_RCX (OpenRCX rules);
#   rx_top flat in sta: RX_NETLISTS (rx_top's and rx_lane's 6_final.v), RX_SPEFS (rx_top's SPEF,
#   then rx_lane's, read into every lane: flow/extract.tcl).
#   env, both: RX_LIB (Liberty), RX_SDC, RX_FLOW, RX_OUT (folder), RX_CORNER (slow or fast: the
#   SDC's windows and the files' names)
set out $::env(RX_OUT)
set corner $::env(RX_CORNER)
# the shared budgets (windows, capture clearances, tree budgets) as variables here
source $::env(RX_FLOW)/constraint.sdc
set flat [info exists ::env(RX_NETLISTS)]

read_liberty $::env(RX_LIB)
if {$flat} {
    foreach netlist $::env(RX_NETLISTS) { read_verilog $netlist }
    link_design rx_top
    set lanes {}
    foreach inst [get_cells *] {
        if {[get_property $inst ref_name] eq "rx_lane"} { lappend lanes [get_full_name $inst] }
    }
    set lanes [lsort -dictionary $lanes]
    if {[llength $lanes] != 17} { error "sta_corner: [llength $lanes] rx_lane instances, not 17" }
    lassign $::env(RX_SPEFS) top_spef lane_spef
    proc rx_parasitics {} {
        upvar #0 top_spef top_spef lane_spef lane_spef lanes lanes
        read_spef $top_spef
        foreach lane $lanes { read_spef -path $lane $lane_spef }
    }
} else {
    read_db $::env(RX_ODB)
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $::env(RX_RCX)
    write_spef $out/$corner.spef
    proc rx_parasitics {} { read_spef $::out/$::corner.spef }
}
rx_parasitics

# The SDC's port budgets count from the built tree's mean arrival; its loads are set in it, so the
# parasitics are read again after it (a load set after read_spef is timed wrongly until then).
set ::clock_tree_built 1
read_sdc $::env(RX_SDC)
set_propagated_clock [all_clocks]
rx_parasitics
set clocks [lsort [lmap c [all_clocks] {get_name $c}]]

# Worst slacks over every path group, setup-type (setup, recovery) and hold-type (hold, removal).
set f [open $out/$corner.slack.rpt w]
puts $f "corner $corner"
puts $f "worst slack max [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $f "worst slack min [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
close $f

# The worst paths, for reading; and what is unconstrained or violated electrically.
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3 \
    > $out/$corner.setup.rpt
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3 \
    > $out/$corner.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/$corner.electrical.rpt
check_setup -verbose > $out/$corner.check_setup.rpt

# Clock tree insertion delay: latest (derated) arrival of each clock at its register clock pins less
# its edge; and each clock's mean arrival (the sign-off helper's, midway early and late).
report_clock_latency -digits 4 > $out/$corner.latency.rpt
set worst {}
foreach pin [sta::all_registers -clock_pins] {
    set vertex [lindex [$pin vertices] 0]
    foreach rf {rise fall} {
        set paths [$vertex path_iterator $rf max]
        while {[$paths has_next]} {
            set path [$paths next]
            if {![regexp {^\S+ \S+ \S+ (\S+) ([v^]) \(clock prop} [$path tag] -> name mark]} continue
            set clk [sta::find_clock $name]
            set t [expr {[$path arrival] - [$clk time [expr {$mark eq "^" ? "rise" : "fall"}]]}]
            if {![dict exists $worst $name] || $t > [dict get $worst $name]} { dict set worst $name $t }
        }
        $paths finish
    }
}
set f [open $out/$corner.insertion.rpt w]
foreach name $clocks {
    if {![dict exists $worst $name]} { error "sta_corner: $name reaches no register" }
    puts $f "insertion $name [format %.4f [sta::time_sta_ui [dict get $worst $name]]]"
    puts $f "mean $name [format %.4f [mean_clock_arrival $name]]"
}
close $f

# rx_lane: retime_2to1's quarter period and the sample's shift against the captures (flow/constraint.sdc,
# "The lane's own pins"), for each lane clock pin and its eight q pins:
#   quarter = clk250q's arrival at the sample flop less clk250's mean arrival at the capture flops,
#             clock edges included: 1 ns less the sample's lead;
#   late    = for each capture flop, (clk250q's arrival at the sample flop - clk250_lane's path)
#             - (clk250's arrival at the capture flop - the q bit's path);
#   margin  = the least of 0.35 - setup - late and 1.15 - hold + late over the capture flops, each
#             flop's setup and hold taken from its window's path (required time less the window).
# Arrivals and path delays midway early and late (nominal under the SDC's symmetric derate).
proc rx_path {from to side} {
    set ends [find_timing_paths -from $from -to $to -path_delay $side -group_path_count 1]
    if {[llength $ends] == 0} {
        error "sta_corner: no $side path from [get_full_name $from] to [get_full_name $to]"
    }
    return [lindex $ends 0]
}
proc rx_nominal {from to} {
    return [expr {([[rx_path $from $to max] data_arrival_time] \
                   + [[rx_path $from $to min] data_arrival_time]) / 2}]
}
proc rx_latency {lats clk pin} {
    foreach p [get_pins -of_objects [$pin instance]] {
        if {[dict exists $lats $clk $p]} { return [lindex [dict values [dict get $lats $clk $p]] 0] }
    }
    error "sta_corner: no latency of $clk at [get_full_name [$pin instance]]"
}
set lane_ports [get_ports -quiet clk250_lane*]
if {[llength $lane_ports]} {
    lassign [dict get $lane_windows $corner] q_lo q_hi lane_lo lane_hi
    # rx_top's windows carry the wire to the lane's pins (flow/rx_top.sdc)
    if {$flat} { set q_hi [expr {$q_hi + $lane_wire_ns}] }
    lassign $capture_clear clear_late clear_early
    set lats [::clock_arrival::latencies]
    set capture {}
    set sample {}
    set late {}
    set margin {}
    foreach port $lane_ports {
        set name [get_full_name $port]
        set lane [expr {[regexp {\[(\d+)\]} $name -> l] ? $l : 0}]
        set ends [get_fanout -from $port -endpoints_only -flat]
        if {[llength $ends] != 1} {
            error "sta_corner: $name reaches [llength $ends] flops, not one sample flop"
        }
        set smp [lindex $ends 0]
        set lq [rx_latency $lats clk250q $smp]
        lappend sample $lq
        set dl [rx_nominal $port $smp]
        for {set i 0} {$i < 8} {incr i} {
            set bit [expr {8 * $lane + $i}]
            set qport [get_ports "q\[$bit\]"]
            set ffs [get_fanout -from $qport -endpoints_only -flat]
            if {[llength $ffs] != 2} {
                error "sta_corner: q\[$bit\] reaches [llength $ffs] flops, not the two capture flops"
            }
            foreach ff $ffs {
                set lc [rx_latency $lats clk250 $ff]
                lappend capture $lc
                set t [expr {($lq - $dl) - ($lc - [rx_nominal $qport $ff])}]
                set setup [expr {$q_hi * 1e-9 - [[rx_path $qport $ff max] data_required_time]}]
                set hold [expr {[[rx_path $qport $ff min] data_required_time] - $q_lo * 1e-9}]
                set m [expr {min($clear_late * 1e-9 - $setup - $t, $clear_early * 1e-9 - $hold + $t)}]
                set ffname [get_full_name [$ff instance]]
                lappend late [list $t $bit $ffname]
                lappend margin [list $m $bit $ffname]
            }
        }
    }
    proc rx_mean {values} { return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}] }
    set edges [expr {[[sta::find_clock clk250q] time rise] - [[sta::find_clock clk250] time rise]}]
    set late [lsort -real -index 0 $late]
    set margin [lsort -real -index 0 $margin]
    set f [open $out/$corner.insertion.rpt a]
    puts $f "mean_capture clk250 [format %.4f [sta::time_sta_ui [rx_mean $capture]]] flops [llength $capture]"
    puts $f "mean_sample clk250q [format %.4f [sta::time_sta_ui [rx_mean $sample]]] flops [llength $sample]"
    puts $f "quarter [format %.4f [sta::time_sta_ui [expr {$edges + [rx_mean $sample] - [rx_mean $capture]}]]]"
    lassign [lindex $late end] t bit ff
    puts $f "late_max [format %.4f [sta::time_sta_ui $t]] q\[$bit\] $ff"
    lassign [lindex $late 0] t bit ff
    puts $f "late_min [format %.4f [sta::time_sta_ui $t]] q\[$bit\] $ff"
    lassign [lindex $margin 0] t bit ff
    puts $f "sample_margin [format %.4f [sta::time_sta_ui $t]] q\[$bit\] $ff"
    close $f
}

# rx_top: each tree at every lane's clock pins (the first load inside the lane, rx_top's wire
# included), midway early and late: clk250q's arrival less clk250's (the quarter period's error
# the top adds) and the latest of the three; and the latest late (derated) arrival of each, as
# rx_top's share of the tree budget counts it.
proc rx_late {pin name} {
    set t {}
    dict for {key time} [::clock_arrival::edges [lindex [$pin vertices] 0] rise max] {
        if {[lindex $key 0] eq $name && [lindex $key 2] eq "rise"} { set t $time }
    }
    if {$t eq {}} { error "sta_corner: no late arrival of $name at [get_full_name $pin]" }
    return $t
}
if {$flat} {
    set f [open $out/$corner.lanes.rpt w]
    set worst {}
    set worst_late {}
    foreach lane $lanes {
        set at {}
        foreach name {clk250 clk250q clk125} {
            set pin {}
            foreach p [get_fanout -from [get_pins $lane/$name] -levels 1 -pin_levels 1 -flat] {
                if {[string first "$lane/" [get_full_name $p]] == 0
                    && [get_property $p direction] eq "input"} { set pin $p; break }
            }
            if {$pin eq {}} { error "sta_corner: no load of $name inside $lane" }
            set t [dict get [::clock_arrival::at_vertex [lindex [$pin vertices] 0] rise 1] $name]
            dict set at $name [lindex [dict values $t] 0]
            set t [rx_late $pin $name]
            if {![dict exists $worst_late $name] || $t > [dict get $worst_late $name]} {
                dict set worst_late $name $t
            }
        }
        set skew [expr {[dict get $at clk250q] - [dict get $at clk250]}]
        puts $f [format "lane %s clk250 %.4f clk250q %.4f clk125 %.4f skew_q %.4f" $lane \
                     {*}[lmap name {clk250 clk250q clk125} {sta::time_sta_ui [dict get $at $name]}] \
                     [sta::time_sta_ui $skew]]
        foreach name {clk250 clk250q clk125} {
            set t [dict get $at $name]
            if {![dict exists $worst $name] || $t > [dict get $worst $name]} { dict set worst $name $t }
        }
        lappend skews $skew
    }
    foreach name {clk250 clk250q clk125} {
        puts $f "top_insertion $name [format %.4f [sta::time_sta_ui [dict get $worst $name]]]"
    }
    foreach name {clk250 clk250q clk125} {
        puts $f "top_insertion_late $name [format %.4f [sta::time_sta_ui [dict get $worst_late $name]]] budget $top_tree_budget_ns"
    }
    puts $f "skew_q_max [format %.4f [sta::time_sta_ui [tcl::mathfunc::max {*}$skews]]]"
    puts $f "skew_q_min [format %.4f [sta::time_sta_ui [tcl::mathfunc::min {*}$skews]]]"
    close $f
    # Size: the netlists' standard cells (fill, decap and tap cells left out), rx_top's own and the
    # lanes'.
    set top_cells 0
    set lane_cells 0
    foreach inst [get_cells -hierarchical *] {
        if {[get_property $inst is_hierarchical]} continue
        if {[regexp {__(fill|decap|tapvpwrvgnd)} [get_property $inst ref_name]]} continue
        if {[string first / [get_full_name $inst]] < 0} { incr top_cells } else { incr lane_cells }
    }
    set f [open $out/$corner.size.rpt w]
    puts $f "cells_top $top_cells"
    puts $f "cells_lanes $lane_cells"
    puts $f "cells [expr {$top_cells + $lane_cells}]"
    close $f
} else {
    # Size: standard cells placed by the flow (fill and tap cells left out), their area (the
    # resizer's design area) and the core's utilisation (the same as report_design_area's).
    set cells 0
    foreach inst [[ord::get_db_block] getInsts] {
        set type [[$inst getMaster] getType]
        if {[string match CORE* $type] && $type ni {CORE_SPACER CORE_WELLTAP}} { incr cells }
    }
    set f [open $out/$corner.size.rpt w]
    puts $f "cells $cells"
    puts $f "area_um2 [format %.1f [expr {[rsz::design_area] * 1e12}]]"
    puts $f "utilisation [format %.4f [rsz::utilization]]"
    close $f
}
puts "sta_corner $corner done"
