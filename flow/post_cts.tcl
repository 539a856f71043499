# After clock tree synthesis (stock flow, POST_CTS_TCL): balance the three common trees by hand,
# read the SDC again with the tree built (port budgets move to the registers' mean clock arrival,
# at_mean_arrival), then repair setup and hold (SKIP_CTS_REPAIR_TIMING = 1 keeps the flow's own
# repair from running on the old budgets) and legalise the new cells.
#
# Why balance: clk250, clk250q and clk125 leave clk_wdiv edge-aligned (clk250q one 1 ns quarter
# period after clk250), but the tree builder builds each clock alone, so each tree's insertion delay
# follows its sink count: 16 sinks on clk250q, about 820 on clk250, about 4,300 on clk125. On the
# first run the trees' mean arrivals at the slow corner were 0.54, 1.49 and 2.54 ns: retime_2to1's
# quarter-period sample of clk250_lane (on clk250q) then landed 1 ns early against clk250's capture
# edges, and every clk250 -> clk125 path needed a nanosecond of hold buffers. The longest tree
# (clk125, set by its sink count) cannot be made shorter by the builder's settings (cluster size
# and diameter, buffer distance, root cell: 2.28 ns at best), so the two shorter trees are
# lengthened to it: a chain of clock buffers between each short clock's port and its tree's root,
# sized stage by stage until its mean arrival at the slow corner matches the target's.
#   clk250  -> clk125's mean arrival over all its registers;
#   clk250q -> clk250's mean arrival at the retime's capture flops (those q reaches), plus nothing: the
#              1 ns quarter period is in the clocks' waveforms, so equal tree delays keep it.
# The chain's cells are clock buffers like the tree's, so the chain scales with the corner as the
# tree does; the fast corner's balance is checked by the flow bench, not set here.

set ::clock_tree_built 1
source $::env(RX_SDC)
estimate_parasitics -placement

namespace eval ::rx_balance {
    variable corner slow

    # A netlist edit (insert_buffer, replace_cell, the repair) that the parasitics estimator
    # refuses with EST-0104 ("inconsistent parasitics state": nets left invalid by an earlier edit
    # while its incremental mode was off) is retried once after a fresh estimate. The refusal comes
    # before the edit, so the retry does it once. Met twice on this block in the flow's CTS step,
    # never in the same script run alone on the same database.
    proc edit {args} {
        if {[catch {uplevel 1 $args} result opts]} {
            if {![string match "*EST-0104*" $result]} { return -options $opts $result }
            puts "rx_balance: [lindex $args 0] refused ($result); parasitics estimated again, edit retried"
            estimate_parasitics -placement
            return [uplevel 1 $args]
        }
        return $result
    }

    # Stages used to build a chain: clkbuf_16 for the bulk (about 0.2 ns each at the slow corner
    # driving the next stage), smaller clock buffers for the last stage's trim.
    variable bulk sky130_fd_sc_hd__clkbuf_16
    variable trim {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8}
    variable log {}
    variable chain {}

    # Mean clock arrival (midway early and late, as the sign-off helper takes it) at the slow
    # corner of clock clk's registers, or of those among them named in the list only.
    proc mean {clk {only {}}} {
        variable corner
        set keep {}
        foreach name $only { dict set keep $name 1 }
        set lats [::clock_arrival::latencies]
        set sum 0.0
        set n 0
        dict for {pin corners} [dict get $lats $clk] {
            if {$only ne {} && ![dict exists $keep [get_full_name [$pin instance]]]} continue
            set sum [expr {$sum + [dict get $corners $corner]}]
            incr n
        }
        if {$n == 0} { error "rx_balance: no register of $clk among [llength $only] named" }
        return [expr {$sum / $n}]
    }

    # The registers that the ports matching pattern reach through logic alone: for q[*], the
    # retime's capture flops (the falling-edge cap_f and the rising-edge flops behind the edge mux).
    proc reached {pattern} {
        set names {}
        foreach pin [get_fanout -from [get_ports $pattern] -endpoints_only -flat] {
            lappend names [get_full_name [$pin instance]]
        }
        return [lsort -unique $names]
    }

    # The net from clk's port to its tree: the chain's stages go in here, each new one right
    # after the port, at the first load's place (the previous stage or the tree's root).
    proc port_net {clk} {
        set net [[[ord::get_db_block] findBTerm $clk] getNet]
        if {$net eq "NULL"} { error "rx_balance: port $clk has no net" }
        return $net
    }

    proc first_load {clk} {
        foreach iterm [[port_net $clk] getITerms] {
            if {[$iterm isInputSignal] || [$iterm getIoType] eq "INPUT"} { return [$iterm getInst] }
        }
        error "rx_balance: $clk's port drives no cell"
    }

    variable count 0
    proc add_stage {clk cell root} {
        variable count
        # at the tree's root, each stage 4 um further left, so that legalisation moves them little
        set loc [$root getLocation]
        set dbu [[ord::get_db_block] getDbUnitsPerMicron]
        set x [expr {double([lindex $loc 0]) / $dbu - 4.0 * ([incr count] % 12)}]
        set y [expr {double([lindex $loc 1]) / $dbu}]
        set name rx_bal_${clk}_$count
        # insert_buffer makes the name unique with a suffix: return the name it gave
        set inst [edit insert_buffer -net [[port_net $clk] getName] -buffer_cell $cell \
                      -location [list $x $y] -buffer_name $name -net_name ${name}_net]
        return [get_full_name $inst]
    }

    # One register clock pin of clk: the chain delays every sink of the tree alike, so the mean
    # moves as this pin's arrival does.
    proc probe {clk} {
        dict for {pin corners} [dict get [::clock_arrival::latencies] $clk] {
            if {[::clock_arrival::active_edge [lindex [$pin vertices] 0]] eq "rise"} { return $pin }
        }
        error "rx_balance: no rising-edge register on $clk"
    }

    # Arrival (midway early and late, slow corner) of clk's active edge at the probe pin.
    proc probe_arrival {clk pin} {
        variable corner
        # bring arrivals up to date after the netlist's change
        sta::worst_slack_cmd max
        set vertex [lindex [$pin vertices] 0]
        set found [::clock_arrival::at_vertex $vertex [::clock_arrival::active_edge $vertex]]
        return [dict get $found $clk $corner]
    }

    proc settle {} {
        estimate_parasitics -placement
    }

    # Lengthen clk's tree until the mean arrival at its registers (those named in only, if any) reaches target
    # (seconds). Whole clkbuf_16 stages while one more fits (a stage adds about 0.2 ns at the slow
    # corner; the first, which takes the port's wire, more), counted from the first two stages'
    # delays and checked on the probe; then the last stage's cell that leaves the least error (a
    # smaller clock buffer adds up to a stage's delay more), measured on every register, or one more
    # whole stage. With early, the least error that is not late. Stages are only added or resized,
    # never removed.
    proc balance {clk only target {early 0}} {
        variable bulk
        variable trim
        variable log
        variable chain
        settle
        set root [first_load $clk]
        set start [mean $clk $only]
        set pin [probe $clk]
        set r0 [probe_arrival $clk $pin]
        set stages {}
        # the first two stages, one at a time
        set at $start
        set step 0.0
        foreach k {1 2} {
            set before $at
            lappend stages [add_stage $clk $bulk $root]
            settle
            set at [expr {$start + [probe_arrival $clk $pin] - $r0}]
            set step [expr {$at - $before}]
            if {$at > $target} {
                error [format "rx_balance: %s is %.3f ns past its target after %d stages of %s" \
                           $clk [expr {($at - $target) * 1e9}] $k $bulk]
            }
        }
        if {$step <= 0} { error "rx_balance: a stage of $bulk adds no delay to $clk" }
        # then all the whole stages that fit but one, at once, and the last ones one at a time
        set more [expr {int(($target - $at) / $step) - 1}]
        while {1} {
            if {$more > 0} {
                for {set k 0} {$k < $more} {incr k} { lappend stages [add_stage $clk $bulk $root] }
                settle
                set at [expr {$start + [probe_arrival $clk $pin] - $r0}]
            }
            if {$at + $step > $target} break
            set more 1
            if {[llength $stages] > 40} { error "rx_balance: $clk needs more than 40 stages" }
        }
        set now [mean $clk $only]
        # candidates {cell t}: the last stage's cell, measured on every register; "more" is one
        # more whole stage, estimated
        set last [lindex $stages end]
        set cands [list [list $bulk $now] [list more [expr {$now + $step}]]]
        foreach cell $trim {
            edit replace_cell $last $cell
            settle
            lappend cands [list $cell [mean $clk $only]]
        }
        set best {}
        foreach c $cands {
            lassign $c cell t
            if {$early && $t > $target} continue
            if {$best eq {} || abs($t - $target) < abs([lindex $best 1] - $target)} { set best $c }
        }
        lassign $best cell t
        if {$cell eq "more"} {
            edit replace_cell $last $bulk
            lappend stages [add_stage $clk $bulk $root]
        } else {
            edit replace_cell $last $cell
        }
        settle
        set t [mean $clk $only]
        dict set chain $clk $stages
        set line [format "rx_balance %s: mean %.3f -> %.3f ns at the slow corner, target %.3f ns, %d stages, last %s" \
                      $clk [expr {$start * 1e9}] [expr {$t * 1e9}] [expr {$target * 1e9}] \
                      [llength $stages] $cell]
        set cands [lmap c $cands {format "%s %.3f" [lindex $c 0] [expr {[lindex $c 1] * 1e9}]}]
        puts "$line (candidates: [join $cands {, }])"
        lappend log $line
    }
}

# clk250 to clk125's mean, then clk250q to clk250's capture flops, never later: at either decision
# boundary a late sample eats the retime's 0.35 ns clearance, an early one only the 1.15 ns on the
# other side (retime_2to1's header, "Capture edge"; flow/constraint.sdc, "Per-lane data").
set rx_target [::rx_balance::mean clk125]
::rx_balance::balance clk250 {} $rx_target
set rx_target [::rx_balance::mean clk250 [::rx_balance::reached {q[*]}]]
::rx_balance::balance clk250q {} $rx_target 1
foreach clk {clk250 clk250q clk125} {
    puts [format "rx_balance %s: mean arrival %.3f ns at the slow corner" $clk \
              [expr {[::rx_balance::mean $clk] * 1e9}]]
}

# ---- The lane clocks' paths ----
# retime_2to1's sample of clk250_lane (smp_q) and its captures of q must see the lane's pins through
# paths of about equal delay (flow/constraint.sdc, "Per-lane data": the windows). The q paths to the
# rising-edge capture pass the edge mux (about 0.8 ns at the slow corner on the first run, against
# 0.35 ns for clk250_lane's input buffer alone), so each lane clock's path is lengthened here to
# lane_pad_ns at the slow corner: delay buffers at the sample flop's input, the same kinds of cell
# as the paths it is matched to, so that it follows them over the corners (about 2.8 times shorter
# at the fast corner, where the window asks 0.30 to 0.50 ns).
namespace eval ::rx_balance {
    variable lane_pad_ns 1.0
    # nominal (midway early and late) delay at the slow corner from port to pin
    proc path_delay {port pin} {
        set t {}
        foreach side {max min} {
            set ends [find_timing_paths -from $port -to $pin -path_delay $side -corner slow \
                          -group_path_count 1]
            if {[llength $ends] == 0} { error "rx_balance: no $side path from [get_full_name $port]" }
            lappend t [[lindex $ends 0] data_arrival_time]
        }
        return [expr {([lindex $t 0] + [lindex $t 1]) / 2}]
    }

    proc pad_lanes {} {
        variable lane_pad_ns
        variable log
        set target [expr {$lane_pad_ns * 1e-9}]
        set dbu [[ord::get_db_block] getDbUnitsPerMicron]
        # the sample flop's D pin of each lane clock
        set smp {}
        foreach port [get_ports {clk250_lane[*]}] {
            set ends [get_fanout -from $port -endpoints_only -flat]
            if {[llength $ends] != 1} {
                error "rx_balance: [get_full_name $port] reaches [llength $ends] flops, not one"
            }
            dict set smp [get_full_name $port] [list $port [lindex $ends 0] 0]
        }
        for {set round 1} {$round <= 8} {incr round} {
            settle
            set added 0
            dict for {name entry} $smp {
                lassign $entry port pin n
                set short [expr {$target - [path_delay $port $pin]}]
                # a delay buffer (about 0.3 ns at the slow corner) while that much is missing, a
                # plain one (about 0.15 ns) for the last part
                if {$short > 0.25e-9} {
                    set cell sky130_fd_sc_hd__clkdlybuf4s15_1
                } elseif {$short > 0.08e-9} {
                    set cell sky130_fd_sc_hd__buf_1
                } else {
                    continue
                }
                set loc [[sta::sta_to_db_inst [$pin instance]] getLocation]
                set x [expr {double([lindex $loc 0]) / $dbu}]
                set y [expr {double([lindex $loc 1]) / $dbu}]
                edit insert_buffer -net [get_nets -of_objects $pin] -load_pins [list $pin] \
                    -buffer_cell $cell -location [list $x $y] -buffer_name rx_pad_lane
                dict set smp $name [list $port $pin [incr n]]
                incr added
            }
            if {$added == 0} break
        }
        settle
        set delays {}
        set stages 0
        dict for {name entry} $smp {
            lassign $entry port pin n
            lappend delays [expr {[path_delay $port $pin] * 1e9}]
            incr stages $n
        }
        set line [format "rx_balance lane clocks: path %.3f .. %.3f ns at the slow corner (target %.3f ns), %d buffers" \
                      [tcl::mathfunc::min {*}$delays] [tcl::mathfunc::max {*}$delays] $lane_pad_ns $stages]
        puts $line
        lappend log $line
    }
}
::rx_balance::pad_lanes

# The chains' cells are placed on their loads; legalise them, then read the SDC again (the port
# budgets follow the balanced trees' mean arrivals) and repair.
detailed_placement
source $::env(RX_SDC)
estimate_parasitics -placement
::rx_balance::edit repair_timing_helper
detailed_placement
check_placement -verbose
