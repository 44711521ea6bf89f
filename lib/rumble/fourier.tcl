namespace eval ::rumble::fourier {
    namespace export read_waves window_mean fundamental amplitude_v power_w periods_window dbm_of_w

    # checks
    # string is double also takes NaN and Inf, and abs fails on NaN
    proc finite {value} {
        expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} below] && $below}
    }

    proc check_number {name value} {
        if {![finite $value]} {
            return -code error "$name [list $value] is not a finite number"
        }
        return $value
    }

    proc check_positive {name value} {
        check_number $name $value
        if {$value <= 0} {
            return -code error "$name [list $value] is not above 0"
        }
        return $value
    }

    proc check_samples {samples_t samples_v} {
        set count [llength $samples_t]
        if {[llength $samples_v] != $count} {
            return -code error "samples_t holds $count values and samples_v [llength $samples_v]"
        }
        if {$count < 2} {
            return -code error "samples_t holds $count values, fewer than 2"
        }

        # one expr a sample, as this runs on every window; a failure is then told apart
        set previous -Inf
        set k 0
        foreach t $samples_t v $samples_v {
            if {[catch {expr {abs($t) < Inf && abs($v) < Inf && $t > $previous}} good] || !$good} {
                check_number "samples_t value $k" $t
                check_number "samples_v value $k" $v
                return -code error "samples_t value $k ($t s) does not increase past $previous s"
            }
            set previous $t
            incr k
        }
    }

    # file
    proc read_waves {path names} {
        set rows [::rumble::ngspice::read_wrdata $path [linsert $names 0 time]]
        if {[llength $rows] < 2} {
            return -code error "$path holds [llength $rows] data row, fewer than 2"
        }

        # read_wrdata counts the header as line 1
        set previous -Inf
        set number 1
        foreach row $rows {
            incr number
            foreach field $row {
                if {![finite $field]} {
                    return -code error "$path line $number: [list $field] is not a finite number"
                }
            }
            set t [lindex $row 0]
            if {$t <= $previous} {
                return -code error "$path line $number: time $t s does not increase past $previous s"
            }
            set previous $t
        }

        set waves [dict create time [lmap row $rows {lindex $row 0}]]
        set column 0
        foreach name $names {
            incr column
            dict set waves $name [lmap row $rows {lindex $row $column}]
        }
        return $waves
    }

    # window
    # index k of the sample that starts the segment holding t, t_k <= t <= t_k+1
    proc segment_index {samples_t t} {
        set low 0
        set high [expr {[llength $samples_t] - 1}]
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[lindex $samples_t $middle] <= $t} {
                set low $middle
            } else {
                set high $middle
            }
        }
        return $low
    }

    proc value_at {samples_t samples_v k t} {
        set ta [lindex $samples_t $k]
        set tb [lindex $samples_t $k+1]
        set va [lindex $samples_v $k]
        set vb [lindex $samples_v $k+1]
        expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}
    }

    # flat list {t v ...} of the window: both ends interpolated, the samples strictly between them
    proc window_points {samples_t samples_v t1_s t2_s} {
        check_samples $samples_t $samples_v
        check_number t1_s $t1_s
        check_number t2_s $t2_s
        if {$t2_s <= $t1_s} {
            return -code error "window \[$t1_s, $t2_s\] s does not end after it starts"
        }

        # ends within 1e-9 of the span outside the samples are moved onto them
        set first [lindex $samples_t 0]
        set last [lindex $samples_t end]
        set slack [expr {1e-9 * ($last - $first)}]
        if {$t1_s < $first - $slack || $t2_s > $last + $slack} {
            return -code error "window \[$t1_s, $t2_s\] s is not inside the samples' span \[$first, $last\] s"
        }
        set t1_s [expr {max($t1_s, $first)}]
        set t2_s [expr {min($t2_s, $last)}]

        set k1 [segment_index $samples_t $t1_s]
        set k2 [segment_index $samples_t $t2_s]
        set points [list $t1_s [value_at $samples_t $samples_v $k1 $t1_s]]
        for {set k [expr {$k1 + 1}]} {$k <= $k2} {incr k} {
            set t [lindex $samples_t $k]
            if {$t > $t1_s && $t < $t2_s} {
                lappend points $t [lindex $samples_v $k]
            }
        }
        lappend points $t2_s [value_at $samples_t $samples_v $k2 $t2_s]
        return $points
    }

    # the number of periods of f0 in the window, which must be whole
    proc whole_periods {t1_s t2_s f0_hz} {
        check_number t1_s $t1_s
        check_number t2_s $t2_s
        check_positive f0_hz $f0_hz
        set cycles [expr {($t2_s - $t1_s) * $f0_hz}]
        set periods [expr {round($cycles)}]
        if {$periods < 1 || abs($cycles - $periods) > 1e-6} {
            return -code error "window \[$t1_s, $t2_s\] s holds [format %.6g $cycles] periods of f0 $f0_hz Hz,\
                not a whole number of at least 1"
        }
        return $periods
    }

    # averages
    proc window_mean {samples_t samples_v t1_s t2_s} {
        set points [window_points $samples_t $samples_v $t1_s $t2_s]
        lassign $points ta va
        set t_start $ta
        set area 0.0
        foreach {tb vb} [lrange $points 2 end] {
            set area [expr {$area + 0.5 * ($va + $vb) * ($tb - $ta)}]
            set ta $tb
            set va $vb
        }
        expr {$area / ($ta - $t_start)}
    }

    # on a segment v = va + s (t - ta), so by parts
    #   int v cos(w t) dt = [v sin(w t)] / w + s [cos(w t)] / w^2
    #   int v sin(w t) dt = -[v cos(w t)] / w + s [sin(w t)] / w^2
    # and the first terms telescope over the window to its two ends
    proc fundamental {samples_t samples_v f0_hz t1_s t2_s} {
        whole_periods $t1_s $t2_s $f0_hz
        set points [window_points $samples_t $samples_v $t1_s $t2_s]
        set w [expr {2 * acos(-1) * $f0_hz}]

        # slope terms
        lassign $points ta va
        set cos_a [expr {cos($w * $ta)}]
        set sin_a [expr {sin($w * $ta)}]
        set sum_cos 0.0
        set sum_sin 0.0
        foreach {tb vb} [lrange $points 2 end] {
            set cos_b [expr {cos($w * $tb)}]
            set sin_b [expr {sin($w * $tb)}]
            set slope [expr {($vb - $va) / ($tb - $ta)}]
            set sum_cos [expr {$sum_cos + $slope * ($cos_b - $cos_a)}]
            set sum_sin [expr {$sum_sin + $slope * ($sin_b - $sin_a)}]
            set ta $tb
            set va $vb
            set cos_a $cos_b
            set sin_a $sin_b
        }

        # end terms
        lassign $points t_start v_start
        set integral_cos [expr {($va * $sin_a - $v_start * sin($w * $t_start)) / $w + $sum_cos / ($w * $w)}]
        set integral_sin [expr {-($va * $cos_a - $v_start * cos($w * $t_start)) / $w + $sum_sin / ($w * $w)}]
        set scale [expr {2.0 / ($ta - $t_start)}]
        list [expr {$scale * $integral_cos}] [expr {$scale * $integral_sin}]
    }

    proc amplitude_v {samples_t samples_v f0_hz t1_s t2_s} {
        lassign [fundamental $samples_t $samples_v $f0_hz $t1_s $t2_s] a_v b_v
        expr {hypot($a_v, $b_v)}
    }

    proc power_w {samples_t samples_v f0_hz t1_s t2_s load_ohm} {
        check_positive load_ohm $load_ohm
        lassign [fundamental $samples_t $samples_v $f0_hz $t1_s $t2_s] a_v b_v
        expr {($a_v * $a_v + $b_v * $b_v) / (2.0 * $load_ohm)}
    }

    # periods
    proc periods_window {t0_s f0_hz first last} {
        check_number t0_s $t0_s
        check_positive f0_hz $f0_hz
        foreach name {first last} {
            if {![string is integer -strict [set $name]]} {
                return -code error "period $name [list [set $name]] is not a whole number"
            }
        }
        if {$first < 1 || $last < $first} {
            return -code error "periods $first to $last: the first must be 1 or more and the last not before it"
        }
        list [expr {$t0_s + ($first - 1) / double($f0_hz)}] [expr {$t0_s + $last / double($f0_hz)}]
    }

    proc dbm_of_w {p_w} {
        check_positive p_w $p_w
        expr {10.0 * log10($p_w / 1e-3)}
    }
}
