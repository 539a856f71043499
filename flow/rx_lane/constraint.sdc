# rx_lane timed alone, from the shared budgets (flow/constraint.sdc).
source $::env(RX_FLOW)/constraint.sdc

rx_clocks {clk250 clk250q clk125} $clk_jitter_ns [expr {$wdiv_skew_ns + $top_skew_ns}]

# ---- Drivers and loads (before the port delays: at_mean_arrival times the tree with them) ----
# Data inputs come from rx_ctrl's flops over rx_top's repeated wires, from the partner lane's flops
# (pair setting), or from the analog lane's CMOS outputs: a buf_2's drive.
set data_inputs [get_ports {q[*] clk250_lane late reset lane_id[*] pair step[*] tsel[*] freeze manual
                            cnt_clr man_dac[*] man_pi[*] rd_lane[*] rd_addr[*] p_valid p_dll[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load $code_load_pf [get_ports {dac_code[*] pi_code[*]}]
set_load $core_load_pf [get_ports {rx_word[*] rx_valid sts[*] rd_data[*] dll_st[*]}]

# ---- Lane data (flow/constraint.sdc, "The lane's own pins") ----
# Each corner is timed alone with RX_CORNER set. The flow repairs both corners in one session,
# where a maximum binds at the slow corner and a minimum at the fast one, so it gets the slow
# corner's maximums and the fast corner's minimums.
set corner flow
if {[info exists ::env(RX_CORNER)] && [dict exists $lane_windows $::env(RX_CORNER)]} {
    set corner $::env(RX_CORNER)
}
if {$corner eq "flow"} {
    lassign [dict get $lane_windows fast] q_lo - lane_lo -
    lassign [dict get $lane_windows slow] - q_hi - lane_hi
} else {
    lassign [dict get $lane_windows $corner] q_lo q_hi lane_lo lane_hi
}
# The input delay only gives the paths a start; the windows replace their clocked checks.
set_input_delay 0 -clock clk250 [get_ports {q[*] clk250_lane}]
set_max_delay $q_hi -ignore_clock_latency -from [get_ports {q[*]}]
set_min_delay $q_lo -ignore_clock_latency -from [get_ports {q[*]}]
set_max_delay $lane_hi -ignore_clock_latency -from [get_ports clk250_lane]
set_min_delay $lane_lo -ignore_clock_latency -from [get_ports clk250_lane]

# The quarter-period sample flop (smp_q, on clk250q) leaves reset when clk250's release chain
# (r250) does, one clk250q edge 1 ns after clk250's: its D is asynchronous anyway and the two
# flops on clk250 after it resolve whatever its first sample is, so its release needs no recovery
# or removal check against clk250q, only a bound: data path only, one clk250 period.
set smp_reset [get_pins -hierarchical {*smp_q*/RESET_B}]
set_max_delay 4.0 -ignore_clock_latency -to $smp_reset
set_false_path -hold -to $smp_reset

# ---- Asynchronous inputs ----
# late: an asynchronous level into dll_ctrl's synchroniser; data path only, no hold check.
set_input_delay 0 -clock clk125 [get_ports late]
set_max_delay [expr {$late_ns - $lane_wire_ns}] -ignore_clock_latency -from [get_ports late]
set_false_path -hold -from [get_ports late]
# reset: asynchronous, active high, into the asynchronous set of the two-flop release chain of each
# domain; the chains release it on their own clocks (recovery and removal timed there).
set_input_delay 0 -clock clk125 [get_ports reset]
set_max_delay [expr {$reset_ns - $reset_wire_ns}] -ignore_clock_latency -from [get_ports reset]
set_false_path -hold -from [get_ports reset]
# lane_id and pair are tied at rx_top and never change: no path from them is timed.
set_false_path -from [get_ports {lane_id[*] pair}]

# ---- The bus from and to rx_ctrl, and the outputs, on clk125 ----
set word_clock [at_mean_arrival clk125]
set ctrl_inputs [get_ports {step[*] tsel[*] freeze manual cnt_clr man_dac[*] man_pi[*]
                            rd_lane[*] rd_addr[*]}]
set_input_delay {*}$word_clock -max [expr {$ctrl_out_ns + $bus_wire_ns + $top_skew_ns}] $ctrl_inputs
set_input_delay {*}$word_clock -min [expr {$bus_out_min_ns - $top_skew_ns}] $ctrl_inputs
set status_outputs [get_ports {sts[*] rd_data[*] dll_st[*]}]
set_output_delay {*}$word_clock -max [expr {8.0 - $lane_out_ns + $top_skew_ns}] $status_outputs
set_output_delay {*}$word_clock -min [expr {-$top_skew_ns}] $status_outputs
# The partner lane's flags (pair setting: its rx_valid and DLL flags), from its flops as the status
# outputs leave them, over rx_top's wire between neighbours.
set partner_inputs [get_ports {p_valid p_dll[*]}]
set_input_delay {*}$word_clock -max [expr {$lane_out_ns + $bus_wire_ns + $top_skew_ns}] $partner_inputs
set_input_delay {*}$word_clock -min [expr {$bus_out_min_ns - $top_skew_ns}] $partner_inputs
# codes to the analog lane beside the block: any change after the edge is a legal start of the
# next quiet window, so no minimum
set_output_delay {*}$word_clock -max $code_out_ns [get_ports {dac_code[*] pi_code[*]}]
set_output_delay {*}$word_clock -min 0.0 [get_ports {dac_code[*] pi_code[*]}]
set_output_delay {*}$word_clock -max [expr {$core_out_ns + $lane_wire_ns}] [get_ports {rx_word[*] rx_valid}]
set_output_delay {*}$word_clock -min 0.0 [get_ports {rx_word[*] rx_valid}]

rx_derate
