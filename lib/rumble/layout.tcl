namespace eval ::rumble::layout {
    namespace export cc_order centroid

    # row order for N units a half: A, B and dummies D
    proc cc_order {N} {
        # only plain decimal digits are taken, because Tcl would read " 4 " as 4 and "010" as octal 8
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
            # A at slots 1 5 6 and B at 2 3 7 share the centroid at slot 4
            set quads [expr {($n - 3) / 2}]
            set left [expr {$quads / 2}]
            set body [concat \
                [lrepeat $left {*}$quad] \
                {A B B D A A B} \
                [lrepeat [expr {$quads - $left}] {*}$quad]]
        }
        return [list D {*}$body D]
    }

    # mean slot index of a letter
    proc centroid {order letter} {
        set slots [lsearch -all -exact $order $letter]
        if {[llength $slots] == 0} {
            return -code error "centroid: letter [list $letter] is absent from order [list $order]"
        }
        return [expr {double([::tcl::mathop::+ {*}$slots]) / [llength $slots]}]
    }
}

# Magic's commands are called as magic::NAME, because inside a namespace the global port command fails
# with an empty message and Magic stops the script
namespace eval ::rumble::layout {
    # npn13G2 terminals in the kit cell's coordinates (um)
    variable npn_c  {-0.925 1.01 0.925 1.25}
    variable npn_b  {-0.975 -1.26 0.975 -1.02}
    variable npn_e  {-0.925 -0.785 0.925 0.77}
    # TopVia1 is inset 0.32 um, not 0.1 um, because TV1.d asks for 0.42 um of TopMetal1 round it and
    # Magic keeps its own 0.1 um border round the cut
    variable via_inset {1 0.1 2 0.1 3 0.1 4 0.1 5 0.32}

    proc rect {layer x1 y1 x2 y2} {
        magic::box $x1 $y1 $x2 $y2
        magic::paint $layer
        return
    }

    # metal lo to hi (6 is TopMetal1) with the vias between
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

    # labelled pad made a port
    proc port_pad {name layer x1 y1 x2 y2 index} {
        rect $layer $x1 $y1 $x2 $y2
        magic::label $name FreeSans 0.2 0 0 0 c $layer
        magic::port make $index
        return
    }

    # 1 um substrate tap with its port
    proc sub_tap {name x y index} {
        rect psubdiffcont [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        port_pad $name metal1 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}] $index
        return
    }

    proc npn {x y} {
        magic::box $x $y $x $y
        magic::getcell npn13G2 child 0 0 parent $x $y
        return
    }

    # rppd turned with its heads left and right; returns the two Metal1 head strips, left first
    proc rppd {name w l x y} {
        magic::box $x $y $x $y
        magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0 vias 0
        magic::select cell $name
        magic::clockwise 90
        magic::select clear
        # head positions measured off Magic's generator
        set left  [list [expr {$x + 0.07}] [expr {$y + 0.02}] [expr {$x + 0.23}] [expr {$y + $w - 0.02}]]
        set xr [expr {$x + $l + 0.86}]
        set right [list [expr {$xr - 0.23}] [expr {$y + 0.02}] [expr {$xr - 0.07}] [expr {$y + $w - 0.02}]]
        return [list $left $right]
    }

    # one emitter unit with its ballast and stacked ground
    proc hbt_unit {ballast_w_um ballast_l_um} {
        variable npn_c
        variable npn_b
        variable npn_e
        npn 0 0
        # ballast 0.66 um past the npn cell's pSD edge
        set xr 4.0
        set yr [expr {-$ballast_w_um / 2.0}]
        lassign [rppd rb $ballast_w_um $ballast_l_um $xr $yr] head_e head_g
        # emitter to the ballast's left head
        lassign $head_e hx1 hy1 hx2 hy2
        set ey1 [expr {$hy1 - 0.07}]
        set ey2 [expr {$hy2 + 0.07}]
        rect metal2 [expr {[lindex $npn_e 2] - 0.4}] -0.5 $hx2 0.5
        rect metal1 [expr {$hx1 - 0.09}] $ey1 [expr {$hx2 + 0.1}] $ey2
        rect metal2 [expr {$hx1 - 0.12}] $ey1 [expr {$hx2 + 0.1}] $ey2
        rect via1 [expr {$hx1 - 0.02}] [expr {$ey1 + 0.1}] [expr {$hx2 + 0.03}] [expr {$ey2 - 0.1}]
        # ground stack, its metal1 over the whole head
        lassign $head_g gx1 gy1 gx2 gy2
        set sx1 [expr {$gx2 + 0.31}]
        set sx2 [expr {$sx1 + 2.0}]
        set gy [expr {max(1.2, $ballast_w_um / 2.0)}]
        rect metal1 [expr {$gx1 - 0.08}] -$gy $sx2 $gy
        via_stack 1 6 $sx1 -1.0 $sx2 1.0
        # collector and base pads
        lassign $npn_c cx1 cy1 cx2 cy2
        rect metal1 $cx1 $cy1 $cx2 4.4
        lassign $npn_b bx1 by1 bx2 by2
        rect metal1 $bx1 -4.4 $bx2 $by2
        port_pad c metal1 $cx1 4.0 $cx2 4.4 1
        port_pad b metal1 $bx1 -4.4 $bx2 -4.0 2
        port_pad e metal2 2.0 -0.5 2.4 0.5 3
        port_pad rail metal6 $sx1 -1.0 $sx2 1.0 4
        sub_tap sub [expr {$sx1 + 0.5}] [expr {-$gy - 1.5}] 5
        return
    }
}
