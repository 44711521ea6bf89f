# layout.tcl -- placement of emitter units for rumble output cells.
# Pure procs: no I/O, errors via return -code error naming the input.

namespace eval ::rumble::layout {
    namespace export cc_order centroid

    # Returns the common-centroid order of one row for N units a half: a list of letters A, B (halves) and D (dummy), one per unit slot.
    proc cc_order {N} {
        # Plain decimal digits only: Tcl would read " 4 " as 4 and "010" as octal 8.
        if {![regexp {^[0-9]+$} $N] || [scan $N %d] < 1} {
            return -code error "cc_order: N = [list $N] is not a whole number >= 2"
        }
        set n [scan $N %d]
        if {$n == 1} {
            return -code error "cc_order: N = $n has no common-centroid order: one A and one B unit are always two distinct points"
        }
        set quad {A B B A}
        if {$n % 2 == 0} {
            set body [lrepeat [expr {$n / 2}] {*}$quad]
        } else {
            # Base block: A at slots 1,5,6 and B at 2,3,7, both centroids at slot 4.
            set quads [expr {($n - 3) / 2}]
            set left [expr {$quads / 2}]
            set body [concat \
                [lrepeat $left {*}$quad] \
                {A B B D A A B} \
                [lrepeat [expr {$quads - $left}] {*}$quad]]
        }
        return [list D {*}$body D]
    }

    # Returns the mean 0-based slot index (in slots, a double) of letter in order.
    proc centroid {order letter} {
        set slots [lsearch -all -exact $order $letter]
        if {[llength $slots] == 0} {
            return -code error "centroid: letter [list $letter] is absent from order [list $order]"
        }
        return [expr {double([::tcl::mathop::+ {*}$slots]) / [llength $slots]}]
    }
}

# Magic Tcl drawing procs. They run inside Magic 8.3 (magic -dnull) with the
# ihp-sg13g2 technology loaded; each draws one thing. Coordinates are in um.
# Magic's own commands are called as magic::NAME: inside a namespace, the
# global ::port is not the one that makes ports.
namespace eval ::rumble::layout {
    # Terminals of the kit's npn13G2 cell (sg13g2_pr.gds), in its own coordinates (um): {x1 y1 x2 y2}.
    variable npn_c  {-0.925 1.01 0.925 1.25}
    variable npn_b  {-0.975 -1.26 0.975 -1.02}
    variable npn_e  {-0.925 -0.785 0.925 0.77}
    # Via-cut inset (um) from a via rectangle's metal: 0.1 below TopVia1; TopVia1 needs 0.42 of TopMetal1 (TV1.d), less Magic's 0.1 cut border.
    variable via_inset {1 0.1 2 0.1 3 0.1 4 0.1 5 0.32}

    # Paints layer over the rectangle x1 y1 x2 y2 (um); returns nothing.
    proc rect {layer x1 y1 x2 y2} {
        magic::box $x1 $y1 $x2 $y2
        magic::paint $layer
        return
    }

    # Paints metal lo..hi (1..6, 6 = TopMetal1) over one rectangle (um) and the vias between, each inset as via_inset says; returns nothing.
    proc via_stack {lo hi x1 y1 x2 y2} {
        variable via_inset
        for {set m $lo} {$m <= $hi} {incr m} {
            rect metal$m $x1 $y1 $x2 $y2
        }
        for {set m $lo} {$m < $hi} {incr m} {
            set i [dict get $via_inset $m]
            rect via$m [expr {$x1 + $i}] [expr {$y1 + $i}] [expr {$x2 - $i}] [expr {$y2 - $i}]
        }
        return
    }

    # Paints a pad of layer over x1 y1 x2 y2 (um) in the current top cell and makes it port index named name; returns nothing.
    proc port_pad {name layer x1 y1 x2 y2 index} {
        rect $layer $x1 $y1 $x2 $y2
        magic::label $name FreeSans 0.2 0 0 0 c $layer
        magic::port make $index
        return
    }

    # Draws a 1 um substrate tap centred at x y (um) with a labelled Metal1 pad, port index; returns nothing.
    proc sub_tap {name x y index} {
        rect psubdiffcont [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        port_pad $name metal1 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}] $index
        return
    }

    # Places the kit's npn13G2 cell (read with gds readonly) with its origin at x y (um); returns nothing.
    proc npn {x y} {
        magic::box $x $y $x $y
        magic::getcell npn13G2 child 0 0 parent $x $y
        return
    }

    # Draws Magic's rppd (bar 0, no guard, no vias) of w by l (um), turned so its heads face left and right, lower-left at x y; returns the two Metal1 head strips {{x1 y1 x2 y2} {x1 y1 x2 y2}} (um), left first.
    proc rppd {name w l x y} {
        magic::box $x $y $x $y
        magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0 vias 0
        magic::select cell $name
        magic::clockwise 90
        magic::select clear
        # Heads: Metal1 strips 0.16 wide, 0.07 in from each end, 0.02 in from the sides.
        set left  [list [expr {$x + 0.07}] [expr {$y + 0.02}] [expr {$x + 0.23}] [expr {$y + $w - 0.02}]]
        set xr [expr {$x + $l + 0.86}]
        set right [list [expr {$xr - 0.23}] [expr {$y + 0.02}] [expr {$xr - 0.07}] [expr {$y + $w - 0.02}]]
        return [list $left $right]
    }

    # Draws the emitter unit hbt_unit: npn13G2 (Nx=1) at the origin, its rppd ballast (w by l, um) to the right, the ground stacked Metal1..TopMetal1; ports c b e gnd sub; returns nothing.
    proc hbt_unit {ballast_w_um ballast_l_um} {
        variable npn_c
        variable npn_b
        variable npn_e
        npn 0 0
        # Ballast: 0.66 um of space past the npn cell's pSD (x 3.35), centred on the emitter.
        set xr 4.0
        set yr [expr {-$ballast_w_um / 2.0}]
        lassign [rppd rb $ballast_w_um $ballast_l_um $xr $yr] head_e head_g
        # Emitter: Metal2 from the npn's emitter pad to a Metal1/Metal2 pad over the ballast's left head.
        lassign $head_e hx1 hy1 hx2 hy2
        set ey1 [expr {$hy1 - 0.07}]
        set ey2 [expr {$hy2 + 0.07}]
        rect metal2 [expr {[lindex $npn_e 2] - 0.4}] -0.5 $hx2 0.5
        rect metal1 [expr {$hx1 - 0.09}] $ey1 [expr {$hx2 + 0.1}] $ey2
        rect metal2 [expr {$hx1 - 0.12}] $ey1 [expr {$hx2 + 0.1}] $ey2
        rect via1 [expr {$hx1 - 0.02}] [expr {$ey1 + 0.1}] [expr {$hx2 + 0.03}] [expr {$ey2 - 0.1}]
        # Ground: Metal1 over the right head, stacked to TopMetal1 beside it.
        lassign $head_g gx1 gy1 gx2 gy2
        set sx1 [expr {$gx2 + 0.31}]
        set sx2 [expr {$sx1 + 2.0}]
        rect metal1 [expr {$gx1 - 0.08}] -1.2 $sx2 1.2
        via_stack 1 6 $sx1 -1.0 $sx2 1.0
        # Collector up and base down on Metal1, to pads past the npn cell's edge.
        lassign $npn_c cx1 cy1 cx2 cy2
        rect metal1 $cx1 $cy1 $cx2 4.4
        lassign $npn_b bx1 by1 bx2 by2
        rect metal1 $bx1 -4.4 $bx2 $by2
        port_pad c metal1 $cx1 4.0 $cx2 4.4 1
        port_pad b metal1 $bx1 -4.4 $bx2 -4.0 2
        port_pad e metal2 2.0 -0.5 2.4 0.5 3
        port_pad gnd metal6 $sx1 -1.0 $sx2 1.0 4
        sub_tap sub [expr {$sx1 + 0.5}] -2.7 5
        return
    }
}
