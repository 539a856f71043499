# rx_top (LANES = 16): timing constraints for the stock OpenROAD flow on sky130hd and for the
# flow bench's corner-by-corner timing (flow/sta_corner.tcl). Times in ns, loads in pF.
#
# Clocks: the common clock block clk_wdiv (architecture, "Blocks and budgets") makes clk250,
# clk250q and clk125 from the 1 GHz forwarded clock, each the output of a flop clocked by that
# clock, through matched output buffers: clk250 is the first stage of a 2-flop Johnson counter,
# clk250q its second stage (one 1 ns clock period later: 90 degrees of 250 MHz), clk125 the first
# stage of a 4-flop Johnson counter. They are therefore synchronous and edge-aligned up to
# clk_wdiv's output skew.

# Budget for the clock tree's insertion delay (port to register clock pin, slow corner, derated):
# the latency chain counts this as the tree's share of the latency, and the flow bench prints the
# routed tree's real figure (clock_insertion_ns) beside it. clk125's tree (about 4,300 sinks) sets
# it: the other two are lengthened to it (flow/post_cts.tcl). Balanced on the placement's
# parasitics, the worst clock pin's late arrival was 2.52 ns (mean 2.29 ns); 0.18 ns more for the
# routed wires and the chains' legalisation.
set clock_tree_budget_ns 2.7

# clk_wdiv's skew allowance between its three outputs (matched buffers behind flops on one clock).
set wdiv_skew_ns 0.05
# Cycle-to-cycle jitter of the forwarded clock as it reaches clk_wdiv (one edge of 1 GHz per
# divided edge), with margin.
set clk_jitter_ns 0.02

# Port budgets count from the registers' mean clock arrival once the tree is built ('-clock CLK'
# before it): the sign-off tool's helper.
source /opt/signoff/sdc.tcl

# ---- Clocks ----
# clk250: forwarded clock / 4.
create_clock -name clk250 -period 4.0 -waveform {0 2} [get_ports clk250]
# clk250q: the same 250 MHz one forwarded-clock period (1 ns, 90 degrees) later.
create_clock -name clk250q -period 4.0 -waveform {1 3} [get_ports clk250q]
# clk125: forwarded clock / 8, rising edges on clk250's rising edges (both Johnson counters start
# from the same reset release).
create_clock -name clk125 -period 8.0 -waveform {0 4} [get_ports clk125]

# Within one clock: jitter only. Between two of them: clk_wdiv's skew allowance on top.
set_clock_uncertainty $clk_jitter_ns [all_clocks]
foreach from {clk250 clk250q clk125} {
    foreach to {clk250 clk250q clk125} {
        if {$from ne $to} {
            set_clock_uncertainty -from [get_clocks $from] -to [get_clocks $to] \
                [expr {$wdiv_skew_ns + $clk_jitter_ns}]
        }
    }
}

# ---- Drivers and loads (before the port delays: at_mean_arrival times the tree with them) ----
# clk_wdiv's matched output buffers are strong: a buf_8's drive on each clock input.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_8 -pin X [get_ports {clk250 clk250q clk125}]
# Every other input comes from standard-cell flops or the lanes' CMOS outputs: a buf_2's drive.
set data_inputs [get_ports {q[*] clk250_lane[*] late[*] reset reg_addr[*] reg_we reg_wdata[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
# dac_code and pi_code run to the 16 analog lanes along the block's edge: 50 fF of wire and gates.
set_load 0.05 [get_ports {dac_code[*] pi_code[*]}]
# The word and status outputs go to the neighbouring digital core: 10 fF.
set_load 0.01 [get_ports {rx_word[*] rx_valid trained fail_code[*] reg_rdata[*]}]

# ---- Per-lane data and lane clock (asynchronous in phase to the common clocks) ----
# q[8*l +: 8] and clk250_lane[l] come from the lane's demux and divider. Their phase against
# clk250 is set by the PI code and the lane divider's start state, which STA does not know, so no
# clocked check can be written for them. retime_2to1 (its header, "Capture edge") samples
# clk250_lane on clk250q (smp_q) and captures q on clk250's falling edge (cap_f) or through the
# edge mux on its rising edge, as chosen by that sample; as the pins see them, the capture
# lies at least 0.35 ns after the data change on one side of each decision boundary and 1.15 ns
# before the next change on the other. What the layout adds to that is, per lane,
#   late = (clk250q's arrival at smp_q - clk250_lane's path) - (clk250's arrival at the capture
#          flop - q's path),
# the sample's shift against the capture: a late sample eats the 0.35 ns (every capture flop's
# setup time comes out of it too), an early one the 1.15 ns (less the flop's hold time). The trees'
# part is balanced after the tree is built (flow/post_cts.tcl) and printed by the flow bench
# (quarter_offset_ns, and late itself); the paths' part is bounded here by data-path-only windows
# (no clock latency, no clock edge):
#   q paths            in [q_lo, q_hi]        (set_max_delay includes the capture flop's setup time)
#   clk250_lane paths  in [lane_lo, lane_hi]  (set_min_delay takes the sample flop's hold time off)
# so that the paths' part of late lies in [q_lo - lane_hi, q_hi - lane_lo]. The q paths to the
# rising-edge capture pass the edge mux and are the long ones (about 0.8 ns at the slow corner), so
# the lane clock's path is the one lengthened to meet them (flow/post_cts.tcl pads it to about
# 1.0 ns at the slow corner) rather than the 128 q paths shortened.
#   slow: q in [0.15, 1.20], lane clock in [0.90, 1.25]: late in [-1.10, +0.30] ns
#   fast: q in [0.05, 0.45], lane clock in [0.30, 0.50]: late in [-0.45, +0.15] ns
# The fast corner's paths are about 2.8 (buffers) to 3.6 (the mux) times shorter than the slow
# corner's (first run), hence its own window. The flow bench times each corner alone with
# RX_CORNER set. The flow repairs both corners in one session, where a maximum binds at the slow
# corner and a minimum at the fast one, so it gets the slow corner's maximums and the fast
# corner's minimums.
set lane_windows {
    slow {0.15 1.20 0.90 1.25}
    fast {0.05 0.45 0.30 0.50}
    flow {0.05 1.20 0.30 1.25}
}
set lane_corner flow
if {[info exists ::env(RX_CORNER)] && [dict exists $lane_windows $::env(RX_CORNER)]} {
    set lane_corner $::env(RX_CORNER)
}
lassign [dict get $lane_windows $lane_corner] q_lo q_hi lane_lo lane_hi
set q_inputs [get_ports {q[*]}]
set lane_clocks [get_ports {clk250_lane[*]}]
set lane_inputs [get_ports {q[*] clk250_lane[*]}]
# The input delay only gives the paths a start; the windows below replace their clocked checks.
set_input_delay 0 -clock clk250 $lane_inputs
# Data path only (no clock latency, no clock edge), at each corner.
set_max_delay $q_hi -ignore_clock_latency -from $q_inputs
set_min_delay $q_lo -ignore_clock_latency -from $q_inputs
set_max_delay $lane_hi -ignore_clock_latency -from $lane_clocks
set_min_delay $lane_lo -ignore_clock_latency -from $lane_clocks

# The quarter-period sample flop (smp_q, on clk250q) leaves reset when clk250's release chain
# (r250) does, one clk250q edge 1 ns after clk250's: its D is asynchronous anyway and the two
# flops on clk250 after it resolve whatever its first sample is, so its release needs no
# recovery or removal check against clk250q, only a bound: data path only, one clk250 period.
set smp_reset [get_pins {g_lane*.u_rt.smp_q*/RESET_B}]
set_max_delay 4.0 -ignore_clock_latency -to $smp_reset
set_false_path -hold -to $smp_reset

# ---- Asynchronous inputs ----
# late[l]: the lane's DLL phase detector, a level that moves slowly; dll_ctrl passes it through
# two flops on clk125 (its first flop is the synchroniser's input). The bound keeps the wire short
# against the DLL's loop delay budget (dll_ctrl header: two flops, 16 ns, of about 50 ns).
set_input_delay 0 -clock clk125 [get_ports {late[*]}]
# Data path only, one clk250 period; no hold check on an asynchronous level.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {late[*]}]
set_false_path -hold -from [get_ports {late[*]}]

# reset: asynchronous, active high, into the asynchronous set of the two-flop release chain of
# each domain (r125 on clk125, r250 on clk250); the chains release it on their own clocks, and
# those releases are timed as recovery and removal in each domain.
set_input_delay 0 -clock clk125 [get_ports reset]
# Data path only: the assertion reaches both chains within one clk250 period.
set_max_delay 4.0 -ignore_clock_latency -from [get_ports reset]
set_false_path -hold -from [get_ports reset]

# ---- Register port and outputs, on clk125 (word clock, 8 ns) ----
set word_clock [at_mean_arrival clk125]
# reg_addr, reg_we, reg_wdata: from the host's registers on the same word clock. The host's
# clock-to-output and wiring take at most half the word period, and at least 0.3 ns (its fastest
# flop's clock-to-output).
set reg_inputs [get_ports {reg_addr[*] reg_we reg_wdata[*]}]
set_input_delay {*}$word_clock -max 4.0 $reg_inputs
set_input_delay {*}$word_clock -min 0.3 $reg_inputs
# rx_word, rx_valid, trained, fail_code, reg_rdata: into the core's registers on the word clock,
# whose wiring and setup take at most half the word period; its hold needs nothing extra.
set core_outputs [get_ports {rx_word[*] rx_valid trained fail_code[*] reg_rdata[*]}]
set_output_delay {*}$word_clock -max 4.0 $core_outputs
set_output_delay {*}$word_clock -min 0.0 $core_outputs
# dac_code, pi_code: to the analog lanes, whose code inputs take a new code only in their quiet
# window, which opens half a word period after the word clock's edge: the code must have settled
# at the lane by then (half the period for the wire and the lane's decoder). Any change after the
# edge is a legal start of the next window, so no minimum.
set code_outputs [get_ports {dac_code[*] pi_code[*]}]
set_output_delay {*}$word_clock -max 4.0 $code_outputs
set_output_delay {*}$word_clock -min 0.0 $code_outputs

# ---- Derate: 5 % on cell and net delays, early and late, at every corner ----
set_timing_derate -early 0.95
set_timing_derate -late 1.05
