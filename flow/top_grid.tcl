# rx_top's lane grid, shared by its floorplan (flow/top_macros.tcl) and its ports (flow/top_io.tcl):
# the lanes in two rows of `cols` (seventeen: nine below, eight above) spread over the core as the
# floorplan snapped it, lane 0 at the left of the bottom row, each row `band` from the core's edge
# (standard-cell rows for the repair mux between a lane's word pins and rx_top's word ports). Returns
# a dict of um: width, height (a lane), x0 y0 x1 y1 (the core), band and pitch (lane to lane in a row).
proc rx_lane_grid {block master cols} {
    set dbu [$block getDbUnitsPerMicron]
    set core [$block getCoreArea]
    set grid [dict create \
        width  [expr {double([$master getWidth]) / $dbu}] \
        height [expr {double([$master getHeight]) / $dbu}] \
        x0 [expr {double([$core xMin]) / $dbu}] y0 [expr {double([$core yMin]) / $dbu}] \
        x1 [expr {double([$core xMax]) / $dbu}] y1 [expr {double([$core yMax]) / $dbu}]]
    dict with grid {}
    dict set grid pitch [expr {($x1 - $x0 - $width) / ($cols - 1)}]
    dict set grid band 40.0
    return $grid
}

# the column of lane l: the bottom row left to right, the top row back from the right, so that lane
# l + 1, which the repair mux maps into position l, is lane l's neighbour (lanes 8 and 9 face each
# other across the channel)
proc rx_lane_col {l cols} {
    return [expr {$l < $cols ? $l : 2 * $cols - 1 - $l}]
}
