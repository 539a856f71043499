# pi_ring layout: the 64-unit res_high_po ring, its four isolation buffers and their loads.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pi_ring.tcl
#
# run from the project's root (make layout); writes build/layout/pi_ring.gds (never committed).
# Devices are the kit's own Magic generators (sky130::*); this script places them and draws the wires.
# Schematic: spice/pi_ring.spice (sizes and ports as there). All lengths in um, on the 5 nm grid.
#
# Floorplan (y = 0 is the block's mirror axis), about 121 x 51 um:
#
#     pins n1..n32 --------------------------------------------------------- top edge
#     row A   n32 <- n16     units R31 .. R16, a dummy at each end
#     row B   n0  -> n16     units R0  .. R15
#     channel: buffers 3, 2, 0, 1 (left to right), vdd rails, vbn and vss lines
#     row C   n32 -> n48     units R32 .. R47
#     row D   n0  <- n48     units R63 .. R48
#     pins n33..n63, n0 ---------------------------------------------------- bottom edge
#
# Two straight rows of 32 cannot put n(i) across from n(i+32) and also close the ring with short
# links (the second half would have to start where the first ends), so the ring is folded into four
# rows of 16, as the reference on resistor rings folds its ring (section V, "Design example"):
# rows C and D are the mirror images of B and A about y = 0, so every node n(i) and its complement
# n(i+32) have mirror-image units, heads, wires and pins. Each differential pair n(i) - n(i+32) that
# the mux reads is common-centroid about the axis, and a gradient in y moves both halves alike.
# Rows end next to their neighbours in the ring: n16 (B-A) and n48 (C-D) close at the right over
# one row pitch; n32 (A-C) and n0 (D-B) cross the channel at the left.
# Within a row the units stand upright and alternate: unit k runs from its bottom head to its top
# head or back, so neighbouring units share a node through a short met1 bridge between their heads
# (odd nodes on one edge of the row, even nodes on the other). A dummy unit, both heads tied to the
# row's guard ring (vss), ends each row so that every active unit has a unit beside it.
# The reference places its isolation buffers around the ring; here they sit in the channel between
# the two halves, where buffer k is midway between its taps n(8k+8) (B or A) and n(8k+40) (C or D):
# its two output routes are mirror images (equal length and load), and its pair, loads and cross
# pair are mirrored the same way.
# Every node is brought out to the block's top (n1..n32) or bottom (n33..n63, n0) edge, where the
# mux's level-1 rows can reach it: rows A and D on met3, B and C on met4, the end links on met2.
# The inputs t0p..t3n have their pins on met4 pads over each buffer's loads, for the delay line's
# taps to land on from above (no input wire inside the block); vbn, vss and vdd at the left edge.

set out build/layout
file mkdir $out
drc off
snap internal

# ---------------------------------------------------------------- helpers (um, 5 nm grid)
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc at {x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um \
               [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
}
proc rect {layer x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; paint $layer }
# a wire of width w from (x1,y1) to (x2,y2), horizontal or vertical
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} { rect $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]
    } else { rect $layer [expr {$x1 - $h}] [expr {min($y1,$y2) - $h}] [expr {$x1 + $h}] [expr {max($y1,$y2) + $h}] }
}
# contacts centred at (x,y), cut area w x h (Magic fills it with as many cuts as fit)
proc via1 {x y {w 0.26} {h 0.26}} { at [expr {$x-$w/2}] [expr {$y-$h/2}] [expr {$x+$w/2}] [expr {$y+$h/2}]; sky130::via1_draw }
proc via2 {x y {w 0.28} {h 0.28}} { at [expr {$x-$w/2}] [expr {$y-$h/2}] [expr {$x+$w/2}] [expr {$y+$h/2}]; sky130::via2_draw }
proc mcon {x y {w 0.17} {h 0.17}} { at [expr {$x-$w/2}] [expr {$y-$h/2}] [expr {$x+$w/2}] [expr {$y+$h/2}]; sky130::mcon_draw }
# place a generated cell with its origin at (x,y)
proc place {cell x y {orient 0}} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $cell $orient child 0 0
}
# a port label on metal, index in the schematic's port order
set ports {t0p t0n t1p t1n t2p t2n t3p t3n}
for {set i 0} {$i < 64} {incr i} { lappend ports n$i }
lappend ports vbn vdd vss
proc pin {name layer x y} {
    global ports
    at $x $y $x $y
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

# ---------------------------------------------------------------- devices (the kit's generators)
# Ring unit: res_high_po 5.73 x 0.51, the schematic's unit (~102 ohm, heads ~60 %). L = 0.51 is the
# shortest the kit's rules allow: Magic draws a body 0.16 shorter than L, and its P+ poly.1a rule
# wants the body 0.35 both ways. One generated row holds 16 units and a dummy at each end in one
# guard ring; units 6.21 apart (0.48 space, the generator's).
set UNIT [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
              w 5.73 l 0.51 nx 18 m 1 guard 1]
# CM load: res_high_po 1.41 x 9.6 (~2.5 kohm, schematic's XRp/XRq), laid flat in the channel
set LOAD [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
              w 1.41 l 9.6 nx 1 m 1 guard 1]
# tail: W=2 L=0.5 x4 (4 vbn units, 200 uA) as one device of 4 fingers of W=2; gate contacted on top
set TAIL [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
              w 2 l 0.5 nf 4 m 1 guard 1 topc 1 botc 0]
# cross-pair tail: W=2 L=0.5, one vbn unit (50 uA)
set XTAIL [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
              w 2 l 0.5 nf 1 m 1 guard 1 topc 1 botc 0]
# input pair half: W=8 L=0.5 as 2 fingers of W=4 (4 um2 a side for matching), gate on the far side
set PAIR [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
              w 4 l 0.5 nf 2 m 1 guard 1 topc 1 botc 0]
# cross-coupled half: W=4 L=0.35, gate on the side toward the axis
set CROSS [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
              w 4 l 0.35 nf 1 m 1 guard 1 topc 0 botc 1]

cellname create pi_ring
load pi_ring
box values 0 0 0 0

# ---------------------------------------------------------------- ring rows
set PITCH 6.21                  ;# unit pitch: 5.73 wide + 0.48 space (the generator's)
set YB 15.4                     ;# row B centre; C at -YB
set YA 21.9                     ;# row A centre (6.5 above B: guard rings 0.54 apart); D at -YA
set YT 25.2                     ;# pin edge (above A's guard ring); -YT at the bottom
set HEAD 1.255                  ;# a head's centre, from the row's centre (heads 0.23-2.275 on met1)
set RING 2.895                  ;# a row's guard ring (li), from the row's centre
set YM 4.83                     ;# pair / cross-pair row centre (mirror at -YM): rings 0.4 apart
set YR 9.3                      ;# load resistor row centre in the channel (mirror at -YR)
proc xs {s} { global PITCH; return [expr {$s * $PITCH}] }           ;# slot s centre (0, 17 dummies)
proc xg {p} { global PITCH; return [expr {($p + 0.5) * $PITCH}] }   ;# gap between slots p, p+1

foreach y [list $YA $YB [expr {-$YB}] [expr {-$YA}]] { place $UNIT [xs 8.5] $y }

# bridges: node p of a row (p = 0..16 along the row) joins the heads of slots p and p+1.
# side +1: the node's heads are on the row's top edge; -1: bottom edge.
proc bridge {yrow p side} {
    set y1 [expr {$yrow + $side * 0.23}]
    set y2 [expr {$yrow + $side * 2.275}]
    rect metal1 [expr {[xs $p] + 2.8}] $y1 [expr {[xs [expr {$p+1}]] - 2.8}] $y2
}
# rows A and B: even nodes on the bottom edge; rows C and D: even nodes on the top edge
foreach {yrow even} [list $YA -1 $YB -1 [expr {-$YB}] 1 [expr {-$YA}] 1] {
    for {set p 1} {$p <= 15} {incr p} {
        bridge $yrow $p [expr {$p % 2 == 0 ? $even : -$even}]
    }
    # dummies (slots 0 and 17): both heads on li to the guard ring beside them (vss)
    foreach {s x1 x2} [list 0 [expr {[xs 0] - 3.40}] [expr {[xs 0] - 2.80}] \
                           17 [expr {[xs 17] + 2.80}] [expr {[xs 17] + 3.40}]] {
        rect locali $x1 [expr {$yrow + 0.175}] $x2 [expr {$yrow + 2.335}]
        rect locali $x1 [expr {$yrow - 2.335}] $x2 [expr {$yrow - 0.175}]
    }
}
# guard rings of A-B and C-D joined on li at both ends and in the middle (one vss net)
foreach x [list [xs 0] [xs 8.5] [xs 17]] {
    rect locali [expr {$x - 0.4}] [expr {$YB + 2.8}] [expr {$x + 0.4}] [expr {$YA - 2.8}]
    rect locali [expr {$x - 0.4}] [expr {-$YA + 2.8}] [expr {$x + 0.4}] [expr {-$YB - 2.8}]
}

# ---------------------------------------------------------------- node risers and shields
# Every node reaches its pin edge from a via stack on its own head: the nodes of the outer rows
# (A, D) on met3, those of the inner rows (B, C) on met4 (0.3 wide), so that the two risers of a
# gap, 3 um apart, do not run side by side on one layer. Where a riser passes over the heads of
# other nodes it runs over a grounded met2 shield (0.9 wide), tied to the outer row's guard ring:
# risers crossing bare heads coupled up to 0.5 fF into nodes far away in phase, and together those
# couplings added about 0.3 LSB to the extracted ring's INL (Design failures, "Layout (pi_ring)").
# In gap p the node of B or C rises at xg(p)+1.5, that of A or D at xg(p)-1.5.
proc stack {x y {w 0.26}} { via1 $x $y $w $w; via2 $x $y [expr {max($w, 0.28)}] [expr {max($w, 0.28)}] }
proc stack4 {x y} {
    stack $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    at [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}
proc tie {x y} {
    # a shield's tie to a row's guard ring: li patch, mcon, via1
    rect locali [expr {$x - 0.175}] [expr {$y - 0.175}] [expr {$x + 0.175}] [expr {$y + 0.175}]
    mcon $x $y
    via1 $x $y
}
proc shield {x y1 y2 ytie} {
    rect metal2 [expr {$x - 0.45}] $y1 [expr {$x + 0.45}] $y2
    tie $x $ytie
}
proc pinend {name layer x yend} { pin $name $layer $x [expr {$yend - ($yend > 0 ? 0.15 : -0.15)}] }
# riser of a node in row yrow (+-YA or +-YB) from its head on side hs (+1 top, -1 bottom)
proc riser {name x yrow hs} {
    global YA YT HEAD RING
    set sg [expr {$yrow > 0 ? 1 : -1}]              ;# direction to the pin edge
    set ya [expr {$sg * $YA}]
    set y0 [expr {$yrow + $hs * $HEAD}]
    if {abs($yrow) < $YA} {
        stack4 $x $y0
        set layer metal4
    } else {
        stack $x $y0
        set layer metal3
    }
    wire $layer 0.3 $x $y0 $x [expr {$sg * $YT}]
    pinend $name $layer $x [expr {$sg * $YT}]
    set far [expr {$ya + $sg * 2.9}]
    if {$hs != $sg} {
        shield $x [expr {$y0 + $sg * 0.45}] $far [expr {$ya + $sg * $RING}]
    } elseif {abs($yrow) < $YA} {
        shield $x [expr {$ya - $sg * 2.9}] $far [expr {$ya + $sg * $RING}]
    }
}
for {set p 1} {$p <= 15} {incr p} {
    if {$p == 8} continue                              ;# the taps of buffers 0 and 2, below
    set hs [expr {$p % 2 == 0 ? -1 : 1}]               ;# A and B: node p on the bottom edge if even
    riser n$p                [expr {[xg $p] + 1.5}] $YB $hs
    riser n[expr {32 - $p}]  [expr {[xg $p] - 1.5}] $YA $hs
    riser n[expr {32 + $p}]  [expr {[xg $p] + 1.5}] [expr {-$YB}] [expr {-$hs}]
    riser n[expr {64 - $p}]  [expr {[xg $p] - 1.5}] [expr {-$YA}] [expr {-$hs}]
}

# ---------------------------------------------------------------- end links
# The links carry the ring current: 0.8 wide, via arrays. They leave the rows on met3 stubs over
# the dummies and run outside the rows on met2: n32 (A-C) and n0 (B-D) at the left with a
# grounded line between them (they are complements and ran side by side over 40 um), n16 (B-A)
# and n48 (C-D) at the right. Each ends at its pin.
set LW 0.8
set XL32 -5.0
set XL0  -7.4
set XR16 [expr {[xs 17] + 5.0}]
proc stub {xhead yhead xlink} {
    global LW
    stack $xhead $yhead 0.6
    wire metal3 $LW $xhead $yhead $xlink $yhead
    via2 $xlink $yhead 0.6 0.6
}
set xh1  [expr {[xs 1] - 1.0}]
set xh16 [expr {[xs 16] + 1.0}]
stub $xh1 [expr {$YA - $HEAD}] $XL32
stub $xh1 [expr {-$YB + $HEAD}] $XL32
wire metal2 $LW $XL32 [expr {-$YB + $HEAD}] $XL32 $YT
pinend n32 metal2 $XL32 $YT
stub $xh1 [expr {$YB - $HEAD}] $XL0
stub $xh1 [expr {-$YA + $HEAD}] $XL0
wire metal2 $LW $XL0 [expr {$YB - $HEAD}] $XL0 [expr {-$YT}]
pinend n0 metal2 $XL0 [expr {-$YT}]
stub $xh16 [expr {$YB - $HEAD}] $XR16
stub $xh16 [expr {$YA - $HEAD}] $XR16
wire metal2 $LW $XR16 $YR $XR16 $YT
pinend n16 metal2 $XR16 $YT
stub $xh16 [expr {-$YB + $HEAD}] $XR16
stub $xh16 [expr {-$YA + $HEAD}] $XR16
wire metal2 $LW $XR16 [expr {-$YR}] $XR16 [expr {-$YT}]
pinend n48 metal2 $XR16 [expr {-$YT}]

# ---------------------------------------------------------------- channel: rails and lines
set XL [expr {$XL0 - 1.2}]      ;# block's left edge (vbn, vss, vdd pins)
set XR [expr {$XR16 + 0.9}]
set YVDD 11.25                  ;# vdd rail (met1, 0.5 wide), mirror at -YVDD
set YVBN 0.45                   ;# vbn line (met3), vss line at -YVBN
foreach s {1 -1} {
    wire metal1 0.5 $XL [expr {$s * $YVDD}] $XR [expr {$s * $YVDD}]
}
# the two vdd rails joined (met2) in the free stretches of the channel
foreach x {23.0 82.5} {
    wire metal2 0.4 $x [expr {-$YVDD}] $x $YVDD
    via1 $x $YVDD 0.26 0.4
    via1 $x [expr {-$YVDD}] 0.26 0.4
}
pin vdd metal1 [expr {$XL + 0.2}] $YVDD
wire metal3 0.3 $XL $YVBN $XR $YVBN
wire metal3 0.3 $XL [expr {-$YVBN}] $XR [expr {-$YVBN}]
pin vbn metal3 [expr {$XL + 0.2}] $YVBN
pin vss metal3 [expr {$XL + 0.2}] [expr {-$YVBN}]
# grounded line between the n32 and n0 links (met2, tied to the vss line)
wire metal2 0.4 [expr {($XL32 + $XL0) / 2}] [expr {-$YB + $HEAD}] [expr {($XL32 + $XL0) / 2}] [expr {$YB - $HEAD}]
via2 [expr {($XL32 + $XL0) / 2}] [expr {-$YVBN}]

# ---------------------------------------------------------------- one isolation buffer
# Buffer k at x0, growing in direction d (+1 right, -1 left) from its output side; its outputs
# P = n(8k+8) (top half) and Q = n(8k+40) (bottom half) leave on met1 stubs at +-YR to the tap
# lines at xp and xq. Local x (u) runs from the output side inward:
#   u = 0.5 P trunk, 1.3 Q trunk (met2): P reaches the cross device of Q's side and back;
#   u = 3.0 cross pair (Mxp top, Mxq bottom) over the cross tail (centre row);
#   u = 6.685 input pair (Mb top, Ma bottom) over the tail (centre row);
#   u = 7.73 load resistor (Rp top, Rq bottom), laid flat, its P/Q head at u ~ 2, vdd head at u ~ 13.5.
# The inputs tkn (top) and tkp (bottom) have their pins on met4 pads over the loads (u 7.2,
# +-YR), where the delay line's taps land from above: no input wire runs inside the block.
proc buffer {k x0 d xp xq} {
    global TAIL XTAIL PAIR CROSS LOAD YR YM YVDD YVBN YB
    set X [list apply {{x0 d u} {expr {$x0 + $d * $u}}} $x0 $d]
    # devices
    place $TAIL  [{*}$X 6.685] 0
    place $XTAIL [{*}$X 3.0] 0
    place $PAIR  [{*}$X 6.685] $YM
    place $PAIR  [{*}$X 6.685] [expr {-$YM}] v
    place $CROSS [{*}$X 3.0] $YM
    place $CROSS [{*}$X 3.0] [expr {-$YM}] v
    place $LOAD  [{*}$X 7.73] $YR 90
    place $LOAD  [{*}$X 7.73] [expr {-$YR}] 90
    foreach s {1 -1} {
        set ym [expr {$s * $YM}]
        set yr [expr {$s * $YR}]
        # output node of this half: stub (met1) from the load's inner head to its tap line
        set xt [expr {$s > 0 ? $xp : $xq}]
        set ut [expr {$s > 0 ? 0.5 : 1.3}]      ;# this half's trunk
        rect metal1 [{*}$X 0.2] [expr {$yr - 0.3}] [{*}$X 1.5] [expr {$yr + 0.3}]
        wire metal1 0.6 $xt $yr [{*}$X 0.5] $yr
        via1 $xt $yr 0.4 0.26
        via1 [{*}$X $ut] $yr
        # trunk down (up) to the cross device of the other half, joined there on met1
        set yj [expr {-$s * ($YM - 2.12)}]   ;# the other half's cross gate contact
        wire metal2 0.3 [{*}$X $ut] $yr [{*}$X $ut] $yj
        via1 [{*}$X $ut] $yj
        wire metal1 0.23 [{*}$X $ut] $yj [{*}$X 3.0] $yj
        # drains of the cross device (u 3.32) and pair half (u 6.685) up to the trunk, met2
        set yh [expr {$s * ($YM + 2.715 + 0.2)}]   ;# between the pair row and the load row
        via1 [{*}$X 3.32] $ym
        via1 [{*}$X 6.685] $ym
        wire metal2 0.3 [{*}$X 3.32] $ym [{*}$X 3.32] $yh
        wire metal2 0.3 [{*}$X 6.685] $ym [{*}$X 6.685] $yh
        wire metal2 0.3 [{*}$X $ut] $yh [{*}$X 6.685] $yh
        # pair half: gate bar (met1), met2 column (u 7.2) to the input pin over the load
        set yg [expr {$ym + $s * 2.12}]
        rect metal1 [{*}$X 6.06] [expr {$yg - $s * 0.115}] [{*}$X 7.38] [expr {$yg + $s * 0.45}]
        via1 [{*}$X 7.2] [expr {$yg + $s * 0.2}]
        wire metal2 0.3 [{*}$X 7.2] [expr {$yg + $s * 0.2}] [{*}$X 7.2] $yr
        via2 [{*}$X 7.2] $yr
        at [expr {[{*}$X 7.2] - 0.2}] [expr {$yr - 0.2}] [expr {[{*}$X 7.2] + 0.2}] [expr {$yr + 0.2}]
        sky130::via3_draw
        rect metal3 [expr {[{*}$X 7.2] - 0.3}] [expr {$yr - 0.3}] [expr {[{*}$X 7.2] + 0.3}] [expr {$yr + 0.3}]
        rect metal4 [expr {[{*}$X 7.2] - 0.5}] [expr {$yr - 0.5}] [expr {[{*}$X 7.2] + 0.5}] [expr {$yr + 0.5}]
        pin t$k[expr {$s > 0 ? "n" : "p"}] metal4 [{*}$X 7.2] $yr
        # pair half sources (u 5.895, 7.475) on the two s columns
        via1 [{*}$X 5.895] $ym
        via1 [{*}$X 7.475] $ym
        # cross device source (u 2.68) on the x column
        via1 [{*}$X 2.68] $ym
        # load's outer head to the vdd rail (met1)
        rect metal1 [{*}$X 12.6] $yr [{*}$X 14.45] [expr {$s * $YVDD}]
    }
    # s columns (tail drains u 5.895, 7.475) and x column (cross tail drain u 2.605), met2
    foreach u {5.895 7.475} {
        wire metal2 0.3 [{*}$X $u] [expr {-$YM}] [{*}$X $u] $YM
        via1 [{*}$X $u] 0
    }
    # the two s columns joined above and below the tail (the pair's two sources)
    foreach s {1 -1} { wire metal2 0.3 [{*}$X 5.895] [expr {$s * 2.0}] [{*}$X 7.475] [expr {$s * 2.0}] }
    wire metal2 0.3 [{*}$X 2.64] [expr {-$YM}] [{*}$X 2.64] $YM
    via1 [{*}$X 2.605] 0
    # tails: sources to the vss line (via1 + via2 at -YVBN), sources tied to the guard ring on li
    foreach u {5.105 6.685 8.265} {
        via1 [{*}$X $u] [expr {-$YVBN}]
        via2 [{*}$X $u] [expr {-$YVBN}]
        rect locali [{*}$X [expr {$u - 0.085}]] -1.6 [{*}$X [expr {$u + 0.085}]] -1.1
    }
    via1 [{*}$X 3.395] [expr {-$YVBN}]
    via2 [{*}$X 3.395] [expr {-$YVBN}]
    rect locali [{*}$X 3.31] -1.6 [{*}$X 3.48] -1.1
    # tail gates: bars (met1) to the vbn line
    rect metal1 [{*}$X 5.27] 1.005 [{*}$X 8.1] 1.45
    via1 [{*}$X 6.685] 1.25
    wire metal2 0.26 [{*}$X 6.685] 1.25 [{*}$X 6.685] $YVBN
    via2 [{*}$X 6.685] $YVBN
    rect metal1 [{*}$X 2.77] 1.005 [{*}$X 3.63] 1.45
    via1 [{*}$X 3.45] 1.25
    wire metal2 0.26 [{*}$X 3.45] 1.25 [{*}$X 3.45] $YVBN
    via2 [{*}$X 3.45] $YVBN
    # guard rings joined on li: centre row to the rows above and below, pair rows to the loads,
    # loads to rows B and C (one vss net that needs no path through the substrate)
    foreach s {1 -1} {
        rect locali [{*}$X 6.4] [expr {$s * 1.6}] [{*}$X 6.97] [expr {$s * 2.2}]
        rect locali [{*}$X 3.55] [expr {$s * 1.6}] [{*}$X 3.85] [expr {$s * 2.2}]
        rect locali [{*}$X 7.96] [expr {$s * ($YM + 2.6)}] [{*}$X 8.13] [expr {$s * ($YR - 1.25)}]
        rect locali [{*}$X 10.3] [expr {$s * ($YR + 1.25)}] [{*}$X 10.7] [expr {$s * ($YB - 2.85)}]
    }
    rect locali [{*}$X 3.95] -0.3 [{*}$X 4.55] 0.3
}

# ---------------------------------------------------------------- the four buffers and their taps
# buffer 0: n8 (B, gap 8) and n40 (C, gap 8) on lines at xg(8)+1.5; buffer to the right.
# The tap line (met2 0.4) rises from the output stub to the node's head, then the node's riser.
set X0 [expr {[xg 8] + 1.5}]
buffer 0 [expr {$X0 + 0.6}] 1 $X0 $X0
foreach sg {1 -1} {
    wire metal2 0.4 $X0 [expr {$sg * $YR}] $X0 [expr {$sg * ($YB - $HEAD)}]
    riser n[expr {$sg > 0 ? 8 : 40}] $X0 [expr {$sg * $YB}] [expr {-$sg}]
}
# buffer 2: n24 (A, gap 8) and n56 (D, gap 8) on lines at xg(8)-1.5; buffer to the left.
# The tap line changes to met3 below row B (C) and crosses it over a shield.
set X2 [expr {[xg 8] - 1.5}]
buffer 2 [expr {$X2 - 0.6}] -1 $X2 $X2
foreach sg {1 -1} {
    set ysw [expr {$sg * ($YB - 3.4)}]
    wire metal2 0.4 $X2 [expr {$sg * $YR}] $X2 $ysw
    via2 $X2 $ysw
    wire metal3 0.3 $X2 $ysw $X2 [expr {$sg * ($YA - $HEAD)}]
    shield $X2 [expr {$sg * ($YB - 2.9)}] [expr {$sg * ($YB + 2.9)}] [expr {$sg * ($YB + $RING)}]
    riser n[expr {$sg > 0 ? 24 : 56}] $X2 [expr {$sg * $YA}] [expr {-$sg}]
}
# buffer 1: n16 and n48 on the right links; buffer 3: n32 and n0 on the left links
buffer 1 [expr {$XR16 - 0.6}] -1 $XR16 $XR16
buffer 3 [expr {$XL32 + 1.0}] 1 $XL32 $XL0

# ---------------------------------------------------------------- write
select top cell
expand
gds write $out/pi_ring.gds
puts "pi_ring written to $out/pi_ring.gds"
quit -noprompt
