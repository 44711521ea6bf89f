package require math::complexnumbers

namespace eval ::rumble::twoport {
    namespace export check_matrix identity add scale multiply determinant inverse \
        y_to_z z_to_y y_to_abcd abcd_to_y y_to_s s_to_y \
        parallel series cascade series_feedback shunt_input common_base \
        delta k_factor mu_load mu_source gmax least \
        check_matrix3 inverse3 series_feedback3 exchange3 shorted3 feedback_shorted3 mixed_mode

    # complex + - * / conj mod from tcllib; a complex number is {re im}
    namespace path ::math::complexnumbers

    # checks
    proc element_fault {element} {
        if {[catch {llength $element} count] || $count != 2} {
            return "is not a complex number {re im}"
        }
        foreach part $element {
            if {![string is double -strict $part]} {
                return "is not a complex number {re im}"
            }
        }
        return "has a part that is not finite"
    }

    # abs fails on a string that is not a number and on NaN, and Inf fails the comparison
    proc finite_complex {value} {
        expr {![catch {expr {[llength $value] == 2
            && abs([lindex $value 0]) < Inf && abs([lindex $value 1]) < Inf}} finite] && $finite}
    }

    proc check_complex {value name} {
        if {![finite_complex $value]} {
            return -code error "$name [list $value] [element_fault $value]"
        }
        return $value
    }

    proc check_positive {value name} {
        if {![finite_complex [list $value 0]] || $value <= 0} {
            return -code error "$name [list $value] is not a positive number"
        }
        return $value
    }

    # a matrix of size complex elements in row order
    proc check_elements {m size name} {
        if {[catch {llength $m} count]} {
            return -code error "$name: [list $m] is not a list"
        }
        if {$count != $size} {
            return -code error "$name: $count elements, not $size"
        }
        set index 0
        foreach element $m {
            incr index
            if {![finite_complex $element]} {
                return -code error "$name: element $index [list $element] [element_fault $element]"
            }
        }
        return $m
    }

    # a 2x2 matrix is {m11 m12 m21 m22}
    proc check_matrix {m {name matrix}} {
        return [check_elements $m 4 $name]
    }

    # unchecked, for matrices that a public proc has checked or made
    proc sum {a b} {
        return [lmap x $a y $b {+ $x $y}]
    }

    proc times {a k} {
        return [lmap x $a {* $k $x}]
    }

    proc product {a b} {
        lassign $a a11 a12 a21 a22
        lassign $b b11 b12 b21 b22
        return [list \
            [+ [* $a11 $b11] [* $a12 $b21]] [+ [* $a11 $b12] [* $a12 $b22]] \
            [+ [* $a21 $b11] [* $a22 $b21]] [+ [* $a21 $b12] [* $a22 $b22]]]
    }

    proc det {a} {
        lassign $a a11 a12 a21 a22
        return [- [* $a11 $a22] [* $a12 $a21]]
    }

    # math::complexnumbers divides integers as integers, so each divisor is made a double
    proc divisor {z} {
        return [list [expr {double([lindex $z 0])}] [expr {double([lindex $z 1])}]]
    }

    # singular when the determinant is lost in the rounding of its two products
    proc inverted {a name} {
        lassign $a a11 a12 a21 a22
        set diagonal [* $a11 $a22]
        set cross [* $a12 $a21]
        set det [divisor [- $diagonal $cross]]
        set size [expr {[mod $diagonal] + [mod $cross]}]
        if {$size == 0 || [mod $det] <= 1e-12 * $size} {
            return -code error "$name is singular (determinant [list $det])"
        }
        return [list [/ $a22 $det] [/ [- $a12] $det] [/ [- $a21] $det] [/ $a11 $det]]
    }

    proc abcd_of_y {y name} {
        lassign $y y11 y12 y21 y22
        if {[mod $y21] == 0} {
            return -code error "$name: y21 is 0, so it has no ABCD matrix"
        }
        set minus_y21 [divisor [- $y21]]
        return [list [/ $y22 $minus_y21] [/ {1.0 0.0} $minus_y21] [/ [det $y] $minus_y21] [/ $y11 $minus_y21]]
    }

    proc y_of_abcd {t name} {
        lassign $t a b - d
        if {[mod $b] == 0} {
            return -code error "$name: B is 0, so it has no Y matrix"
        }
        set b [divisor $b]
        return [list [/ $d $b] [/ [- [det $t]] $b] [/ {-1.0 0.0} $b] [/ $a $b]]
    }

    # matrix algebra
    proc identity {} {
        return {{1.0 0.0} {0.0 0.0} {0.0 0.0} {1.0 0.0}}
    }

    proc add {a b {names {A B}}} {
        check_matrix $a [lindex $names 0]
        check_matrix $b [lindex $names 1]
        return [sum $a $b]
    }

    proc scale {a k {name matrix}} {
        check_matrix $a $name
        check_complex $k "$name: factor"
        return [times $a $k]
    }

    proc multiply {a b {names {A B}}} {
        check_matrix $a [lindex $names 0]
        check_matrix $b [lindex $names 1]
        return [product $a $b]
    }

    proc determinant {a {name matrix}} {
        return [det [check_matrix $a $name]]
    }

    proc inverse {a {name matrix}} {
        return [inverted [check_matrix $a $name] $name]
    }

    # conversions, the same z0 at both ports
    proc y_to_z {y {name Y}} {
        return [inverted [check_matrix $y $name] $name]
    }

    proc z_to_y {z {name Z}} {
        return [inverted [check_matrix $z $name] $name]
    }

    proc y_to_abcd {y {name Y}} {
        return [abcd_of_y [check_matrix $y $name] $name]
    }

    proc abcd_to_y {t {name ABCD}} {
        return [y_of_abcd [check_matrix $t $name] $name]
    }

    # S = (I - z0 Y)(I + z0 Y)^-1, written out for two ports
    proc y_to_s {y z0 {name Y}} {
        check_matrix $y $name
        check_positive $z0 "$name: z0"
        return [s_of_y $y $z0 $name]
    }

    proc s_of_y {y z0 name} {
        lassign $y y11 y12 y21 y22
        set a11 [* [list $z0 0.0] $y11]
        set a12 [* [list $z0 0.0] $y12]
        set a21 [* [list $z0 0.0] $y21]
        set a22 [* [list $z0 0.0] $y22]
        set cross [* $a12 $a21]
        set plus11 [+ {1.0 0.0} $a11]
        set plus22 [+ {1.0 0.0} $a22]
        set diagonal [* $plus11 $plus22]
        set det [divisor [- $diagonal $cross]]
        if {[mod $det] <= 1e-12 * ([mod $diagonal] + [mod $cross])} {
            return -code error "$name: I + z0 Y is singular (determinant [list $det])"
        }
        return [list \
            [/ [+ [* [- {1.0 0.0} $a11] $plus22] $cross] $det] \
            [/ [* {-2.0 0.0} $a12] $det] \
            [/ [* {-2.0 0.0} $a21] $det] \
            [/ [+ [* $plus11 [- {1.0 0.0} $a22]] $cross] $det]]
    }

    # Y = (1/z0)(I - S)(I + S)^-1
    proc s_to_y {s z0 {name S}} {
        check_matrix $s $name
        check_positive $z0 "$name: z0"
        set one [identity]
        set minus [sum $one [times $s {-1.0 0.0}]]
        set plus [sum $one $s]
        set ratio [product $minus [inverted $plus "$name: I + S"]]
        return [times $ratio [list [expr {1.0 / $z0}] 0.0]]
    }

    # connections, each taking and giving Y
    proc parallel {y1 y2 {names {Y1 Y2}}} {
        return [add $y1 $y2 $names]
    }

    proc series {y1 y2 {names {Y1 Y2}}} {
        lassign $names name1 name2
        set z1 [inverted [check_matrix $y1 $name1] $name1]
        set z2 [inverted [check_matrix $y2 $name2] $name2]
        return [inverted [sum $z1 $z2] "the series of $name1 and $name2"]
    }

    # port 2 of y1 feeds port 1 of y2; the node between them is eliminated
    proc cascade {y1 y2 {names {Y1 Y2}}} {
        lassign $names name1 name2
        return [joined [check_matrix $y1 $name1] [check_matrix $y2 $name2] "the cascade of $name1 into $name2"]
    }

    proc joined {y1 y2 name} {
        lassign $y1 a11 a12 a21 a22
        lassign $y2 b11 b12 b21 b22
        set node [divisor [+ $a22 $b11]]
        if {[mod $node] == 0} {
            return -code error "$name: y22 of the first plus y11 of the second is 0"
        }
        return [list \
            [- $a11 [/ [* $a12 $a21] $node]] [- [/ [* $a12 $b12] $node]] \
            [- [/ [* $b21 $a21] $node]] [- $b22 [/ [* $b21 $b12] $node]]]
    }

    # an impedance z in the lead common to both ports
    proc series_feedback {y z {name Y}} {
        check_matrix $y $name
        check_complex $z "$name: feedback impedance"
        set z_total [sum [inverted $y $name] [list $z $z $z $z]]
        return [inverted $z_total "$name with feedback [list $z]"]
    }

    # an admittance ya from port 1 to the common terminal
    proc shunt_input {y ya {name Y}} {
        lassign [check_matrix $y $name] y11 y12 y21 y22
        check_complex $ya "$name: input admittance"
        return [list [+ $y11 $ya] $y12 $y21 $y22]
    }

    # common emitter (b-e, c-e) to common base (e-b, c-b) through the indefinite matrix
    proc common_base {y {name Y}} {
        lassign [check_matrix $y $name] y11 y12 y21 y22
        set yee [+ [+ $y11 $y12] [+ $y21 $y22]]
        set yec [- [+ $y12 $y22]]
        set yce [- [+ $y21 $y22]]
        return [list $yee $yec $yce $y22]
    }

    # figures from S
    proc delta {s {name S}} {
        return [det [check_matrix $s $name]]
    }

    proc k_of {s name} {
        lassign $s s11 s12 s21 s22
        set loop [mod [* $s12 $s21]]
        if {$loop == 0} {
            return -code error "$name: |s12 s21| is 0, so K is undefined"
        }
        set delta_mod [mod [det $s]]
        return [expr {(1.0 - [mod $s11] ** 2 - [mod $s22] ** 2 + $delta_mod ** 2) / (2.0 * $loop)}]
    }

    proc k_factor {s {name S}} {
        return [k_of [check_matrix $s $name] $name]
    }

    # mu of one side: near is s11 for the load, s22 for the source
    proc mu_side {s near far name figure} {
        lassign $s - s12 s21 -
        set denominator [expr {[mod [- $far [* [det $s] [conj $near]]]] + [mod [* $s12 $s21]]}]
        if {$denominator == 0} {
            return -code error "$name: the denominator of $figure is 0"
        }
        return [expr {(1.0 - [mod $near] ** 2) / $denominator}]
    }

    proc mu_load {s {name S}} {
        lassign [check_matrix $s $name] s11 - - s22
        return [mu_side $s $s11 $s22 $name mu_load]
    }

    proc mu_source {s {name S}} {
        lassign [check_matrix $s $name] s11 - - s22
        return [mu_side $s $s22 $s11 $name mu_source]
    }

    # MAG when unconditionally stable, else MSG: {db kind k}
    proc gmax {s {name S}} {
        lassign [check_matrix $s $name] s11 s12 s21 s22
        set s21_mod [mod $s21]
        if {$s21_mod == 0} {
            return -code error "$name: s21 is 0, so there is no gain"
        }

        # unilateral
        if {[mod $s12] == 0} {
            set s11_mod [mod $s11]
            set s22_mod [mod $s22]
            if {$s11_mod >= 1 || $s22_mod >= 1} {
                return -code error "$name: unilateral with |s11| $s11_mod and |s22| $s22_mod, not both under 1, so it has no MAG"
            }
            set gain [expr {$s21_mod ** 2 / ((1.0 - $s11_mod ** 2) * (1.0 - $s22_mod ** 2))}]
            return [dict create db [expr {10.0 * log10($gain)}] kind MAG k inf]
        }

        set k [k_of $s $name]
        set ratio [expr {$s21_mod / [mod $s12]}]
        if {$k > 1 && [mod [det $s]] < 1} {
            set gain [expr {$ratio * ($k - sqrt($k ** 2 - 1.0))}]
            set kind MAG
        } else {
            set gain $ratio
            set kind MSG
        }
        return [dict create db [expr {10.0 * log10($gain)}] kind $kind k $k]
    }

    # the {x value} pair of least value, the first where equal
    proc least {pairs} {
        if {[llength $pairs] == 0} {
            return -code error "least: no pairs"
        }
        set best {}
        foreach pair $pairs {
            if {[llength $pair] != 2} {
                return -code error "least: [list $pair] is not a pair {x value}"
            }
            lassign $pair x value
            # NaN passes string is double but not abs
            if {![string is double -strict $value] || [catch {expr {abs($value)}}]} {
                return -code error "least: value [list $value] at x [list $x] is not a number"
            }
            if {[llength $best] == 0 || $value < [lindex $best 1]} {
                set best $pair
            }
        }
        return $best
    }

    # differential and common-mode two-ports of a four-port whose ports 1 and 2 are the input and output of
    # one half and 3 and 4 those of the other: {dd cc}, each a 2x2 matrix
    proc mixed_mode {s {name S}} {
        check_elements $s 16 $name
        set dd {}
        set cc {}
        foreach i {0 1} {
            foreach j {0 1} {
                set aa [lindex $s [expr {4 * $i + $j}]]
                set ab [lindex $s [expr {4 * $i + $j + 2}]]
                set ba [lindex $s [expr {4 * ($i + 2) + $j}]]
                set bb [lindex $s [expr {4 * ($i + 2) + $j + 2}]]
                lappend dd [* {0.5 0.0} [+ [- $aa $ab] [- $bb $ba]]]
                lappend cc [* {0.5 0.0} [+ [+ $aa $ab] [+ $ba $bb]]]
            }
        }
        return [list $dd $cc]
    }

    # three-ports: nine complex numbers in row order, for a device whose substrate is a third port
    proc check_matrix3 {m {name matrix}} {
        return [check_elements $m 9 $name]
    }

    proc inverted3 {a name} {
        lassign $a a0 a1 a2 a3 a4 a5 a6 a7 a8
        set c00 [- [* $a4 $a8] [* $a5 $a7]]
        set c01 [- [* $a5 $a6] [* $a3 $a8]]
        set c02 [- [* $a3 $a7] [* $a4 $a6]]
        set c10 [- [* $a2 $a7] [* $a1 $a8]]
        set c11 [- [* $a0 $a8] [* $a2 $a6]]
        set c12 [- [* $a1 $a6] [* $a0 $a7]]
        set c20 [- [* $a1 $a5] [* $a2 $a4]]
        set c21 [- [* $a2 $a3] [* $a0 $a5]]
        set c22 [- [* $a0 $a4] [* $a1 $a3]]
        set terms [list [* $a0 $c00] [* $a1 $c01] [* $a2 $c02]]
        set det [divisor [+ [+ [lindex $terms 0] [lindex $terms 1]] [lindex $terms 2]]]
        set size [expr {[mod [lindex $terms 0]] + [mod [lindex $terms 1]] + [mod [lindex $terms 2]]}]
        if {$size == 0 || [mod $det] <= 1e-12 * $size} {
            return -code error "$name is singular (determinant [list $det])"
        }
        return [lmap c [list $c00 $c10 $c20 $c01 $c11 $c21 $c02 $c12 $c22] {/ $c $det}]
    }

    proc inverse3 {a {name matrix}} {
        return [inverted3 [check_matrix3 $a $name] $name]
    }

    # an impedance z in the lead common to all three ports
    proc series_feedback3 {y z {name Y}} {
        check_matrix3 $y $name
        check_complex $z "$name: feedback impedance"
        set z_total [sum [inverted3 $y $name] [lrepeat 9 $z]]
        return [inverted3 $z_total "$name with feedback [list $z]"]
    }

    # ports 1, 2, 3 against terminal 0 become ports 0, 2, 3 against terminal 1, through the indefinite matrix
    proc exchange3 {y {name Y}} {
        lassign [check_matrix3 $y $name] y11 y12 y13 y21 y22 y23 y31 y32 y33
        set rows [list [list $y11 $y12 $y13] [list $y21 $y22 $y23] [list $y31 $y32 $y33]]
        foreach k {0 1 2} {
            set row_sum($k) [+ [+ [lindex $rows $k 0] [lindex $rows $k 1]] [lindex $rows $k 2]]
            set column_sum($k) [+ [+ [lindex $rows 0 $k] [lindex $rows 1 $k]] [lindex $rows 2 $k]]
        }
        set y00 [+ [+ $row_sum(0) $row_sum(1)] $row_sum(2)]
        return [list \
            $y00 [- $column_sum(1)] [- $column_sum(2)] \
            [- $row_sum(1)] $y22 $y23 \
            [- $row_sum(2)] $y32 $y33]
    }

    # the two-port of ports 1 and 2 with port 3 shorted to the common terminal
    proc shorted3 {y {name Y}} {
        lassign [check_matrix3 $y $name] y11 y12 - y21 y22
        return [list $y11 $y12 $y21 $y22]
    }

    # ports 1 and 2 of series_feedback3 with port 3 shorted, as a rank-one update: the lead carries the
    # sum of all terminal currents, so Y'ij = Yij - ci rj z/(1 + z S) with row sums c, column sums r and total S
    proc feedback_shorted3 {y z {name Y}} {
        check_matrix3 $y $name
        check_complex $z "$name: feedback impedance"
        return [fed_shorted3 $y $z $name]
    }

    proc fed_shorted3 {y z name} {
        lassign $y y11 y12 y13 y21 y22 y23 y31 y32 y33
        set c1 [+ [+ $y11 $y12] $y13]
        set c2 [+ [+ $y21 $y22] $y23]
        set r1 [+ [+ $y11 $y21] $y31]
        set r2 [+ [+ $y12 $y22] $y32]
        set total [+ [+ $c1 $c2] [+ [+ $y31 $y32] $y33]]
        set denominator [divisor [+ {1.0 0.0} [* $z $total]]]
        if {[mod $denominator] == 0} {
            return -code error "$name with feedback [list $z]: 1 + z times the sum of Y is 0"
        }
        set scale [/ $z $denominator]
        set c1 [* $c1 $scale]
        set c2 [* $c2 $scale]
        return [list [- $y11 [* $c1 $r1]] [- $y12 [* $c1 $r2]] [- $y21 [* $c2 $r1]] [- $y22 [* $c2 $r2]]]
    }
}
