package require tcltest 2
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require rumble 0.1
namespace import ::rumble::fourier::*

set scratch [file join [temporaryDirectory] fourier_scratch]
file mkdir $scratch

proc write_scratch {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected"}
}

proc near_relative {value expected tolerance} {
    near $value $expected [expr {$tolerance * abs($expected)}]
}

set f0 135e9
set period [expr {1 / $f0}]
set w [expr {2 * acos(-1) * $f0}]

# times from start_s over span_s in steps alternating between 0.7 and 1.3 of step_s
proc uneven_grid {start_s step_s span_s} {
    set times [list $start_s]
    set t $start_s
    set k 0
    while {$t < $start_s + $span_s} {
        set t [expr {$t + ($k % 2 ? 1.3 : 0.7) * $step_s}]
        lappend times $t
        incr k
    }
    return $times
}

# a linear reading of a sine is low by about (w h)^2 / 12, so the 1e-6 cases need some 8000 steps a period
set t0 0.2e-9
set fine [uneven_grid $t0 [expr {$period / 8192}] [expr {7 * $period}]]
set coarse [uneven_grid $t0 [expr {$period / 64}] [expr {7 * $period}]]
set t1 [expr {$t0 + 0.4137 * $period}]
set t2 [expr {$t1 + 5 * $period}]

proc sine {times amplitude_v} {
    lmap t $times {expr {$amplitude_v * sin($::w * $t)}}
}
set fine_sine [sine $fine 0.8]

# the fundamental
test fourier-1.1 "a sine of 0.8 V into 50 ohm gives 6.4 mW over 5 periods that start between samples" -body {
    list [expr {$t1 ni $fine}] [near_relative [power_w $fine $fine_sine $f0 $t1 $t2 50] 6.4e-3 1e-6]
} -result {1 ok}

test fourier-1.2 "a second harmonic of 0.3 V and an offset of 2.4 V leave the fundamental's 0.8 V" -body {
    set values [lmap t $fine {expr {2.4 + 0.8 * sin($w * $t) + 0.3 * sin(2 * $w * $t + 0.7)}}]
    near_relative [amplitude_v $fine $values $f0 $t1 $t2] 0.8 1e-6
} -result ok

test fourier-1.3 "a cosine gives a = 0.8 V and b = 0, a sine a = 0 and b = 0.8 V" -body {
    lassign [fundamental $fine [lmap t $fine {expr {0.8 * cos($w * $t)}}] $f0 $t1 $t2] a_cos b_cos
    lassign [fundamental $fine $fine_sine $f0 $t1 $t2] a_sin b_sin
    list [near $a_cos 0.8 1e-6] [near $b_cos 0 1e-6] [near $a_sin 0 1e-6] [near $b_sin 0.8 1e-6]
} -result {ok ok ok ok}

# over whole periods from t1, a = 2 k sin(w t1) / w and b = -2 k cos(w t1) / w for v = k (t - t0)
test fourier-1.4 "a ramp, linear between samples, is exact on 64 uneven steps a period" -body {
    set k 1e11
    lassign [fundamental $coarse [lmap t $coarse {expr {$k * ($t - $t0)}}] $f0 $t1 $t2] a_v b_v
    list [near $a_v [expr {2 * $k * sin($w * $t1) / $w}] 1e-12] [near $b_v [expr {-2 * $k * cos($w * $t1) / $w}] 1e-12]
} -result {ok ok}

test fourier-1.5 "a sine on 64 uneven steps a period reads low by the linear reading's 0.1 %, not 1e-6" -body {
    set amplitude [amplitude_v $coarse [sine $coarse 0.8] $f0 $t1 $t2]
    list [near_relative $amplitude 0.8 3e-3] [expr {$amplitude < 0.8 * (1 - 1e-4)}]
} -result {ok 1}

# windows and inputs that fail
test fourier-2.1 "a window of 4.5 periods fails naming the window and f0" -body {
    fundamental $fine $fine_sine $f0 $t1 [expr {$t1 + 4.5 * $period}]
} -returnCodes error -match glob -result {window \[*, *\] s holds 4.5 periods of f0 135e9 Hz, not a whole number of at least 1}

test fourier-2.2 "a window of 0 periods fails" -body {
    amplitude_v $fine $fine_sine $f0 $t1 $t1
} -returnCodes error -match glob -result {window * holds 0 periods of f0 135e9 Hz, not a whole number of at least 1}

test fourier-2.3 "a window outside the samples fails for the fundamental and the mean" -body {
    set late [expr {$t0 + 3 * $period}]
    list [catch {fundamental $fine $fine_sine $f0 $late [expr {$late + 5 * $period}]} one] $one \
        [catch {window_mean $fine $fine_sine [expr {$t0 - $period}] $t1} two] $two
} -match glob -result {1 {window * is not inside the samples' span *} 1 {window * is not inside the samples' span *}}

test fourier-2.4 "a load of 0, a word for f0, an infinite time and a NaN sample fail naming them" -body {
    set values $fine_sine
    list [catch {power_w $fine $values $f0 $t1 $t2 0} one] $one [catch {fundamental $fine $values ghz $t1 $t2} two] $two \
        [catch {window_mean $fine $values $t1 Inf} three] $three \
        [catch {window_mean $fine [lreplace $values 5 5 NaN] $t1 $t2} four] $four
} -result {1 {load_ohm 0 is not above 0} 1 {f0_hz ghz is not a finite number} 1 {t2_s Inf is not a finite number} 1 {samples_v value 5 NaN is not a finite number}}

# means
test fourier-3.1 "the sine with its offset averages 2.4 V over whole periods" -body {
    near [window_mean $fine [lmap t $fine {expr {2.4 + 0.8 * sin($w * $t)}}] $t1 $t2] 2.4 1e-9
} -result ok

test fourier-3.2 "a ramp's mean over a window between samples is exact" -body {
    set values [lmap t $coarse {expr {3.0 + 2e11 * ($t - $t0)}}]
    set start [expr {$t0 + 0.31 * $period}]
    set end [expr {$t0 + 2.77 * $period}]
    near_relative [window_mean $coarse $values $start $end] [expr {3.0 + 2e11 * (($start + $end) / 2 - $t0)}] 1e-12
} -result ok

test fourier-3.3 "a window that ends where it starts fails" -body {
    window_mean $coarse [sine $coarse 0.8] $t2 $t1
} -returnCodes error -match glob -result {window * s does not end after it starts}

# wrdata files
set header " time v(out) v(outp) i(vamm)\n"
set rows " 0.0e+00 0.1 0.2 1e-3\n 1.3e-13 0.3 0.4 2e-3\n 2.1e-13 0.5 0.6 3e-3\n"

test fourier-4.1 "a good file reads as time and the named columns" -body {
    read_waves [write_scratch good.data $header$rows] {v(out) v(outp) i(vamm)}
} -result {time {0.0e+00 1.3e-13 2.1e-13} v(out) {0.1 0.3 0.5} v(outp) {0.2 0.4 0.6} i(vamm) {1e-3 2e-3 3e-3}}

test fourier-4.2 "a missing file fails naming it" -body {
    read_waves [file join $scratch none.data] {v(out) v(outp) i(vamm)}
} -returnCodes error -match glob -result {ngspice output */none.data is missing}

test fourier-4.3 "a field abc and a missing column fail naming the line" -body {
    set abc [write_scratch abc.data "$header 0.0 0.1 abc 1e-3\n 1e-13 0.3 0.4 2e-3\n"]
    set short [write_scratch short.data "$header 0.0 0.1 0.2 1e-3\n 1e-13 0.3 2e-3\n"]
    list [catch {read_waves $abc {v(out) v(outp) i(vamm)}} one] [string map [list $scratch S] $one] \
        [catch {read_waves $short {v(out) v(outp) i(vamm)}} two] [string map [list $scratch S] $two]
} -result {1 {S/abc.data line 2: abc is not a number} 1 {S/short.data line 3: 3 fields, not 4: { 1e-13 0.3 2e-3}}}

test fourier-4.4 "a header with a different column fails" -body {
    set path [write_scratch other.data " time v(out) v(outn) i(vamm)\n$rows"]
    list [catch {read_waves $path {v(out) v(outp) i(vamm)}} message] [string map [list $scratch S] $message]
} -result {1 {S/other.data: column v(outp) is missing from the header {time v(out) v(outn) i(vamm)}}}

test fourier-4.5 "time that does not increase, and a single row, fail naming the file" -body {
    set still [write_scratch still.data "$header 0.0 0.1 0.2 1e-3\n 1e-13 0.3 0.4 2e-3\n 1e-13 0.5 0.6 3e-3\n"]
    set single [write_scratch single.data "$header 0.0 0.1 0.2 1e-3\n"]
    list [catch {read_waves $still {v(out) v(outp) i(vamm)}} one] [string map [list $scratch S] $one] \
        [catch {read_waves $single {v(out) v(outp) i(vamm)}} two] [string map [list $scratch S] $two]
} -result {1 {S/still.data line 4: time 1e-13 s does not increase past 1e-13 s} 1 {S/single.data holds 1 data row, fewer than 2}}

# units and periods
test fourier-5.1 "1 mW is 0 dBm, and 0 W fails naming the value" -body {
    list [near [dbm_of_w 1e-3] 0 1e-12] [catch {dbm_of_w 0} message] $message
} -result {ok 1 {p_w 0 is not above 0}}

test fourier-5.2 "periods 31 to 35 run from t0 + 30/f0 to t0 + 35/f0, and period 0 fails" -body {
    lassign [periods_window $t0 $f0 31 35] start end
    list [near $start [expr {$t0 + 30 / $f0}] 1e-24] [near $end [expr {$t0 + 35 / $f0}] 1e-24] \
        [catch {periods_window $t0 $f0 0 35} message] $message
} -result {ok ok 1 {periods 0 to 35: the first must be 1 or more and the last not before it}}

file delete -force $scratch
cleanupTests
