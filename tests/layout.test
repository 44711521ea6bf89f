package require tcltest 2
namespace import ::tcltest::*

# lets the file run alone
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require rumble 0.1
namespace import ::rumble::layout::cc_order ::rumble::layout::centroid

proc count_of {order letter} {
    return [llength [lsearch -all -exact $order $letter]]
}

for {set n 2} {$n <= 16} {incr n} {
    test layout-1.$n "cc_order $n: one D at each end, one inner D only if N is odd" -body {
        set order [cc_order $n]
        list [lindex $order 0] [lindex $order end] \
            [count_of [lrange $order 1 end-1] D]
    } -result [list D D [expr {$n % 2}]]

    test layout-2.$n "cc_order $n: N units each of A and B" -body {
        set order [cc_order $n]
        list [count_of $order A] [count_of $order B]
    } -result [list $n $n]

    test layout-3.$n "cc_order $n: A and B centroids coincide" -body {
        set order [cc_order $n]
        expr {abs([centroid $order A] - [centroid $order B]) < 1e-9}
    } -result 1
}

test layout-4.1 "cc_order 4 is the documented order" -body {
    cc_order 4
} -result {D A B B A A B B A D}

test layout-5.1 "cc_order 1 fails: no common centroid exists" -body {
    cc_order 1
} -returnCodes error -match glob -result {*N = 1 *}

test layout-6.1 "cc_order 0 fails naming the value" -body {
    cc_order 0
} -returnCodes error -match glob -result {*N = 0 *}

test layout-6.2 "cc_order -1 fails naming the value" -body {
    cc_order -1
} -returnCodes error -match glob -result {*N = -1 *}

test layout-6.3 "cc_order 2.5 fails naming the value" -body {
    cc_order 2.5
} -returnCodes error -match glob -result {*N = 2.5 *}

test layout-6.4 "cc_order x fails naming the value" -body {
    cc_order x
} -returnCodes error -match glob -result {*N = x *}

test layout-6.5 "cc_order of the empty string fails naming the value" -body {
    cc_order ""
} -returnCodes error -match glob -result {*N = {} *}

test layout-6.6 "cc_order with spaces round the number fails naming the value" -body {
    cc_order " 4 "
} -returnCodes error -match glob -result {*N = { 4 } *}

test layout-6.7 "cc_order of a hexadecimal number fails naming the value" -body {
    cc_order 0x10
} -returnCodes error -match glob -result {*N = 0x10 *}

test layout-6.8 "cc_order reads 010 as decimal ten: 20 units and 2 dummies" -body {
    llength [cc_order 010]
} -result 22

test layout-7.1 "centroid of {A B B}: A at 0, B at 1.5" -body {
    list [centroid {A B B} A] [centroid {A B B} B]
} -result {0.0 1.5}

test layout-7.2 "centroid of {B B A}: A at 2, B at 0.5" -body {
    list [centroid {B B A} A] [centroid {B B A} B]
} -result {2.0 0.5}

test layout-7.3 "centroid of a missing letter fails naming the letter" -body {
    centroid {A B B} D
} -returnCodes error -match glob -result {*letter D *}

cleanupTests
