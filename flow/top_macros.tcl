# rx_top's floorplan (stock flow, MACRO_PLACEMENT_TCL): the seventeen lanes (16 and the spare) in two
# rows facing a channel, lanes 0..8 below it left to right and 9..16 above it mirrored, right to left
# (flow/top_grid.tcl), so that every lane's analog side
# (q, clk250_lane, late and the codes, its bottom edge: flow/rx_lane/io.tcl) lies on the die's edge
# and its clocks, reset and bus face the channel, where rx_ctrl, the read bus's OR and the three
# trees are placed.
set block [ord::get_db_block]
set lanes {}
foreach inst [$block getInsts] {
    if {![[$inst getMaster] isBlock]} continue
    # the name as synthesis wrote it, brackets escaped: g_lane\[0\].u_lane
    if {![regexp {g_lane\\?\[(\d+)\\?\]} [$inst getName] -> l]} {
        error "top_macros: macro [$inst getName] is not a lane"
    }
    dict set lanes $l $inst
}
set n [dict size $lanes]
if {$n != 17} { error "top_macros: $n lanes, not 17" }
set cols [expr {($n + 1) / 2}]

source $::env(RX_FLOW)/top_grid.tcl
set grid [rx_lane_grid $block [[dict get $lanes 0] getMaster] $cols]
dict with grid {}
# each lane on the placement grid (site 0.46 x 2.72 um)
for {set l 0} {$l < $n} {incr l} {
    set x [expr {$x0 + [rx_lane_col $l $cols] * $pitch}]
    if {$l < $cols} {
        set y [expr {$y0 + $band}]
        set orient R0
    } else {
        set y [expr {$y1 - $band - $height}]
        set orient MX
    }
    set x [expr {$x0 + floor(($x - $x0) / 0.46) * 0.46}]
    set y [expr {$y0 + floor(($y - $y0) / 2.72) * 2.72}]
    place_macro -macro_name [[dict get $lanes $l] getName] -location [list $x $y] -orientation $orient
}
puts [format "top_macros: %d lanes of %.2f x %.2f um, pitch %.2f um" $n $width $height $pitch]
