# Timing of the routed rx_top at one Liberty corner alone (openroad -exit -no_init), as the flow
# bench reads it: the routed database, that corner's Liberty only, parasitics extracted afresh with
# the kit's rules for that corner (slow: max RC, fast: min RC), the committed SDC (derate included)
# read with the tree built, clocks propagated.
#   env: RX_ODB (6_final.odb), RX_LIB (Liberty), RX_RCX (OpenRCX rules), RX_SDC, RX_OUT (folder),
#        RX_CORNER (a name for the files)
set out $::env(RX_OUT)
set corner $::env(RX_CORNER)

read_db $::env(RX_ODB)
read_liberty $::env(RX_LIB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RX_RCX)
write_spef $out/$corner.spef
read_spef $out/$corner.spef

# The SDC's port budgets count from the built tree's mean arrival; its loads are set in it, so
# the parasitics are read again after it (a load set after read_spef is timed wrongly until then).
set ::clock_tree_built 1
read_sdc $::env(RX_SDC)
set_propagated_clock [all_clocks]
read_spef $out/$corner.spef

# Worst slacks over every path group, setup-type (setup, recovery) and hold-type (hold, removal):
# the bench reads the "worst slack" lines.
set f [open $out/$corner.slack.rpt w]
puts $f "corner $corner"
puts $f "worst slack max [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $f "worst slack min [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
close $f

# The worst path of each kind, for reading; and what is unconstrained or violated electrically.
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3 \
    > $out/$corner.setup.rpt
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3 \
    > $out/$corner.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/$corner.electrical.rpt
check_setup -verbose > $out/$corner.check_setup.rpt

# Clock tree insertion delay: latency from each clock's port to its register clock pins, late
# (derated), the worst over the three clocks; the bench reads the "insertion" lines.
report_clock_latency -digits 4 > $out/$corner.latency.rpt
set f [open $out/$corner.insertion.rpt w]
set worst {}
foreach pin [sta::all_registers -clock_pins] {
    set vertex [lindex [$pin vertices] 0]
    foreach clk [sta::all_clocks] {
        set name [sta::get_name $clk]
        foreach rf {rise fall} {
            set paths [$vertex path_iterator $rf max]
            while {[$paths has_next]} {
                set path [$paths next]
                if {![regexp {^\S+ \S+ \S+ (\S+) ([v^]) \(clock prop} [$path tag] -> pclk mark]} continue
                if {$pclk ne $name} continue
                set t [expr {[$path arrival] - [$clk time [expr {$mark eq "^" ? "rise" : "fall"}]]}]
                if {![dict exists $worst $name] || $t > [dict get $worst $name]} { dict set worst $name $t }
            }
            $paths finish
        }
    }
}
dict for {name t} $worst { puts $f "insertion $name [format %.4f [sta::time_sta_ui $t]]" }
# Mean arrival of each clock at its registers (the sign-off helper's, midway early and late).
foreach name {clk250 clk250q clk125} {
    puts $f "mean $name [format %.4f [mean_clock_arrival $name]]"
}
close $f

# retime_2to1's quarter period and each lane's sample shift (the SDC's "Per-lane data" block):
#   quarter = clk250q's mean arrival at the sample flops (what clk250_lane reaches) less clk250's
#             mean arrival at the capture flops (what q reaches: cap_f on the falling edge, the
#             flops behind the edge mux on the rising edge), clock edges included: 1 ns by design;
#   late    = for each lane and each capture flop, (clk250q's arrival at the lane's sample flop -
#             clk250_lane's path) - (clk250's arrival at the capture flop - the q bit's path): how
#             much later than designed the sample falls against that capture, as the pins see it.
# Arrivals and path delays midway early and late (nominal under the SDC's symmetric derate).
proc rx_path {from to} {
    set t {}
    foreach side {max min} {
        set ends [find_timing_paths -from $from -to $to -path_delay $side -group_path_count 1]
        if {[llength $ends] == 0} {
            error "sta_corner: no $side path from [get_full_name $from] to [get_full_name $to]"
        }
        lappend t [[lindex $ends 0] data_arrival_time]
    }
    return [expr {([lindex $t 0] + [lindex $t 1]) / 2}]
}
set lats [::clock_arrival::latencies]
proc rx_latency {lats clk pin} {
    foreach p [get_pins -of_objects [$pin instance]] {
        if {[dict exists $lats $clk $p]} { return [lindex [dict values [dict get $lats $clk $p]] 0] }
    }
    error "sta_corner: no latency of $clk at [get_full_name [$pin instance]]"
}
proc rx_mean {values} { return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}] }
set capture {}
set sample {}
set late {}
for {set lane 0} {$lane < 16} {incr lane} {
    set port [get_ports "clk250_lane\[$lane\]"]
    set ends [get_fanout -from $port -endpoints_only -flat]
    if {[llength $ends] != 1} {
        error "sta_corner: clk250_lane\[$lane\] reaches [llength $ends] flops, not one sample flop"
    }
    set smp [lindex $ends 0]
    set lq [rx_latency $lats clk250q $smp]
    lappend sample $lq
    set dl [rx_path $port $smp]
    for {set i 0} {$i < 8} {incr i} {
        set bit [expr {8 * $lane + $i}]
        set port [get_ports "q\[$bit\]"]
        set ends [get_fanout -from $port -endpoints_only -flat]
        if {[llength $ends] < 2} { error "sta_corner: q\[$bit\] reaches [llength $ends] flops, not two" }
        foreach ff $ends {
            set lc [rx_latency $lats clk250 $ff]
            lappend capture $lc
            set dq [rx_path $port $ff]
            lappend late [list [expr {($lq - $dl) - ($lc - $dq)}] $bit [get_full_name [$ff instance]]]
        }
    }
}
set edges [expr {[[sta::find_clock clk250q] time rise] - [[sta::find_clock clk250] time rise]}]
set late [lsort -real -index 0 $late]
set f [open $out/$corner.insertion.rpt a]
puts $f "mean_capture clk250 [format %.4f [sta::time_sta_ui [rx_mean $capture]]] flops [llength $capture]"
puts $f "mean_sample clk250q [format %.4f [sta::time_sta_ui [rx_mean $sample]]] flops [llength $sample]"
puts $f "quarter [format %.4f [sta::time_sta_ui [expr {$edges + [rx_mean $sample] - [rx_mean $capture]}]]]"
lassign [lindex $late end] t bit ff
puts $f "late_max [format %.4f [sta::time_sta_ui $t]] q\[$bit\] $ff"
lassign [lindex $late 0] t bit ff
puts $f "late_min [format %.4f [sta::time_sta_ui $t]] q\[$bit\] $ff"
close $f

# Size: standard cells placed by the flow (fill and tap cells left out), their area (the
# resizer's design area, in m^2) and the core's utilisation (the same as report_design_area's).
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
puts "sta_corner $corner done"
