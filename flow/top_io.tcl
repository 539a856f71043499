# rx_top's ports (stock flow, IO_CONSTRAINTS): each lane's own on the die's edge beside the lane's
# outer edge (lanes 0..8 at the bottom, 9..16 at the top, as flow/top_macros.tcl places them; output
# position i's words, which the repair mux takes from lane i or i + 1, beside lane i), the
# three clocks at the middle of the bottom edge, in the gap between lanes 3 and 4 (clk_wdiv beside
# the forwarded clock's lane, amid the data lanes), reset and the register port on the left and
# right edges at the channel. Left to the pin placer, the ports were spread round the die and global
# routing overflowed where their wires crossed the lanes (GRT-0116, build/flow-top-attempt1..3).
# With the clocks on the left edge, 950 um of unbuffered port wire ran to each tree's root in the
# middle of the channel: the trees reached the lanes' pins 1.82 (clk250), 1.80 (clk250q) and
# 2.18 ns (clk125) after the ports at the slow corner; from the gap 1.42, 1.44 and 1.74 ns (the
# stock tree builder rerun on attempt 5's placement with the ports moved, placement parasitics,
# build/flow-top-ctstrial).
source $::env(RX_FLOW)/top_grid.tcl
set n 17
set cols [expr {($n + 1) / 2}]
set grid [rx_lane_grid [ord::get_db_block] [[ord::get_db] findMaster rx_lane] $cols]
dict with grid {}
proc rx_bits {bus first count} {
    set names {}
    for {set i $first} {$i < $first + $count} {incr i} { lappend names "$bus\[$i\]" }
    return $names
}
for {set l 0} {$l < $n} {incr l} {
    set left [expr {$x0 + [rx_lane_col $l $cols] * $pitch}]
    set edge [expr {$l < $cols ? "bottom" : "top"}]
    set names [concat [rx_bits q [expr {8 * $l}] 8] [rx_bits clk250_lane $l 1] [rx_bits late $l 1] \
                   [rx_bits dac_code [expr {7 * $l}] 7] [rx_bits pi_code [expr {6 * $l}] 6]]
    if {$l < 16} {
        set names [concat $names [rx_bits rx_word [expr {16 * $l}] 16] [rx_bits rx_valid $l 1]]
    }
    set_io_pin_constraint -region [format "%s:%.2f-%.2f" $edge $left [expr {$left + $width}]] \
        -pin_names $names
}
# the channel lies between the rows, a band and a lane's height from either edge of the core
set channel [format "%.2f-%.2f" [expr {$y0 + $band + $height}] [expr {$y1 - $band - $height}]]
set gap [format "%.2f-%.2f" [expr {$x0 + 3 * $pitch + $width + 5}] [expr {$x0 + 4 * $pitch - 5}]]
set_io_pin_constraint -region bottom:$gap -pin_names {clk250 clk250q clk125}
set_io_pin_constraint -region left:$channel -pin_names [concat reset \
    [rx_bits reg_addr 0 8] reg_we [rx_bits reg_wdata 0 16]]
set_io_pin_constraint -region right:$channel -pin_names [concat trained [rx_bits fail_code 0 4] \
    [rx_bits reg_rdata 0 16]]
